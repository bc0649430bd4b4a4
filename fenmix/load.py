"""Load of the mixer model."""
import math
from pathlib import Path

import numpy as np

from fenmix.decks import AC_SWEEP, RECORD_S, if_lines, transient, write_run
from fenmix.fit import IF_BAND, mean_of_sides, two_tone
from fenmix.model import DEFAULT_PLAN, tone_amplitude
from fenmix.records import margin_db, read_wrdata, sweep_points, window
from fenmix.spice import SpiceError
from fenmix.tones import F1, F2

LOAD_SETTLE_S = 20e-9
LOAD_STEP_S = 5e-12

# The load's test tones are the quad's IF current at the model's own two-tone level
PIN_DBM = -25.0

# AC test currents and points
LOAD_POINTS = DEFAULT_PLAN.load_points
LOAD_KEYS = dict(zip(DEFAULT_PLAN.load_points, DEFAULT_PLAN.load_keys))
DIFF_TEST = (0.5, -0.5)
CM_TEST = (0.5, 0.5)

# Device probes
INJECTOR_P = "@m.xload.xm1.msky130_fd_pr__pfet_01v8_lvt"
INJECTOR_N = "@m.xload.xm2.msky130_fd_pr__pfet_01v8_lvt"

LOAD_VECTORS = {"vdd": "v(vdd)", "voutp": "v(outp)", "voutn": "v(outn)", "iinjp": f"{INJECTOR_P}[id]",
                "iinjn": f"{INJECTOR_N}[id]"}
LOAD_COLUMNS = tuple(LOAD_VECTORS)
LOAD_TWOTONE_COLUMNS = ("iq", "vout")


def test_current(sides):
    """Return the alter lines that set the AC test current of each side, P first."""
    return "\n".join(f"alter @itest_{side}[acmag] = {abs(current):g}\nalter @itest_{side}[acphase] = "
                     f"{0 if current > 0 else 180}" for side, current in zip("pn", sides))


def load_deck(run_dir, header, netlist, wiring, i_side, parameters=()):
    ac_lets = """let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vdiff_re = real(vdiff)
let vdiff_im = imag(vdiff)
let vcm_re = real(vcm)
let vcm_im = imag(vcm)"""
    operating = "\n".join(f"let {name} = {vector}" for name, vector in LOAD_VECTORS.items())
    body = f"""* operating point from a short run at rest, because wrdata writes an op plot without a scale
tran 10p 2n 1n 10p
linearize
{operating}
wrdata load_op.dat {" ".join(LOAD_COLUMNS)}

* differential test current
{test_current(DIFF_TEST)}
{AC_SWEEP}
{ac_lets}
wrdata load_diff.dat vdiff_re vdiff_im vcm_re vcm_im

* common-mode test current
{test_current(CM_TEST)}
{AC_SWEEP}
{ac_lets}
wrdata load_cm.dat vdiff_re vdiff_im vcm_re vcm_im"""
    return write_run(Path(run_dir) / "load_run.sp", "Fenmix load block run", (header, netlist, wiring, "load.sp"),
                     [f".param i_side={i_side:.9e}", *parameters], " ".join(LOAD_VECTORS.values()), body)


def load_twotone_deck(run_dir, header, netlist, wiring, i_side, v_drain, a_if1, a_if2, parameters=(),
                      plan=DEFAULT_PLAN):
    body = f"""* differential IF two-tone into the load
{transient(LOAD_STEP_S, LOAD_SETTLE_S, RECORD_S)}
let iq = vquad_p#branch - vquad_n#branch
let vout = v(outp) - v(outn)
wrdata load_twotone.dat {" ".join(LOAD_TWOTONE_COLUMNS)}"""
    tones = f".param i_side={i_side:.9e} v_drain={v_drain:.9e} a_if1={a_if1:.9e} a_if2={a_if2:.9e}"
    return write_run(Path(run_dir) / "load_twotone_run.sp", "Fenmix load block two-tone run",
                     (header, netlist, wiring, "load_twotone.sp"), [tones, *if_lines(plan), *parameters],
                     "vquad_p#branch vquad_n#branch v(outp) v(outn)", body)


def fit_load(operating, differential, common, i_side, plan=DEFAULT_PLAN):
    """Return the load section from its operating point and its two AC records."""
    vdd = float(np.mean(operating["vdd"]))
    injector = [abs(float(np.mean(operating[name]))) for name in ("iinjp", "iinjn")]
    resistor = [i_side - current for current in injector]
    if min(resistor) <= 0:
        raise SpiceError("the injectors carry all of the side current, so the loads cannot be read")
    drops = [vdd - float(np.mean(operating[name])) for name in ("voutp", "voutn")]
    sides = [drop / current for drop, current in zip(drops, resistor)]
    return {
        "z_diff": {key: differential[f]["vdiff"] / (DIFF_TEST[0] - DIFF_TEST[1])
                   for f, key in zip(plan.load_points, plan.load_keys)},
        "z_cm": {key: common[f]["vcm"] / mean_of_sides(*CM_TEST) for f, key in zip(plan.load_points, plan.load_keys)},
        "r_side": mean_of_sides(*sides),
        "i_resistor": mean_of_sides(*resistor),
        "i_injector": mean_of_sides(*injector),
    }


def fit_load_cubic(window, z_low, z_high, plan=DEFAULT_PLAN):
    """Return the load's envelope cubic z3 of v = Z_L(f) i + z3 |i|^2 i and its figures.

    i is the current from the load into the quad probes and v the differential output. The probe
    current carries a little IM3 of its own through the quad's drain capacitance, so Z_L at each
    IM3 frequency (z_low at 80 MHz, z_high at 140 MHz at the 1.8 GHz LO) takes its share out first.
    """
    run = two_tone(window, "iq", "vout", plan.if_tones, plan.if_tones, IF_BAND)
    y1, y2, y_low, y_high = run.outputs
    low, high = run.sides(z_low, z_high)
    z3 = mean_of_sides(low, high)
    figures = {
        "z3_floor_margin_db": margin_db(abs(z3), run.sigma()),
        "load_im3_dbc": max(20 * math.log10(abs(y_low / y1)), 20 * math.log10(abs(y_high / y2))),
        "load_tone_mv": 1e3 * min(abs(y1), abs(y2)),
        "z3_low_over_high_db": 20 * math.log10(abs(low / high)),
    }
    return z3, figures


def read_load(run_dir, i_side, plan=DEFAULT_PLAN):
    """Return the load section and the load's impedance at the IF tones and their IM3 from the load deck's records."""
    run_dir = Path(run_dir)
    _, operating = read_wrdata(run_dir / "load_op.dat", LOAD_COLUMNS)
    differential = sweep_points(run_dir / "load_diff.dat", ("vdiff", "vcm"), (*plan.load_points, *plan.if_tones))
    common = sweep_points(run_dir / "load_cm.dat", ("vdiff", "vcm"), plan.load_points)
    impedance = {frequency: differential[frequency]["vdiff"] / (DIFF_TEST[0] - DIFF_TEST[1])
                 for frequency in plan.if_tones}
    return fit_load(operating, differential, common, i_side, plan), impedance


def if_amplitudes(base, plan=DEFAULT_PLAN):
    """Return the quad's peak IF current of each tone at the model's two-tone level, from a core record."""
    scale = tone_amplitude(PIN_DBM)
    return tuple(abs(base.tone("iq", tone)) * scale / abs(base.tone("vrf", rf))
                 for tone, rf in ((plan.if1, F1), (plan.if2, F2)))


def read_load_twotone(run_dir, impedance, plan=DEFAULT_PLAN):
    """Return the load's z3 and its figures from the two-tone record."""
    record = window(Path(run_dir) / "load_twotone.dat", LOAD_TWOTONE_COLUMNS, LOAD_SETTLE_S, RECORD_S)
    return fit_load_cubic(record, impedance[plan.im3_low], impedance[plan.im3_high], plan)
