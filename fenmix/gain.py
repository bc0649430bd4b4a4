"""One-tone gain post script."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from fenmix import lodrive, records, spice, tones

RECORD = "gain.dat"
LOG = "run.log"
TONES = re.compile(r"^gain: tones at (\S+) Hz RF and (\S+) Hz LO\s*$")
STEP_TOLERANCE = 1e-3
RF_SHARE = 0.9
progress = spice.reporter("gain")


class GainError(Exception):
    """A one-tone record whose gain cannot be trusted."""


def tone_plan(path):
    """Return (RF, LO) in Hz as the deck printed them into its log."""
    [(rf_hz, lo_hz)] = records.echoed(path, TONES, "tone plan", count=1, error=GainError)
    records.down_converted(path, rf_hz, lo_hz, error=GainError)
    return rf_hz, lo_hz


def measure(path, rf_hz, lo_hz):
    """Return (gain in dB, tone power at the pins in dBm) of one record of whole RF and IF periods."""
    path = Path(path)
    if_hz = rf_hz - lo_hz
    time, columns = records.read_wrdata(path, ["vif", "vrf"], min_rows=3, uniform=True, error=GainError)

    # hold the record to whole RF, LO and IF periods
    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    for name, frequency in (("RF", rf_hz), ("LO", lo_hz), ("IF", if_hz)):
        periods = span * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > STEP_TOLERANCE:
            raise GainError(f"{path}: spans {span * 1e9:.3f} ns, not whole periods of the "
                            f"{frequency / 1e6:.0f} MHz {name}")
    if 2 * rf_hz * step >= 1:
        raise GainError(f"{path}: step of {step * 1e12:.1f} ps is too coarse for {rf_hz / 1e9:.3f} GHz")

    # read the RF and IF phasors, closing point dropped
    time = time[:-1]
    rf = abs(records.phasor(time, columns["vrf"][:-1], rf_hz))
    intermediate = abs(records.phasor(time, columns["vif"][:-1], if_hz))
    if not rf > 0 or not intermediate > 0:
        raise GainError(f"{path}: holds no RF tone at {rf_hz / 1e6:.0f} MHz or no IF tone at {if_hz / 1e6:.0f} MHz")

    # the pins carry one clean tone, so a record whose RF column is mostly something else is refused
    share = rf**2 / 2 / np.mean(columns["vrf"][:-1] ** 2)
    if share < RF_SHARE:
        raise GainError(f"{path}: holds no RF tone at {rf_hz / 1e6:.0f} MHz ({share:.1%} of the RF column's power)")
    pin_dbm = tones.dbm(rf)
    progress(f"read {path.name}, {span * 1e9:.1f} ns at {step * 1e12:.2f} ps, RF {rf_hz / 1e6:.0f} MHz, "
             f"IF {if_hz / 1e6:.0f} MHz")
    return 20 * math.log10(intermediate / rf), pin_dbm


def figures(folder):
    """Return the gain, the tone power at the pins and the IF of the run folder's record."""
    rf_hz, lo_hz = tone_plan(folder / LOG)
    gain_db, pin_dbm = measure(folder / RECORD, rf_hz, lo_hz)
    return {"gain_db": gain_db, "pin_dbm": pin_dbm, "if_mhz": (rf_hz - lo_hz) / 1e6}


def main():
    code = spice.post("gain", figures, GainError)

    # the buffered testbench also bounds the LO at the gates
    if code == 0 and "--lo-drive" in sys.argv[1:]:
        return spice.post("lodrive", lodrive.figures, lodrive.DriveError, lodrive.FORMATS)
    return code


if __name__ == "__main__":
    sys.exit(main())
