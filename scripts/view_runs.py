#!/usr/bin/env python3
"""Sign-off runs for the behavioural view's parameters."""
import argparse
import csv
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
import sweep  # noqa: E402

from fenmix.modelbench import MODE_FIGURES  # noqa: E402

CORNERS = ("tt", "slow", "fast")
# the LO source amplitude 2 dB under, at and 2 dB over its 0.4 V
LO_LEVELS_V = (0.317731, 0.4, 0.50357)

SUPPLY_FIGURES = ("idd_on_ma", "if_cm_v", "idd_off_ua", "if_off_mv", "vox_quad_v")
GAIN_FIGURES = ("gain_db", "pin_dbm", "if_mhz")
LO_DRIVE_FIGURES = GAIN_FIGURES + ("lo_peak_v", "lo_edge_ps", "vox_quad_v")
MODEL_BENCHES = {"model": "", "model_lobuf": "lobuf_", "model_wide": "wide_"}


def view_port_figures():
    """Return every figure that the pin testbench prints, in its order."""
    levels = ("rfp", "rfn", "lop", "lon", "lobp", "lobn", "iref", "ifp", "ifn", "degp", "degn", "tail")
    names = [f"{pin}_v" for pin in levels] + ["idd_a", "iref_a", "coil_a"]

    def admittances(pins, tags):
        return [f"{pin}_{part}_{tag}_s" for tag in tags for pin in pins for part in ("g", "b")]

    def impedances(prefix, tags):
        return [f"{prefix}{pin}_{part}_{tag}_ohm" for tag in tags for pin in ("ifp", "ifn") for part in ("r", "x")]

    names += admittances(("rfp", "rfn"), ("1g9", "1meg")) + admittances(("lop", "lon"), ("1g8", "1meg"))
    names += impedances("", ("1meg", "100meg"))
    names += ["wide_idd_a", "wide_ifp_v", "wide_ifn_v"] + impedances("wide_", ("1meg", "300meg"))
    names += ["lobuf_idd_a", "lobuf_ifp_v", "lobuf_ifn_v"] + admittances(("lobp", "lobn"), ("1g8", "1meg"))
    names += ["off_idd_a", "off_ifp_v", "off_ifn_v", "off_iref_v", "off_tail_v"] + impedances("off_", ("1meg",))
    return tuple(names)


EXPECTED = {
    **{bench: tuple(prefix + name for name in MODE_FIGURES) for bench, prefix in MODEL_BENCHES.items()},
    "supply": SUPPLY_FIGURES,
    "supply_lobuf": SUPPLY_FIGURES,
    "supply_wide": SUPPLY_FIGURES,
    "gain": GAIN_FIGURES,
    "gain_lobuf": LO_DRIVE_FIGURES,
    "view_ports": view_port_figures(),
}

# a line that sign-off reads as a figure, and what it takes as a number there
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.0*e\+00)?")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
SHOWN = re.compile(r"([A-Za-z_]\w*)=(\S+)")
MORE = re.compile(r" and \d+ more$")
FIGURE_START = re.compile(r"[A-Za-z_]\w*=")

progress = print


class ViewError(Exception):
    pass


@dataclass
class Run:
    """One signoff sim of one bench at one corner and point."""

    invocation: sweep.Invocation
    weight: int = 1
    environment: dict = field(default_factory=dict)
    exit_code: int = None
    wall_s: float = 0.0
    status: str = "not run"
    rows: list = field(default_factory=list)

    @property
    def name(self):
        return self.invocation.name

    @property
    def bench(self):
        return self.invocation.benches[0]

    @property
    def corner(self):
        return self.invocation.corners[0]

    @property
    def at(self):
        return " ".join(f"{name}={sweep.word(value)}" for name, values in self.invocation.at.items()
                        for value in values)

    @property
    def changes(self):
        return {name: sweep.label(float(sweep.word(values[0]))) for name, values in self.invocation.at.items()}

    def folder(self, out):
        outcome = sweep.Outcome(self.bench, self.corner, self.changes, {})
        return sweep.point_folder(out, self.invocation, outcome)

    def shown(self, out):
        told = " ".join(f"{name}={value}" for name, value in self.environment.items())
        return " ".join(filter(None, [told, shlex.join(self.invocation.command(out, 1))]))


def plan(corners, model_jobs, jobs):
    """Return every run, the longest first."""
    runs = []
    for corner in corners:
        for bench in MODEL_BENCHES:
            runs.append(Run(sweep.Invocation(f"{bench}_{corner}", (bench,), (corner,)), min(model_jobs, jobs),
                            {"FENMIX_MODEL_JOBS": str(model_jobs)}))
    for corner in corners:
        for level in LO_LEVELS_V:
            name = f"gain_{corner}_a_lo_{sweep.word(level)}"
            runs.append(Run(sweep.Invocation(name, ("gain",), (corner,), {"a_lo": [level]})))
    for corner in corners:
        for bench in ("view_ports", "supply", "supply_lobuf", "supply_wide", "gain_lobuf"):
            runs.append(Run(sweep.Invocation(f"{bench}_{corner}", (bench,), (corner,))))
    return runs


def execute(runs, out, jobs):
    """Run every signoff sim in a pool of at most jobs cores, and return the wall time."""
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    waiting, running, done = list(runs), [], 0
    try:
        while waiting or running:
            # start what fits in the free cores
            busy = sum(run.weight for run, _, _, _ in running)
            while waiting and (busy + waiting[0].weight <= jobs or not running):
                run = waiting.pop(0)
                folder = out / run.name
                if folder.exists():
                    shutil.rmtree(folder)
                log = open(out / f"{run.name}.log", "w")
                process = subprocess.Popen(run.invocation.command(out, 1), cwd=ROOT, stdout=log,
                                           stderr=subprocess.STDOUT, env={**os.environ, **run.environment},
                                           start_new_session=True)
                running.append((run, process, log, time.monotonic()))
                busy += run.weight
                progress(f"view_runs: started {run.name} ({len(running)} running, {len(waiting)} waiting)", flush=True)

            # collect what has finished
            time.sleep(1)
            for entry in list(running):
                run, process, log, since = entry
                if process.poll() is None:
                    continue
                log.close()
                running.remove(entry)
                run.exit_code, run.wall_s = process.returncode, time.monotonic() - since
                run.status, run.rows = judge(run, (out / f"{run.name}.log").read_text(errors="replace"))
                done += 1
                progress(f"view_runs: {run.name} {run.status} after {run.wall_s:.0f} s "
                         f"({done} of {len(runs)} done, {time.monotonic() - started:.0f} s in all)", flush=True)
    finally:
        for _, process, _, _ in running:
            if process.poll() is None:
                os.killpg(process.pid, 15)
    return time.monotonic() - started


def summary(text, bench, corner, changes):
    """Return what signoff sim printed for one bench at one point, or None."""
    for line in text.splitlines():
        match = sweep.SUMMARY.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        printed = dict(change.split("=", 1) for change in match["changes"].split())
        if printed == changes:
            return match["summary"]
    return None


def judge(run, text):
    """Return the status of a finished run and the lines of the rows that it judged."""
    rows = [line.strip() for line in text.splitlines() if line.startswith("row ")]
    if run.exit_code not in (0, 1):
        return f"failed: signoff sim exited with {run.exit_code}", rows
    printed = summary(text, run.bench, run.corner, run.changes)
    if printed is None:
        return "failed: signoff sim printed no result for this point", rows
    if not FIGURE_START.match(printed):
        return f"failed: {printed}", rows
    return "ok", rows


def read_log(path):
    """Return [(name, text)] of every line of a log that sign-off reads as a figure, in order."""
    found = []
    for line in Path(path).read_text(errors="replace").split("\n"):
        failed = FAILED_MEASURE.match(line)
        if failed:
            found.append(((failed[1] or failed[2]).lower(), "failed"))
            continue
        match = VALUE.match(line)
        if match and match[3].strip() != "bytes.":
            found.append((match[1].lower(), match[2]))
    return found


def read_figures(folder):
    """Return [(name, value text)] of one run folder as sign-off reads it, refusing a value that is no number."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise ViewError(f"{folder}: holds no run.log, post.log or command.log")
    figures = []
    for log in logs:
        # sign-off takes a post script's figure over the deck's of the same name
        found = read_log(log)
        names = {name for name, _ in found}
        figures = [(name, text) for name, text in figures if name not in names] + found
    for name, text in figures:
        if not NUMBER.fullmatch(text):
            raise ViewError(f"{folder}: {name} = '{text}' is not a number")
        records.number(NUMBER.fullmatch(text)[1], f"{folder}: {name}")
    return [(name, NUMBER.fullmatch(text)[1]) for name, text in figures]


def check_figures(figures, expected, printed, where):
    """Refuse a missing figure and one that the logs and sign-off's summary give differently."""
    values = {}
    for name, text in figures:
        values.setdefault(name, []).append(float(text))
    missing = [name for name in expected if name not in values]
    if missing:
        raise ViewError(f"{where}: no {', '.join(missing)} printed")
    for item in MORE.sub("", printed or "").split(", "):
        if not SHOWN.fullmatch(item):
            continue
        name, shown = SHOWN.fullmatch(item).groups()
        numbers = values.get(name.lower())
        if numbers is None:
            raise ViewError(f"{where}: sign-off printed {name}, which its logs do not hold")
        low, high = min(numbers), max(numbers)
        read = f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"
        if shown != read:
            raise ViewError(f"{where}: sign-off printed {name}={shown}, its logs give {read}")


def gather(runs, out, results):
    """Write figures.csv and the model records, and return the reasons that the gathering failed."""
    lines, failures = [], []
    models = results / "model"
    models.mkdir(parents=True, exist_ok=True)
    for run in runs:
        if run.status != "ok":
            failures.append(f"{run.name}: {run.status}")
            continue
        folder = run.folder(out)
        try:
            figures = read_figures(folder)
            printed = summary((out / f"{run.name}.log").read_text(errors="replace"), run.bench, run.corner, run.changes)
            check_figures(figures, EXPECTED[run.bench], printed, run.name)
            if run.bench in MODEL_BENCHES:
                records.read_model(folder / "model.json", run.corner)
                shutil.copyfile(folder / "model.json", models / f"{run.bench}_{run.corner}.json")
        except (ViewError, records.RecordError) as error:
            run.status = f"failed: {error}"
            failures.append(f"{run.name}: {error}")
            continue
        lines += [{"bench": run.bench, "corner": run.corner, "at": run.at, "name": name, "value": text}
                  for name, text in figures]
    if not failures:
        with open(results / "figures.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, ["bench", "corner", "at", "name", "value"])
            writer.writeheader()
            writer.writerows(lines)
    return failures, len(lines)


def tree():
    """Return the commit of the work tree and whether it holds no change."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode or changes.returncode:
        raise ViewError(f"git cannot read the tree: {(commit.stderr or changes.stderr).strip()}")
    return {"commit": commit.stdout.strip(), "clean": not changes.stdout.strip()}


def write_runs(path, runs, out, jobs, model_jobs, wall_s, state, date, failures):
    record = {
        "tree": state,
        "date": date,
        "jobs": jobs,
        "model_jobs": model_jobs,
        "wall_s": round(wall_s, 1),
        "runs": [{"name": run.name, "bench": run.bench, "corner": run.corner, "at": run.at,
                  "command": run.shown(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out),
                  "wall_s": round(run.wall_s, 1), "exit_code": run.exit_code, "status": run.status,
                  "rows": run.rows} for run in runs],
        "failures": failures,
    }
    path.write_text(json.dumps(record, indent=1) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    parser.add_argument("--model-jobs", type=int, default=1, help="decks at once in each model testbench")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "view" / "runs", help="folder for the sign-off runs")
    parser.add_argument("--results", type=Path, default=ROOT / "build" / "view",
                        help="folder for figures.csv, runs.json and the model records")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    args = parser.parse_args(arguments)
    if args.jobs < 1 or args.model_jobs < 1:
        parser.error("--jobs and --model-jobs take a count of at least 1")
    out, results = args.out.resolve(), args.results.resolve()
    corners = tuple(args.corner.split(","))

    # clear the last results, so that a failed run leaves none that look current
    results.mkdir(parents=True, exist_ok=True)
    (results / "figures.csv").unlink(missing_ok=True)
    shutil.rmtree(results / "model", ignore_errors=True)

    # run
    state, date = tree(), datetime.now(timezone.utc).isoformat(timespec="seconds")
    runs = plan(corners, args.model_jobs, args.jobs)
    progress(f"view_runs: {len(runs)} runs at {', '.join(corners)}, {args.jobs} cores, "
             f"{args.model_jobs} deck at once in each model testbench, tree {state['commit'][:7]}"
             f"{'' if state['clean'] else ' with changes'}", flush=True)
    wall_s = execute(runs, out, args.jobs)

    # gather
    failures, count = gather(runs, out, results)
    write_runs(results / "runs.json", runs, out, args.jobs, args.model_jobs, wall_s, state, date, failures)
    if failures:
        for failure in failures:
            print(f"view_runs: failed, {failure}", file=sys.stderr)
        print(f"view_runs: {len(failures)} of {len(runs)} runs failed, see {results / 'runs.json'}", file=sys.stderr)
        return 1
    progress(f"view_runs: wrote {results / 'figures.csv'} ({count} figures), {results / 'runs.json'} and "
             f"{len(corners) * len(MODEL_BENCHES)} model records, {wall_s:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
