"""Operating points before and after a mode toggle."""
import sys

import numpy as np

from fenmix import records, spice

RECORD = "toggle.dat"
NODES = ("nb_tail", "pb_load", "nb_buf", "icm", "lo_cm", "rf_cm", "outp", "outn", "ifp", "ifn", "lop_g", "lon_g")
LO_HZ = 1.8e9
BEFORE_S = (50e-9, 100e-9)
SETTLED_S = (900e-9, 1000e-9)
WINDOW_S = 10e-9
TOLERANCE_V = 1e-3
progress = spice.reporter("toggle")


class ToggleError(Exception):
    pass


def mean(time, signal, span):
    inside = (time >= span[0]) & (time < span[1])
    if not inside.any():
        raise ToggleError(f"the record holds no points from {span[0] * 1e9:g} to {span[1] * 1e9:g} ns")
    return float(np.mean(signal[inside]))


def measure(path, select="lobuf"):
    """Return the largest node shift, the supply shift and the settling time after the select falls."""
    time, columns = records.read_wrdata(path, [*NODES, select, "idd"], min_rows=1000, error=ToggleError)
    level = columns[select]
    high = np.nonzero(level > 0.5 * level.max())[0]
    if level.max() < 1.0 or len(high) == 0 or high[-1] == len(time) - 1:
        raise ToggleError(f"{select.upper()} does not rise and fall in the record")
    fall = time[high[-1]]

    # compare each node's average before the toggle with the settled one
    shifts = {name: mean(time, columns[name], SETTLED_S) - mean(time, columns[name], BEFORE_S) for name in NODES}
    worst = max(shifts, key=lambda name: abs(shifts[name]))
    for name, shift in shifts.items():
        progress(f"{name}: {1e3 * mean(time, columns[name], BEFORE_S):.2f} mV before, shift {1e3 * shift:+.3f} mV")
    idd_shift = mean(time, columns["idd"], SETTLED_S) - mean(time, columns["idd"], BEFORE_S)

    # settle: the last 10 ns window after the fall whose average lies more than 1 mV from the start's
    step = time[1] - time[0]
    width = int(round(WINDOW_S / step))
    settle = 0.0
    for name in NODES:
        reference = mean(time, columns[name], BEFORE_S)
        signal = columns[name]
        start = int(np.searchsorted(time, fall))
        for index in range(start, len(time) - width, max(1, width // 10)):
            if abs(np.mean(signal[index:index + width]) - reference) > TOLERANCE_V:
                settle = max(settle, time[index + width] - fall)
    progress(f"{select.upper()} falls at {fall * 1e9:.1f} ns; largest shift on {worst}")
    return abs(shifts[worst]), abs(idd_shift), settle


def main():
    arguments = sys.argv[1:]
    select = arguments[arguments.index("--select") + 1] if "--select" in arguments[:-1] else "lobuf"

    def figures(folder):
        shift, idd_shift, settle = measure(folder / RECORD, select)
        return {"toggle_shift_mv": shift * 1e3, "toggle_idd_shift_ua": idd_shift * 1e6, "toggle_settle_ns": settle * 1e9}

    return spice.post("toggle", figures, ToggleError, {"toggle_idd_shift_ua": ".2f", "toggle_settle_ns": ".1f"})


if __name__ == "__main__":
    sys.exit(main())
