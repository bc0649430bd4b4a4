"""Netlist reading."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from fenmix.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "fenmix.spice"
CORE_LEVEL = ROOT / "spice" / "fenmix_core.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
NETLISTS = ROOT / "build" / "netlist"
MODEL = ROOT / "model"

# the project's own upper levels, each included only where the simulated netlist lacks it
OWN_LEVELS = {"fenmix": TOP, "fenmix_core": CORE_LEVEL}
DUT = "xdut"
PASSIVE_MODELS = ("sky130_fd_pr__res", "sky130_fd_pr__cap")
INCLUDES = (".include", ".inc")

# the drawn macro, flat in the simulated netlist, and its core, whose wiring the core deck lumps;
# every other block of its top level is taken as a schematic view with its share of the wiring
MACRO = "fenmix"
CORE_CELL = "fenmix_core"

# Nets of fenmix_core as the core level names them, which the flat macro prefixes with xcore_, and
# the ports of the lumped wiring in the core deck. The injectors' sources (INJP, INJN) lie inside
# fenmix_load, where no block deck reaches them, and each sits behind about 630 ohm to VDD and the
# injector's 1/gm, so their wiring is lumped to VDD. The filter caps' bottom plates (FILTP, FILTN)
# and the switches' gate (IFWB) lie there too; with IFW low the plates sit on VSS behind the 30 ohm
# switches, so their wiring is lumped to VSS, which with IFW high overstates what OUTP sees through them.
CORE_NETS = {
    "vdd": "vdd", "vss": "vss", "rfp_g": "rfp_g", "rfn_g": "rfn_g", "lop_g": "lop_g",
    "lon_g": "lon_g", "dp": "dp", "dn": "dn", "xgm_sp": "sp", "xgm_sn": "sn", "degp": "degp",
    "degn": "degn", "tail": "tail", "nb_tail": "nb_tail", "outp": "outp", "outn": "outn",
    "pb_load": "pb_load", "ifw": "ifw",
    "xload_injp": "vdd", "xload_injn": "vdd",
    "xload_filtp": "vss", "xload_filtn": "vss", "xload_ifwb": "vss",
}

# subcircuits of the core deck that hold the lumped wiring
CORE_WIRING = "fenmix_core_wiring"
VIEW_SUFFIX = "_model"

# The load's inner links between its resistor units carry no label, so Magic names them net_...
INNER_LINK = re.compile(r"net_")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
# ngspice ends a card at ' $ ' or ';'
INLINE_COMMENT = re.compile(r" \$ |;")
EQUALS = re.compile(r"\s*=\s*")


def spice_number(text):
    """Return the value of a SPICE number such as 4.3e-18 or 20f."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SpiceError(f"'{text}' is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise SpiceError(f"'{text}' is not finite")
    return value


# Cards and subcircuits

def is_card(line):
    text = line.strip()
    return bool(text) and not text.startswith("*")


def joined_lines(lines):
    """Return some lines with each continuation joined to the card that it continues, comments kept."""
    joined, last = [], None
    for line in lines:
        text = line.strip()
        if text.startswith("+"):
            if last is None:
                raise SpiceError(f"continuation with nothing to continue: {text}")
            end = "\n" if joined[last].endswith("\n") else ""
            joined[last] = joined[last].rstrip() + " " + text[1:] + end
            continue
        if is_card(line):
            last = len(joined)
        joined.append(line)
    return joined


def joined_cards(lines):
    """Return the cards of some lines with continuations joined and comments dropped."""
    lines = [INLINE_COMMENT.split(line, 1)[0] for line in lines]
    return [line.strip() for line in joined_lines(lines) if is_card(line)]


def cards(lines, fold=True):
    """Return the cards of some lines as tokens with '=' unspaced, lowercased with fold as ngspice folds names."""
    return [EQUALS.sub("=", card.lower() if fold else card).split() for card in joined_cards(lines)]


def nodes_of(tokens):
    """Return the positional fields of an instance card, before any parameter."""
    nodes = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        nodes.append(token)
    return nodes


def file_lines(path, includes=True):
    """Return the lines of a SPICE file, with includes the lines of each included file in its place."""
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        tokens = line.split()
        if not includes or not tokens or tokens[0].lower() not in INCLUDES:
            lines.append(line)
            continue
        included = Path(path).parent / tokens[1].strip("'\"")
        if not included.is_file():
            raise SpiceError(f"{path}: included file {included} is missing")
        lines.extend(file_lines(included))
    return lines


def placed_lines(lines, path):
    """Yield (lowercased name of the subcircuit that holds it or None, keyword, line) of some lines.

    A .subckt line and its .ends line are held by their subcircuit. An unnamed or unclosed
    subcircuit, or one inside another, is refused.
    """
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"{path}: .subckt {current} has no .ends before .subckt {' '.join(tokens[1:2])}")
            if len(tokens) < 2:
                raise SpiceError(f"{path}: .subckt without a name")
            current = tokens[1]
        elif keyword == ".ends" and current is None:
            raise SpiceError(f"{path}: .ends without .subckt")
        yield current and current.lower(), keyword, line
        if keyword == ".ends":
            current = None
    if current is not None:
        raise SpiceError(f"{path}: .subckt {current} has no .ends")


def sections(lines, path):
    """Return {lowercased name: (header lines, body lines)} of the subcircuits in some lines, and the other lines."""
    found, outside = {}, []
    for name, keyword, line in placed_lines(lines, path):
        if name is None:
            outside.append(line)
        elif keyword == ".subckt":
            found[name] = ([line], [])
        elif line.strip().startswith("+") and not found[name][1]:
            found[name][0].append(line)
        elif keyword != ".ends":
            found[name][1].append(line)
    return found, outside


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list


def read_subcircuits(paths, fold=True, includes=True):
    """Return {lowercased name: Subcircuit} of several files, and the cards that lie outside every subcircuit."""
    subcircuits, top = {}, []
    for path in paths:
        found, outside = sections(file_lines(path, includes), path)
        for name, (header, body) in found.items():
            tokens, *rest = cards(header + body, fold)
            subcircuits[name] = Subcircuit(tokens[1], nodes_of(tokens[1:]), rest)
        top += cards(outside, fold)
    return subcircuits, top


def subcircuit(path, name):
    """Return the ports and the raw body lines of one subcircuit, as written."""
    found, _ = sections(file_lines(path, includes=False), path)
    if name.lower() not in found:
        raise SpiceError(f"{path}: no subcircuit {name}")
    header, body = found[name.lower()]
    return nodes_of(cards(header + body, fold=False)[0][1:]), body


def outside_subcircuits(path):
    """Return the raw lines of a file that lie outside every subcircuit."""
    return sections(file_lines(path, includes=False), path)[1]


def subcircuit_nets(ports, body):
    """Return {lowercased net: net as written} of a subcircuit's ports and card nodes."""
    nets = {port.lower(): port for port in ports}
    for card in joined_cards(body):
        for net in nodes_of(card.split())[:-1]:
            nets.setdefault(net.lower(), net)
    return nets


def kit_mosfets(header):
    """Map each kit MOSFET subcircuit to the name of the transistor inside it."""
    included = [Path(tokens[1].strip("'\"")) for tokens in cards(file_lines(header, includes=False), fold=False)
                if tokens[0].lower() in INCLUDES]
    for path in included:
        if not path.is_file():
            raise SpiceError(f"{header}: included model file {path} is missing")
    subcircuits, _ = read_subcircuits(included, includes=False)
    inner = {}
    for name, found in subcircuits.items():
        transistors = [tokens[0] for tokens in found.cards if tokens[0].startswith("m")]
        if transistors:
            inner[name] = transistors[0]
    if not inner:
        raise SpiceError(f"{header}: no MOSFET subcircuit found in its model files")
    return inner


# Hierarchy below the testbench's DUT

@dataclass(frozen=True)
class Device:
    name: str
    probe: str
    model: str
    drain: str
    gate: str
    source: str


class Flattener:
    """Walk the hierarchy below the testbench's DUT, resolving every net to its top-level name."""

    def __init__(self, subcircuits, top, kit):
        self.subcircuits = subcircuits
        self.kit = kit
        self.devices = []
        self.passive_nets = set()
        duts = [tokens for tokens in top if tokens[0] == DUT]
        if len(duts) != 1:
            raise SpiceError(f"the testbench holds {len(duts)} instances named {DUT}, not one")
        nodes = nodes_of(duts[0])
        self.ports = set(nodes[:-1])
        self.walk(DUT, nodes[-1], nodes[:-1])

    @staticmethod
    def resolve(path, nets, local):
        if local in nets:
            return nets[local]
        if local in ("0", "gnd"):
            return "0"
        return f"{path}.{local}"

    def walk(self, path, name, outer):
        if name not in self.subcircuits:
            raise SpiceError(f"{path}: subcircuit {name} is defined in no netlist")
        subcircuit = self.subcircuits[name]
        if len(outer) != len(subcircuit.ports):
            raise SpiceError(f"{path}: {len(outer)} nodes for the {len(subcircuit.ports)} ports of {name}")
        nets = dict(zip(subcircuit.ports, outer))
        if path == DUT:
            self.dut_nets = nets
        for tokens in subcircuit.cards:
            instance = tokens[0]
            if instance.startswith("x"):
                nodes = nodes_of(tokens)
                model, local = nodes[-1], [self.resolve(path, nets, node) for node in nodes[:-1]]
                if model in self.subcircuits:
                    self.walk(f"{path}.{instance}", model, local)
                elif model in self.kit:
                    self.add(f"{path}.{instance}", f"@m.{path}.{instance}.{self.kit[model]}", model, local)
                elif model.startswith(PASSIVE_MODELS):
                    self.passive_nets.update(local)
                elif not model.startswith("sky130_fd_pr__") or "fet" in model:
                    raise SpiceError(f"{path}.{instance}: subcircuit {model} is defined in no netlist "
                                     "and is no MOSFET of the kit's models")
            elif instance.startswith("m"):
                nodes = nodes_of(tokens)
                if len(nodes) < 5:
                    raise SpiceError(f"{path}.{instance}: a MOSFET card without four nodes and a model")
                local = [self.resolve(path, nets, node) for node in nodes[:4]]
                self.add(f"{path}.{instance}", f"@m.{path}.{instance}", nodes[4], local)

    def add(self, name, probe, model, nets):
        if len(nets) != 4:
            raise SpiceError(f"{name}: a MOSFET with {len(nets)} nodes")
        drain, gate, source, _ = nets
        self.devices.append(Device(name, probe, model, drain, gate, source))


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
            raise SpiceError(f"{netlist} defines no subcircuit {name}, which {user} instantiates")
        subcircuits, _ = read_subcircuits([own[name]])
        if name not in subcircuits:
            raise SpiceError(f"{own[name]} defines no subcircuit {name}")
        defined.update(subcircuits)
        levels.insert(0, own[name])
        needed += instantiated(subcircuits[name].cards, own[name])
    return levels + [fixture]


# Extracted capacitance

def capacitor_cards(netlist, cell, prefix="c"):
    """Return (name, net, net, farads) of every capacitor card of one subcircuit whose name has prefix, as written.

    A card that is not 'name net net value', or a negative value, is refused.
    """
    _, body = subcircuit(netlist, cell)
    found = []
    for card in joined_cards(body):
        tokens = card.split()
        if not tokens[0].lower().startswith(prefix):
            continue
        if len(tokens) != 4:
            raise SpiceError(f"{netlist}: capacitor card '{card}' is not 'name net net value'")
        farads = spice_number(tokens[3])
        if farads < 0:
            raise SpiceError(f"{netlist}: capacitor {tokens[0].lower()} is negative")
        found.append((tokens[0], tokens[1], tokens[2], farads))
    return found


def top_level(top=TOP):
    """Return (instance, cell, nodes) of every card of the macro's top level, lowercased."""
    _, body = subcircuit(top, MACRO)
    instances = []
    for card in joined_cards(body):
        tokens = card.lower().split()
        nodes = nodes_of(tokens)
        if not tokens[0].startswith("x") or len(nodes) < 2:
            raise SpiceError(f"{top}: {MACRO} holds '{card}', which is no block instance")
        instances.append((tokens[0], nodes[-1], nodes[:-1]))
    if not any(cell == CORE_CELL for _, cell, _ in instances):
        raise SpiceError(f"{top}: {MACRO} holds no {CORE_CELL}")
    return instances


@dataclass
class Block:
    """One instance of the macro's top level and the flat nets that it holds, each with its name in the block."""

    instance: str
    cell: str
    nets: dict

    @property
    def ground(self):
        return self.nets["vss"]


def macro_blocks(top=TOP, core_level=CORE_LEVEL, schematic_dir=NETLISTS):
    """Return the blocks of the macro, the core first and the others in the top level's order.

    The flat macro names a top-level net as the top level does (lowercased here) and a block's inner
    net under its instance (xcm_lo_cm). The core's nets are named as the core level names them,
    and every other block's as its schematic does.
    """
    found = []
    for instance, cell, nodes in top_level(top):
        if cell == CORE_CELL:
            path = core_level
            ports, _ = subcircuit(path, cell)
            own = {net: net for net in CORE_NETS}
        else:
            path = Path(schematic_dir) / f"{cell}.spice"
            ports, body = subcircuit(path, cell)
            own = subcircuit_nets(ports, body)
        if len(ports) != len(nodes):
            raise SpiceError(f"{top}: {instance} has {len(nodes)} nodes, and {cell} in {path} {len(ports)} ports")
        nets = {}
        for node, port in zip(nodes, ports):
            if port.lower() not in own:
                raise SpiceError(f"{path}: port {port} of {cell} is a net that no block deck places")
            if nets.setdefault(node, own[port.lower()]) != own[port.lower()]:
                raise SpiceError(f"{top}: {instance} ties two ports of {cell} to {node}")
        outer = {port.lower() for port in ports}
        nets.update({f"{instance}_{net}": name for net, name in own.items() if net not in outer})
        if "vss" not in nets:
            raise SpiceError(f"{top}: {instance} has no port on VSS")
        found.append(Block(instance, cell, nets))
    return sorted(found, key=lambda block: block.cell != CORE_CELL)


@dataclass
class MacroWiring:
    """The flat macro's wiring capacitors as the block decks take them.

    core holds {name: (net, net, farads)} in the core level's names, views {cell: [(name, net, net, farads)]}
    in each schematic's, and held {name: subcircuit} where each capacitor held whole lies in the generated
    include. lumped and links list (name, net, net, farads) as the macro writes them.
    """

    core: dict
    views: dict
    held: dict
    lumped: list
    links: list

    def summary(self):
        return {
            "core": len(self.core),
            "views": {cell: len(capacitors) for cell, capacitors in self.views.items()},
            "lumped": len(self.lumped),
            "lumped_farads": sum(farads for *_, farads in self.lumped),
            "links": len(self.links),
            "links_farads": sum(farads for *_, farads in self.links),
        }


def schematic_macro(netlist, top=TOP):
    """Tell whether the netlist holds the macro as its schematic, the top level's block instances alone.

    signoff sim --schematic gives the macro so, and it then has no wiring and no RF-to-LO couplings.
    """
    _, body = subcircuit(netlist, MACRO)
    cells = {cell for _, cell, _ in top_level(top)}
    cards = [card.lower().split() for card in joined_cards(body)]
    for tokens in cards:
        nodes = nodes_of(tokens)
        if not tokens[0].startswith("x") or not nodes or nodes[-1] not in cells:
            return False
    return bool(cards)


def macro_wiring(netlist, top=TOP, core_level=CORE_LEVEL, schematic_dir=NETLISTS):
    """Return the wiring capacitors of the flat macro, each given to a block by its nets.

    A capacitor goes whole to the first block that holds both of its nets, the core first, because
    the core deck holds every block. One between nets of two blocks (an inner net of fenmix_cm and
    DP) is held whole by no block, so each end is lumped to VSS in the first block that holds it.
    A capacitor on one of the load's inner links is left out, and a net that no block holds is refused.
    A schematic macro gives no wiring at all.
    """
    found = macro_blocks(top, core_level, schematic_dir)
    wiring = MacroWiring({}, {block.cell: [] for block in found if block.cell != CORE_CELL}, {}, [], [])
    if schematic_macro(netlist, top):
        return wiring

    def place(block, name, first, second, farads):
        if block.cell == CORE_CELL:
            wiring.core[name.lower()] = (first, second, farads)
            return CORE_WIRING
        wiring.views[block.cell].append((name, first, second, farads))
        return block.cell + VIEW_SUFFIX

    names = set()
    for name, first, second, farads in capacitor_cards(netlist, MACRO):
        if name.lower() in names:
            raise SpiceError(f"{netlist}: capacitor {name} is named twice")
        names.add(name.lower())
        ends = (first.lower(), second.lower())
        if any(INNER_LINK.match(net) for net in ends):
            wiring.links.append((name, first, second, farads))
            continue
        holders = []
        for net in ends:
            holders.append([block for block in found if net in block.nets])
            if not holders[-1]:
                raise SpiceError(f"{netlist}: capacitor {name} ends on net {net}, which no block deck holds")

        # whole where one block holds both ends, else each end to VSS
        whole = [block for block in holders[0] if block in holders[1]]
        if whole:
            block = whole[0]
            wiring.held[name.lower()] = place(block, name, block.nets[ends[0]], block.nets[ends[1]], farads)
        else:
            for held, net in zip(holders, ends):
                place(held[0], name, held[0].nets[net], held[0].ground, farads)
            wiring.lumped.append((name, first, second, farads))
    if not wiring.core:
        raise SpiceError(f"{netlist}: {MACRO} holds no wiring capacitor of {CORE_CELL}")
    return wiring


def net_totals(capacitors, drawn=True):
    """Return the capacitance on each net as the block decks add it, keyed by the deck's name.

    A drawn core must have wiring on the pair's drains and sources and on the outputs; a schematic one has none.
    """
    totals = {}
    for first, second, farads in capacitors.values():
        for net in (first, second):
            if net != "vss":
                key = CORE_NETS[net]
                totals[key] = totals.get(key, 0.0) + farads
    for key in ("dp", "dn", "sp", "sn", "outp", "outn"):
        if key not in totals:
            if drawn:
                raise SpiceError(f"the extracted core has no wiring capacitance on {key}")
            totals[key] = 0.0
    totals["wiring"] = sum(farads for _, _, farads in capacitors.values())
    return totals


def assigned_values(lines):
    """Return the .param values and the croute_ capacitors of some lines, names lowercased, values as written."""
    parameters, routes = {}, {}
    for card in joined_cards(lines):
        tokens = card.split()
        if tokens[0].lower() == ".param":
            for assignment in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card[len(tokens[0]):]):
                parameters[assignment[0].lower()] = assignment[1]
        elif tokens[0].lower().startswith("croute_") and len(tokens) == 4:
            routes[tokens[0].lower()[len("croute_"):]] = tokens[3]
    return parameters, routes


def deck_parameters(path):
    """Return the .param defaults of a block deck, names lowercased, values as written."""
    return assigned_values(file_lines(path, includes=False))[0]


def deck_instances(deck=MODEL / "core.sp"):
    """Return {subcircuit: instance} of the instance cards of a block deck, lowercased."""
    instances = {}
    for card in joined_cards(Path(deck).read_text().splitlines()):
        tokens = card.lower().split()
        nodes = nodes_of(tokens)
        if tokens[0].startswith("x") and nodes:
            instances.setdefault(nodes[-1], tokens[0])
    return instances
