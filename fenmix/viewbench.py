"""Behavioural view testbench."""
import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fenmix import gain, records, spice, tones, twotone
from fenmix.netlist import MACRO, ROOT, subcircuit, upper_levels

BENCHES = ROOT / "benches"
VIEW_LIB = ROOT / "view" / "fenmix_view.lib"
VIEW_MODULE = "fenmix_view"
WRAPPER = "view.spice"
PINS = ("VDD", "VSS", "RFP", "RFN", "LOP", "LON", "IREF", "EN", "IFP", "IFN", "DEGP", "DEGN", "TAIL", "LOBP",
        "LOBN", "LOBUF", "IFW")
SIDES = ("view", "macro")

# The view's maximum step of each part in every deck that sets tran_step, while the transistor decks
# keep their own. Each is the longest step of the tolerance run at tt (make view-step) whose half
# moves the view's gain by at most 0.02 dB or its IIP3 by at most 0.1 dB. At 8 ps the two-tone read
# the IIP3 0.3 dB low and its upper IM3 rose 10.3 dB for the 3 dB step.
VIEW_STEPS_S = {"gain": 8e-12, "twotone": 4e-12, "wide": 8e-12}

# the step tolerance of a linearized record, as the gain post script allows
STEP_TOLERANCE = 1e-3

INCLUDED = re.compile(r"^\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
INNER_PROBE = re.compile(r"\bv\(xdut\.[^)]*\)", re.IGNORECASE)
STEP_PARAMETER = re.compile(r"^\.param\b.*\btran_step\s*=", re.IGNORECASE | re.MULTILINE)
IF_OFF = re.compile(r"^if_off_mv = (\S+)$")
ACCEPTED = re.compile(r"^Accepted timepoints = (\d+)\s*$", re.MULTILINE)
progress = spice.reporter("view")


class ViewError(spice.SpiceError):
    """A view or a deck that the testbench cannot run."""


# Decks

def view_step(part):
    """Return the view's maximum step in seconds, from sign-off's view_step where a tolerance run sets it."""
    text = os.environ.get("SIGNOFF_VIEW_STEP")
    if not text:
        return VIEW_STEPS_S[part]
    try:
        step = float(text)
    except ValueError:
        raise ViewError(f"view_step is '{text}', not a step in seconds") from None
    if not 0 < step < 1e-9:
        raise ViewError(f"view_step is {step:g} s, outside 0 to 1 ns")
    return step


def view_only():
    """Return whether the transistors are left out, as the tolerance run of the view's step asks."""
    text = os.environ.get("FENMIX_VIEW_ONLY", "")
    if text not in ("", "0", "1"):
        raise ViewError(f"FENMIX_VIEW_ONLY is '{text}', not 0 or 1")
    return text == "1"


def own_include(path):
    """Return whether a testbench's include is one that the cells and the fixture replace."""
    return path.startswith(("build/netlist/", "build/lvs/", "spice/")) or path == "benches/fixture.spice"


def without_inner_probes(lines):
    """Return a deck's lines without what reads the macro's inner nets.

    The view has no inner nets, so both sides lose the probes of xdut.* and every control line that
    reads a vector made from them; the decks of the two sides then differ in the macro alone.
    """
    kept, lost, inside = [], set(), False
    for line in lines:
        words = line.split()
        word = words[0].lower() if words else ""
        if word in (".control", ".endc"):
            inside = word == ".control"
        if not inside or not words or line.lstrip().startswith("*"):
            kept.append(line)
            continue
        if word == "save":
            vectors = [vector for vector in words[1:] if not INNER_PROBE.fullmatch(vector)]
            if vectors:
                kept.append(" ".join(["save", *vectors]))
            continue
        if INNER_PROBE.search(line) or any(re.search(rf"(?<![\w.]){re.escape(name)}\b", line) for name in lost):
            if word == "let" and len(words) > 1:
                lost.add(words[1].split("=")[0])
            continue
        kept.append(line)
    return kept


def deck_text(source, header, cells, extra=()):
    """Return a project testbench with sign-off's header, the cells and the fixture in place of its own
    includes, extra before its control block and no probe of the macro's inner nets."""
    title, *body = Path(source).read_text().splitlines()
    kept = []
    for line in body:
        match = INCLUDED.match(line.strip())
        if match and not own_include(match[1]):
            raise ViewError(f"{source}: includes {match[1]}, which is neither a cell nor the fixture")
        if not match:
            kept.append(line)
    if not any(line.strip().lower() == ".control" for line in kept):
        raise ViewError(f"{source}: no control block")
    includes = [f".include {Path(path).resolve()}" for path in (header, cells, *upper_levels(cells))]
    lines = []
    for line in without_inner_probes(kept):
        if line.strip().lower() == ".control":
            lines += extra
        lines.append(line)
    return "\n".join([title, *includes, *lines]) + "\n"


def macro_pins(netlist):
    """Return the macro's pins as the simulated netlist defines them, refusing any other order than the view's."""
    ports, _ = subcircuit(netlist, MACRO)
    if [port.upper() for port in ports] != list(PINS):
        raise ViewError(f"{netlist}: {MACRO} has the pins {' '.join(ports)}, the view {' '.join(PINS)}")
    return ports


def write_wrapper(folder, netlist, corner, library=None):
    """Write the macro's subcircuit holding the view of the corner, and return its path."""
    library = Path(library or VIEW_LIB)
    if not library.is_file():
        raise ViewError(f"{library} is missing, so the view has no parameters")
    model = f"{VIEW_MODULE}_{corner}"
    if not re.search(rf"(?im)^\.model\s+{re.escape(model)}\s+{VIEW_MODULE}\b", library.read_text()):
        raise ViewError(f"{library} holds no .model {model} {VIEW_MODULE} card")
    pins = " ".join(macro_pins(netlist))
    lines = ["* Fenmix behavioural view in place of the macro", f".include {library.resolve()}",
             f".subckt {MACRO} {pins}", f"nview {pins} {model}", f".ends {MACRO}", ""]
    path = Path(folder) / WRAPPER
    path.write_text("\n".join(lines))
    return path


def write_deck(folder, name, header, cells, extra=()):
    """Write benches/NAME.sp into folder and return the deck's path."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{folder.name}.sp"
    deck.write_text(deck_text(BENCHES / f"{name}.sp", header, cells, extra))
    return deck


def step_lines(name, step):
    """Return the view's step for a deck that sets tran_step, after the deck's own, so that it wins."""
    if not STEP_PARAMETER.search((BENCHES / f"{name}.sp").read_text()):
        return []
    return [f".param tran_step={step:g}"]


# Records

def accepted_points(log):
    return sum(int(count) for count in ACCEPTED.findall(Path(log).read_text(errors="replace")))


def check_step(spacing, path, step):
    """Refuse a view record that was not linearized at the view's step."""
    if abs(spacing - step) > STEP_TOLERANCE * step:
        raise ViewError(f"{path}: record step {spacing * 1e12:.3f} ps, not the view's {step * 1e12:.3f} ps")


def gain_figures(folder, step=None):
    log, record = folder / f"{folder.name}.log", folder / gain.RECORD
    rf_hz, lo_hz = gain.tone_plan(log)
    gain_db, _ = gain.measure(record, rf_hz, lo_hz)
    if step:
        times, _ = records.read_wrdata(record, ["vif", "vrf"], min_rows=3, uniform=True, error=gain.GainError)
        check_step((times[-1] - times[0]) / (len(times) - 1), record, step)
    return {"gain_db": gain_db}


def supply_figures(folder, step=None):
    [(value,)] = records.echoed(folder / f"{folder.name}.log", IF_OFF, "if_off_mv", count=1, error=ViewError)
    return {"if_off_mv": value}


def twotone_figures(folder, step=None):
    found = twotone.figures(folder)
    if step:
        for name in (twotone.BASE_RECORD, twotone.STEP_RECORD):
            check_step(tones.read_record(folder / name).step, folder / name, step)
    return {"iip3_dbm": found["iip3_dbm"], "im3_step_db": found["im3_step_db"]}


@dataclass(frozen=True)
class Part:
    """The testbench decks of one part, run in this order on each side, and the figures compared.

    compared maps a side's figure to the name of its difference, the view's less the macro's, and
    prefix comes before every printed name.
    """

    decks: tuple
    compared: dict
    prefix: str = ""


READERS = {"gain": gain_figures, "gain_wide": gain_figures, "supply": supply_figures, "twotone": twotone_figures}
PARTS = {
    "gain": Part(("gain", "supply"), {"gain_db": "gain_difference_db"}),
    "twotone": Part(("twotone",), {"iip3_dbm": "iip3_difference_db"}),
    "wide": Part(("gain_wide",), {"gain_db": "gain_difference_db"}, "wide_"),
}


# Runs

def run_side(run_dir, side, part, header, cells, step=None):
    """Run every deck of a part on one side and return its figures and its accepted time points."""
    figures, points = {}, 0
    for name in part.decks:
        # write and run the deck in a folder of its own
        folder = Path(run_dir) / f"{side}_{name}"
        deck = write_deck(folder, name, header, cells, step_lines(name, step) if step else [])
        started = time.monotonic()
        spice.run(deck)
        count = accepted_points(deck.with_suffix(".log"))
        progress(f"{deck.name}: {count} accepted time points in {time.monotonic() - started:.1f} s")

        # read its records as the sign-off post scripts do
        figures |= READERS[name](folder, step)
        points += count
    return figures, points


def printed_figures(part, sides):
    """Return the figures to print: each side's under its name, then each difference of the two."""
    printed = {}
    for side, figures in sides.items():
        printed |= {f"{side}_{part.prefix}{name}": value for name, value in figures.items()}
    if len(sides) == len(SIDES):
        for name, difference in part.compared.items():
            printed[f"{part.prefix}{difference}"] = sides["view"][name] - sides["macro"][name]
    return printed


def evaluate(part_name, run_dir, header, netlist, corner):
    part = PARTS[part_name]
    step = view_step(part_name)
    wrapper = write_wrapper(run_dir, netlist, corner)
    progress(f"part {part_name} at {corner}: the view {VIEW_MODULE}_{corner} at a {step * 1e12:g} ps maximum step")
    cells = {"view": wrapper, "macro": netlist}

    # run the view first, because its decks take seconds
    sides = {}
    for side in SIDES[:1] if view_only() else SIDES:
        started = time.monotonic()
        sides[side], points = run_side(run_dir, side, part, header, cells[side], step if side == "view" else None)
        progress(f"{side}: {points} accepted time points in {time.monotonic() - started:.1f} s")
    return printed_figures(part, sides)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="behavioural view against the macro at the corner that sign-off sets")
    parser.add_argument("part", choices=PARTS)
    args = parser.parse_args(arguments)
    try:
        header = Path(spice.environment("SIGNOFF_HEADER"))
        netlist = Path(spice.environment("SIGNOFF_NETLIST"))
        run_dir = Path(spice.environment("SIGNOFF_DIR"))
        corner = spice.environment("SIGNOFF_CORNER")
        figures = evaluate(args.part, run_dir, header, netlist, corner)
    except (spice.SpiceError, gain.GainError, tones.TwoToneError) as error:
        print(f"view: failed, {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
