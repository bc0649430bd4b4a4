"""Transconductor and quad of the mixer model."""
import math
from pathlib import Path

import numpy as np

from fenmix import spice
from fenmix.decks import MODEL, RECORD_S, STEP_MV, STEP_S, plan_lines, threshold_lines, transient, write_run
from fenmix.fit import IF_BAND, IM2, IM2_BAND, RF_BAND, agreement, fit_cubic, second_order, step_margin_db, two_tone
from fenmix.model import DEFAULT_PLAN
from fenmix.netlist import deck_parameters, spice_number
from fenmix.records import margin_db, off_grid_floor, phasor, sweep_points, window
from fenmix.spice import SpiceError
from fenmix.tones import F1, F2, dbm

# Tone plan at the pins, on the two-tone testbench's grid
IM3_LOW = 2 * F1 - F2
IM3_HIGH = 2 * F2 - F1
RF_TONES = (F1, F2, IM3_LOW, IM3_HIGH)

SETTLE_S = 40e-9

# The drain current's IM3 lies only about 12 dB above the record's floor at -25 dBm, so the cubic
# terms are also fitted to a second two-tone 10 dB higher, -15 dBm a tone, where the whole mixer's IIP3
# reads 0.07 dB under its -25 dBm figure. The same level serves the layout's systematic IM2, read by
# difference there as make iip2-spread reads the whole mixer's, because at -25 dBm the balanced cm
# block leaves it within 10 dB of the difference's floor.
HIGH_DB = 10.0

# Output offset test current, and the share of a pair's current that counts a switch as conducting
OFFSET_A = 1e-6
CROSSOVER_SHARE = 0.1

# Device probes
SWITCH_M1 = "@m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt"
SWITCH_M2 = "@m.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt"

# Each record is a run of its own. The uncoupled one is left out where the macro has no couplings.
RECORDS = ("base", "step", "offset", "high", "uncoupled")

CORE_SAVES = ("vdrain_p#branch vdrain_n#branch vquad_p#branch vquad_n#branch v(rfp) v(rfn) v(outp) v(outn) "
              f"v(ifp) v(ifn) v(lop_g) v(lon_g) v(dp) v(dn) {SWITCH_M1}[id] {SWITCH_M2}[id]")
CORE_VECTORS = {"vrf": "v(rfp) - v(rfn)", "idp": "vdrain_p#branch", "idn": "vdrain_n#branch", "iqp": "vquad_p#branch",
                "iqn": "vquad_n#branch", "voutp": "v(outp)", "voutn": "v(outn)", "vif": "v(ifp) - v(ifn)",
                "vlop": "v(lop_g)", "vlon": "v(lon_g)", "vdp": "v(dp)", "vdn": "v(dn)", "isw1": f"{SWITCH_M1}[id]",
                "isw2": f"{SWITCH_M2}[id]"}
CORE_COLUMNS = tuple(CORE_VECTORS)
CORE_LETS = "\n".join(f"let {name} = {vector}" for name, vector in CORE_VECTORS.items())


def core_records(devices):
    """Return the names of the core records that a macro with these coupling devices needs."""
    return RECORDS if devices else RECORDS[:-1]


def higher_tones():
    """Return the .param values of both tones HIGH_DB above those of model/core.sp."""
    defaults = deck_parameters(MODEL / "core.sp")
    try:
        return {name: 10 ** (HIGH_DB / 20) * spice_number(defaults[name]) for name in ("a_rf1", "a_rf2")}
    except KeyError as missing:
        raise SpiceError(f"model/core.sp has no .param {missing.args[0]}") from None


def core_deck(run_dir, name, header, netlist, wiring, devices, parameters=(), plan=DEFAULT_PLAN):
    """Write the core block's run of one record. parameters are .param lines that follow model/core.sp, so that they
    win.

    The higher records raise their tones with alterparam and a reset rather than a .param line, the form
    whose records match those of one ngspice run of every record to the byte. The offset record is
    taken after the switch step has been made and undone. The undo writes the nominal delvto back
    through a string, which rounds it at a corner that shifts it, and the offset's IM2 fit shows that
    rounding in its last digits, so the record keeps it.
    """
    record = f"{transient(STEP_S, SETTLE_S, RECORD_S)}\n{CORE_LETS}\nwrdata core_{name}.dat {' '.join(CORE_COLUMNS)}"
    switch_step, switch_restore = threshold_lines([SWITCH_M1])
    removed = "\n".join(f"alter {device} = 0" for device, _ in devices)
    retone = "\n".join([*(f"alterparam {tone}={value:.6g}" for tone, value in higher_tones().items()),
                        "* count the accepted time points before reset clears them", spice.COUNT,
                        "reset", "* reset drops the save list", f"save {CORE_SAVES}"])
    runs = {
        "base": f"""* two-tone at the pins with the LO running
{record}

* small signal at the image and the RF with the LO at rest
ac lin 3 {plan.image:g} {F1:g}
let vrf = v(rfp) - v(rfn)
let idiff = vdrain_p#branch - vdrain_n#branch
let vrf_re = real(vrf)
let vrf_im = imag(vrf)
let id_re = real(idiff)
let id_im = imag(idiff)
wrdata core_ac.dat vrf_re vrf_im id_re id_im""",
        "step": f"""* the two-tone with a {STEP_MV:g} mV threshold step on quad switch M1
{switch_step}
{record}""",
        "offset": f"""* the two-tone with {OFFSET_A * 1e6:g} uA of differential DC current into the outputs,
* for the IM2 of an output offset, and M1's threshold as the switch step leaves it once undone
{switch_step}
{switch_restore}
alter @ioffset[dc] = {OFFSET_A:g}
{record}""",
        "high": f"""* both tones {HIGH_DB:g} dB higher, for the cubic terms
{retone}
{record}""",
        "uncoupled": f"""* both tones {HIGH_DB:g} dB higher without the {len(devices)} RF-to-LO coupling capacitors
* of the wiring, for the layout's IM2 by difference with the high record
{retone}
{removed}
{record}""",
    }
    cards = ["", "* differential DC test current from OUTN into OUTP, zero but in its own run",
             "ioffset outn outp dc 0", "",
             "* KLU here only, because model/core.sp also serves the noise deck, where KLU breaks .noise", ".options klu"]
    return write_run(Path(run_dir) / f"core_{name}.sp", f"Fenmix core block run, {name} record",
                     (header, netlist, wiring, "core.sp"), [*plan_lines(plan), *parameters], CORE_SAVES, runs[name],
                     cards)


def read_core(run_dir, name):
    """Return the window of one core record with its differential and common-mode signals."""
    return core_signals(window(Path(run_dir) / f"core_{name}.dat", CORE_COLUMNS, SETTLE_S, RECORD_S))


def core_ac(run_dir, plan=DEFAULT_PLAN):
    """Return the base run's AC points at the image and the RF."""
    return sweep_points(Path(run_dir) / "core_ac.dat", ("vrf", "id"), (plan.image, F1))


def crossover_share(first, second):
    """Share of the samples in which both switches carry more than a tenth of the pair's current."""
    first, second = np.abs(first), np.abs(second)
    pair = first + second
    if not np.all(pair > 0):
        raise SpiceError("a switch pair carries no current at some point of the record")
    both = (first > CROSSOVER_SHARE * pair) & (second > CROSSOVER_SHARE * pair)
    return float(np.mean(both))


def core_signals(window):
    """Add the differential and common-mode signals of a core record."""
    columns = window.columns
    columns["id"] = columns["idp"] - columns["idn"]
    columns["id_cm"] = (columns["idp"] + columns["idn"]) / 2
    columns["iq"] = columns["iqp"] - columns["iqn"]
    columns["iq_cm"] = (columns["iqp"] + columns["iqn"]) / 2
    columns["vout"] = columns["voutp"] - columns["voutn"]
    columns["vout_cm"] = (columns["voutp"] + columns["voutn"]) / 2
    columns["vlo_cm"] = (columns["vlop"] + columns["vlon"]) / 2
    return window


def chain_iip3_dbm(window, plan=DEFAULT_PLAN):
    """Return the IIP3 at the IF of a core record, the worse side, and its IM3 margin over the off-grid floor."""
    v1, v2 = abs(window.tone("vrf", F1)), abs(window.tone("vrf", F2))
    y1, y2, y_low, y_high = (abs(window.tone("vif", frequency)) for frequency in plan.if_tones)
    pins = [dbm(value) for value in (v1, v2)]
    iip3 = min(pins[0] + 10 * math.log10(y1 / y_low), pins[1] + 10 * math.log10(y2 / y_high))
    return iip3, margin_db(min(y_low, y_high), window.floor("vif", *IF_BAND))


def fit_transconductor(runs, ac, plan=DEFAULT_PLAN):
    """Return the transconductor section and its fit figures from the core windows, base run first."""
    base = runs[0]
    cubic = fit_cubic([two_tone(run, "vrf", "id", RF_TONES, RF_TONES, RF_BAND, clean=True) for run in runs])
    v1, v2 = base.tone("vrf", F1), base.tone("vrf", F2)
    image = ac[plan.image]["id"] / ac[plan.image]["vrf"]
    signal = ac[F1]["id"] / ac[F1]["vrf"]
    section = {
        "y1": cubic.k1,
        "y1_f2": cubic.k1_second,
        "y1_image": cubic.k1 * image / signal,
        "y3": cubic.k3,
        "y2_cm": second_order(base, "id_cm", v1, v2),
        "y2_diff": second_order(base, "id", v1, v2),
        "id_side": base.mean("id_cm"),
    }
    weaker = min(abs(base.tone("id", IM3_LOW)), abs(base.tone("id", IM3_HIGH)))
    magnitude_db, phase_deg = agreement(cubic.own)
    figures = {
        "y3_floor_margin_db": cubic.margin_db,
        "drain_im3_base_margin_db": margin_db(weaker, base.floor("id", *RF_BAND)),
        "y3_high_over_base_db": magnitude_db,
        "y3_high_over_base_deg": phase_deg,
    }
    return section, figures


def fit_quad(runs, step, plan=DEFAULT_PLAN):
    """Return the quad section and its fit figures from the core windows, base run first."""
    base = runs[0]
    cubic = fit_cubic([two_tone(run, "id", "iq", RF_TONES, plan.if_tones, IF_BAND) for run in runs])
    v1, v2 = base.tone("vrf", F1), base.tone("vrf", F2)
    im2_base = second_order(base, "iq", v1, v2)
    im2_step = second_order(step, "iq", step.tone("vrf", F1), step.tone("vrf", F2))
    section = {
        "c1": cubic.k1,
        "c3": cubic.k3,
        "im2_per_mv": (im2_step - im2_base) / STEP_MV,
        "dc_per_mv": (step.mean("iq") - base.mean("iq")) / STEP_MV,
        "im2_cm": second_order(base, "iq_cm", v1, v2),
        "i_side": base.mean("iq_cm"),
        "crossover_share": crossover_share(base.columns["isw1"], base.columns["isw2"]),
    }
    magnitude_db, phase_deg = agreement(cubic.own)
    figures = {
        "c3_floor_margin_db": cubic.margin_db,
        "c3_high_over_base_db": magnitude_db,
        "c3_high_over_base_deg": phase_deg,
        "quad_im2_step_floor_margin_db": step_margin_db(base, step, "iq"),
        "c1_f2_over_c1_db": 20 * math.log10(abs(cubic.k1_second / cubic.k1)),
    }
    return section, figures


def fit_offset_im2(base, offset, step, z_im2, a1_im2):
    """Return the IM2 at the IF per volt of output offset, over V2 conj(V1), and its figures.

    An offset at OUTP and OUTN turns part of the load's common-mode IM2 differential, so every
    mismatch that leaves one adds IM2 that its own current does not show. The offset run drives a DC
    current into the outputs and nothing else. Its quad current hardly moves, and the little that
    reaches the IF as a1 Z_L(20 MHz) times that current is taken out first. The switch step shows the
    same path, beside its quad's own IM2, and its figures are printed for comparison.
    """
    product = base.tone("vrf", F2) * base.tone("vrf", F1).conjugate()

    def split(run):
        at_if = (run.tone("vif", IM2) - base.tone("vif", IM2)) / product
        quad = a1_im2 * z_im2 * (run.tone("iq", IM2) - base.tone("iq", IM2)) / product
        return at_if, quad, run.mean("vout") - base.mean("vout")

    at_if, quad, volts = split(offset)
    if volts == 0:
        raise SpiceError(f"{offset.path}: the test current leaves no offset at the outputs")
    per_volt = (at_if - quad) / volts
    step_if, step_quad, step_volts = split(step)
    figures = {
        "im2_offset_floor_margin_db": step_margin_db(base, offset, "vif"),
        "im2_offset_quad_share": abs(quad / at_if),
        "offset_run_mv": 1e3 * volts,
        "im2_step_if_above_floor_db": step_margin_db(base, step, "vif"),
        "im2_step_if_over_quad_db": 20 * math.log10(abs(step_if / step_quad)),
        "im2_step_offset_share_db": 20 * math.log10(abs(per_volt * step_volts / step_quad)),
        "step_offset_mv": 1e3 * step_volts,
    }
    return per_volt, figures


def fit_systematic(base, uncoupled):
    """Return the section of what the RF-to-LO couplings add at the IF, and its figures.

    Both runs share their integration error, so the IM2 is read from the difference of the two
    records and compared with the off-grid floor of that difference. It is read at the IF, because
    the couplings also leave a DC offset at OUTP and OUTN (the LO they carry to the RF nets mixes
    with itself), which turns the load's common-mode IM2 differential, and the quad's output
    current does not hold that share.
    """
    if len(base.time) != len(uncoupled.time) or not np.allclose(base.time, uncoupled.time, rtol=0, atol=1e-15):
        raise SpiceError(f"{uncoupled.path}: its time points are not those of {base.path.name}")
    difference = base.columns["vif"] - uncoupled.columns["vif"]
    change = complex(phasor(base.time, difference, IM2))
    v1, v2 = base.tone("vrf", F1), base.tone("vrf", F2)
    current = base.tone("iq", IM2) - uncoupled.tone("iq", IM2)
    margin = margin_db(abs(change), off_grid_floor(base.time, difference, *IM2_BAND))
    section = {"im2_if": change / (v2 * v1.conjugate()), "offset_v": float(np.mean(difference)),
               "floor_margin_db": min(max(margin, -999.0), 999.0)}
    figures = {
        "im2_systematic_floor_margin_db": margin,
        "im2_systematic_quad_na": 1e9 * abs(current),
        "im2_systematic_uv": 1e6 * abs(change),
    }
    return section, figures


def no_systematic():
    """Return the systematic section and figures of a macro without RF-to-LO couplings, which adds none."""
    section = {"im2_if": 0j, "offset_v": 0.0, "floor_margin_db": 999.0}
    figures = {"im2_systematic_floor_margin_db": math.inf, "im2_systematic_quad_na": 0.0, "im2_systematic_uv": 0.0}
    return section, figures
