#!/usr/bin/env python3
"""Gain and IIP3 with more series resistance in each degeneration path."""
import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sweep  # noqa: E402

# drawn routing, heads and contacts of one path, from the scratch RC extraction of the core
ADDED_OHMS = (0.0, 2.8)
CORNERS = ("slow", "fast")
COIL_RESISTORS = re.compile(r"^(r(?:degp|degn) \S+ tail )\{r_coil\}$", re.MULTILINE)
BUILT = ("build/netlist", "build/lvs", "build/layout", "build/merged")


def copy_tree(copy):
    """Copy the project's files and its built netlists and layout into a folder of its own."""
    if copy.exists():
        shutil.rmtree(copy)
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            check=True, capture_output=True, text=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    for folder in BUILT:
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / ".venv").symlink_to(ROOT / ".venv")


def add_resistance(copy, ohms):
    """Put ohms more in series with each coil's loss, which is in series with Rs."""
    fixture = copy / "benches" / "fixture.spice"
    text, count = COIL_RESISTORS.subn(lambda match: f"{match[1]}{{r_coil + {ohms:g}}}", fixture.read_text())
    if count != 2:
        raise sweep.SweepError(f"{fixture}: found {count} coil resistors, expected rdegp and rdegn")
    fixture.write_text(text)


def simulate(where, out, jobs):
    command = ["signoff", "sim", sweep.CONFIG, "twotone", "--corner", ",".join(CORNERS), "-j", str(jobs),
               "--out", str(out)]
    print(f"degeneration_resistance: {' '.join(command)} in {where}", flush=True)
    return subprocess.Popen(command, cwd=where, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "degeneration", help="folder for the runs")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # run the tree as it is and a copy with the added resistance, side by side
    try:
        copy = out / "copy"
        copy_tree(copy)
        add_resistance(copy, ADDED_OHMS[1])
        share = max(1, args.jobs // 2)
        runs = {ADDED_OHMS[0]: (out / "nominal", simulate(ROOT, out / "nominal", share)),
                ADDED_OHMS[1]: (out / "added", simulate(copy, out / "added", share))}
        rows = []
        for ohms, (folder, process) in runs.items():
            text, _ = process.communicate()
            (out / f"{folder.name}.log").write_text(text)
            if process.returncode not in (0, 1):
                raise sweep.SweepError(f"signoff sim exited with {process.returncode}, see {out / folder.name}.log")
            outcomes = sweep.parse_summary(text)
            for corner in CORNERS:
                outcome = sweep.find(outcomes, "twotone", corner)
                point = folder / "spec" / "twotone" / corner
                state = sweep.status(outcome, point, ("gain_db", "iip3_dbm"))
                rows.append({"corner": corner, "added_ohm": f"{ohms:g}",
                             **sweep.figures(outcome, ("gain_db", "iip3_dbm"), state), "status": state})
    except (sweep.SweepError, OSError, subprocess.CalledProcessError) as error:
        print(f"degeneration_resistance: failed, {error}", file=sys.stderr)
        return 1
    wall_s = time.monotonic() - started

    # record
    path = sweep.SWEEPS / "degeneration_resistance.csv"
    invocations = [sweep.Invocation("added", ("twotone",), CORNERS)]
    rows.sort(key=lambda row: (row["corner"], float(row["added_ohm"])))
    sweep.write_csv(path, "degeneration-resistance", invocations, wall_s, rows, False,
                    [f"the added rows run on a copy of this tree with {ADDED_OHMS[1]:g} ohm more in each coil's "
                     "series loss in benches/fixture.spice"])
    print(sweep.table(rows)[1])
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"degeneration_resistance: wrote {path.relative_to(ROOT)}, {len(failed)} rows with a failure, "
          f"{wall_s:.0f} s of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
