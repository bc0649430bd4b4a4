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
# the view's figure of each part, how far it may move when the step is halved, and the part's name
MOVES = {
    "view_gain": ("view_gain_db", 0.02, "gain"),
    "view_twotone": ("view_iip3_dbm", 0.1, "twotone"),
    "view_wide": ("view_wide_gain_db", 0.02, "wide"),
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
                        help="proposed steps, as 8e-12 or 8p (default: each part's own)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps" / "view_step",
                        help="folder for the sign-off runs and the table")
    args = parser.parse_args()
    proposed = sorted(set(args.steps or viewbench.VIEW_STEPS_S.values()), reverse=True)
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
        for bench, (figure, _, _) in MOVES.items():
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

    # judge each part's proposed steps against their halves
    held = {bench: [] for bench in MOVES}
    for step in proposed:
        for bench, (figure, limit, _) in MOVES.items():
            if (step, bench) not in measured or (step / 2, bench) not in measured:
                verdict = f"{figure} missing"
            else:
                move = measured[step, bench] - measured[step / 2, bench]
                next(row for row in rows if row["step_ps"] == f"{step * 1e12:g}" and row["bench"] == bench)["moved"] = \
                    f"{move:+.4f}"
                verdict = f"{figure} moves {move:+.4f}, over {limit:g}" if abs(move) > limit else "holds"
                if verdict == "holds":
                    held[bench].append(step)
            print(f"view step: {bench} at {step * 1e12:g} ps against {step * 1e12 / 2:g} ps: {verdict}", flush=True)

    # record the table beside the runs
    columns, shown = sweep.table(rows)
    with open(out / "view_step.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows(rows)
    print(shown)
    print(f"view step: {wall_s:.0f} s of wall time, table in {out / 'view_step.csv'}")
    failed = False
    for bench, (_, _, part) in MOVES.items():
        own = viewbench.VIEW_STEPS_S[part]
        longest = f"{max(held[bench]) * 1e12:g} ps" if held[bench] else "none"
        print(f"view step: {bench}, the longest step that holds is {longest}; the testbench takes {own * 1e12:g} ps")
        if own in proposed and own not in held[bench]:
            print(f"view step: {bench}'s own step of {own * 1e12:g} ps does not hold", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
