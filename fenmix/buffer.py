"""IF buffer of the mixer model."""
from pathlib import Path

from fenmix.decks import AC_SWEEP, RECORD_S, STEP_MV, STEP_S, if_lines, threshold_lines, transient, write_run
from fenmix.fit import (IF_BAND, IM2, agreement, fit_cubic, floor_mean, mean_of_sides, second_order, step_margin_db,
                        two_tone)
from fenmix.model import DEFAULT_PLAN, IF_RESPONSE
from fenmix.netlist import joined_cards, kit_mosfets, nodes_of, subcircuit
from fenmix.records import margin_db, sweep_points, window
from fenmix.spice import SpiceError

BUFFER_SETTLE_S = 20e-9
FOLLOWER_MODEL = "sky130_fd_pr__nfet_01v8"


def follower_probes(netlist, header, cell="fenmix_buffer"):
    """Return the probe of every device of the P follower (gate OUTP, source IFP) in one buffer subcircuit.

    The schematic holds one device and the drawn buffer one per finger, under names that
    extraction gives and with drain and source in either order, so the devices are found by
    model and nets.
    """
    ports, body = subcircuit(netlist, cell)
    ports = [port.lower() for port in ports]
    for net in ("outp", "ifp"):
        if net not in ports:
            raise SpiceError(f"{netlist}: {cell} has no port {net}")
    inner = kit_mosfets(header)
    probes = []
    for card in joined_cards(body):
        tokens = card.lower().split()
        nodes = nodes_of(tokens)
        if tokens[0].startswith("x") and len(nodes) == 5 and nodes[4] == FOLLOWER_MODEL \
                and nodes[1] == "outp" and "ifp" in (nodes[0], nodes[2]):
            probes.append(f"@m.xbuffer.{tokens[0]}.{inner[FOLLOWER_MODEL]}")
    if not probes:
        raise SpiceError(f"{netlist}: {cell} holds no {FOLLOWER_MODEL} with its gate on OUTP and source on IFP")
    return probes


def buffer_points(plan):
    return {"a1_im2": IM2, "a1_lo": plan.lo}


def buffer_deck(run_dir, header, netlist, wiring, v_out, a_if1, a_if2, parameters=(), plan=DEFAULT_PLAN):
    run = transient(STEP_S, BUFFER_SETTLE_S, RECORD_S)
    follower_raise, follower_restore = threshold_lines(follower_probes(wiring, header, "fenmix_buffer_model"))
    lets = "let vout = v(outp) - v(outn)\nlet vif = v(ifp) - v(ifn)"
    body = f"""* clean IF two-tone at OUTP and OUTN
{run}
{lets}
wrdata buffer_base.dat vout vif

* the same with a {STEP_MV:g} mV threshold step on the P follower
{follower_raise}
{run}
{lets}
wrdata buffer_step.dat vout vif
{follower_restore}

* small signal
{AC_SWEEP}
{lets}
let vout_re = real(vout)
let vout_im = imag(vout)
let vif_re = real(vif)
let vif_im = imag(vif)
wrdata buffer_ac.dat vout_re vout_im vif_re vif_im"""
    tones = f".param v_out={v_out:.9e} a_if1={a_if1:.9e} a_if2={a_if2:.9e}"
    return write_run(Path(run_dir) / "buffer_run.sp", "Fenmix buffer block run", (header, netlist, wiring, "buffer.sp"),
                     [tones, *if_lines(plan), *parameters], "v(outp) v(outn) v(ifp) v(ifn)", body)


def fit_buffer(base, step, ac, v_out, plan=DEFAULT_PLAN):
    """Return the buffer section and its fit figures from its records."""
    cubic = fit_cubic([two_tone(base, "vout", "vif", plan.if_tones, plan.if_tones, IF_BAND, clean=True)])
    im2_base = second_order(base, "vif", base.tone("vout", plan.if1), base.tone("vout", plan.if2))
    im2_step = second_order(step, "vif", step.tone("vout", plan.if1), step.tone("vout", plan.if2))
    points = buffer_points(plan)
    section = {
        "a1": cubic.k1,
        "a1_f2": cubic.k1_second,
        "a1_im2": ac[points["a1_im2"]]["vif"] / ac[points["a1_im2"]]["vout"],
        "a1_lo": ac[points["a1_lo"]]["vif"] / ac[points["a1_lo"]]["vout"],
        "a3": cubic.k3,
        "a2_per_mv": (im2_step - im2_base) / STEP_MV,
        "dc_per_mv": (step.mean("vif") - base.mean("vif")) / STEP_MV,
        "v_outp": v_out,
    }
    figures = {
        "a3_floor_margin_db": cubic.margin_db,
        "buffer_im2_step_floor_margin_db": step_margin_db(base, step, "vif"),
    }
    return section, figures


def fit_buffer_cubic(runs, gain, plan=DEFAULT_PLAN):
    """Return the buffer's envelope cubic a3 of v_if = A1(f) v_out + a3 |v_out|^2 v_out from the core records.

    In the core the followers also see the quad's ripple at twice the LO on OUTP and OUTN, which the
    buffer deck's clean two-tone leaves out, and it raises their IM3. gain gives A1 at any frequency, so
    that the IM3 that the output already carries is taken out at 80 and 140 MHz (at the 1.8 GHz LO) first.
    The runs' a3 are weighted as the core's other cubics are, base run first.
    """
    estimates, sigmas = [], []
    for run in runs:
        missing = [name for name in ("vout", "vif") if name not in run.columns]
        if missing:
            raise SpiceError(f"a core record for the buffer's cubic holds no {', '.join(missing)}")
        tone = two_tone(run, "vout", "vif", plan.if_tones, plan.if_tones, IF_BAND)
        estimates.append(mean_of_sides(*tone.sides(complex(gain(plan.im3_low)), complex(gain(plan.im3_high)))))
        sigmas.append(tone.sigma())
    a3, combined = floor_mean(estimates, sigmas)
    magnitude_db, phase_deg = agreement(estimates)
    return a3, {
        "a3_core_floor_margin_db": margin_db(abs(a3), combined),
        "a3_core_high_over_base_db": magnitude_db,
        "a3_core_high_over_base_deg": phase_deg,
    }


def read_buffer(run_dir, v_out, plan=DEFAULT_PLAN):
    """Return the buffer section and figures from the buffer deck's records."""
    run_dir = Path(run_dir)
    base = window(run_dir / "buffer_base.dat", ("vout", "vif"), BUFFER_SETTLE_S, RECORD_S)
    step = window(run_dir / "buffer_step.dat", ("vout", "vif"), BUFFER_SETTLE_S, RECORD_S)
    ac = sweep_points(run_dir / "buffer_ac.dat", ("vout", "vif"), buffer_points(plan).values())
    return fit_buffer(base, step, ac, v_out, plan)


def if_response(load_dir, buffer_dir, frequencies=IF_RESPONSE, plan=DEFAULT_PLAN):
    """Return {IF: load impedance times buffer gain, over their value at the plan's IF} from the block AC records.

    The transconductor and the quad work at the RF and the LO, so with the RF held at 1.900 GHz
    the IF response of the chain is that of the load and the buffer alone.
    """
    load = sweep_points(Path(load_dir) / "load_diff.dat", ("vdiff",), (*frequencies, plan.if1))
    buffer = sweep_points(Path(buffer_dir) / "buffer_ac.dat", ("vout", "vif"), (*frequencies, plan.if1))

    def chain(frequency):
        return load[frequency]["vdiff"] * buffer[frequency]["vif"] / buffer[frequency]["vout"]

    reference = chain(plan.if1)
    if reference == 0:
        raise SpiceError(f"{buffer_dir}: the load and buffer carry nothing at {plan.if1:g} Hz")
    return {frequency: chain(frequency) / reference for frequency in frequencies}
