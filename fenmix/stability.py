"""The LO buffer's stability, start-up and quad oxide after LOBUF rises with no LO at its input."""
import sys
from pathlib import Path

import numpy as np

from fenmix import lodrive, records, spice

RECORD = "stability.dat"
COLUMNS = ["lobuf", "lop_g", "lon_g", "outp", "outn", "dp", "dn", "rail", "drvp", "drvn"]
# the judged window, the record's last 20 ns, after the self-bias has settled
WINDOW_S = 20e-9
# start-up: the drivers' outputs within 10 mV of their settled mean for good
STARTUP_BAND_V = 10e-3
LEAST_POINTS = 200
progress = spice.reporter("stability")


class StabilityError(Exception):
    """A record whose stability figures cannot be read."""


def rise_time(time, lobuf):
    """Return the time at which LOBUF first crosses half its final level."""
    final = lobuf[-1]
    if final < 1.0 or lobuf[0] > 0.5 * final:
        raise StabilityError(f"LOBUF runs from {lobuf[0]:.3f} to {final:.3f} V, not from low to high")
    return float(time[np.nonzero(lobuf >= 0.5 * final)[0][0]])


def settled(time, signal, inside, rise):
    """Return the last time after rise at which signal lies outside its window mean's band."""
    level = np.mean(signal[inside])
    outside = np.nonzero((np.abs(signal - level) > STARTUP_BAND_V) & (time > rise))[0]
    return float(time[outside[-1]]) if len(outside) else rise


def measure(path):
    """Return the window's differential, common-mode and rail peaks, the start-up and the oxide."""
    time, columns = records.read_wrdata(path, COLUMNS, min_rows=LEAST_POINTS, error=StabilityError)
    rise = rise_time(time, columns["lobuf"])
    start = time[-1] - WINDOW_S
    if start <= rise:
        raise StabilityError(f"{path}: the record ends {1e9 * (time[-1] - rise):.1f} ns after LOBUF rises, "
                             f"under the {1e9 * WINDOW_S:.0f} ns window")
    inside = time >= start
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise StabilityError(f"{path}: the window holds {np.count_nonzero(inside)} points, under {LEAST_POINTS}")

    # the three judged figures, each a peak over the window
    difference = columns["lop_g"] - columns["lon_g"]
    common = (columns["lop_g"] + columns["lon_g"]) / 2
    rail = columns["rail"]
    diff_peak = float(np.max(np.abs(difference[inside])))
    common_peak = float(np.max(np.abs(common[inside] - np.mean(common[inside]))))
    rail_peak = float(np.max(np.abs(rail[inside] - np.mean(rail[inside]))))

    # start-up: the drivers' outputs, which carry the coupling caps' drive side, settled for good
    startup = max(settled(time, columns[name], inside, rise) for name in ("drvp", "drvn")) - rise

    # quad oxide from the step on, while the coupling caps recharge
    oxide = lodrive.quad_oxide(columns, time >= rise)
    progress(f"read {Path(path).name}, {len(time)} points, LOBUF rises at {rise * 1e9:.2f} ns, "
             f"window from {start * 1e9:.1f} ns; rail mean {np.mean(rail[inside]):.4f} V, "
             f"gate mean {np.mean(common[inside]):.4f} V")
    return diff_peak, common_peak, rail_peak, startup, oxide


def figures(folder):
    diff_peak, common_peak, rail_peak, startup, oxide = measure(folder / RECORD)
    return {"stab_diff_mv": diff_peak * 1e3, "stab_cm_mv": common_peak * 1e3, "stab_rail_mv": rail_peak * 1e3,
            "startup_ns": startup * 1e9, "vox_startup_v": oxide}


def main():
    return spice.post("stability", figures, StabilityError, {"startup_ns": ".2f", "vox_startup_v": ".4f"})


if __name__ == "__main__":
    sys.exit(main())
