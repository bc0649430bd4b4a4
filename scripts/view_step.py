#!/usr/bin/env python3
"""Tolerance run of the view's maximum step."""
import argparse
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ci_count  # noqa: E402
import sweep  # noqa: E402

from fenmix import viewbench  # noqa: E402

CONFIG = "signoff/fenmix_view.toml"
# the view's figure of each part, and how far it may move when the step is halved
MOVES = {
    "view_gain": ("view_gain_db", 0.02),
    "view_twotone": ("view_iip3_dbm", 0.1),
    "view_wide": ("view_wide_gain_db", 0.02),
}


def seconds(text):
    """Read a step given as 8e-12 or 8p."""
    text = text.strip().lower()
    scale = 1e-12 if text.endswith("p") else 1.0
    return float(text.removesuffix("p")) * scale


def run_figures(out, invocation, outcome):
    """Return the accepted time points and ngspice seconds of one point's view decks."""
    folder = sweep.point_folder(out, invocation, outcome)
    points, spent = 0, 0.0
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise ci_count.CountError(f"{deck}: no log beside it")
        count, ngspice_s = ci_count.read_run(deck, log)
        points += count
        spent += ngspice_s
    return points, spent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", nargs="*", type=seconds,
                        help="proposed steps, as 8e-12 or 8p (default: the testbench's own)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps" / "view_step",
                        help="folder for the sign-off runs and the table")
    args = parser.parse_args()
    proposed = sorted(set(args.steps or [viewbench.VIEW_STEP_S]), reverse=True)
    steps = sorted({value for step in proposed for value in (step, step / 2)}, reverse=True)
    out = args.out.resolve()

    # run the view alone at tt, every proposed step and its half
    os.environ["FENMIX_VIEW_ONLY"] = "1"
    invocation = sweep.Invocation("runs", tuple(MOVES), ("tt",), {"view_step": steps}, config=CONFIG)
    try:
        text, wall_s = sweep.run([invocation], out, args.jobs)
    except sweep.SweepError as error:
        print(f"view step: failed, {error}", file=sys.stderr)
        return 1
    outcomes = sweep.parse_summary(text)

    # read each point's figure and its time points
    measured, rows = {}, []
    for step in steps:
        for bench, (figure, _) in MOVES.items():
            outcome = sweep.find(outcomes, bench, "tt", view_step=float(sweep.word(step)))
            folder = sweep.point_folder(out, invocation, outcome)
            state = sweep.status(outcome, folder, (figure,))
            row = {"step_ps": f"{step * 1e12:g}", "bench": bench, "figure": figure, "value": "", "moved": "",
                   "time_points": "", "ngspice_s": ""}
            if state == "ok":
                measured[step, bench] = outcome.figures[figure]
                row["value"] = f"{outcome.figures[figure]:.4f}"
                try:
                    points, spent = run_figures(out, invocation, outcome)
                    row |= {"time_points": points, "ngspice_s": f"{spent:.1f}"}
                except ci_count.CountError as error:
                    state = f"failed: {error}"
            rows.append(row | {"status": state})

    # judge each proposed step against its half
    held = []
    for step in proposed:
        failures = []
        for bench, (figure, limit) in MOVES.items():
            if (step, bench) not in measured or (step / 2, bench) not in measured:
                failures.append(f"{figure} missing")
                continue
            move = measured[step, bench] - measured[step / 2, bench]
            next(row for row in rows if row["step_ps"] == f"{step * 1e12:g}" and row["bench"] == bench)["moved"] = \
                f"{move:+.4f}"
            if abs(move) > limit:
                failures.append(f"{figure} moves {move:+.4f}, over {limit:g}")
        print(f"view step: {step * 1e12:g} ps against {step * 1e12 / 2:g} ps: "
              f"{'; '.join(failures) if failures else 'holds'}", flush=True)
        if not failures:
            held.append(step)

    # record the table beside the runs
    columns, shown = sweep.table(rows)
    with open(out / "view_step.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows(rows)
    print(shown)
    print(f"view step: {wall_s:.0f} s of wall time, table in {out / 'view_step.csv'}")
    if not held:
        print("view step: no proposed step holds", file=sys.stderr)
        return 1
    print(f"view step: the longest step that holds is {max(held) * 1e12:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
