"""LO drive at the quad gates from the buffered gain testbench's record."""
from pathlib import Path

import numpy as np

from fenmix import records, spice

RECORD = "lo_drive.dat"
COLUMNS = ["lop_g", "lon_g", "outp", "outn", "dp", "dn"]
LO_HZ = 1.8e9
LOW, HIGH = 0.1, 0.9
LEAST_SWING_V = 0.05
LEAST_EDGES = 20
GRID_S = 0.25e-12
FORMATS = {"lo_peak_v": ".4f", "lo_edge_ps": ".2f", "vox_quad_v": ".4f"}
progress = spice.reporter("lodrive")


class DriveError(Exception):
    """A gate record whose LO figures cannot be read."""


def crossings(time, signal, level, rising):
    """Return the times at which signal crosses level in one direction, interpolated."""
    above = signal >= level
    where = np.nonzero(above[1:] != above[:-1])[0]
    where = where[above[where + 1] == rising]
    fraction = (level - signal[where]) / (signal[where + 1] - signal[where])
    return time[where] + fraction * (time[where + 1] - time[where])


def detrended(time, signal):
    """Return the signal on a uniform grid less its mean over one LO period around each point.

    The gate nodes settle to their DC level through the cm block's gate resistors for tens of ns after
    the LO starts, so levels taken over the whole record would miss the edges of the later periods.
    """
    grid = np.arange(time[0], time[-1], GRID_S)
    values = np.interp(grid, time, signal)
    width = int(round(1 / (LO_HZ * GRID_S)))
    total = np.concatenate([[0.0], np.cumsum(values)])
    mean = (total[width:] - total[:-width]) / width
    start = width // 2
    return grid[start:start + len(mean)], values[start:start + len(mean)] - mean


def edges(time, signal, rising):
    """Return the 10 to 90% times of every whole edge of one direction, from the node's own levels."""
    bottom, top = np.min(signal), np.max(signal)
    low = bottom + LOW * (top - bottom)
    high = bottom + HIGH * (top - bottom)
    starts = crossings(time, signal, low if rising else high, rising)
    ends = crossings(time, signal, high if rising else low, rising)
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            break
        # an edge ends before the next one starts, else the node wandered back between the levels
        following = starts[starts > start]
        if len(following) and following[0] < later[0]:
            continue
        found.append(later[0] - start)
    return np.array(found)


def quad_oxide(columns, kept=slice(None)):
    """Return the worst gate-drain or gate-source voltage of any quad switch over the kept points."""
    return max(float(np.max(np.abs(columns[gate][kept] - columns[other][kept])))
               for gate in ("lop_g", "lon_g") for other in ("outp", "outn", "dp", "dn"))


def measure(path):
    """Return (differential peak in V, worst 10-90% edge in s, worst quad oxide voltage in V)."""
    time, columns = records.read_wrdata(path, COLUMNS, min_rows=100, error=DriveError)
    span = time[-1] - time[0]
    if span * LO_HZ < LEAST_EDGES:
        raise DriveError(f"{path}: spans {span * 1e9:.2f} ns, under {LEAST_EDGES} LO periods")

    # differential peak
    difference = columns["lop_g"] - columns["lon_g"]
    peak = (np.max(difference) - np.min(difference)) / 2

    # worst edge of either gate node, rising or falling
    worst = 0.0
    for name in ("lop_g", "lon_g"):
        signal = columns[name]
        if np.ptp(signal) < LEAST_SWING_V:
            raise DriveError(f"{path}: {name} swings {1e3 * np.ptp(signal):.1f} mV, so it has no LO edges")
        steady_time, steady = detrended(time, signal)
        for rising in (True, False):
            times = edges(steady_time, steady, rising)
            if len(times) < LEAST_EDGES:
                raise DriveError(f"{path}: {name} has {len(times)} whole {'rising' if rising else 'falling'} "
                                 f"edges, under {LEAST_EDGES}")
            worst = max(worst, float(np.max(times)))

    oxide = quad_oxide(columns)
    progress(f"read {Path(path).name}, {len(time)} points over {span * 1e9:.1f} ns")
    return peak, worst, oxide


def figures(folder):
    peak, edge, oxide = measure(folder / RECORD)
    return {"lo_peak_v": peak, "lo_edge_ps": edge * 1e12, "vox_quad_v": oxide}
