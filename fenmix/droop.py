"""IF droop post script."""

import math
import re
import sys
from pathlib import Path

from fenmix import gain, records, spice

LOW_RECORD = "droop_low.dat"
HIGH_RECORD = "droop_high.dat"
LOG = "run.log"
PLAN = re.compile(r"^droop: (?P<record>\S+) at (\S+) Hz RF and (\S+) Hz LO\s*$")
SIDES = ("vifp", "vifn")
# a tone under 1 nV is rounding, not signal
FLOOR_V = 1e-9
progress = spice.reporter("droop")


class DroopError(Exception):
    """A droop record whose figures cannot be trusted."""


def tone_plans(path):
    """Return {record name: (RF, LO) in Hz} as the deck printed them into its log."""
    plans = {}
    for name, rf_hz, lo_hz in records.echoed(path, PLAN, "tone plan", error=DroopError):
        if name in plans:
            raise DroopError(f"{path}: two tone plan lines for {name}")
        records.down_converted(path, rf_hz, lo_hz, error=DroopError)
        plans[name] = (rf_hz, lo_hz)
    for name in (LOW_RECORD, HIGH_RECORD):
        if name not in plans:
            raise DroopError(f"{path}: no tone plan line for {name}")
    low_if = plans[LOW_RECORD][0] - plans[LOW_RECORD][1]
    high_if = plans[HIGH_RECORD][0] - plans[HIGH_RECORD][1]
    if not low_if < high_if:
        raise DroopError(f"{path}: the IFs of {low_if / 1e6:.0f} and {high_if / 1e6:.0f} MHz are out of order")
    return plans


def measure(path, rf_hz, lo_hz):
    """Return the gain and the IFP against IFN split in dB of one record of whole periods."""
    path = Path(path)
    if_hz = rf_hz - lo_hz
    try:
        gain_db, _ = gain.measure(path, rf_hz, lo_hz)
    except gain.GainError as error:
        raise DroopError(str(error)) from None
    time, columns = records.read_wrdata(path, list(SIDES), min_rows=3, error=DroopError)

    # read each output's phasor at the IF, closing point dropped
    amplitudes = []
    for name in SIDES:
        value = abs(records.phasor(time[:-1], columns[name][:-1], if_hz))
        if not value > FLOOR_V:
            raise DroopError(f"{path}: {name} holds no tone at {if_hz / 1e6:.0f} MHz")
        amplitudes.append(value)
    side = 20 * math.log10(amplitudes[0] / amplitudes[1])
    progress(f"{path.name}: gain {gain_db:.3f} dB, IFP {side:+.3f} dB against IFN")
    return gain_db, side


def figures(folder):
    """Return the gain at both IFs, their droop and the IFP against IFN split at the upper IF."""
    folder = Path(folder)
    plans = tone_plans(folder / LOG)
    low, _ = measure(folder / LOW_RECORD, *plans[LOW_RECORD])
    high, side = measure(folder / HIGH_RECORD, *plans[HIGH_RECORD])
    return {
        "gain_low_db": low,
        "gain_high_db": high,
        "droop_db": abs(low - high),
        "side_db": abs(side),
    }


def main():
    return spice.post("droop", figures, DroopError)


if __name__ == "__main__":
    sys.exit(main())
