#!/usr/bin/env python3
"""Two-tone IM3 against halved reltol and maximum step."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import twotone_variants  # noqa: E402
from fenmix import tones  # noqa: E402

OUT = ROOT / "build" / "tolerance"
NOMINAL_RELTOL = 1e-3
IM3_MOVE_LIMIT_DB = 0.5


def measure(run_dir):
    return tones.measure(tones.read_record(run_dir / "twotone_base.dat"))


def main():
    variants = {"nominal": (NOMINAL_RELTOL, 1.0), "tight": (NOMINAL_RELTOL / 2, 0.5)}
    _, netlists = twotone_variants.cell_netlists()
    max_steps = {
        name: twotone_variants.write_variant(OUT / name, "tt", reltol, scale)
        for name, (reltol, scale) in variants.items()
    }
    print(f"twotone_tolerance: running {', '.join(variants)} at tt on the {netlists}", flush=True)
    results = dict(zip(variants, twotone_variants.run_all([OUT / name for name in variants], 2, measure)))

    nominal, tight = results["nominal"], results["tight"]
    moves = {
        "im3_low": abs(tones.db(tight.im3_low / nominal.im3_low)),
        "im3_high": abs(tones.db(tight.im3_high / nominal.im3_high)),
    }
    lines = [
        "| Run | reltol | max step | IM3 at 80 MHz (dBV) | IM3 at 140 MHz (dBV) | IIP3 (dBm) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, result in results.items():
        reltol, _ = variants[name]
        lines.append(
            f"| {name} | {reltol:g} | {max_steps[name] * 1e12:g} ps | {tones.db(result.im3_low):.2f} | "
            f"{tones.db(result.im3_high):.2f} | {result.iip3_dbm:.2f} |"
        )
    worst = max(moves.values())
    lines.append(f"\nIM3 moves by {worst:.3f} dB at most (limit {IM3_MOVE_LIMIT_DB} dB).")
    report = "\n".join(lines)
    (OUT / "report.md").write_text(report + "\n")
    print(report)
    return 0 if worst < IM3_MOVE_LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
