#!/usr/bin/env python3
"""Whole-mixer systematic and random IIP2 beside the model's."""
import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
import sweep  # noqa: E402

from fenmix import coupling, tones  # noqa: E402
from fenmix.spice import SpiceError  # noqa: E402

SAMPLES = 8
SEED = 12
BENCH = "twotone_spread"
RECORD = "twotone_base.dat"
# 10 dB above the two-tone testbench's -25 dBm a tone, where a sample's IM2 clears the floor
A_RF_V = 40.32e-3
SYSTEMATIC_AIM_DB = 1.0
COUPLED_CELLS = ("fenmix",)
EXTRACTED = ROOT / "build" / "extracted"
SYSTEMATIC_ROW = "systematic, as extracted less without the RF-to-LO couplings"
SUMMARY = ("median of the samples", "median of the model's draws", "samples less model")
INFORMATION = "for information only, the median of 8 samples cannot judge the model"


class SpreadError(Exception):
    pass


def progress(message):
    print(f"iip2_spread: {message}", flush=True)


def extractions(out):
    """Write the macro's extraction as it is and without its RF-to-LO capacitors, and return the folders."""
    command = ["signoff", "extract", sweep.CONFIG, *COUPLED_CELLS]
    progress(" ".join(command))
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0:
        raise SpreadError(f"{' '.join(command)} exited with {completed.returncode}: {completed.stderr.strip()}")
    folders = {name: out / "netlists" / name for name in ("extracted", "uncoupled")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    for cell in COUPLED_CELLS:
        source = EXTRACTED / f"{cell}.spice"
        shutil.copyfile(source, folders["extracted"] / source.name)
        removed = coupling.strip(source, [cell], folders["uncoupled"] / source.name)
        left = coupling.couplings(folders["uncoupled"] / source.name, cell)
        if left:
            raise SpreadError(f"{cell}: {len(left)} RF-to-LO capacitors left after stripping")
        progress(f"{cell}: removed {len(removed)} RF-to-LO capacitors ({', '.join(removed)})")
    return folders


def scratch_config(out, name, folder, config=ROOT / sweep.CONFIG):
    """Write a copy of the mixer's configuration that simulates the given extraction of the macro."""
    lines = Path(config).read_text().splitlines()
    written, placed, cell = [], set(), None
    for line in lines:
        # drop the configuration's own extraction of a coupled cell, which the scratch copy replaces
        if cell in placed and line.strip().startswith("extracted = "):
            continue
        if line.strip().startswith("["):
            cell = None
        written.append(line)
        match = re.fullmatch(r'name = "(\w+)"', line.strip())
        if match and match[1] in COUPLED_CELLS and written[-2].strip() == "[[cell]]":
            written.append(f'extracted = "{folder / (match[1] + ".spice")}"')
            placed.add(match[1])
            cell = match[1]
    missing = [cell for cell in COUPLED_CELLS if cell not in placed]
    if missing:
        raise SpreadError(f"{config}: no [[cell]] entry for {', '.join(missing)}")
    path = out / f"{name}.toml"
    path.write_text(f"# scratch copy of {sweep.CONFIG} written by make iip2-spread\n" + "\n".join(written) + "\n")
    return path


def invocations(out, folders, bench=BENCH):
    """Return the stages of runs: the two without mismatch, the samples, and the model."""
    extracted = scratch_config(out, "extracted", folders["extracted"])
    uncoupled = scratch_config(out, "uncoupled", folders["uncoupled"])
    at = {"a_rf": [A_RF_V]}
    nominal = sweep.Invocation("nominal", (bench,), ("tt",), at, config=extracted)
    stripped = sweep.Invocation("uncoupled", (bench,), ("tt",), at, config=uncoupled)
    samples = sweep.Invocation("samples", (bench,), ("tt",), at, samples=SAMPLES, seed=SEED, config=extracted)
    model = sweep.Invocation("model", ("model",), ("tt",))
    return {"nominal": nominal, "uncoupled": stripped, "samples": samples, "model": model}


def shown(invocation):
    """Return the command of a run with the scratch configuration's path relative to the project."""
    text = invocation.shown()
    config = Path(invocation.config)
    if config.is_absolute() and config.is_relative_to(ROOT):
        text = text.replace(str(config), str(config.relative_to(ROOT)))
    return text


def point_record(out, invocation):
    """Return the two-tone record of a run without samples, whether or not its post script refused it."""
    outcome = sweep.find([], invocation.benches[0], "tt", a_rf=A_RF_V)
    return tones.read_record(sweep.point_folder(out, invocation, outcome) / RECORD)


def rank_pct(value, draws):
    """Return the share of the model's draws at or below value, in percent."""
    return 100.0 * float(np.mean(np.asarray(draws) <= value))


def systematic_row(nominal, uncoupled, model):
    """Return the row of the IM2 that the RF-to-LO couplings add, read by difference."""
    predicted = model["systematic_dbm"]
    row = {"sample": SYSTEMATIC_ROW, "lo_at_rf_dbm": f"{lo_at_rf_dbm(nominal):.2f}",
           "model_iip2_dbm": f"{predicted:.2f}"}
    try:
        added = tones.measure_im2(nominal, reference=uncoupled, check_floor=False)
    except tones.TwoToneError as error:
        return row | {"iip2_dbm": "", "status": f"failed: {error.fault}"}, None
    read = {
        "pin_dbm": f"{added.pin_dbm:.2f}",
        "im2_floor_margin_db": f"{added.floor_margin_db:.1f}",
    }
    model_margin = {"model_floor_margin_db": f"{model['systematic_margin_db']:.1f}"}
    if added.floor_margin_db < tones.FLOOR_MARGIN_DB:
        # bound the IIP2 where the difference holds no IM2 clear of its floor: an IM2 within the
        # floor margin would have been read, so the IM2 lies under the floor times that margin
        if added.im2 <= 0:
            return row | read | {"iip2_dbm": "", "status": "failed: the difference holds no IM2 at all"}, None
        limit = added.floor * 10 ** (tones.FLOOR_MARGIN_DB / 20)
        above = added.iip2_dbm + 20 * math.log10(added.im2 / limit)
        return row | {"iip2_dbm": "", "iip2_above_dbm": f"{above:.1f}", "im2_uv": ""} | read | {
            "model_minus_transistors_db": "",
            "status": records.BOUND,
            **model_margin,
            "medians": (f"not judged, the transistors' difference holds no IM2 clear of its floor: its IM2 lies "
                        f"{added.floor_margin_db:.1f} dB above the floor of {added.floor * 1e6:.3g} uV, under "
                        f"{tones.FLOOR_MARGIN_DB:g} dB, so the IM2 that the couplings add lies under "
                        f"{limit * 1e6:.3g} uV"),
        }, None
    difference = predicted - added.iip2_dbm
    judged = model["systematic_margin_db"] >= tones.FLOOR_MARGIN_DB
    if judged:
        aim = f"aim of {SYSTEMATIC_AIM_DB:g} dB {'met' if abs(difference) <= SYSTEMATIC_AIM_DB else 'missed'}"
    else:
        aim = (f"not judged, the model's difference lies {model['systematic_margin_db']:.1f} dB above its floor, "
               f"under {tones.FLOOR_MARGIN_DB:g} dB")
    return row | {"iip2_dbm": f"{added.iip2_dbm:.2f}", "iip2_above_dbm": "",
                  "im2_uv": f"{added.im2 * 1e6:.4g}"} | read | {
        "model_minus_transistors_db": f"{difference:+.2f}",
        "status": "ok",
        **model_margin,
        "medians": aim,
    }, difference if judged else None


def lo_at_rf_dbm(record):
    """Return the LO at the RF pins, the differential RF-pin voltage at 1.800 GHz, in dBm across 100 ohm."""
    _, amplitudes = tones.spectrum(record.vrf, record.step)
    return tones.dbm(float(amplitudes[tones.bin_index(len(record.vrf), record.step, tones.LO)]))


def sample_row(folder, nominal, model):
    """Return the row of one mismatch sample: its whole IM2, and its random part against the run without mismatch."""
    record = tones.read_record(folder / RECORD)
    whole = tones.measure_im2(record, check_floor=False)
    feedthrough_mv = tones.tone_amplitude(record, tones.LO) * 1e3
    row = {
        "sample": folder.name,
        "iip2_dbm": f"{whole.iip2_dbm:.2f}",
        "iip2_rank_pct": f"{rank_pct(whole.iip2_dbm, model['iip2']):.1f}",
        "lo_feedthrough_mv": f"{feedthrough_mv:.4g}",
        "feedthrough_rank_pct": f"{rank_pct(feedthrough_mv, model['feedthrough']):.1f}",
        "pin_dbm": f"{whole.pin_dbm:.2f}",
        "im2_floor_margin_db": f"{whole.floor_margin_db:.1f}",
    }
    try:
        random = tones.measure_im2(record, reference=nominal)
    except tones.TwoToneError as error:
        return row | {"status": f"failed: {error.fault}"}, (whole.iip2_dbm, None, feedthrough_mv)
    return row | {
        "random_iip2_dbm": f"{random.iip2_dbm:.2f}",
        "random_floor_margin_db": f"{random.floor_margin_db:.1f}",
        "random_rank_pct": f"{rank_pct(random.iip2_dbm, model['random']):.1f}",
        "status": "ok",
    }, (whole.iip2_dbm, random.iip2_dbm, feedthrough_mv)


def read_model(model_json):
    model = records.read_model(model_json, "tt")
    return {
        "systematic_dbm": records.figure(model, model_json, "figures", "iip2_systematic_dbm"),
        "systematic_margin_db": records.figure(model, model_json, "figures", "im2_systematic_floor_margin_db"),
        "iip2": records.series(model, model_json, "draws", "iip2_dbm"),
        "random": records.series(model, model_json, "draws", "iip2_random_dbm"),
        "feedthrough": records.series(model, model_json, "draws", "feedthrough_mv"),
    }


def compare(out, runs, model_json):
    """Return every row and the systematic gap (None where it could not be read)."""
    model = read_model(model_json)
    nominal = point_record(out, runs["nominal"])
    uncoupled = point_record(out, runs["uncoupled"])
    first, gap = systematic_row(nominal, uncoupled, model)
    rows = [first]

    sample_dir = out / runs["samples"].name / "spec" / BENCH
    folders = sorted(path for path in sample_dir.iterdir() if path.is_dir() and "sample" in path.name)
    if len(folders) != SAMPLES:
        raise records.RecordError(f"{sample_dir}: {len(folders)} sample folders, expected {SAMPLES}")
    measured = []
    for folder in folders:
        row, figures = sample_row(folder, nominal, model)
        rows.append(row)
        measured.append(figures)

    # medians beside the model's, for information only
    whole = statistics.median(figures[0] for figures in measured)
    randoms = [figures[1] for figures in measured if figures[1] is not None]
    feedthrough = statistics.median(figures[2] for figures in measured)
    random_median = statistics.median(randoms) if randoms else None
    rows.append({"sample": SUMMARY[0], "iip2_dbm": f"{whole:.2f}", "lo_feedthrough_mv": f"{feedthrough:.4g}",
                 "random_iip2_dbm": "" if random_median is None else f"{random_median:.2f}", "status": "ok"})
    rows.append({"sample": SUMMARY[1], "iip2_dbm": f"{np.median(model['iip2']):.2f}",
                 "lo_feedthrough_mv": f"{np.median(model['feedthrough']):.4g}",
                 "random_iip2_dbm": f"{np.median(model['random']):.2f}", "status": "ok"})
    rows.append({"sample": SUMMARY[2], "iip2_dbm": f"{whole - np.median(model['iip2']):+.2f}",
                 "lo_feedthrough_mv": f"x {feedthrough / np.median(model['feedthrough']):.3g}",
                 "random_iip2_dbm": "" if random_median is None else f"{random_median - np.median(model['random']):+.2f}",
                 "status": "ok", "medians": INFORMATION})
    return rows, gap


def run_stages(out, runs, jobs, stages):
    """Run the two records without mismatch together, then the samples, then the model, and return the output."""
    text, wall_s = "", 0.0
    for stage in stages:
        printed, seconds = sweep.run([runs[name] for name in stage], out, jobs)
        text += printed
        wall_s += seconds
    return text, wall_s


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps" / "iip2_spread",
                        help="folder for the sign-off runs")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "sweeps" / "iip2_spread.csv")
    parser.add_argument("--reuse", action="store_true", help="read the transistor runs already in --out")
    parser.add_argument("--model-json", type=Path, help="read this model record instead of running the model")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # run without mismatch as extracted and without the couplings, then the samples and the model at tt
    try:
        folders = {name: out / "netlists" / name for name in ("extracted", "uncoupled")} if args.reuse \
            else extractions(out)
        runs = invocations(out, folders)
        stages = [] if args.reuse else [("nominal", "uncoupled"), ("samples",)]
        if not args.model_json:
            stages.append(("model",))
        text, wall_s = run_stages(out, runs, args.jobs, stages)
        model_json = args.model_json
        if not model_json:
            outcome = sweep.find(sweep.parse_summary(text), "model", "tt")
            if outcome.fault:
                raise records.RecordError(f"{runs['model'].shown()}: {outcome.fault}")
            model_json = sweep.point_folder(out, runs["model"], outcome) / "model.json"
        rows, gap = compare(out, runs, model_json)
    except (records.RecordError, sweep.SweepError, tones.TwoToneError, SpiceError, SpreadError, OSError) as error:
        print(f"iip2_spread: failed, {error}", file=sys.stderr)
        return 1

    # record and print
    _, table = sweep.table(rows)
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    timing = "its transistor runs read again" if args.reuse else f"{wall_s:.0f} s of wall time"
    records.write_sweep(args.csv, [
        f"generated by make iip2-spread, {records.MACRO_WORDS}, {timing}",
        *(f"{name}: {shown(runs[name])}{', an earlier run read again' if args.reuse else ''}"
          for name in ("nominal", "uncoupled", "samples")),
        f"model: {f'record {args.model_json}' if args.model_json else shown(runs['model'])}"], rows)
    print(table)
    failed = [row["sample"] for row in rows if row["status"] not in records.READ]
    bounds = [row["sample"] for row in rows if row["status"] == records.BOUND]
    if gap is not None:
        print(f"iip2_spread: the model's systematic IIP2 less the transistors' is {gap:+.2f} dB "
              f"(aim {SYSTEMATIC_AIM_DB:g} dB); the samples' ranks among the draws are for information only")
    print(f"iip2_spread: wrote {args.csv}, {len(failed)} rows failed, {len(bounds)} read as a bound only, "
          f"{wall_s:.0f} s of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
