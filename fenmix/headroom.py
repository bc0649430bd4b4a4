"""Saturation headroom over one two-tone beat."""
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix import records, spice

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "fenmix_core.spice"
TOP = ROOT / "spice" / "fenmix.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
# the project's own upper levels, each included only where the simulated netlist lacks it
OWN_LEVELS = {"fenmix": TOP, "fenmix_core": CORE}
DUT = "xdut"
ENABLE_NETS = ("en", "enb", "lobuf", "ifw")
SUPPLY_NETS = ("vdd", "vss", "0")
PASSIVE_MODELS = ("sky130_fd_pr__res", "sky130_fd_pr__cap")

# Each mode drives the macro with its own stimulus and turns some blocks off. In the buffered mode
# the LO buffer's later stages limit and its pre-driver and drivers switch rail to rail, so of its
# devices only those of the first self-biased stage, whose gates sit on the buffer's inputs, must
# stay saturated.
MODES = {
    "direct": {
        "stimulus": {"a_lo": "0.4"},
        "off_blocks": ("xlobuf",),
        "analog_gates": {},
    },
    "lobuf": {
        "stimulus": {"a_lo": "0", "a_lob": "141.4m", "lobuf_from": "{vdd}", "lobuf_to": "{vdd}"},
        "off_blocks": (),
        "analog_gates": {"xlobuf": ("inp", "inn")},
    },
}
# 20 ns of settling and a 4 ps step give the least margin of 40 ns and 2 ps within 0.1 mV at slow
# (design notes, section CPU time)
SETTLE_S = 20e-9
BEAT_S = 50e-9
STEP_S = 4e-12
ON_SHARE = 0.1
RECORD = "headroom.dat"
DECK = "headroom.sp"
QUANTITIES = ("vds", "vdsat", "id")


class HeadroomError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list


@dataclass(frozen=True)
class Device:
    name: str
    probe: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass
class Margin:
    device: Device
    margin_mv: float
    time_s: float


def cards(path):
    """Return the lowercased cards of a SPICE file, continuations joined and comments dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(" $ ")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise HeadroomError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    joined = [re.sub(r"\s*=\s*", "=", line) for line in joined]

    # keep the case of an included path, because ngspice folds only names
    result = []
    for line in joined:
        tokens = line.split()
        keyword = tokens[0].lower()
        result.append([keyword, *tokens[1:]] if keyword in (".include", ".inc", ".lib") else line.lower().split())
    return result


def nodes_of(tokens):
    """Return the positional fields of an instance card, before any parameter."""
    nodes = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        nodes.append(token)
    return nodes


def netlist_cards(path):
    """Return the cards of a netlist with the files that it includes read in their place."""
    result = []
    for tokens in cards(path):
        if tokens[0] in (".include", ".inc"):
            included = Path(path).parent / tokens[1].strip("'\"")
            if not included.is_file():
                raise HeadroomError(f"{path}: included file {included} is missing")
            result.extend(netlist_cards(included))
        else:
            result.append(tokens)
    return result


def read_subcircuits(paths):
    """Return the subcircuits of several files and the cards that lie outside any of them."""
    subcircuits, top = {}, []
    for path in paths:
        current = None
        for tokens in netlist_cards(path):
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise HeadroomError(f"{path}: nested .subckt {tokens[1]} inside {current.name}")
                ports = nodes_of(tokens[1:])
                current = Subcircuit(tokens[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise HeadroomError(f"{path}: .ends without .subckt")
                subcircuits[current.name] = current
                current = None
            elif current is not None:
                current.cards.append(tokens)
            else:
                top.append(tokens)
        if current is not None:
            raise HeadroomError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits, top


def kit_mosfets(header):
    """Map each kit MOSFET subcircuit to the name of the transistor inside it."""
    included = [Path(tokens[1].strip("'\"")) for tokens in cards(header) if tokens[0] in (".include", ".inc")]
    inner = {}
    for path in included:
        if not path.is_file():
            raise HeadroomError(f"{header}: included model file {path} is missing")
        current, name = None, None
        for tokens in cards(path):
            if tokens[0] == ".subckt":
                current, name = tokens[1], None
            elif tokens[0] == ".ends":
                if current is not None and name is not None:
                    inner[current] = name
                current = None
            elif current is not None and tokens[0].startswith("m") and name is None:
                name = tokens[0]
    if not inner:
        raise HeadroomError(f"{header}: no MOSFET subcircuit found in its model files")
    return inner


class Flattener:
    """Walk the hierarchy below the testbench's DUT, resolving every net to its top-level name."""

    def __init__(self, subcircuits, top, kit):
        self.subcircuits = subcircuits
        self.kit = kit
        self.devices = []
        self.enable_nets = set()
        self.passive_nets = set()
        self.ports = set()
        duts = [tokens for tokens in top if tokens[0] == DUT]
        if len(duts) != 1:
            raise HeadroomError(f"the testbench holds {len(duts)} instances named {DUT}, not one")
        nodes = nodes_of(duts[0])
        self.walk(DUT, nodes[-1], nodes[:-1], depth=0)

    @staticmethod
    def resolve(path, nets, local):
        if local in nets:
            return nets[local]
        if local in ("0", "gnd"):
            return "0"
        return f"{path}.{local}"

    def walk(self, path, name, outer, depth):
        if name not in self.subcircuits:
            raise HeadroomError(f"{path}: subcircuit {name} is defined in no netlist")
        subcircuit = self.subcircuits[name]
        if len(outer) != len(subcircuit.ports):
            raise HeadroomError(f"{path}: {len(outer)} nodes for the {len(subcircuit.ports)} ports of {name}")
        nets = dict(zip(subcircuit.ports, outer))
        if depth == 0:
            self.enable_nets = {self.resolve(path, nets, net) for net in ENABLE_NETS}
            self.ports = set(outer)
        for tokens in subcircuit.cards:
            instance = tokens[0]
            if instance.startswith("x"):
                nodes = nodes_of(tokens)
                model, local = nodes[-1], [self.resolve(path, nets, node) for node in nodes[:-1]]
                if model in self.subcircuits:
                    self.walk(f"{path}.{instance}", model, local, depth + 1)
                elif model in self.kit:
                    self.add(f"{path}.{instance}", f"@m.{path}.{instance}.{self.kit[model]}", model, local)
                elif model.startswith(PASSIVE_MODELS):
                    self.passive_nets.update(local)
                elif not model.startswith("sky130_fd_pr__") or "fet" in model:
                    raise HeadroomError(f"{path}.{instance}: subcircuit {model} is defined in no netlist "
                                        "and is no MOSFET of the kit's models")
            elif instance.startswith("m"):
                nodes = nodes_of(tokens)
                if len(nodes) < 5:
                    raise HeadroomError(f"{path}.{instance}: a MOSFET card without four nodes and a model")
                local = [self.resolve(path, nets, node) for node in nodes[:4]]
                self.add(f"{path}.{instance}", f"@m.{path}.{instance}", nodes[4], local)

    def add(self, name, probe, model, nets):
        if len(nets) != 4:
            raise HeadroomError(f"{name}: a MOSFET with {len(nets)} nodes")
        drain, gate, source, _ = nets
        self.devices.append(Device(name, probe, model, drain, gate, source))


def control_nets(devices, enable_nets, passive_nets, ports):
    """Return the enable nets and every net that the enable gates form from them.

    A net is formed from the enables when every device whose channel touches it has its gate on
    an enable or a net already formed, and no resistor or capacitor of the kit touches it. The
    macro's ports and supplies are never formed nets.
    """
    control = set(enable_nets)
    channels = {}
    for device in devices:
        for net in (device.drain, device.source):
            channels.setdefault(net, []).append(device)
    fixed = set(SUPPLY_NETS) | set(ports) | set(passive_nets)
    grown = True
    while grown:
        grown = False
        for net, touching in channels.items():
            if net in control or net in fixed or net.rsplit(".", 1)[-1] in SUPPLY_NETS:
                continue
            if all(device.gate in control for device in touching):
                control.add(net)
                grown = True
    return control


def block_of(device, blocks):
    """Return the block of the top level that holds a device, by its path or its nets, or None."""
    for block in blocks:
        inner = (f"{DUT}.{block}.", f"{DUT}.{block}_")
        if device.name.startswith(inner[0]):
            return block
        if any(net.startswith(inner) for net in (device.drain, device.gate, device.source)):
            return block
    return None


def classify(devices, enable_nets, passive_nets=(), ports=(), mode="direct"):
    """Split the devices into those judged and those left out, each with its reason."""
    settings = MODES[mode]
    control = control_nets(devices, enable_nets, passive_nets, ports)
    analog = settings["analog_gates"]
    judged, left_out = [], []
    for device in devices:
        block = block_of(device, (*settings["off_blocks"], *analog))
        if device.gate in enable_nets:
            left_out.append((device, f"power-down switch, gate on {device.gate}"))
        elif device.gate in control:
            left_out.append((device, f"mode switch, gate on {device.gate}, which the enable gates form"))
        elif device.drain == device.source:
            left_out.append((device, f"drain and source both on {device.drain}, carries no current"))
        elif block in settings["off_blocks"]:
            left_out.append((device, f"in {block}, which the {mode} mode turns off"))
        elif block in analog and device.gate.rsplit(".", 1)[-1].removeprefix(f"{block}_") not in analog[block]:
            left_out.append((device, f"switching inverter of {block}, gate on {device.gate}"))
        else:
            judged.append(device)
    return judged, left_out


def find_devices(netlist, header, upper_levels, mode="direct"):
    """Return the judged and left-out devices of the simulated netlist."""
    subcircuits, top = read_subcircuits([netlist, *upper_levels])
    flat = Flattener(subcircuits, top, kit_mosfets(header))
    if not flat.devices:
        raise HeadroomError(f"no MOSFET found below {DUT}")
    return classify(flat.devices, flat.enable_nets, flat.passive_nets, flat.ports, mode)


def upper_levels(netlist, own=OWN_LEVELS, fixture=FIXTURE):
    """Return the files that the testbench includes after the netlist: the fixture, and before it
    each of the project's own upper levels that the netlist does not define.

    A drawn top level comes into the netlist flat, and including the project's own fenmix over it
    would define it twice. Every subcircuit that an included level instantiates must be defined.
    """
    def instantiated(cards, user):
        return [(nodes_of(tokens)[-1], user) for tokens in cards
                if tokens[0].startswith("x") and not nodes_of(tokens)[-1].startswith("sky130_fd_pr__")]

    defined, _ = read_subcircuits([netlist])
    _, top = read_subcircuits([fixture])
    needed = instantiated(top, fixture)
    levels = []
    while needed:
        name, user = needed.pop(0)
        if name in defined:
            continue
        if name not in own:
            raise HeadroomError(f"{netlist} defines no subcircuit {name}, which {user} instantiates")
        subcircuits, _ = read_subcircuits([own[name]])
        if name not in subcircuits:
            raise HeadroomError(f"{own[name]} defines no subcircuit {name}")
        defined.update(subcircuits)
        levels.insert(0, own[name])
        needed += instantiated(subcircuits[name].cards, own[name])
    return levels + [fixture]


def vectors(device):
    return [f"{device.probe}[{quantity}]" for quantity in QUANTITIES]


def write_deck(run_dir, header, netlist, levels, devices, mode="direct"):
    probes = [vector for device in devices for vector in vectors(device)]
    stimulus = "\n".join(f".param {name}={value}" for name, value in MODES[mode]["stimulus"].items())
    includes = "\n".join(f".include {path}" for path in [header, netlist, *levels])
    saves = "\n".join(f"save {probe}" for probe in probes)
    text = f"""Fenmix headroom over one beat
{includes}

vdd vdd 0 {{vdd}}

* two tones at -25 dBm each with the LO of the {mode} mode running
.param a_rf1=12.75m a_rf2=12.75m
{stimulus}
.param en_from={{vdd}} en_to={{vdd}} t_en=0

* KLU gives the default solver's figures to the printed digit in less time
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{saves}
tran {STEP_S:g} {SETTLE_S + BEAT_S:g} {SETTLE_S:g} {STEP_S:g}
wrdata {RECORD} {" ".join(probes)}

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    deck = Path(run_dir) / DECK
    deck.write_text(text)
    return deck


def read_record(path, devices):
    """Return the time and each vector of an ngspice wrdata record, refusing any gap."""
    expected = [vector.lower() for device in devices for vector in vectors(device)]
    try:
        time, columns = records.read_wrdata(path, expected)
    except spice.SpiceError as error:
        raise HeadroomError(str(error)) from None

    # hold the record to one whole beat at the bench's step
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise HeadroomError(f"{path}: time does not increase")
    # ngspice stores its first point one step after the start
    tolerance = 1.01 * STEP_S
    if time[0] > SETTLE_S + tolerance or time[-1] < SETTLE_S + BEAT_S - 1e-3 * STEP_S:
        raise HeadroomError(f"{path}: record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                            f"not the beat from {SETTLE_S * 1e9:g} to {(SETTLE_S + BEAT_S) * 1e9:g} ns")
    if steps.max() > tolerance:
        raise HeadroomError(f"{path}: a step of {steps.max() * 1e12:.2f} ps, over {STEP_S * 1e12:g} ps")
    return time, columns


def margin(device, time, columns):
    """Least Vds - Vdsat while the device carries more than a tenth of its own peak current."""
    vds, vdsat, current = (np.abs(columns[vector.lower()]) for vector in vectors(device))
    peak = current.max()
    if not peak > 0:
        raise HeadroomError(f"{device.name}: carries no current in the beat, so it cannot be judged")
    conducting = current > ON_SHARE * peak
    headroom = np.where(conducting, vds - vdsat, np.inf)
    index = int(np.argmin(headroom))
    return Margin(device, 1e3 * headroom[index], time[index])


def measure(devices, record):
    """Return the margin of every device from one record."""
    time, columns = read_record(record, devices)
    return [margin(device, time, columns) for device in devices]


def worst(margins):
    return min(margins, key=lambda entry: entry.margin_mv)


def simulate(run_dir, deck):
    log = Path(run_dir) / "headroom.log"
    try:
        spice.run(deck, log)
    except spice.SpiceError as error:
        raise HeadroomError(str(error)) from None
    check_log(log)


def check_log(path):
    """Refuse a run whose log holds an ngspice error, because a missing vector still exits with 0."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if "error" in line.lower():
            raise HeadroomError(f"ngspice: {line.strip()}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise HeadroomError(f"${name} is not set; run this bench through signoff")
    return value


def main(arguments=None):
    log = sys.stderr
    arguments = sys.argv[1:] if arguments is None else arguments
    mode = arguments[arguments.index("--mode") + 1] if "--mode" in arguments[:-1] else "direct"
    if mode not in MODES:
        print(f"headroom: failed, no mode {mode}, only {', '.join(MODES)}", file=log)
        return 1
    try:
        netlist, header = environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER")
        run_dir = environment("SIGNOFF_DIR")

        # find every MOSFET below the DUT
        levels = upper_levels(netlist)
        judged, left_out = find_devices(netlist, header, levels, mode)
        print(f"headroom: {mode} mode, {len(judged)} devices judged, {len(left_out)} left out; upper levels "
              f"{', '.join(str(path.relative_to(ROOT)) for path in levels)}", file=log, flush=True)
        for device, reason in left_out:
            print(f"headroom: left out {device.name} ({device.model}), {reason}", file=log)

        # simulate one whole beat after settling
        deck = write_deck(run_dir, header, netlist, levels, judged, mode)
        print(f"headroom: simulating {SETTLE_S * 1e9:g} to {(SETTLE_S + BEAT_S) * 1e9:g} ns "
              f"at a {STEP_S * 1e12:g} ps step", file=log, flush=True)
        simulate(run_dir, deck)

        # judge every device over the beat
        margins = measure(judged, Path(run_dir) / RECORD)
    except HeadroomError as error:
        print(f"headroom: failed, {error}", file=log)
        return 1

    for entry in margins:
        print(f"headroom: {entry.device.name} margin {entry.margin_mv:.1f} mV at {entry.time_s * 1e9:.3f} ns",
              file=log)
    least = worst(margins)
    print(f"headroom: worst {least.device.name} ({least.device.model}) at {least.time_s * 1e9:.3f} ns", file=log)
    print(f"sat_margin_mv = {least.margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
