"""Model testbench."""
import argparse
import cmath
import copy
import fcntl
import json
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix import buffer, core, coupling, decks, gain, load, mismatch, model, noise, spice
from fenmix.fit import check_margins
from fenmix.netlist import CORE_WIRING, MACRO, MODEL, VIEW_SUFFIX, net_totals, schematic_macro, upper_levels

COMPARE_DECK = MODEL / "compare.sp"
COMPARE_RECORD = "compare.dat"
DRAWS = 1000
DRAW_SEED = 1900
SWEEP_DBM = np.arange(-40.0, -4.0, 1.0)

# decks at once in a bench run by hand; CI hands down its own count in FENMIX_MODEL_JOBS
JOBS = 4

# how often a pool whose every shared slot is held looks again
SLOT_POLL_S = 0.1

# stimulus parameters that signoff sim --at may set: signoff writes them into the header, where the
# decks' own defaults would win, so the testbench puts them after each deck's
STIMULUS = ("a_lo",)
progress = spice.reporter("model")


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
# the figures that the testbench of an option prints, under the option's name
MODE_FIGURES = ("gain_error_db", "model_gain_db", "transistor_gain_db", "model_small_signal_gain_db",
                "model_iip3_dbm", "nf_ssb_db")

# fit figures that the testbench prints beside the model's own
PRINTED_FITS = ("load_im3_dbc", "load_tone_mv", "z3_floor_margin_db", "im2_systematic_floor_margin_db",
                "im2_offset_floor_margin_db", "deck_iip3_dbm")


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
    levels = [f".include {path}" for path in upper_levels(netlist)]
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
    return [*decks.plan_lines(mode.plan), *mode.stimulus]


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


# Pool

@dataclass(frozen=True)
class Run:
    """One deck of the pool, in a folder of its own named after it.

    write(folder, *needed) writes the deck from what the runs named in needs returned, and
    read(folder), where given, returns what this run gives the runs that need it.
    """

    name: str
    write: object
    read: object = None
    needs: tuple = ()


def job_count():
    """Return how many decks the pool runs at once."""
    text = os.environ.get("FENMIX_MODEL_JOBS")
    if text is None:
        return JOBS
    if not text.isdigit() or int(text) < 1:
        raise spice.SpiceError(f"FENMIX_MODEL_JOBS is '{text}', not a count of decks")
    return int(text)


class Slots:
    """The slot files that the pools of every model testbench of one CI run share.

    .ci/run names their folder in FENMIX_MODEL_SLOTS. Each slot is a file held with flock while one
    deck runs, so a process that dies frees its slot. A bench run by hand shares nothing.
    """

    def __init__(self, folder=None):
        folder = folder if folder is not None else os.environ.get("FENMIX_MODEL_SLOTS")
        self.paths = sorted(Path(folder).glob("slot_*")) if folder else None
        if folder and not self.paths:
            raise spice.SpiceError(f"FENMIX_MODEL_SLOTS names {folder}, which holds no slot_* file")

    def take(self):
        """Return a held slot, True where nothing is shared, or None while every slot is held."""
        if self.paths is None:
            return True
        for path in self.paths:
            stream = open(path, "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return stream
            except BlockingIOError:
                stream.close()
        return None

    @staticmethod
    def give(held):
        if held is not True:
            held.close()


def run_pool(run_dir, runs, jobs, slots=None):
    """Run the decks at most jobs at once and return {name: what its read returned}.

    A deck starts once every run that it needs has been read and a shared slot is free, the first of
    the list first, so the list holds the longest runs first. A run that fails stops every other one,
    and nothing more starts.
    """
    spice.environment("SPICE_USERINIT_DIR")
    slots = slots or Slots()
    waiting, running, results = list(runs), {}, {}
    try:
        while waiting or running:
            ready = [run for run in waiting if all(name in results for name in run.needs)]
            for run in ready[:jobs - len(running)]:
                held = slots.take()
                if held is None:
                    break
                waiting.remove(run)
                folder = Path(run_dir) / run.name
                folder.mkdir(parents=True, exist_ok=True)
                try:
                    deck = run.write(folder, *(results[name] for name in run.needs))
                    process = spice.start(deck, deck.with_suffix(".log"))
                except BaseException:
                    slots.give(held)
                    raise
                running[process.pid] = (run, process, deck, held)
            if not running:
                if not ready:
                    raise spice.SpiceError(f"{', '.join(run.name for run in waiting)} need runs that the pool lacks")

                # every shared slot is held by the decks of other testbenches
                time.sleep(SLOT_POLL_S)
                continue

            # wait for any run, so that the next one starts as soon as a slot is free
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            run, process, deck, held = running.pop(pid)
            slots.give(held)
            spice.check(deck, deck.with_suffix(".log"), process, status, usage, "model")
            results[run.name] = run.read(deck.parent) if run.read else None
    finally:
        for _, process, deck, held in running.values():
            process.kill()
            process.wait()
            slots.give(held)
            progress(f"stopped {deck.name}")
    return results


def corner_runs(header, netlist, wiring, seeded, devices, mode=DEFAULT_MODE):
    """Return every run of the corner, longest first, a run that others wait for counted with them."""
    plan = mode.plan
    parameters, every = [*stimulus(), *mode.stimulus], mode.blocks

    def core_run(name):
        return Run(f"core_{name}", lambda folder: core.core_deck(folder, name, header, netlist, wiring, devices,
                                                                 parameters, plan),
                   lambda folder: core.read_core(folder, name))

    def load_deck(folder, base):
        progress(f"load deck, {base.mean('iq_cm') * 1e3:.4f} mA a side")
        return load.load_deck(folder, header, netlist, wiring, base.mean("iq_cm"), every)

    def twotone_deck(folder, base):
        v_drain = (base.mean("vdp") + base.mean("vdn")) / 2
        a_if1, a_if2 = load.if_amplitudes(base, plan)
        progress(f"load two-tone, {a_if1 * 1e6:.2f} and {a_if2 * 1e6:.2f} uA peak, quad sources at {v_drain:.4f} V")
        return load.load_twotone_deck(folder, header, netlist, wiring, base.mean("iq_cm"), v_drain, a_if1, a_if2,
                                      every, plan)

    def buffer_deck(folder, base):
        v_out, a_if1, a_if2 = base.mean("vout_cm"), abs(base.tone("vout", plan.if1)), abs(base.tone("vout", plan.if2))
        progress(f"buffer deck, {v_out:.4f} V with tones of {a_if1 * 1e3:.2f} and {a_if2 * 1e3:.2f} mV peak")
        return buffer.buffer_deck(folder, header, netlist, wiring, v_out, a_if1, a_if2, every, plan)

    base, point = ("core_base",), ("mismatch_operating",)
    return [
        *(core_run(name) for name in core.core_records(devices)),
        Run("buffer", buffer_deck, needs=base),
        Run("compare", lambda folder: compare_deck(folder, header, netlist, comparison_lines(mode))),
        Run("load_twotone", twotone_deck, needs=base),
        Run("mismatch_operating", lambda folder: mismatch.operating_deck(folder, header, netlist, wiring, every),
            mismatch.read_operating),
        Run("mismatch_buffer", lambda folder, at: mismatch.buffer_deck(folder, seeded, netlist, wiring, at, every),
            needs=point),
        Run("mismatch_load", lambda folder, at: mismatch.load_deck(folder, seeded, netlist, at, every), needs=point),
        Run("noise_core", lambda folder: noise.core_deck(folder, header, netlist, wiring, every, plan)),
        Run("mismatch_quad", lambda folder, at: mismatch.quad_deck(folder, seeded, netlist, at), needs=point),
        Run("load", load_deck, needs=base),
        Run("mismatch_pair", lambda folder, at: mismatch.pair_deck(folder, seeded, netlist, at), needs=point),
        Run("noise_load", lambda folder, base: noise.load_deck(folder, header, netlist, wiring, base.mean("iq_cm"),
                                                               every, plan), needs=base),
        Run("noise_resistor", lambda folder: noise.resistor_deck(folder, header)),
    ]


def characterise(run_dir, header, netlist, mode=DEFAULT_MODE, jobs=JOBS):
    """Return the block record of this corner in one of the macro's modes, its fit figures and the comparison
    run's gain and tone power."""
    plan = mode.plan
    record = {
        "corner": spice.environment("SIGNOFF_CORNER"),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(spice.environment("SIGNOFF_VDD")),
        "temp": float(spice.environment("SIGNOFF_TEMP")),
        "tones": {"f1": model.F1, "f2": model.F2, "f_lo": plan.lo, "pin_dbm": -25.0},
    }
    progress(f"LO at {plan.lo / 1e9:.3f} GHz, IF at {plan.if1 / 1e6:.0f} MHz")
    for line in [*stimulus(), *mode.stimulus]:
        progress(f"stimulus {line}")
    for line in mode.blocks:
        progress(f"stimulus of every block deck {line}")
    couplings = macro_couplings(netlist)

    # the generated includes that every deck shares
    run_dir.mkdir(parents=True, exist_ok=True)
    wiring, macro = decks.write_wiring(run_dir, netlist)
    shares = macro.summary()
    views = ", ".join(f"{count} in {cell}{VIEW_SUFFIX}" for cell, count in shares["views"].items())
    progress(f"wiring of the macro in {wiring.name}: {shares['core']} capacitors in {CORE_WIRING}, {views}")
    progress(f"{shares['lumped']} capacitors between two blocks, {shares['lumped_farads'] * 1e15:.2f} fF, "
             "lumped to VSS at each end")
    progress(f"{shares['links']} capacitors on the load's inner links, {shares['links_farads'] * 1e15:.2f} fF, left out")
    drawn = not schematic_macro(netlist)
    if not drawn:
        progress("the macro is its schematic, so the block decks take no wiring and no RF-to-LO coupling")
    devices = decks.coupling_devices(couplings, macro, drawn=drawn)
    seeded = mismatch.mismatch_header(header, run_dir)
    noise.check_source_temperature()

    # every deck of the corner in one pool
    runs = corner_runs(header, netlist, wiring, seeded, devices, mode)
    removed = f"with and without {len(devices)} RF-to-LO couplings" if devices else "without couplings to remove"
    progress(f"{len(runs)} decks at an LO of {plan.lo / 1e9:.3f} GHz, {jobs} at once, the core's records {removed} "
             "first")
    started = time.monotonic()
    results = run_pool(run_dir, runs, jobs)
    progress(f"every deck run in {time.monotonic() - started:.0f} s")

    sections, fits = fit_blocks(run_dir, results, devices, plan)
    check_margins(fits, drawn)
    record.update(as_json({"capacitance": net_totals(macro.core, drawn), "wiring": shares, **sections}))
    for name, value in fits.items():
        progress(f"fit {name} {value:.2f}")
    record["mismatch"] = mismatch.mismatch_section(run_dir)
    record["noise"] = noise.noise_densities(run_dir, netlist, plan)
    return record, fits, gain.measure(run_dir / "compare" / COMPARE_RECORD, model.F1, plan.lo)


def fit_blocks(run_dir, results, devices, plan=model.DEFAULT_PLAN):
    """Return the block sections (complex values as Python complex) and the fit figures from the pool's records."""
    base, step, high = results["core_base"], results["core_step"], results["core_high"]
    transconductor, figures = core.fit_transconductor([base, high], core.core_ac(run_dir / "core_base", plan), plan)
    quad, quad_figures = core.fit_quad([base, high], step, plan)
    figures.update(quad_figures)
    systematic, systematic_figures = (core.fit_systematic(high, results["core_uncoupled"]) if devices
                                      else core.no_systematic())
    figures.update(systematic_figures)
    figures["deck_iip3_dbm"], figures["deck_im3_over_floor_db"] = core.chain_iip3_dbm(base, plan)
    operating = {
        "v_outp": base.mean("voutp"),
        "v_outn": base.mean("voutn"),
        "v_out": base.mean("vout_cm"),
        "i_side": quad["i_side"],
        "id_side": transconductor["id_side"],
        "v_lo_cm": base.mean("vlo_cm"),
        "v_dp": base.mean("vdp"),
        "v_dn": base.mean("vdn"),
    }

    # load and buffer at the core's operating point and IF amplitude
    block_load, impedance = load.read_load(run_dir / "load", quad["i_side"], plan)
    block_load["z3"], load_figures = load.read_load_twotone(run_dir / "load_twotone", impedance, plan)
    figures.update(load_figures)
    block_buffer, buffer_figures = buffer.read_buffer(run_dir / "buffer", operating["v_out"], plan)
    figures.update(buffer_figures)

    # the buffer's cubic from the core records, where the followers see the quad's ripple too
    gain_line = model.line_through(plan.if1, block_buffer["a1"], plan.if2, block_buffer["a1_f2"])
    deck_a3 = block_buffer["a3"]
    block_buffer["a3"], cubic_figures = buffer.fit_buffer_cubic([base, high], gain_line, plan)
    cubic_figures["a3_deck_over_core_db"] = 20 * math.log10(abs(deck_a3 / block_buffer["a3"]))
    figures.update(cubic_figures)

    # IM2 that an output offset turns differential, at the IF
    block_load["im2_per_offset"], offset_figures = core.fit_offset_im2(base, results["core_offset"], step,
                                                                       block_load["z_diff"]["20e6"],
                                                                       block_buffer["a1_im2"])
    figures.update(offset_figures)
    sections = {"transconductor": transconductor, "quad": quad, "load": block_load, "buffer": block_buffer,
                "systematic": systematic, "operating": operating}
    response = buffer.if_response(run_dir / "load", run_dir / "buffer", plan=plan)
    sections["if_response"] = {f"{frequency:g}": value for frequency, value in response.items()}
    figures["gain_estimate_db"] = small_signal_gain_db(sections, plan)
    second = transconductor["y1_f2"] * quad["c1"] * impedance[plan.if2] * block_buffer["a1_f2"]
    figures["gain_estimate_f2_db"] = 20 * math.log10(abs(second))
    return sections, figures


def small_signal_gain_db(record, plan=model.DEFAULT_PLAN):
    """Return 20 log10 |y1 c1 z_diff(IF) a1| of a record with complex values."""
    chain = (record["transconductor"]["y1"] * record["quad"]["c1"] * record["load"]["z_diff"][plan.load_keys[1]]
             * record["buffer"]["a1"])
    return 20 * math.log10(abs(chain))


def as_json(value):
    """Return a record with every complex value as [real, imaginary]."""
    if isinstance(value, dict):
        return {key: as_json(item) for key, item in value.items()}
    if isinstance(value, complex):
        return [value.real, value.imag]
    return value


def evaluate(run_dir, header, netlist, mode=DEFAULT_MODE, jobs=JOBS):
    """Return the figures and the results record of the model against the transistors."""
    record, fits, (transistor_db, pin_dbm) = characterise(run_dir, header, netlist, mode, jobs)
    (run_dir / "blocks.json").write_text(json.dumps(record, indent=1) + "\n")

    # evaluate the model at the comparison run's stimulus
    mixer = model.Mixer(record)
    model_db = mixer.gain_db(pin_dbm=pin_dbm, tones=1)
    sweep = mixer.sweep(SWEEP_DBM).as_dict() | {"p1db_dbm": mixer.p1db_dbm()}
    phasors = mixer.spectrum(-25.0, tones=2)
    spectrum = {"pin_dbm": -25.0, "frequency_hz": list(phasors),
                "amplitude_v": [abs(value) for value in phasors.values()]}
    draws = mixer.draws(DRAWS, seed=DRAW_SEED)
    noise = mixer.noise_figure()
    step = mixer.iip2_dbm(model.Mismatch(dv1=decks.STEP_MV), systematic=False)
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
        "iip2_step_quad_dbm": quad_alone.iip2_dbm(model.Mismatch(dv1=decks.STEP_MV), systematic=False),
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model testbench at the corner that sign-off sets")
    parser.add_argument("--mode", choices=MODES, help="an option of the macro, its figures printed under its name")
    args = parser.parse_args(arguments)
    mode = MODES[args.mode] if args.mode else DEFAULT_MODE
    try:
        header = Path(spice.environment("SIGNOFF_HEADER"))
        netlist = Path(spice.environment("SIGNOFF_NETLIST"))
        run_dir = Path(spice.environment("SIGNOFF_DIR"))
        figures, results = evaluate(run_dir, header, netlist, mode, job_count())
    except (spice.SpiceError, model.ModelError, gain.GainError) as error:
        print(f"model: failed, {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = children.ru_utime + children.ru_stime
    progress(f"ngspice CPU time {cpu_s:.0f} s")
    progress("nf_ssb_db is an estimate from block .noise densities, not a periodic noise analysis")
    results["cpu_s"] = cpu_s
    (run_dir / "model.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    printed = {f"{args.mode}_{name}": figures[name] for name in MODE_FIGURES} if args.mode else figures
    for name, value in printed.items():
        note = " estimate from block .noise densities" if name.endswith("nf_ssb_db") else ""
        print(f"{name} = {value:.4f}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
