#!/usr/bin/env python3
"""Transient time points of the sign-off runs."""
import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COUNT_LINE = re.compile(r"^Accepted timepoints\b.*$", re.MULTILINE)
COUNT = re.compile(r"^Accepted timepoints = (\d+)\s*$")
TIME = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.MULTILINE)
# ngspice's own lines, which mark a log as an ngspice run's even where no deck lies beside it
NGSPICE_LOG = re.compile(r"^(Doing analysis at TEMP|Accepted timepoints|Circuit: )", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")
GROUPINGS = ("testbench", "corner", "deck")


class CountError(Exception):
    """A run whose time points cannot be read."""


@dataclass
class Run:
    log: Path
    testbench: str
    corner: str
    deck: str
    points: int
    seconds: float


def control_lines(deck_text):
    """Return the lines of a deck's control block, without comments."""
    lines, inside = [], False
    for raw in deck_text.splitlines():
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    return lines


def circuit_loads(deck_text):
    """Return how many times a deck loads its circuit (once, and again at every reset), and
    whether it runs a transient."""
    control = [line.split()[0].lower() for line in control_lines(deck_text)]
    cards = [line.split()[0].lower() for line in deck_text.splitlines() if line.strip()]
    return 1 + control.count("reset"), "tran" in control or ".tran" in cards


def read_run(deck, log):
    """Return (time points, ngspice seconds) of one run from its log, checked against its deck.

    The count is printed once for each circuit load, because reset clears it, so the counts of a
    log add up. ngspice's time is the process's own since it started, so the last one holds.
    """
    loads, transient = circuit_loads(deck.read_text(errors="replace"))
    text = log.read_text(errors="replace")
    points = []
    for line in COUNT_LINE.findall(text):
        match = COUNT.match(line)
        if not match:
            raise CountError(f"unreadable count '{line.strip()}'")
        points.append(int(match.group(1)))
    if not points:
        raise CountError("no count of accepted time points")
    if len(points) != loads:
        raise CountError(f"{len(points)} counts for the {loads} circuit loads of {deck.name}")
    if transient and sum(points) == 0:
        raise CountError(f"{deck.name} runs a transient, but its log counts no time point")
    if not transient and sum(points):
        raise CountError(f"{deck.name} runs no transient, but its log counts {sum(points)} time points")
    times = TIME.findall(text)
    if not times:
        raise CountError("no ngspice time beside the count")
    try:
        seconds = float(times[-1])
    except ValueError:
        raise CountError(f"unreadable ngspice time '{times[-1]}'") from None
    return sum(points), seconds


def place(relative):
    """Return (testbench, corner) of a run from its folder under build/signoff.

    Sign-off keeps NAME/spec/BENCH/CORNER, with _sample_N on each mismatch sample, and a fault's
    reruns under NAME/faults/FAULT/run/spec; a command testbench writes its own folders below.
    """
    parts = relative.parts
    if len(parts) >= 4 and parts[1] == "spec":
        return f"{parts[0]}:{parts[2]}", SAMPLE.sub("", parts[3])
    if len(parts) >= 7 and parts[1] == "faults" and parts[3:5] == ("run", "spec"):
        return f"{parts[0]}:{parts[2]}:{parts[5]}", SAMPLE.sub("", parts[6])
    return "/".join(parts[:-1]), ""


def find_runs(root, configs):
    """Return every ngspice run below the configurations' folders, and the reasons of those that
    cannot be read."""
    runs, errors = [], []
    folders = [root / name for name in configs] if configs else sorted(path for path in root.iterdir()
                                                                        if path.is_dir())
    for folder in folders:
        if not folder.is_dir():
            errors.append(f"{folder}: no sign-off folder")
            continue
        decks = {path.with_suffix(""): path for path in folder.rglob("*.sp")}
        logs = {path.with_suffix(""): path for path in folder.rglob("*.log")}
        strays = [log for stem, log in sorted(logs.items())
                  if stem not in decks and NGSPICE_LOG.search(log.read_text(errors="replace"))]
        errors += [f"{log}: an ngspice log with no deck beside it" for log in strays]
        if not decks and not strays:
            # every configuration here simulates, so one with no run stopped before its simulations
            errors.append(f"{folder}: no ngspice run in this configuration's folder")
        for stem, deck in sorted(decks.items()):
            if stem not in logs:
                errors.append(f"{deck}: a deck with no log beside it")
        for stem in sorted(decks.keys() & logs.keys()):
            log = logs[stem]
            testbench, corner = place(log.relative_to(root))
            try:
                points, seconds = read_run(decks[stem], log)
            except CountError as error:
                errors.append(f"{log}: {error}")
                continue
            runs.append(Run(log, testbench, corner, log.stem, points, seconds))
    return runs, errors


def group(runs, by):
    groups = defaultdict(list)
    for run in runs:
        if by == "corner":
            key = f"{run.testbench} {run.corner}".strip()
        elif by == "deck":
            key = f"{run.testbench} {run.deck}"
        else:
            key = run.testbench
        groups[key].append(run)
    return groups


def report(runs, by):
    """Print one row a group: its runs, time points and ngspice seconds, and its seconds per
    time point against the whole set's."""
    total_points = sum(run.points for run in runs)
    total_seconds = sum(run.seconds for run in runs)
    whole = total_seconds / total_points if total_points else 0.0
    groups = group(runs, by)
    width = max(len(by), *(len(key) for key in groups))
    print(f"{by:<{width}}  {'runs':>5}  {'time points':>12}  {'ngspice s':>10}  {'relative s/point':>16}")
    for key in sorted(groups):
        points = sum(run.points for run in groups[key])
        seconds = sum(run.seconds for run in groups[key])
        relative = f"{seconds / points / whole:.2f}" if points and whole else "-"
        print(f"{key:<{width}}  {len(groups[key]):>5}  {points:>12}  {seconds:>10.1f}  {relative:>16}")
    print(f"ci_count: sum {total_points} accepted time points in {len(runs)} ngspice runs, "
          f"{total_seconds:.0f} s of ngspice time")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="*", help="sign-off configuration names (default: every folder)")
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "signoff", help="sign-off output folder")
    parser.add_argument("--by", choices=GROUPINGS, default="testbench", help="rows of the breakdown")
    options = parser.parse_args(argv)

    # read every run's log
    if not options.root.is_dir():
        print(f"ci_count: {options.root} does not exist", file=sys.stderr)
        return 1
    print(f"ci_count: reading the ngspice logs under {options.root}", file=sys.stderr, flush=True)
    runs, errors = find_runs(options.root, options.configs)
    for error in errors:
        print(f"ci_count: {error}", file=sys.stderr)
    if not runs and not errors:
        print(f"ci_count: no ngspice log under {options.root}", file=sys.stderr)
        return 1
    if errors:
        print(f"ci_count: {len(errors)} runs or folders cannot be counted, so no sum is given", file=sys.stderr)
        return 1

    report(runs, options.by)
    return 0


if __name__ == "__main__":
    sys.exit(main())
