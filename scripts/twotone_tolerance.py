#!/usr/bin/env python3
"""Two-tone IM3 against halved reltol and maximum step."""
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from corner_header import corner, header  # noqa: E402
from fenmix import tones  # noqa: E402

DECK = ROOT / "benches" / "twotone.sp"
OUT = ROOT / "build" / "tolerance"
NOMINAL_RELTOL = 1e-3
IM3_MOVE_LIMIT_DB = 0.5
TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
max_steps = {}


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def variant_deck(name, reltol, step_scale):
    """Write one self-contained copy of the two-tone deck."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {ROOT / line.split()[1]}"
        body.append(line)
    text = "\n".join(body)

    def scaled(match):
        step, stop, start, maximum = (seconds(value) for value in match.groups())
        max_steps[name] = maximum * step_scale
        return f"tran {step * step_scale:.4g} {stop:.4g} {start:.4g} {maximum * step_scale:.4g}"

    text = TRAN.sub(scaled, text)
    netlists = "\n".join(f".include {path}" for path in sorted((ROOT / "build" / "netlist").glob("*.spice")))
    run_dir = OUT / name
    run_dir.mkdir(parents=True, exist_ok=True)
    # use the kit's ngspice start-up, as sign-off does, because it bins multi-finger devices
    spinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (run_dir / ".spiceinit").write_text("set num_threads=1\n" + spinit.read_text())
    deck = run_dir / "run.sp"
    deck.write_text(
        f"{lines[0]}\n{header(corner('tt'), os.environ.get('PDK_ROOT', '/opt/pdk'))}"
        f".options reltol={reltol:g}\n{netlists}\n{text}\n"
    )
    return run_dir


def simulate(run_dir):
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"twotone_tolerance: ngspice failed in {run_dir}, see run.log")
    return tones.measure(tones.read_record(run_dir / "twotone_base.dat"))


def main():
    variants = {"nominal": (NOMINAL_RELTOL, 1.0), "tight": (NOMINAL_RELTOL / 2, 0.5)}
    run_dirs = {name: variant_deck(name, *settings) for name, settings in variants.items()}
    print(f"twotone_tolerance: running {', '.join(run_dirs)} at tt", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(run_dirs, pool.map(simulate, run_dirs.values())))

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
        reltol, scale = variants[name]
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
