"""Block decks and fits for the mixer model."""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix import headroom, spice
from fenmix.netlist import (CORE_LEVEL, CORE_NETS, CORE_WIRING, MACRO, NETLISTS, TOP, VIEW_SUFFIX, assigned_values,
                            deck_instances, deck_parameters, joined_cards, macro_wiring, net_totals,
                            outside_subcircuits, schematic_macro, spice_number, subcircuit)
from fenmix.records import margin_db, off_grid_floor, phasor, read_wrdata, sweep_points, window
from fenmix.spice import SpiceError
from fenmix.model import DEFAULT_PLAN, IF_RESPONSE, SOURCE_OHMS, tone_amplitude
from fenmix.tones import F1, F2, FLOOR_MARGIN_DB, IF1, IF2, LO

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
FIXTURE = ROOT / "benches" / "fixture.spice"
WIRING = "wiring.spice"


# Tone plan at the pins, on the two-tone testbench's grid
IM3_LOW = 2 * F1 - F2
IM3_HIGH = 2 * F2 - F1
IM2 = F2 - F1
IMAGE = 1.700e9
RF_TONES = (F1, F2, IM3_LOW, IM3_HIGH)
IF_TONES = tuple(frequency - LO for frequency in RF_TONES)

# Floor bands, off the 20 MHz grid
RF_BAND = (1.7e9, 2.1e9)
IF_BAND = (5e6, 495e6)

# The step also moves the IF tones a little, and that change leaks into the bins beside them,
# so the floor of a step's IM2 change is taken below the 80 MHz product, where the IM2 bin lies.
IM2_BAND = (5e6, 75e6)

# Transient records
SETTLE_S = 40e-9
RECORD_S = 100e-9
STEP_S = 2e-12
BUFFER_SETTLE_S = 20e-9
LOAD_SETTLE_S = 20e-9
LOAD_STEP_S = 5e-12

# The load's test tones are the quad's IF current at the model's own two-tone level
PIN_DBM = -25.0

# The drain current's IM3 lies only about 12 dB above the record's floor at -25 dBm, so the cubic
# terms are also fitted to a second two-tone 10 dB higher, -15 dBm a tone, where the whole mixer's IIP3
# reads 0.07 dB under its -25 dBm figure. The same level serves the layout's systematic IM2, read by
# difference there as make iip2-spread reads the whole mixer's, because at -25 dBm the balanced cm
# block leaves it within 10 dB of the difference's floor.
HIGH_DB = 10.0

# Offset steps, AC test currents and points
STEP_MV = 2.0
OFFSET_A = 1e-6
CROSSOVER_SHARE = 0.1
LOAD_POINTS = DEFAULT_PLAN.load_points
BUFFER_POINTS = {"a1_im2": IM2, "a1_lo": LO}
DIFF_TEST = (0.5, -0.5)
CM_TEST = (0.5, 0.5)
AC_SWEEP = "ac lin 90 20e6 1.8e9"

# Device probes
SWITCH_M1 = "@m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt"
SWITCH_M2 = "@m.xquad.xm2.msky130_fd_pr__nfet_01v8_lvt"
FOLLOWER_MODEL = "sky130_fd_pr__nfet_01v8"
INJECTOR_P = "@m.xload.xm1.msky130_fd_pr__pfet_01v8_lvt"
INJECTOR_N = "@m.xload.xm2.msky130_fd_pr__pfet_01v8_lvt"

CORE_PORTS = ("vdd", "vss", "rfp_g", "rfn_g", "lop_g", "lon_g", "dp", "dn", "dp_gm", "dn_gm",
              "sp", "sn", "degp", "degn", "tail", "nb_tail", "outp", "outn", "pb_load", "ifw")
TRANSCONDUCTOR_NETS = {"xgm_sp", "xgm_sn", "rfp_g", "rfn_g", "degp", "degn", "tail", "nb_tail"}
PAIR_SIDE = {"dp": "dp_gm", "dn": "dn_gm"}
LOAD_PORTS = ("vdd", "vss", "outp", "outn", "pb_load")
LOAD_SIGNALS = {"outp", "outn", "pb_load"}

# The coils and their routes sit in the testbench fixture, outside the macro. The gate feeds are
# drawn, so their capacitance comes with the macro's wiring.
FIXTURE_PARAMETERS = ("l_deg", "r_coil")
FIXTURE_ROUTES = ("degp", "degn", "tail")

def core_node(net, other):
    """Return the core deck's node for one end of a capacitor."""
    if net in PAIR_SIDE and other in TRANSCONDUCTOR_NETS:
        return PAIR_SIDE[net]
    return CORE_NETS[net]


def load_node(net):
    """Return the load deck's node for one end of a capacitor, VSS for a net that is not there."""
    node = CORE_NETS[net]
    return node if node in LOAD_PORTS else "vss"


def wiring_cards(capacitors):
    """Return the capacitor cards of the core deck's wiring and of the load deck's."""
    core, load = [], []
    for name, (first, second, farads) in capacitors.items():
        core.append(f"{name} {core_node(first, second)} {core_node(second, first)} {farads:.6e}")
        if {CORE_NETS[first], CORE_NETS[second]} & LOAD_SIGNALS:
            load.append(f"{name} {load_node(first)} {load_node(second)} {farads:.6e}")
    return core, load


def route_lines(path, where, routes, names):
    lines = []
    for name in names:
        if name not in routes:
            raise SpiceError(f"{path}: no route estimate croute_{name} in {where}")
        spice_number(routes[name])
        lines.append(f".param c_route_{name}={routes[name]}")
    return lines


def coil_and_route_values(fixture=FIXTURE):
    """Return the coil parameters and coil route estimates of the fixture as .param lines."""
    parameters, routes = assigned_values(outside_subcircuits(fixture))
    lines = []
    for name in FIXTURE_PARAMETERS:
        if name not in parameters:
            raise SpiceError(f"{fixture}: no .param {name} in the fixture")
        lines.append(f".param {name}={parameters[name]}")
    return lines + route_lines(fixture, "the fixture", routes, FIXTURE_ROUTES)


def exposed_transconductor(netlist):
    """Return fenmix_gm of the netlist again as fenmix_gm_nodes, with SP and SN added as ports."""
    ports, body = subcircuit(netlist, "fenmix_gm")
    nodes = set()
    for card in joined_cards(body):
        nodes.update(token.lower() for token in card.split()[1:] if "=" not in token)
    for net in ("sp", "sn"):
        if net in (port.lower() for port in ports):
            raise SpiceError(f"{netlist}: fenmix_gm already has a port {net}")
        if net not in nodes:
            raise SpiceError(f"{netlist}: fenmix_gm has no net {net}")
    return [f".subckt fenmix_gm_nodes {' '.join(ports)} SP SN", *body, ".ends fenmix_gm_nodes"]


def leaf_view(leaf, capacitors, schematic_dir=NETLISTS):
    """Return the cards of LEAF_model: the leaf's schematic with its share of the macro's wiring.

    The flat macro holds one device a finger, which made the block decks about six times slower, so
    each leaf other than the core is simulated as its schematic with the extracted wiring between its
    own nets, at the cost of the per-finger junctions.
    """
    ports, body = subcircuit(Path(schematic_dir) / f"{leaf}.spice", leaf)
    wiring = [f"{name} {first} {second} {farads:.6e}" for name, first, second, farads in capacitors]
    name = leaf + VIEW_SUFFIX
    return [f".subckt {name} {' '.join(ports)}", *joined_cards(body), *wiring, f".ends {name}"]


def write_wiring(run_dir, netlist, schematic_dir=None, top=TOP, core_level=CORE_LEVEL):
    """Write the generated include of the block decks and return its path and the macro's wiring."""
    schematic_dir = schematic_dir or NETLISTS
    wiring = macro_wiring(netlist, top, core_level, schematic_dir)
    core, load = wiring_cards(wiring.core)
    views = []
    for leaf, capacitors in wiring.views.items():
        views += ["", f"* {leaf}: its schematic and its share of the macro's wiring",
                  *leaf_view(leaf, capacitors, schematic_dir)]
    lines = [
        "* Fenmix block wiring, generated from the extracted macro and the fixture",
        "",
        "* coils and coil routes of the fixture",
        *coil_and_route_values(),
        "",
        "* the schematic transconductor with its pair sources brought out",
        *exposed_transconductor(netlist),
        "",
        "* the core's wiring, drain ends on the pair's side where they couple to the transconductor",
        f".subckt {CORE_WIRING} {' '.join(CORE_PORTS)}",
        *core,
        f".ends {CORE_WIRING}",
        "",
        "* the core's wiring at the load, far ends outside the load deck on VSS",
        f".subckt fenmix_load_wiring {' '.join(LOAD_PORTS)}",
        *load,
        ".ends fenmix_load_wiring",
        *views,
        "",
    ]
    path = Path(run_dir) / WIRING
    path.write_text("\n".join(lines))
    return path, wiring


# Run decks

def includes(header, netlist, wiring, block):
    return "\n".join(f".include {Path(path).resolve()}" for path in (header, netlist, wiring, MODEL / block))


def transient(step, settle, record):
    return f"tran {step:g} {settle + record:g} {settle:g} {step:g}\nlinearize"


CORE_SAVES = ("vdrain_p#branch vdrain_n#branch vquad_p#branch vquad_n#branch v(rfp) v(rfn) v(outp) v(outn) "
              f"v(ifp) v(ifn) v(lop_g) v(lon_g) v(dp) v(dn) {SWITCH_M1}[id] {SWITCH_M2}[id]")
CORE_COLUMNS = ("vrf", "idp", "idn", "iqp", "iqn", "voutp", "voutn", "vif", "vlop", "vlon", "vdp", "vdn",
                "isw1", "isw2")
CORE_LETS = f"""let vrf = v(rfp) - v(rfn)
let idp = vdrain_p#branch
let idn = vdrain_n#branch
let iqp = vquad_p#branch
let iqn = vquad_n#branch
let voutp = v(outp)
let voutn = v(outn)
let vif = v(ifp) - v(ifn)
let vlop = v(lop_g)
let vlon = v(lon_g)
let vdp = v(dp)
let vdn = v(dn)
let isw1 = {SWITCH_M1}[id]
let isw2 = {SWITCH_M2}[id]"""


def threshold_lines(probes, step_v=STEP_MV * 1e-3):
    """Return control lines that raise the threshold of every device probe by step_v, and lines that undo it.

    The kit puts each corner's threshold shift into the delvto of every MOSFET (35 mV on an
    nfet_01v8_lvt at ss), so the step is added to the value in place and never written over it.
    A let vector does not outlive the next analysis, so each nominal value is kept in a variable.
    """
    raise_lines, restore_lines = [], []
    for index, probe in enumerate(probes):
        parameter = f"{probe}[delvto]"
        raise_lines += [f"let nominal{index} = {parameter}",
                        f"let stepped{index} = nominal{index} + {step_v:g}",
                        f"set restore{index} = $&nominal{index}",
                        f"alter {parameter} = $&stepped{index}"]
        restore_lines.append(f"alter {parameter} = $restore{index}")
    return "\n".join(raise_lines), "\n".join(restore_lines)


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
    inner = headroom.kit_mosfets(header)
    probes = []
    for card in joined_cards(body):
        tokens = card.lower().split()
        nodes = headroom.nodes_of(tokens)
        if tokens[0].startswith("x") and len(nodes) == 5 and nodes[4] == FOLLOWER_MODEL \
                and nodes[1] == "outp" and "ifp" in (nodes[0], nodes[2]):
            probes.append(f"@m.xbuffer.{tokens[0]}.{inner[FOLLOWER_MODEL]}")
    if not probes:
        raise SpiceError(f"{netlist}: {cell} holds no {FOLLOWER_MODEL} with its gate on OUTP and source on IFP")
    return probes


def coupling_devices(found, wiring, deck=MODEL / "core.sp", drawn=True):
    """Return (device, farads) in the core deck of every RF-to-LO coupling capacitor of the macro.

    found lists the couplings as fenmix.coupling lists them. A capacitor that no block holds whole is
    refused, because removing its lumped ends would leave the coupling out of both runs. A drawn
    macro without couplings is refused, and a schematic one has none.
    """
    instances = deck_instances(deck)
    devices = []
    for name, rf, lo, farads in found:
        where = wiring.held.get(name.lower())
        if where is None:
            raise SpiceError(f"capacitor {name} ({rf.upper()} to {lo.upper()}) is held whole by no block deck")
        if where.lower() not in instances:
            raise SpiceError(f"{deck} holds no instance of {where}, where capacitor {name} lies")
        devices.append((f"c.{instances[where.lower()]}.{name.lower()}", farads))
    if not devices and drawn:
        raise SpiceError(f"{MACRO} holds no RF-to-LO coupling capacitor, so no systematic IM2 can be read "
                         "by difference")
    return devices


def coupling_lines(devices):
    """Return control lines that remove the coupling capacitors, and lines that put them back."""
    remove = [f"alter {device} = 0" for device, _ in devices]
    restore = [f"alter {device} = {farads:.6e}" for device, farads in devices]
    return "\n".join(remove), "\n".join(restore)


def plan_lines(plan):
    """Return the .param line that sets the block decks' LO to that of a tone plan."""
    return [f".param f_lo={plan.lo:.9g}"]


def buffer_points(plan):
    return {"a1_im2": IM2, "a1_lo": plan.lo}


def core_deck(run_dir, header, netlist, wiring, devices, parameters=(), plan=DEFAULT_PLAN):
    """Write the core block's run. parameters are .param lines that follow model/core.sp, so that they win."""
    defaults = deck_parameters(MODEL / "core.sp")
    try:
        higher = {name: 10 ** (HIGH_DB / 20) * spice_number(defaults[name]) for name in ("a_rf1", "a_rf2")}
    except KeyError as missing:
        raise SpiceError(f"model/core.sp has no .param {missing.args[0]}") from None
    run = transient(STEP_S, SETTLE_S, RECORD_S)

    def record(name):
        return f"{run}\n{CORE_LETS}\nwrdata core_{name}.dat {' '.join(CORE_COLUMNS)}"

    def retone(amplitudes):
        lines = [f"alterparam {name}={value:.6g}" for name, value in amplitudes.items()]
        return "\n".join([*lines, "* count the accepted time points before reset clears them", spice.COUNT,
                          "reset", "* reset drops the save list", f"save {CORE_SAVES}"])

    switch_raise, switch_restore = threshold_lines([SWITCH_M1])
    uncouple, couple = coupling_lines(devices)
    if devices:
        higher_runs = f"""* both tones {HIGH_DB:g} dB higher, for the cubic terms and the layout's IM2, with the couplings and then
* without the {len(devices)} RF-to-LO coupling capacitors of the wiring
{retone(higher)}
{record('high')}
{uncouple}
{record('uncoupled')}
{couple}"""
    else:
        higher_runs = f"""* both tones {HIGH_DB:g} dB higher, for the cubic terms; the macro has no couplings to remove
{retone(higher)}
{record('high')}"""
    text = f"""Fenmix core block run
{includes(header, netlist, wiring, "core.sp")}
{chr(10).join([*plan_lines(plan), *parameters])}

* differential DC test current from OUTN into OUTP, zero but in its own run
ioffset outn outp dc 0

* KLU here only, because model/core.sp also serves the noise deck, where KLU breaks .noise
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {CORE_SAVES}

* two-tone at the pins with the LO running
{record('base')}

* the same with a {STEP_MV:g} mV threshold step on quad switch M1
{switch_raise}
{record('step')}
{switch_restore}

* the same with {OFFSET_A * 1e6:g} uA of differential DC current into the outputs, for the IM2 of an output offset
alter @ioffset[dc] = {OFFSET_A:g}
{record('offset')}
alter @ioffset[dc] = 0

{higher_runs}

* small signal at the image and the RF with the LO at rest
ac lin 3 {plan.image:g} {F1:g}
let vrf = v(rfp) - v(rfn)
let idiff = vdrain_p#branch - vdrain_n#branch
let vrf_re = real(vrf)
let vrf_im = imag(vrf)
let id_re = real(idiff)
let id_im = imag(idiff)
wrdata core_ac.dat vrf_re vrf_im id_re id_im

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    path = Path(run_dir) / "core_run.sp"
    path.write_text(text)
    return path


LOAD_COLUMNS = ("vdd", "voutp", "voutn", "iinjp", "iinjn")


def load_deck(run_dir, header, netlist, wiring, i_side, parameters=()):
    ac_lets = """let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vdiff_re = real(vdiff)
let vdiff_im = imag(vdiff)
let vcm_re = real(vcm)
let vcm_im = imag(vcm)"""
    text = f"""Fenmix load block run
{includes(header, netlist, wiring, "load.sp")}
.param i_side={i_side:.9e}
{chr(10).join(parameters)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) {INJECTOR_P}[id] {INJECTOR_N}[id]

* operating point from a short run at rest, because wrdata writes an op plot without a scale
tran 10p 2n 1n 10p
linearize
let vdd = v(vdd)
let voutp = v(outp)
let voutn = v(outn)
let iinjp = {INJECTOR_P}[id]
let iinjn = {INJECTOR_N}[id]
wrdata load_op.dat {" ".join(LOAD_COLUMNS)}

* differential test current
alter @itest_p[acmag] = {abs(DIFF_TEST[0]):g}
alter @itest_p[acphase] = {0 if DIFF_TEST[0] > 0 else 180}
alter @itest_n[acmag] = {abs(DIFF_TEST[1]):g}
alter @itest_n[acphase] = {0 if DIFF_TEST[1] > 0 else 180}
{AC_SWEEP}
{ac_lets}
wrdata load_diff.dat vdiff_re vdiff_im vcm_re vcm_im

* common-mode test current
alter @itest_p[acmag] = {abs(CM_TEST[0]):g}
alter @itest_p[acphase] = {0 if CM_TEST[0] > 0 else 180}
alter @itest_n[acmag] = {abs(CM_TEST[1]):g}
alter @itest_n[acphase] = {0 if CM_TEST[1] > 0 else 180}
{AC_SWEEP}
{ac_lets}
wrdata load_cm.dat vdiff_re vdiff_im vcm_re vcm_im

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    path = Path(run_dir) / "load_run.sp"
    path.write_text(text)
    return path


LOAD_TWOTONE_COLUMNS = ("iq", "vout")


def load_twotone_deck(run_dir, header, netlist, wiring, i_side, v_drain, a_if1, a_if2, parameters=(),
                      plan=DEFAULT_PLAN):
    run = transient(LOAD_STEP_S, LOAD_SETTLE_S, RECORD_S)
    text = f"""Fenmix load block two-tone run
{includes(header, netlist, wiring, "load_twotone.sp")}
.param i_side={i_side:.9e} v_drain={v_drain:.9e} a_if1={a_if1:.9e} a_if2={a_if2:.9e}
.param f_if1={plan.if1:.9g} f_if2={plan.if2:.9g}
{chr(10).join(parameters)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vquad_p#branch vquad_n#branch v(outp) v(outn)

* differential IF two-tone into the load
{run}
let iq = vquad_p#branch - vquad_n#branch
let vout = v(outp) - v(outn)
wrdata load_twotone.dat {" ".join(LOAD_TWOTONE_COLUMNS)}

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    path = Path(run_dir) / "load_twotone_run.sp"
    path.write_text(text)
    return path


def buffer_deck(run_dir, header, netlist, wiring, v_out, a_if1, a_if2, parameters=(), plan=DEFAULT_PLAN):
    run = transient(STEP_S, BUFFER_SETTLE_S, RECORD_S)
    follower_raise, follower_restore = threshold_lines(follower_probes(wiring, header, "fenmix_buffer_model"))
    lets = "let vout = v(outp) - v(outn)\nlet vif = v(ifp) - v(ifn)"
    text = f"""Fenmix buffer block run
{includes(header, netlist, wiring, "buffer.sp")}
.param v_out={v_out:.9e} a_if1={a_if1:.9e} a_if2={a_if2:.9e}
.param f_if1={plan.if1:.9g} f_if2={plan.if2:.9g}
{chr(10).join(parameters)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ifp) v(ifn)

* clean IF two-tone at OUTP and OUTN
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
wrdata buffer_ac.dat vout_re vout_im vif_re vif_im

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    path = Path(run_dir) / "buffer_run.sp"
    path.write_text(text)
    return path


# Records

def mean_of_sides(low, high):
    return (low + high) / 2


# Fits

@dataclass
class TwoTone:
    """Input and output phasors of one block in one two-tone run, the two tones first, then their IM3."""

    inputs: tuple
    outputs: tuple
    floor: float

    def cubic(self, k1):
        """Return this run's k3, the mean of its two sides' estimates, for a given k1."""
        x1, x2, x_low, x_high = self.inputs
        _, _, y_low, y_high = self.outputs
        return mean_of_sides((y_low - k1 * x_low) / (x1**2 * x2.conjugate()),
                             (y_high - k1 * x_high) / (x2**2 * x1.conjugate()))

    def sigma(self):
        """Return the uncertainty of k3 that the record's floor allows."""
        x1, x2 = self.inputs[:2]
        return self.floor / (abs(x1) ** 2 * abs(x2))


def two_tone(window, source, output, inputs, outputs, band, clean=False):
    """Return the TwoTone of a window, inputs at the four input frequencies, outputs at the four output ones."""
    phasors = [window.tone(source, frequency) for frequency in inputs]
    if clean:
        phasors[2:] = [0j, 0j]
    return TwoTone(tuple(phasors), tuple(window.tone(output, frequency) for frequency in outputs),
                   window.floor(output, *band))


@dataclass
class Cubic:
    """An envelope cubic y = k1 x + k3 |x|^2 x with k1 at both tones and each run's own k3."""

    k1: complex
    k1_second: complex
    k3: complex
    own: list
    margin_db: float


def fit_cubic(runs, iterations=8):
    """Fit the envelope cubic of a block to one or more two-tone runs.

    The runs' k3 are weighted by the inverse square of their floor-limited uncertainty. k1 comes
    from the first run with the cubic's share of each fundamental taken out, so that the
    polynomial returns that run's fundamentals.
    """
    first = runs[0]
    x1, x2 = first.inputs[:2]
    sigmas = [run.sigma() for run in runs]
    if min(sigmas) == 0:
        weights = [1.0 if sigma == 0 else 0.0 for sigma in sigmas]
    else:
        weights = [(min(sigmas) / sigma) ** 2 for sigma in sigmas]
    k1, k3 = first.outputs[0] / x1, 0j
    for _ in range(iterations):
        own = [run.cubic(k1) for run in runs]
        k3 = sum(weight * value for weight, value in zip(weights, own)) / sum(weights)
        k1 = first.outputs[0] / x1 - k3 * (abs(x1) ** 2 + 2 * abs(x2) ** 2)
    k1_second = first.outputs[1] / x2 - k3 * (abs(x2) ** 2 + 2 * abs(x1) ** 2)
    combined = min(sigmas) / math.sqrt(sum(weights))
    return Cubic(k1, k1_second, k3, own, margin_db(abs(k3), combined))


def second_order(window, name, first, second):
    """Return the IM2 phasor of a signal over second conj(first)."""
    return window.tone(name, IM2) / (second * first.conjugate())


def step_margin_db(base, step, name):
    """Return how far the change of the IM2 phasor lies above the floor of the two records' difference."""
    difference = step.columns[name] - base.columns[name]
    change = abs(step.tone(name, IM2) - base.tone(name, IM2))
    return margin_db(change, off_grid_floor(base.time, difference, *IM2_BAND))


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
    pins = [10 * math.log10(value**2 / (2 * SOURCE_OHMS) / 1e-3) for value in (v1, v2)]
    iip3 = min(pins[0] + 10 * math.log10(y1 / y_low), pins[1] + 10 * math.log10(y2 / y_high))
    return iip3, margin_db(min(y_low, y_high), window.floor("vif", *IF_BAND))


def agreement(cubic):
    """Return the last run's k3 against the first run's, in dB and degrees."""
    ratio = cubic.own[-1] / cubic.own[0]
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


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
    magnitude_db, phase_deg = agreement(cubic)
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
    magnitude_db, phase_deg = agreement(cubic)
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


LOAD_KEYS = dict(zip(DEFAULT_PLAN.load_points, DEFAULT_PLAN.load_keys))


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
    x1, x2, x_low, x_high = run.inputs
    y1, y2, y_low, y_high = run.outputs
    low = (y_low - z_low * x_low) / (x1**2 * x2.conjugate())
    high = (y_high - z_high * x_high) / (x2**2 * x1.conjugate())
    z3 = mean_of_sides(low, high)
    figures = {
        "z3_floor_margin_db": margin_db(abs(z3), run.sigma()),
        "load_im3_dbc": max(20 * math.log10(abs(y_low / y1)), 20 * math.log10(abs(y_high / y2))),
        "load_tone_mv": 1e3 * min(abs(y1), abs(y2)),
        "z3_low_over_high_db": 20 * math.log10(abs(low / high)),
    }
    return z3, figures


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


def small_signal_gain_db(record, plan=DEFAULT_PLAN):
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


# Margins whose term the model carries as a bound when it lies near the floor: the layout's systematic IM2,
# which a balanced layout leaves near the floor of any difference at some corner. Its record keeps the
# margin, and the model marks the term as bounded, not measured (fenmix.model.Mixer.systematic_resolved).
BOUNDED_MARGINS = ("im2_systematic_floor_margin_db",)


def check_margins(figures, drawn=True):
    """Refuse a fit whose terms lie within FLOOR_MARGIN_DB of the records' numerical floor, but for a bounded term.

    The schematic macro leaves some IM2 steps near the floor (the buffered mode's quad step 3.3 dB above it at tt),
    so for it every such margin is printed as a note, and the figures built on those terms are readings
    within the floor.
    """
    for name, value in figures.items():
        if name in BOUNDED_MARGINS:
            continue
        if name.endswith("floor_margin_db") and not value >= FLOOR_MARGIN_DB:
            message = f"{name} is {value:.1f} dB, under the {FLOOR_MARGIN_DB:g} dB that a fit needs"
            if drawn:
                raise SpiceError(message)
            progress(f"note: {message}; the schematic macro's figures built on it are readings within the floor")


# Characterisation

def progress(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def run_core(run_dir, header, netlist, wiring, devices, parameters=(), plan=DEFAULT_PLAN):
    """Simulate the core deck and return its windows by run and its AC points."""
    couplings = f"with and without {len(devices)} RF-to-LO couplings" if devices else "without couplings to remove"
    progress(f"core deck at an LO of {plan.lo / 1e9:.3f} GHz, two-tone, switch step, output offset, higher two-tone "
             f"{couplings}, and AC")
    spice.run(core_deck(run_dir, header, netlist, wiring, devices, parameters, plan))
    names = ("base", "high", "step", "offset", "uncoupled") if devices else ("base", "high", "step", "offset")
    records = {name: core_signals(window(run_dir / f"core_{name}.dat", CORE_COLUMNS, SETTLE_S, RECORD_S))
               for name in names}
    ac = sweep_points(run_dir / "core_ac.dat", ("vrf", "id"), (plan.image, F1))
    return records, ac


def run_load(run_dir, header, netlist, wiring, i_side, parameters=(), plan=DEFAULT_PLAN):
    """Simulate the load deck and return its section and the load's impedance at the IF tones and their IM3."""
    progress(f"load deck, {i_side * 1e3:.4f} mA a side")
    spice.run(load_deck(run_dir, header, netlist, wiring, i_side, parameters))
    _, operating = read_wrdata(run_dir / "load_op.dat", LOAD_COLUMNS)
    differential = sweep_points(run_dir / "load_diff.dat", ("vdiff", "vcm"), (*plan.load_points, *plan.if_tones))
    common = sweep_points(run_dir / "load_cm.dat", ("vdiff", "vcm"), plan.load_points)
    impedance = {frequency: differential[frequency]["vdiff"] / (DIFF_TEST[0] - DIFF_TEST[1])
                 for frequency in plan.if_tones}
    return fit_load(operating, differential, common, i_side, plan), impedance


def run_load_twotone(run_dir, header, netlist, wiring, i_side, v_drain, a_if1, a_if2, impedance, parameters=(),
                     plan=DEFAULT_PLAN):
    """Simulate the load deck's two-tone and return the load's z3 and its figures."""
    progress(f"load two-tone, {a_if1 * 1e6:.2f} and {a_if2 * 1e6:.2f} uA peak, quad sources at {v_drain:.4f} V")
    spice.run(load_twotone_deck(run_dir, header, netlist, wiring, i_side, v_drain, a_if1, a_if2, parameters, plan))
    record = window(run_dir / "load_twotone.dat", LOAD_TWOTONE_COLUMNS, LOAD_SETTLE_S, RECORD_S)
    return fit_load_cubic(record, impedance[plan.im3_low], impedance[plan.im3_high], plan)


def run_buffer(run_dir, header, netlist, wiring, v_out, a_if1, a_if2, parameters=(), plan=DEFAULT_PLAN):
    """Simulate the buffer deck and return its section and figures."""
    progress(f"buffer deck, {v_out:.4f} V with tones of {a_if1 * 1e3:.2f} and {a_if2 * 1e3:.2f} mV peak")
    spice.run(buffer_deck(run_dir, header, netlist, wiring, v_out, a_if1, a_if2, parameters, plan))
    base = window(run_dir / "buffer_base.dat", ("vout", "vif"), BUFFER_SETTLE_S, RECORD_S)
    step = window(run_dir / "buffer_step.dat", ("vout", "vif"), BUFFER_SETTLE_S, RECORD_S)
    ac = sweep_points(run_dir / "buffer_ac.dat", ("vout", "vif"), buffer_points(plan).values())
    return fit_buffer(base, step, ac, v_out, plan)


def if_response(run_dir, frequencies=IF_RESPONSE, plan=DEFAULT_PLAN):
    """Return {IF: load impedance times buffer gain, over their value at the plan's IF} from the block AC records.

    The transconductor and the quad work at the RF and the LO, so with the RF held at 1.900 GHz
    the IF response of the chain is that of the load and the buffer alone.
    """
    run_dir = Path(run_dir)
    load = sweep_points(run_dir / "load_diff.dat", ("vdiff",), (*frequencies, plan.if1))
    buffer = sweep_points(run_dir / "buffer_ac.dat", ("vout", "vif"), (*frequencies, plan.if1))

    def chain(frequency):
        return load[frequency]["vdiff"] * buffer[frequency]["vif"] / buffer[frequency]["vout"]

    reference = chain(plan.if1)
    if reference == 0:
        raise SpiceError(f"{run_dir}: the load and buffer carry nothing at {plan.if1:g} Hz")
    return {frequency: chain(frequency) / reference for frequency in frequencies}


def characterise_with_figures(run_dir, header, netlist, couplings, parameters=(), plan=DEFAULT_PLAN, every=()):
    """Return the block record (complex values as Python complex) and the fit figures.

    couplings lists the macro's RF-to-LO coupling capacitors (fenmix.coupling.couplings), and
    parameters are .param lines of the stimulus that the core block takes over its own. every holds
    .param lines that the load and buffer decks take too, and plan is the tone plan of every deck.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    wiring, macro = write_wiring(run_dir, netlist)
    shares = macro.summary()
    views = ", ".join(f"{count} in {cell}{VIEW_SUFFIX}" for cell, count in shares["views"].items())
    progress(f"wiring of the macro in {wiring.name}: {shares['core']} capacitors in {CORE_WIRING}, {views}")
    progress(f"{shares['lumped']} capacitors between two blocks, {shares['lumped_farads'] * 1e15:.2f} fF, "
             "lumped to VSS at each end")
    progress(f"{shares['links']} capacitors on the load's inner links, {shares['links_farads'] * 1e15:.2f} fF, left out")
    drawn = not schematic_macro(netlist)
    if not drawn:
        progress("the macro is its schematic, so the block decks take no wiring and no RF-to-LO coupling")
    devices = coupling_devices(couplings, macro, drawn=drawn)

    # core: transconductor and quad
    records, ac = run_core(run_dir, header, netlist, wiring, devices, parameters, plan)
    runs, step, base = [records["base"], records["high"]], records["step"], records["base"]
    transconductor, figures = fit_transconductor(runs, ac, plan)
    quad, quad_figures = fit_quad(runs, step, plan)
    figures.update(quad_figures)
    if devices:
        systematic, systematic_figures = fit_systematic(records["high"], records["uncoupled"])
    else:
        systematic, systematic_figures = no_systematic()
    figures.update(systematic_figures)
    figures["deck_iip3_dbm"], figures["deck_im3_over_floor_db"] = chain_iip3_dbm(base, plan)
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
    load, impedance = run_load(run_dir, header, netlist, wiring, quad["i_side"], every, plan)
    z_second = impedance[plan.if2]

    # load two-tone at the quad's IF current of the model's own two-tone level
    scale = tone_amplitude(PIN_DBM)
    a_if1, a_if2 = (abs(base.tone("iq", tone)) * scale / abs(base.tone("vrf", rf))
                    for tone, rf in ((plan.if1, F1), (plan.if2, F2)))
    load["z3"], load_figures = run_load_twotone(run_dir, header, netlist, wiring, quad["i_side"],
                                                (operating["v_dp"] + operating["v_dn"]) / 2, a_if1, a_if2, impedance,
                                                every, plan)
    figures.update(load_figures)
    buffer, buffer_figures = run_buffer(run_dir, header, netlist, wiring, operating["v_out"],
                                        abs(base.tone("vout", plan.if1)), abs(base.tone("vout", plan.if2)), every, plan)
    figures.update(buffer_figures)

    # IM2 that an output offset turns differential, at the IF
    load["im2_per_offset"], offset_figures = fit_offset_im2(base, records["offset"], step, load["z_diff"]["20e6"],
                                                            buffer["a1_im2"])
    figures.update(offset_figures)
    check_margins(figures, drawn)

    record = {
        "capacitance": net_totals(macro.core, drawn),
        "wiring": shares,
        "transconductor": transconductor,
        "quad": quad,
        "load": load,
        "buffer": buffer,
        "systematic": systematic,
        "operating": operating,
    }
    record["if_response"] = {f"{frequency:g}": value for frequency, value in if_response(run_dir, plan=plan).items()}
    figures["gain_estimate_db"] = small_signal_gain_db(record, plan)
    second = transconductor["y1_f2"] * quad["c1"] * z_second * buffer["a1_f2"]
    figures["gain_estimate_f2_db"] = 20 * math.log10(abs(second))
    return record, figures
