"""Netlist reading."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from fenmix import headroom
from fenmix.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "fenmix.spice"
CORE_LEVEL = ROOT / "spice" / "fenmix_core.spice"
NETLISTS = ROOT / "build" / "netlist"
MODEL = ROOT / "model"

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


def subcircuit(path, name):
    """Return the port line and the raw body lines of one subcircuit, continuations kept."""
    lines = Path(path).read_text(errors="replace").splitlines()
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            start = index
            break
    if start is None:
        raise SpiceError(f"{path}: no subcircuit {name}")
    header = [lines[start]]
    index = start + 1
    while index < len(lines) and lines[index].startswith("+"):
        header.append(lines[index])
        index += 1
    body = []
    for line in lines[index:]:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".ends":
            ports = []
            for token in " ".join(part.lstrip("+") for part in header).split()[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                ports.append(token)
            return ports, body
        if tokens and tokens[0].lower() == ".subckt":
            break
        body.append(line)
    raise SpiceError(f"{path}: subcircuit {name} has no .ends")


def joined_cards(lines):
    """Return the cards of some lines with continuations joined and comments dropped."""
    cards = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise SpiceError(f"continuation with nothing to continue: {text}")
            cards[-1] += " " + text[1:]
        else:
            cards.append(text)
    return cards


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
        nodes = headroom.nodes_of(tokens)
        if not tokens[0].startswith("x") or len(nodes) < 2:
            raise SpiceError(f"{top}: {MACRO} holds '{card}', which is no block instance")
        instances.append((tokens[0], nodes[-1], nodes[:-1]))
    if not any(cell == CORE_CELL for _, cell, _ in instances):
        raise SpiceError(f"{top}: {MACRO} holds no {CORE_CELL}")
    return instances


def schematic_nets(ports, body):
    """Return {lowercased net: net as written} of a schematic's ports and card nodes."""
    nets = {port.lower(): port for port in ports}
    for card in joined_cards(body):
        for net in headroom.nodes_of(card.split())[:-1]:
            nets.setdefault(net.lower(), net)
    return nets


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
            own = schematic_nets(ports, body)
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
        nodes = headroom.nodes_of(tokens)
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


def outside_subcircuits(path):
    """Return the raw lines of a file that lie outside every subcircuit."""
    lines, inside = [], False
    for line in Path(path).read_text(errors="replace").splitlines():
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            lines.append(line)
    return lines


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
    parameters = {}
    for card in joined_cards(Path(path).read_text().splitlines()):
        if card.split()[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card.split(None, 1)[1]):
                parameters[name.lower()] = value
    return parameters


def deck_instances(deck=MODEL / "core.sp"):
    """Return {subcircuit: instance} of the instance cards of a block deck, lowercased."""
    instances = {}
    for card in joined_cards(Path(deck).read_text().splitlines()):
        tokens = card.lower().split()
        nodes = headroom.nodes_of(tokens)
        if tokens[0].startswith("x") and nodes:
            instances.setdefault(nodes[-1], tokens[0])
    return instances
