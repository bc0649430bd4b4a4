"""Block decks of the mixer model."""
from pathlib import Path

from fenmix import spice
from fenmix.netlist import (CORE_LEVEL, CORE_NETS, CORE_WIRING, FIXTURE, MACRO, MODEL, NETLISTS, TOP, VIEW_SUFFIX,
                            assigned_values, deck_instances, joined_cards, macro_wiring, outside_subcircuits,
                            spice_number, subcircuit)
from fenmix.spice import SpiceError

WIRING = "wiring.spice"

# Transient records and threshold steps
RECORD_S = 100e-9
STEP_S = 2e-12
STEP_MV = 2.0
AC_SWEEP = "ac lin 90 20e6 1.8e9"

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


def coil_and_route_values(fixture=FIXTURE):
    """Return the coil parameters and coil route estimates of the fixture as .param lines."""
    parameters, routes = assigned_values(outside_subcircuits(fixture))
    lines = []
    for name in FIXTURE_PARAMETERS:
        if name not in parameters:
            raise SpiceError(f"{fixture}: no .param {name} in the fixture")
        lines.append(f".param {name}={parameters[name]}")
    for name in FIXTURE_ROUTES:
        if name not in routes:
            raise SpiceError(f"{fixture}: no route estimate croute_{name} in the fixture")
        spice_number(routes[name])
        lines.append(f".param c_route_{name}={routes[name]}")
    return lines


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


def write_run(path, title, sources, parameters, saves, body, cards=()):
    """Write a block run: its title, the includes of sources (header, netlist, wiring, block), .param lines and cards,
    then a control block on one ngspice thread that saves saves, runs body and counts the accepted time points for
    the CI budget."""
    lines = [title, includes(*sources), *parameters, *cards, "", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"save {saves}", "", body, "", "* count the accepted time points for the CI budget",
             spice.COUNT, ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def transient(step, settle, record):
    return f"tran {step:g} {settle + record:g} {settle:g} {step:g}\nlinearize"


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


def plan_lines(plan):
    """Return the .param line that sets the block decks' LO to that of a tone plan."""
    return [f".param f_lo={plan.lo:.9g}"]


def if_lines(plan):
    """Return the .param line that sets the IF tones of a load or buffer deck to those of a tone plan."""
    return [f".param f_if1={plan.if1:.9g} f_if2={plan.if2:.9g}"]


def parameter_lines(values):
    return [".param " + " ".join(f"{name}={value:.9e}" for name, value in values.items())]


def compose(deck, run_dir, included, parameters=()):
    """Write a run copy of a model deck with its includes after the title and its parameters
    before the control block, so that they win over the deck's own defaults."""
    lines = (MODEL / deck).read_text().splitlines()
    body = lines[1:]
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise SpiceError(f"{deck} has no control block")
    text = [lines[0], *(f".include {Path(path).resolve()}" for path in included), *body[:control],
            *parameters, *body[control:]]
    path = Path(run_dir) / deck
    path.write_text("\n".join(text) + "\n")
    return path
