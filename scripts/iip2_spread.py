#!/usr/bin/env python3
"""Whole-mixer IIP2 and LO feedthrough over mismatch samples beside the model's draws."""
import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
import sweep  # noqa: E402

SAMPLES = 8
SEED = 12
# 10 dB above the two-tone testbench's -25 dBm a tone, where a sample's IM2 clears the floor
A_RF_V = 40.32e-3
MEDIAN_LIMIT_DB = 3.0
FIGURES = ("iip2_dbm", "pin_dbm", "im2_floor_margin_db", "lo_feedthrough_mv")
PRINTED = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$")

TRANSISTORS = sweep.Invocation("samples", ("twotone_spread",), ("tt",), {"a_rf": [A_RF_V]},
                               samples=SAMPLES, seed=SEED)
MODEL = sweep.Invocation("model", ("model",), ("tt",))


def sample_figures(folder):
    """Return the figures that the post script of one sample printed, refusing a missing one."""
    log = folder / "post.log"
    if not log.is_file():
        raise records.RecordError(f"{log}: missing, the sample did not run")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        reason = sweep.refusal(folder) or "no refusal in its log"
        raise records.RecordError(f"{log}: no {', '.join(missing)} printed ({reason})")
    return found


def rank_pct(value, draws):
    """Return the share of the model's draws at or below value, in percent."""
    return 100.0 * float(np.mean(np.asarray(draws) <= value))


def compare(sample_dir, model_json):
    """Return one row per sample and the summary rows."""
    folders = sorted(path for path in sample_dir.iterdir() if path.is_dir() and "sample" in path.name)
    if len(folders) != SAMPLES:
        raise records.RecordError(f"{sample_dir}: {len(folders)} sample folders, expected {SAMPLES}")
    model = records.read_json(model_json)
    if records.item(model, model_json, "corner") != "tt":
        raise records.RecordError(f"{model_json}: written for corner {model['corner']}, not tt")
    iip2_draws = records.series(model, model_json, "draws", "iip2_dbm")
    feedthrough_draws = records.series(model, model_json, "draws", "feedthrough_mv")

    rows, iip2, feedthrough = [], [], []
    for folder in folders:
        found = sample_figures(folder)
        iip2.append(found["iip2_dbm"])
        feedthrough.append(found["lo_feedthrough_mv"])
        rows.append({
            "sample": folder.name,
            "iip2_dbm": f"{found['iip2_dbm']:.2f}",
            "iip2_rank_pct": f"{rank_pct(found['iip2_dbm'], iip2_draws):.1f}",
            "lo_feedthrough_mv": f"{found['lo_feedthrough_mv']:.4g}",
            "feedthrough_rank_pct": f"{rank_pct(found['lo_feedthrough_mv'], feedthrough_draws):.1f}",
            "pin_dbm": f"{found['pin_dbm']:.2f}",
            "im2_floor_margin_db": f"{found['im2_floor_margin_db']:.1f}",
            "status": "ok",
        })

    # medians of the samples against the model's
    iip2_gap = statistics.median(iip2) - float(np.median(iip2_draws))
    feedthrough_ratio = statistics.median(feedthrough) / float(np.median(feedthrough_draws))
    state = "met" if abs(iip2_gap) <= MEDIAN_LIMIT_DB else f"missed: the medians differ by {iip2_gap:+.2f} dB"
    rows.append({"sample": "median of the samples", "iip2_dbm": f"{statistics.median(iip2):.2f}",
                 "lo_feedthrough_mv": f"{statistics.median(feedthrough):.4g}", "status": "ok"})
    rows.append({"sample": "median of the model's draws", "iip2_dbm": f"{np.median(iip2_draws):.2f}",
                 "lo_feedthrough_mv": f"{np.median(feedthrough_draws):.4g}", "status": "ok"})
    rows.append({"sample": "samples less model", "iip2_dbm": f"{iip2_gap:+.2f}",
                 "lo_feedthrough_mv": f"x {feedthrough_ratio:.3g}", "status": "ok", "medians": state})
    return rows, state


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps" / "iip2_spread",
                        help="folder for the two sign-off runs")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "sweeps" / "iip2_spread.csv")
    args = parser.parse_args()
    out = args.out.resolve()

    # run the samples and the model at tt side by side
    try:
        text, wall_s = sweep.run([TRANSISTORS, MODEL], out, args.jobs)
        outcome = sweep.find(sweep.parse_summary(text), "model", "tt")
        if outcome.fault:
            raise records.RecordError(f"{MODEL.shown()}: {outcome.fault}")
        model_json = sweep.point_folder(out, MODEL, outcome) / "model.json"
        rows, state = compare(out / TRANSISTORS.name / "spec" / "twotone_spread", model_json)
    except (records.RecordError, sweep.SweepError) as error:
        print(f"iip2_spread: failed, {error}", file=sys.stderr)
        return 1

    # record and print
    columns, shown = sweep.table(rows)
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as handle:
        handle.write(f"# generated by make iip2-spread, every drawn leaf extracted, {wall_s:.0f} s of wall time\n")
        handle.write(f"# transistors: {TRANSISTORS.shown()}\n# model: {MODEL.shown()}\n")
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        writer.writerows(rows)
    print(shown)
    print(f"iip2_spread: {state}; wrote {args.csv}, {wall_s:.0f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
