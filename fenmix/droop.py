"""IF droop post script."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fenmix import spice

RECORD = "droop.dat"
LOG = "run.log"
TONES = re.compile(r"^droop: tones at (\S+) and (\S+) Hz RF and (\S+) Hz LO\s*$")
COLUMNS = ("vif", "vrf", "vifp", "vifn")
STEP_TOLERANCE = 1e-3
# a tone under 1 nV is rounding, not signal
FLOOR_V = 1e-9


class DroopError(Exception):
    """A droop record whose figures cannot be trusted."""


def progress(message):
    print(f"droop: {message}", file=sys.stderr)


def tone_plan(path):
    """Return (low RF, high RF, LO) in Hz as the deck printed them into its log."""
    path = Path(path)
    if not path.is_file():
        raise DroopError(f"{path}: the deck's log is missing")
    found = [TONES.match(line.strip()) for line in path.read_text(errors="replace").splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise DroopError(f"{path}: {len(found)} tone plan lines, expected one")
    try:
        low, high, lo = (float(found[0][index]) for index in (1, 2, 3))
    except ValueError:
        raise DroopError(f"{path}: the tone plan line is garbled: {found[0][0]}") from None
    if not 0 < lo < low < high:
        raise DroopError(f"{path}: tones at {low:g} and {high:g} Hz over an LO of {lo:g} Hz are out of order")
    return low, high, lo


def whole_periods(span, frequency):
    periods = span * frequency
    return round(periods) >= 1 and abs(periods - round(periods)) <= STEP_TOLERANCE


def measure(path, low_hz, high_hz, lo_hz):
    """Return the gain at both IFs, their droop and the IFP against IFN split at the upper IF."""
    path = Path(path)
    try:
        time, columns = spice.read_wrdata(path, list(COLUMNS), min_rows=3)
    except spice.SpiceError as error:
        raise DroopError(str(error)) from None

    # hold the record to a uniform step over whole periods of every tone
    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise DroopError(f"{path}: time step is not uniform, the record must be linearized")
    for frequency in (low_hz, high_hz, lo_hz, low_hz - lo_hz, high_hz - lo_hz):
        if not whole_periods(span, frequency):
            raise DroopError(f"{path}: spans {span * 1e9:.3f} ns, not whole periods of {frequency / 1e6:.0f} MHz")
    if 2 * high_hz * step >= 1:
        raise DroopError(f"{path}: step of {step * 1e12:.1f} ps is too coarse for {high_hz / 1e9:.3f} GHz")

    # read each tone's phasor, closing point dropped
    time = time[:-1]

    def amplitude(name, frequency):
        value = abs(spice.phasor(time, columns[name][:-1], frequency))
        if not value > FLOOR_V:
            raise DroopError(f"{path}: {name} holds no tone at {frequency / 1e6:.0f} MHz")
        return value

    gains = {}
    for label, rf_hz in (("low", low_hz), ("high", high_hz)):
        gains[label] = 20 * math.log10(amplitude("vif", rf_hz - lo_hz) / amplitude("vrf", rf_hz))
    side = 20 * math.log10(amplitude("vifp", high_hz - lo_hz) / amplitude("vifn", high_hz - lo_hz))
    progress(f"read {path.name}, {span * 1e9:.1f} ns at {step * 1e12:.2f} ps, IFs "
             f"{(low_hz - lo_hz) / 1e6:.0f} and {(high_hz - lo_hz) / 1e6:.0f} MHz")
    progress(f"gain {gains['low']:.3f} dB at the lower IF, {gains['high']:.3f} dB at the upper, "
             f"IFP {side:+.3f} dB against IFN at the upper")
    return {
        "gain_low_db": gains["low"],
        "gain_high_db": gains["high"],
        "droop_db": abs(gains["low"] - gains["high"]),
        "side_db": abs(side),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("droop: SIGNOFF_DIR is not set, it must name the run folder", file=sys.stderr)
        return 2
    try:
        low_hz, high_hz, lo_hz = tone_plan(Path(folder) / LOG)
        figures = measure(Path(folder) / RECORD, low_hz, high_hz, lo_hz)
    except DroopError as error:
        print(f"droop: refused, {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
