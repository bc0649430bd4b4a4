"""Self-contained variants of the two-tone deck."""
import concurrent.futures
import os
import re
import subprocess
import tomllib
from pathlib import Path

from corner_header import corner, header

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "twotone.sp"
CONFIG = ROOT / "signoff" / "fenmix.toml"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "fenmix_core.spice"
TOP_LEVEL = "spice/fenmix.spice"
TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def cell_netlists():
    """Return the cell netlists that sign-off simulates for the whole mixer, and what they are."""
    with open(CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    cells = library["cells"]
    paths = [EXTRACTED_CORE if cell == "fenmix_core" else ROOT / library["schematic"].format(cell=cell)
             for cell in cells]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"twotone_variants: {', '.join(missing)} missing, run make all and "
                         "signoff extract signoff/fenmix_core.toml fenmix_core")
    others = [cell for cell in cells if cell != "fenmix_core"]
    if "fenmix_core" in cells:
        described = f"extracted core ({EXTRACTED_CORE.relative_to(ROOT)}) with the schematics of {', '.join(others)}"
    else:
        described = f"schematic netlists of {', '.join(cells)}"
    return paths, described


def subcircuits(path):
    """Return the names of the subcircuits that a netlist defines."""
    pattern = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    return {name.lower() for name in pattern.findall(Path(path).read_text())}


def top_level(extra_lines):
    """Return the mixer's top level with extra lines placed inside its subcircuit."""
    text = (ROOT / TOP_LEVEL).read_text()
    end = re.compile(r"^\.ends fenmix\s*$", re.IGNORECASE | re.MULTILINE)
    if not end.search(text):
        raise SystemExit(f"twotone_variants: no '.ends fenmix' in {TOP_LEVEL}")
    return end.sub(lambda match: "\n".join(extra_lines) + "\n" + match.group(0), text, count=1)


def write_variant(run_dir, corner_name="tt", reltol=None, step_scale=1.0, top_lines=()):
    """Write one self-contained copy of the two-tone deck and return its maximum step."""
    netlists, _ = cell_netlists()
    listed = set().union(*(subcircuits(path) for path in netlists))
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include "):
            target = line.split()[1]
            # drop the deck's own copy of a listed cell, as sign-off does
            if subcircuits(ROOT / target) & listed:
                continue
            if target == TOP_LEVEL and top_lines:
                body.append(top_level(top_lines))
                continue
            line = f".include {ROOT / target}"
        body.append(line)
    text = "\n".join(body)

    maximum_steps = []

    def scaled(match):
        step, stop, start, maximum = (seconds(value) for value in match.groups())
        maximum_steps.append(maximum * step_scale)
        return f"tran {step * step_scale:.4g} {stop:.4g} {start:.4g} {maximum * step_scale:.4g}"

    text = TRAN.sub(scaled, text)

    # use the kit's ngspice start-up, as sign-off does, because it bins multi-finger devices
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spinit = Path(pdk_root()) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    (run_dir / ".spiceinit").write_text("set num_threads=1\n" + spinit.read_text())

    options = f".options reltol={reltol:g}\n" if reltol is not None else ""
    includes = "\n".join(f".include {path}" for path in netlists)
    (run_dir / "run.sp").write_text(
        f"{lines[0]}\n{header(corner(corner_name), pdk_root())}{options}{includes}\n{text}\n"
    )
    return max(maximum_steps)


def simulate(run_dir):
    """Run one variant in its own folder, failing on any ngspice error."""
    run_dir = Path(run_dir)
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"twotone_variants: ngspice failed in {run_dir}, see run.log")
    return run_dir


def run_all(run_dirs, jobs, measure):
    """Simulate every folder with at most jobs ngspice runs at once and measure each."""
    def one(run_dir):
        simulate(run_dir)
        return measure(run_dir)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, run_dirs))
