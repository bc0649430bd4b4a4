"""wrdata records, windows on the tone grid and phasors."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix.spice import SpiceError

# the 20 MHz tone grid of every record
PERIOD = 50e-9
# largest spread of a linearized record's steps, against its shortest step
UNIFORM = 1e-3


def read_wrdata(path, names=None, sweep=False, rows=None, min_rows=2, exact=False, uniform=False, error=SpiceError):
    """Return (scale, {name: column}) of a wrdata record written with wr_vecnames and wr_singlescale.

    The scale is time or frequency, which must rise, or with sweep a DC sweep's scale (v-sweep,
    i-sweep). The names are compared without case. With exact they list the whole header, the scale
    first, and with uniform the scale must advance in equal steps, as a linearized transient does.
    A record that is missing, empty, cut short, garbled, not finite, without one of the named
    columns, or shorter than min_rows (of another length than rows, where rows is given) is refused
    with error.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise error(f"{path}: file not found, so the record is missing") from None
    except UnicodeDecodeError:
        raise error(f"{path}: record holds bytes that are not text") from None
    if not text.strip():
        raise error(f"{path}: record is empty")
    if not text.endswith("\n"):
        raise error(f"{path}: record ends in the middle of a row, so it was cut short")
    lines = text.splitlines()
    header = [name.lower() for name in lines[0].split()]
    if sweep and (not header or not header[0].endswith("-sweep")):
        raise error(f"{path}: header '{lines[0].strip()}' does not begin with a sweep scale")
    if not sweep and (not header or header[0] not in ("time", "frequency")):
        raise error(f"{path}: header '{lines[0].strip()}' does not begin with time or frequency")
    wanted = [name.lower() for name in names] if names is not None else header[1:]
    if exact and header != wanted:
        raise error(f"{path}: header reads '{' '.join(lines[0].split())}', expected '{' '.join(names)}'")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise error(f"{path}: no column {missing[0]} ({len(missing)} of the named columns missing)")

    # parse every row
    data_rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}: line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}: line {number} holds a non-numeric value: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}: line {number} holds a value that is not finite")
        data_rows.append(values)
    if rows is None and len(data_rows) < min_rows:
        raise error(f"{path}: holds {len(data_rows)} rows, too few for a record")
    if rows is not None and len(data_rows) != rows:
        raise error(f"{path}: {len(data_rows)} data rows, expected {rows}")
    data = np.array(data_rows)

    # check the scale
    steps = np.diff(data[:, 0])
    if not sweep and np.any(steps <= 0):
        raise error(f"{path}: {header[0]} does not rise at line {int(np.argmax(steps <= 0)) + 3}")
    if uniform and steps.size and steps.max() - steps.min() > UNIFORM * steps.min():
        raise error(f"{path}: {header[0]} step is not uniform ({steps.min():.4g} to {steps.max():.4g}), "
                    "the record must be linearized")
    columns = {name: data[:, header.index(name)] for name in wanted}
    return data[:, 0], columns


def echoed(path, pattern, what, count=None, error=SpiceError):
    """Return the groups of every line of a deck's log that pattern matches, read as numbers.

    A named group is kept as text. A missing log, a matched line whose numbers do not read, or
    another number of lines than count, where count is given, is refused with error.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: the deck's log is missing")
    words = set(pattern.groupindex.values())
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            found.append(tuple(group if index in words else float(group)
                               for index, group in enumerate(match.groups(), start=1)))
        except ValueError:
            raise error(f"{path}: the {what} line is garbled: {match[0]}") from None
    if count is not None and len(found) != count:
        raise error(f"{path}: {len(found)} {what} lines, expected {'one' if count == 1 else count}")
    return found


def down_converted(path, rf_hz, lo_hz, error=SpiceError):
    """Refuse a tone plan whose RF does not lie above a positive LO."""
    if not 0 < lo_hz < rf_hz:
        raise error(f"{path}: an RF of {rf_hz:g} Hz over an LO of {lo_hz:g} Hz gives no down-converted IF")


def phasor(time, signal, frequency):
    """Return the complex amplitude of one tone over a record of whole periods, end point dropped."""
    return 2 * np.mean(signal * np.exp(-2j * np.pi * frequency * time))


def off_grid_floor(time_s, signal, low, high):
    """Return the largest bin between the 20 MHz grid lines from low to high of a whole-period record."""
    count = len(signal)
    span = count * (time_s[1] - time_s[0])
    spectrum = 2 * np.abs(np.fft.rfft(signal)) / count
    index = np.arange(len(spectrum))
    frequencies = index / span
    off_grid = (index % round(span / PERIOD) != 0) & (frequencies >= low) & (frequencies <= high)
    if not off_grid.any():
        raise SpiceError(f"no bin off the tone grid from {low:g} to {high:g} Hz")
    return float(spectrum[off_grid].max())


@dataclass
class Window:
    """A uniform record over whole periods of the 20 MHz grid, closing point dropped."""

    time: np.ndarray
    columns: dict
    path: Path

    def tone(self, name, frequency):
        return complex(phasor(self.time, self.columns[name], frequency))

    def mean(self, name):
        return float(np.mean(self.columns[name]))

    def floor(self, name, low, high):
        return off_grid_floor(self.time, self.columns[name], low, high)


def window(path, names, start, span):
    """Read a transient record and keep exactly span seconds from start at its uniform step."""
    time_s, columns = read_wrdata(path, names, uniform=True)
    step = float(np.median(np.diff(time_s)))
    count = round(span / step)
    if abs(count * step - span) > 1e-3 * step:
        raise SpiceError(f"{path}: a step of {step:g} s does not divide the {span:g} s record")
    first = int(np.searchsorted(time_s, start - 0.5 * step))
    if first >= len(time_s) or abs(time_s[first] - start) > 0.5 * step:
        raise SpiceError(f"{path}: the record does not begin at {start:g} s")
    if first + count >= len(time_s) or abs(time_s[first + count] - (start + span)) > 0.5 * step:
        raise SpiceError(f"{path}: the record ends at {time_s[-1]:g} s, before {start + span:g} s")
    chosen = slice(first, first + count)
    return Window(time_s[chosen], {name.lower(): column[chosen] for name, column in columns.items()}, Path(path))


def sweep_points(path, names, frequencies):
    """Return {frequency: {name: complex}} of an AC record written as name_re and name_im."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    scale, data = read_wrdata(path, columns)
    points = {}
    for frequency in frequencies:
        index = int(np.argmin(np.abs(scale - frequency)))
        if abs(scale[index] - frequency) > 1e-6 * frequency:
            raise SpiceError(f"{path}: no point at {frequency:g} Hz")
        points[frequency] = {name: complex(data[f"{name}_re"][index], data[f"{name}_im"][index]) for name in names}
    return points


def margin_db(signal, floor):
    if floor == 0:
        return math.inf
    return -math.inf if signal == 0 else 20 * math.log10(signal / floor)
