"""ngspice runs and wrdata records."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# ngspice reports these and still exits with 0
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|\berror:|no such vector|simulation\(s\) aborted|timestep too small|"
    r"singular matrix|could not find a valid modelname|unable to open|undefined parameter|"
    r"measure.*failed|is not a valid .* line",
    re.IGNORECASE,
)

# the accepted time points of the loaded circuit and ngspice's own time, for the CI budget; a deck
# prints them before every reset, which clears them, and at the end of its control block
COUNT = "rusage accept totalcputime"


class SpiceError(Exception):
    """A simulation or a record that cannot be trusted."""


def environment(name):
    """Return a variable that sign-off sets for a command bench, refusing a run outside sign-off."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"${name} is not set; run this through signoff")
    return value


def run(deck, log=None):
    """Run one deck in batch mode in its own folder and return the log text.

    The kit's start-up file comes from sign-off's environment (SPICE_USERINIT_DIR),
    so no .spiceinit of our own is written and every run bins devices as sign-off does.
    """
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    environment("SPICE_USERINIT_DIR")

    # wait for this run alone, so that its own CPU time is known while another run goes on beside it
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"spice: {deck.name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU time", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} on {deck.name}, see {log}")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise SpiceError(f"ngspice on {deck.name}: {line.strip()} (see {log})")
    return text


def read_wrdata(path, names=None, sweep=False, rows=None, min_rows=2):
    """Return (scale, {name: column}) of a wrdata record written with wr_vecnames and wr_singlescale.

    The scale is time or frequency, or with sweep a DC sweep's scale (v-sweep, i-sweep). The names
    are compared without case. A record that is missing, empty, cut short, garbled, not finite,
    without one of the named columns, or shorter than min_rows (of another length than rows,
    where rows is given) is refused.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise SpiceError(f"{path}: record is missing") from None
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: record holds bytes that are not text") from None
    if not text.strip():
        raise SpiceError(f"{path}: record is empty")
    if not text.endswith("\n"):
        raise SpiceError(f"{path}: record ends in the middle of a row, so it was cut short")
    lines = text.splitlines()
    header = [name.lower() for name in lines[0].split()]
    if sweep and (not header or not header[0].endswith("-sweep")):
        raise SpiceError(f"{path}: header '{lines[0].strip()}' does not begin with a sweep scale")
    if not sweep and (not header or header[0] not in ("time", "frequency")):
        raise SpiceError(f"{path}: header '{lines[0].strip()}' does not begin with time or frequency")
    wanted = [name.lower() for name in names] if names is not None else header[1:]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise SpiceError(f"{path}: no column {missing[0]} ({len(missing)} of the named columns missing)")

    # parse every row
    data_rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}: line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}: line {number} holds a non-numeric value: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}: line {number} holds a value that is not finite")
        data_rows.append(values)
    if rows is None and len(data_rows) < min_rows:
        raise SpiceError(f"{path}: holds {len(data_rows)} rows, too few for a record")
    if rows is not None and len(data_rows) != rows:
        raise SpiceError(f"{path}: {len(data_rows)} data rows, expected {rows}")
    data = np.array(data_rows)
    columns = {name: data[:, header.index(name)] for name in wanted}
    return data[:, 0], columns


def phasor(time, signal, frequency):
    """Return the complex amplitude of one tone over a record of whole periods, end point dropped."""
    return 2 * np.mean(signal * np.exp(-2j * np.pi * frequency * time))
