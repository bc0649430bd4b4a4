"""One-tone gain post script."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from fenmix import spice

RECORD = "gain.dat"
RF_HZ = 1.920e9
LO_HZ = 1.800e9
IF_HZ = RF_HZ - LO_HZ
GRID_HZ = 40e6
SOURCE_OHMS = 100.0
STEP_TOLERANCE = 1e-3
RF_SHARE = 0.9


class GainError(Exception):
    """A one-tone record whose gain cannot be trusted."""


def progress(message):
    print(f"gain: {message}", file=sys.stderr)


def measure(path):
    """Return (gain in dB, tone power at the pins in dBm) of one record of whole 25 ns periods."""
    path = Path(path)
    try:
        time, columns = spice.read_wrdata(path, ["vif", "vrf"], min_rows=3)
    except spice.SpiceError as error:
        raise GainError(str(error)) from None

    # hold the record to whole, uniform periods of the 40 MHz grid
    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise GainError(f"{path}: time step is not uniform, the record must be linearized")
    periods = round(span * GRID_HZ)
    if periods < 1 or abs(span * GRID_HZ - periods) > STEP_TOLERANCE:
        raise GainError(f"{path}: spans {span * 1e9:.3f} ns, not whole {1e9 / GRID_HZ:.0f} ns periods")
    if 2 * RF_HZ * step >= 1:
        raise GainError(f"{path}: step of {step * 1e12:.1f} ps is too coarse for {RF_HZ / 1e9:.3f} GHz")

    # read the RF and IF phasors, closing point dropped
    time = time[:-1]
    rf = abs(spice.phasor(time, columns["vrf"][:-1], RF_HZ))
    intermediate = abs(spice.phasor(time, columns["vif"][:-1], IF_HZ))
    if not rf > 0 or not intermediate > 0:
        raise GainError(f"{path}: holds no RF tone at {RF_HZ / 1e6:.0f} MHz or no IF tone at {IF_HZ / 1e6:.0f} MHz")

    # the pins carry one clean tone, so a record whose RF column is mostly something else is refused
    share = rf**2 / 2 / np.mean(columns["vrf"][:-1] ** 2)
    if share < RF_SHARE:
        raise GainError(f"{path}: holds no RF tone at {RF_HZ / 1e6:.0f} MHz ({share:.1%} of the RF column's power)")
    pin_dbm = 10 * math.log10(rf**2 / (2 * SOURCE_OHMS) / 1e-3)
    progress(f"read {path.name}, {periods} periods at {step * 1e12:.2f} ps")
    return 20 * math.log10(intermediate / rf), pin_dbm


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gain: SIGNOFF_DIR is not set, it must name the run folder", file=sys.stderr)
        return 2
    try:
        gain_db, pin_dbm = measure(Path(folder) / RECORD)
    except GainError as error:
        print(f"gain: refused, {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain_db:.3f}")
    print(f"pin_dbm = {pin_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
