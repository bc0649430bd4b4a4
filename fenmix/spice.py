"""ngspice runs."""
import os
import re
import subprocess
import sys
from pathlib import Path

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
NGSPICE = ("ngspice", "-b")


class SpiceError(Exception):
    """A simulation or a record that cannot be trusted."""


def reporter(name):
    """Return the progress printer of one script, which writes 'name: message' lines to stderr."""
    return lambda message: print(f"{name}: {message}", file=sys.stderr, flush=True)


def environment(name):
    """Return a variable that sign-off sets for a command bench, refusing a run outside sign-off."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"${name} is not set; run this through signoff")
    return value


def post(name, figures, error, formats=None):
    """Print what figures(run folder) returns as one 'name = value' line a figure and return the exit code.

    A figure has three decimals unless formats gives its own. A run outside sign-off returns 2, and
    records that figures refuses with error return 1, with the reason on stderr.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set, it must name the run folder", file=sys.stderr)
        return 2
    try:
        results = figures(Path(folder))
    except error as refused:
        print(f"{name}: refused, {refused}", file=sys.stderr)
        return 1
    for figure, value in results.items():
        print(f"{figure} = {value:{(formats or {}).get(figure, '.3f')}}")
    return 0


def run(deck, log=None):
    """Run one deck in batch mode in its own folder and return the log text.

    The kit's start-up file comes from sign-off's environment (SPICE_USERINIT_DIR),
    so no .spiceinit of our own is written and every run bins devices as sign-off does.
    """
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    environment("SPICE_USERINIT_DIR")

    # wait for this run alone, so that its own CPU time is known while another run goes on beside it
    process = start(deck, log)
    _, status, usage = os.wait4(process.pid, 0)
    return check(deck, log, process, status, usage)


def start(deck, log):
    """Start ngspice on one deck in batch mode in its own folder, its output into log."""
    with open(log, "w") as stream:
        return subprocess.Popen([*NGSPICE, deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)


def check(deck, log, process, status, usage, name="spice"):
    """Return the log of a finished run, refusing an exit with an error and a log that holds an error that
    ngspice exits 0 on."""
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{name}: {deck.name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU time", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} on {deck.name}, see {log}")
    for line in text.splitlines():
        if FAILURES.search(line):
            raise SpiceError(f"ngspice on {deck.name}: {line.strip()} (see {log})")
    return text
