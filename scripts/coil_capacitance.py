#!/usr/bin/env python3
"""Gain and IIP3 against coil terminal capacitance."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import twotone_variants  # noqa: E402
from fenmix import tones, twotone  # noqa: E402

OUT = ROOT / "build" / "coil_capacitance"
CAPACITANCES_FF = (0, 100, 200)
CORNERS = ("slow", "fast")


def coil_lines(capacitance_ff):
    # each coil's DEGP or DEGN terminal, on top of the route estimates already there
    return [
        f"ccoil_degp DEGP VSS {capacitance_ff}f",
        f"ccoil_degn DEGN VSS {capacitance_ff}f",
    ]


def measure(run_dir):
    print(f"coil_capacitance: measuring {run_dir.name}", file=sys.stderr, flush=True)
    try:
        return twotone.figures(run_dir)
    except tones.TwoToneError as error:
        return error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    args = parser.parse_args()

    # write one deck for each capacitance and corner
    _, netlists = twotone_variants.cell_netlists()
    cases = [(capacitance, corner) for capacitance in CAPACITANCES_FF for corner in CORNERS]
    run_dirs = []
    for capacitance, corner in cases:
        run_dir = OUT / f"{capacitance}ff_{corner}"
        twotone_variants.write_variant(run_dir, corner, top_lines=coil_lines(capacitance))
        run_dirs.append(run_dir)
    print(f"coil_capacitance: {len(cases)} runs, {args.jobs} at once, on the {netlists}", flush=True)

    # simulate and tabulate
    results = twotone_variants.run_all(run_dirs, args.jobs, measure)
    lines = [
        f"Two tones at -25 dBm each, on the {netlists}.",
        "",
        "| Coil terminal capacitance per side (fF) | Corner | Gain (dB) | IIP3 (dBm) |",
        "| --- | --- | --- | --- |",
    ]
    refused = []
    for (capacitance, corner), result in zip(cases, results):
        if isinstance(result, Exception):
            refused.append(f"{capacitance} fF at {corner}: {result}")
            lines.append(f"| {capacitance} | {corner} | refused | refused |")
        else:
            lines.append(f"| {capacitance} | {corner} | {result['gain_db']:.2f} | {result['iip3_dbm']:+.2f} |")
    report = "\n".join(lines + [""] + refused)
    (OUT / "result.md").write_text(report + "\n")
    print(report)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
