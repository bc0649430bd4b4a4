"""Model testbench."""
import cmath
import concurrent.futures
import copy
import json
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix import blocks, coupling, gain, headroom, model, spice, spread
from fenmix.netlist import MACRO, schematic_macro

ROOT = Path(__file__).resolve().parent.parent
COMPARE_DECK = ROOT / "model" / "compare.sp"
COMPARE_RECORD = "compare.dat"
RF_HZ = 1.900e9
DRAWS = 1000
DRAW_SEED = 1900
SWEEP_DBM = np.arange(-40.0, -4.0, 1.0)
STEP_MV = 2.0

# stimulus parameters that signoff sim --at may set: signoff writes them into the header, where the
# decks' own defaults would win, so the testbench puts them after each deck's
STIMULUS = ("a_lo",)


@dataclass(frozen=True)
class Mode:
    """One option of the macro as the model testbench runs it.

    stimulus follows the core deck and the comparison run, and blocks the load, buffer, mismatch and
    noise decks too, so that each wins over the deck's own defaults. lo_hz is the LO of the tone plan,
    which every deck and the model take.
    """

    stimulus: tuple = ()
    blocks: tuple = ()
    lo_hz: float = model.LO

    @property
    def plan(self):
        return model.Plan(self.lo_hz).check()


DEFAULT_MODE = Mode()

# The buffered mode's lines reach the core deck and the comparison run alone, so its mismatch and noise
# come from the direct mode's decks. IFW switches the load's filter caps and the buffer's wide sinks,
# so every deck takes it, and the LO moves to 1.600 GHz, so that the RF at 1.900 GHz lands at a 300 MHz IF.
MODES = {
    "lobuf": Mode((".param a_lo=0", ".param a_lob=141.4m", ".param lobuf_level={vdd}",
                   ".param lobuf_from={vdd}", ".param lobuf_to={vdd}")),
    "wide": Mode((".param ifw_level={vdd}", ".param ifw_from={vdd}", ".param ifw_to={vdd}"),
                 (".param ifw_level={vdd}",), 1.600e9),
}
# the figures of each option that the modes testbench prints, under the mode's name
MODE_FIGURES = ("gain_error_db", "model_gain_db", "transistor_gain_db", "model_small_signal_gain_db",
                "model_iip3_dbm", "nf_ssb_db")

# fit figures that the testbench prints beside the model's own
PRINTED_FITS = ("load_im3_dbc", "load_tone_mv", "z3_floor_margin_db", "im2_systematic_floor_margin_db",
                "im2_offset_floor_margin_db", "deck_iip3_dbm")


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def stimulus():
    """Return the .param lines of every stimulus parameter that sign-off was given."""
    lines = []
    for name in STIMULUS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            lines.append(f".param {name}={float(value):.9g}")
    return lines


def compare_deck(run_dir, header, netlist, mode_lines=()):
    """Write the one-tone run of the whole mixer as the netlist holds it, mode_lines before its control block."""
    lines = COMPARE_DECK.read_text().splitlines()
    levels = [f".include {path}" for path in headroom.upper_levels(netlist)]
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            body += [*stimulus(), *mode_lines]
        body.append(line)
    deck = Path(run_dir) / "compare.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *levels, *body]) + "\n")
    return deck


def comparison_lines(mode):
    """Return the .param lines of a mode that the comparison run takes: its LO, then its stimulus."""
    return [*blocks.plan_lines(mode.plan), *mode.stimulus]


def transistor_gain(run_dir, header, netlist, mode=DEFAULT_MODE):
    """Return (gain in dB, tone power at the pins in dBm) of the whole mixer as the netlist holds it."""
    run_dir.mkdir(parents=True, exist_ok=True)
    plan = mode.plan
    try:
        deck = compare_deck(run_dir, header, netlist, comparison_lines(mode))
    except headroom.HeadroomError as error:
        raise spice.SpiceError(str(error)) from None
    spice.run(deck)
    try:
        return gain.measure(run_dir / COMPARE_RECORD, RF_HZ, plan.lo)
    except gain.GainError as error:
        raise spice.SpiceError(str(error)) from None


def macro_couplings(netlist):
    """Return the RF-to-LO coupling capacitors of the flat macro that the core deck removes, after
    printing their sum.

    A capacitor to one of the LO buffer's nets joins two blocks, so the block decks lump its ends to
    VSS and the difference run cannot remove it; it is printed and left out of the list.
    """
    if schematic_macro(netlist):
        progress(f"{MACRO} is its schematic, with no RF-to-LO coupling capacitors")
        return []
    found = coupling.couplings(netlist, MACRO)
    progress(f"{MACRO}: {len(found)} RF-to-LO coupling capacitors, "
             f"{coupling.per_side(found) * 1e15:+.3f} fF per side referred to the pin side")
    buffer_nets = set(coupling.LOBUF_NETS)
    to_buffer = [item for item in found if item[2] in buffer_nets]
    if to_buffer:
        progress(f"{len(to_buffer)} of them end on the LO buffer's nets, "
                 f"{coupling.per_side(to_buffer) * 1e15:+.3f} fF per side, lumped to VSS at each end")
    return [item for item in found if item[2] not in buffer_nets]


def characterise(run_dir, header, netlist, mode=DEFAULT_MODE):
    """Return the block record of this corner in one of the macro's modes."""
    plan = mode.plan
    record = {
        "corner": spice.environment("SIGNOFF_CORNER"),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(spice.environment("SIGNOFF_VDD")),
        "temp": float(spice.environment("SIGNOFF_TEMP")),
        "tones": {"f1": model.F1, "f2": model.F2, "f_lo": plan.lo, "pin_dbm": -25.0},
    }
    parameters = [*stimulus(), *mode.stimulus]
    progress(f"LO at {plan.lo / 1e9:.3f} GHz, IF at {plan.if1 / 1e6:.0f} MHz")
    for line in parameters:
        progress(f"stimulus {line}")
    for line in mode.blocks:
        progress(f"stimulus of every block deck {line}")
    started = time.monotonic()
    couplings = macro_couplings(netlist)
    sections, fits = blocks.characterise_with_figures(run_dir / "blocks", header, netlist, couplings, parameters,
                                                      plan, mode.blocks)
    record.update(blocks.as_json(sections))
    progress(f"blocks characterised in {time.monotonic() - started:.0f} s")
    for name, value in fits.items():
        progress(f"fit {name} {value:.2f}")
    started = time.monotonic()
    record["mismatch"] = spread.mismatch(run_dir / "mismatch", header, netlist, mode.blocks)
    progress(f"mismatch sigmas in {time.monotonic() - started:.0f} s")
    started = time.monotonic()
    record["noise"] = spread.noise(run_dir / "noise", header, netlist, run_dir / "blocks", record["operating"],
                                   mode.blocks, plan)
    progress(f"noise densities in {time.monotonic() - started:.0f} s")
    return record, fits


def evaluate(run_dir, header, netlist, mode=DEFAULT_MODE):
    """Return the figures and the results record of the model against the transistors."""
    # run the comparison beside the block decks, because it is the longest single run
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        comparison = pool.submit(transistor_gain, run_dir / "compare", header, netlist, mode)
        record, fits = characterise(run_dir, header, netlist, mode)
        transistor_db, pin_dbm = comparison.result()
    (run_dir / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")

    # evaluate the model at the comparison run's stimulus
    mixer = model.Mixer.from_record(record)
    model_db = mixer.gain_db(pin_dbm=pin_dbm, tones=1)
    sweep = mixer.sweep(SWEEP_DBM).as_dict() | {"p1db_dbm": mixer.p1db_dbm()}
    phasors = mixer.spectrum(-25.0, tones=2)
    spectrum = {"pin_dbm": -25.0, "frequency_hz": list(phasors),
                "amplitude_v": [abs(value) for value in phasors.values()]}
    draws = mixer.draws(DRAWS, seed=DRAW_SEED)
    noise = mixer.noise_figure()
    step = mixer.iip2_dbm(model.Mismatch(dv1=STEP_MV), systematic=False)
    quad_alone = copy.copy(mixer)
    quad_alone.im2_per_offset = 0j
    z3 = mixer.z3
    response = mixer.if_response_db()
    im3 = {block: {"dbc": 20 * math.log10(abs(value)) if value else -math.inf,
                   "deg": math.degrees(cmath.phase(value))}
           for block, value in mixer.im3_by_block(-25.0).items()}
    if not mixer.systematic_resolved:
        progress(f"note: the layout's systematic IM2 lies {mixer.systematic_margin_db:.1f} dB above the floor of "
                 f"its difference, under the {model.FLOOR_MARGIN_DB:g} dB of a measured term, so "
                 "iip2_systematic_dbm is its reading within the floor and the draws carry that reading")
    for block, value in im3.items():
        progress(f"IM3 at {mixer.plan.im3_low / 1e6:.0f} MHz at -25 dBm, {block}: {value['dbc']:.2f} dBc "
                 f"at {value['deg']:+.1f} deg")
    for group, share in noise.shares.items():
        progress(f"noise share of {group}: {100 * share:.1f}%")
    progress(f"quad crossover share of the LO period: {mixer.crossover_share:.4f}")
    if_response = {"frequency_hz": list(response), "gain_db": list(response.values()),
                   "if_1db_hz": mixer.if_corner_hz(1.0), "if_3db_hz": mixer.if_corner_hz(3.0)}
    figures = {
        "gain_error_db": abs(model_db - transistor_db),
        "model_gain_db": model_db,
        "transistor_gain_db": transistor_db,
        "transistor_pin_dbm": pin_dbm,
        "model_small_signal_gain_db": mixer.small_signal_gain_db(),
        "model_iip3_dbm": mixer.iip3_dbm(-25.0),
        "model_p1db_dbm": sweep["p1db_dbm"],
        "nf_ssb_db": noise.nf_ssb_db,
        "iip2_yield_pct": draws.yield_pct,
        "iip2_p10_dbm": draws.iip2_p10_dbm,
        "iip2_p50_dbm": draws.iip2_p50_dbm,
        "iip2_random_p50_dbm": draws.iip2_random_p50_dbm,
        "iip2_systematic_dbm": mixer.iip2_dbm(model.Mismatch()),
        "iip2_step_dbm": step,
        "iip2_step_quad_dbm": quad_alone.iip2_dbm(model.Mismatch(dv1=STEP_MV), systematic=False),
        "offset_3sigma_mv": draws.offset_3sigma_mv,
        "offset_systematic_mv": 1e3 * mixer.offset_systematic,
        "lo_feedthrough_mv": draws.feedthrough_p50_mv,
        "load_z3_mv_per_ma3": abs(z3) * 1e-6,
        "load_z3_deg": math.degrees(cmath.phase(z3)),
        **{name: fits[name] for name in PRINTED_FITS},
    }
    results = {
        "corner": record["corner"],
        "figures": figures,
        "record": record,
        "sweep": sweep,
        "spectrum": spectrum,
        "draws": draws.as_dict(),
        "if_response": if_response,
        "im3_by_block": im3,
        "noise": noise.as_dict(),
    }
    return figures, results


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    modes = "--modes" in arguments
    try:
        header = Path(spice.environment("SIGNOFF_HEADER"))
        netlist = Path(spice.environment("SIGNOFF_NETLIST"))
        run_dir = Path(spice.environment("SIGNOFF_DIR"))
        if modes:
            printed = {}
            for name, mode in MODES.items():
                progress(f"{name} mode")
                figures, results = evaluate(run_dir / name, header, netlist, mode)
                (run_dir / name / "model.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
                printed.update({f"{name}_{figure}": figures[figure] for figure in MODE_FIGURES})
        else:
            printed, results = evaluate(run_dir, header, netlist)
    except (spice.SpiceError, model.ModelError) as error:
        print(f"model: failed, {error}", file=sys.stderr)
        return 1

    cpu_s = cpu_seconds()
    progress(f"ngspice CPU time {cpu_s:.0f} s")
    progress("nf_ssb_db is an estimate from block .noise densities, not a periodic noise analysis")
    if not modes:
        results["cpu_s"] = cpu_s
        (run_dir / "model.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    for name, value in printed.items():
        note = " estimate from block .noise densities" if name.endswith("nf_ssb_db") else ""
        print(f"{name} = {value:.4f}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
