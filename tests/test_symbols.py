"""xschem symbol pins against the subcircuit ports."""
import re
from pathlib import Path

import pytest

from fenmix.netlist import subcircuit
from fenmix.spice import SpiceError
from model_cases import CASES

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
NETLIST = ROOT / "build" / "netlist"
SPICE = ROOT / "spice"

LEAVES = ["fenmix_bias", "fenmix_cm", "fenmix_gm", "fenmix_quad", "fenmix_load", "fenmix_buffer", "fenmix_lobuf"]
UPPER = ["fenmix_core", "fenmix"]
MACRO_PORTS = "VDD VSS RFP RFN LOP LON IREF EN IFP IFN DEGP DEGN TAIL LOBP LOBN LOBUF IFW".split()
SCHEMATIC_DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}

PIN = re.compile(r"^B 5 (\S+ ){4}\{(?P<props>[^}]*)\}", re.M)
PROP = re.compile(r"(\w+)=(\"[^\"]*\"|\S+)")


def properties(text):
    return {key: value.strip('"') for key, value in PROP.findall(text)}


def symbol_header(path):
    match = re.search(r"^K \{(?P<props>.*?)\n?\}", path.read_text(), re.M | re.S)
    if not match:
        raise ValueError(f"{path.name}: no K block")
    return properties(match["props"])


def symbol_pins(path):
    """Pins of a symbol as (name, dir), in the order xschem writes @pinlist."""
    text = path.read_text()
    if len(PIN.findall(text)) != len(re.findall(r"^B 5 ", text, re.M)):
        raise ValueError(f"{path.name}: a pin box that cannot be read")
    pins = []
    for match in PIN.finditer(text):
        props = properties(match["props"])
        if "name" not in props or props.get("dir") not in ("in", "out", "inout"):
            raise ValueError(f"{path.name}: pin without a name or a valid dir: {match[0]}")
        pins.append((props["name"], props["dir"]))
    if not pins:
        raise ValueError(f"{path.name}: no pins")
    return pins


def subckt_ports(path, cell):
    """Ports of .subckt CELL in a SPICE file, continuation lines joined."""
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing (make netlists writes the leaves)")
    try:
        return subcircuit(path, cell)[0]
    except SpiceError as error:
        raise ValueError(str(error)) from None


def macro_ports(path=SPICE / "fenmix.spice"):
    ports = subckt_ports(path, "fenmix")
    assert ports == MACRO_PORTS, f"{path.name} ports {ports} are not the macro's {MACRO_PORTS}"
    return ports


def cell_ports(cell):
    if cell in LEAVES:
        return subckt_ports(NETLIST / f"{cell}.spice", cell)
    if cell == "fenmix_core":
        return subckt_ports(SPICE / "fenmix_core.spice", cell)
    if cell == "fenmix":
        return macro_ports()
    raise ValueError(f"{cell}.sym: no subcircuit is known for this cell")


def check_pins(path, ports):
    names = [name for name, _ in symbol_pins(path)]
    missing = [port for port in ports if port not in names]
    extra = [name for name in names if name not in ports]
    if missing or extra or len(set(names)) != len(names):
        raise ValueError(f"{path.name}: missing {missing}, extra {extra}, pins {names}")
    if names != ports:
        raise ValueError(f"{path.name}: pin order {names} against ports {ports}")


def test_every_cell_has_a_symbol():
    found = sorted(path.stem for path in XSCHEM.glob("*.sym"))
    print(f"symbols: found {' '.join(found)}")
    assert found == sorted(LEAVES + UPPER)


@pytest.mark.parametrize("path", sorted(XSCHEM.glob("*.sym")), ids=lambda path: path.stem)
def test_pins_follow_the_ports(path):
    ports = cell_ports(path.stem)
    print(f"symbols: {path.name} against {' '.join(ports)}")
    check_pins(path, ports)


@pytest.mark.parametrize("path", sorted(XSCHEM.glob("*.sym")), ids=lambda path: path.stem)
def test_symbol_netlists_as_a_subcircuit_card(path):
    header = symbol_header(path)
    assert header.get("type") == "subcircuit"
    assert header.get("format") == "@name @pinlist @symname"
    assert header.get("template") == "name=x1"
    assert re.search(r"^T \{@symname\}", path.read_text(), re.M), "the cell name is not shown"

    # leaves descend into their schematic, the SPICE levels must give a bare card
    if path.stem in LEAVES:
        assert path.with_suffix(".sch").exists()
        assert "spice_primitive" not in header
    else:
        assert not path.with_suffix(".sch").exists()
        assert header.get("spice_primitive") == "true"


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_directions_follow_the_schematic(cell):
    schematic = (XSCHEM / f"{cell}.sch").read_text()
    expected = {
        match[2]: SCHEMATIC_DIRECTIONS[match[1]]
        for match in re.finditer(r"^C \{(ipin|opin|iopin)\.sym\} .*?\blab=(\w+)", schematic, re.M)
    }
    print(f"symbols: {cell} schematic pins {expected}")
    assert dict(symbol_pins(XSCHEM / f"{cell}.sym")) == expected


@pytest.mark.parametrize("name, fault", [("symbol_missing.sym", r"missing \['TAIL'\]"),
                                         ("symbol_swapped.sym", "pin order"),
                                         ("symbol_unnamed.sym", "cannot be read|without a name")])
def test_missing_swapped_or_unreadable_pin_fails(name, fault):
    with pytest.raises(ValueError, match=fault):
        check_pins(CASES / name, MACRO_PORTS)


def test_subckt_ports_stop_at_parameters(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\n.subckt cell A B\n+ C params: x=1\n.ends cell\n")
    assert subckt_ports(deck, "cell") == ["A", "B", "C"]
    with pytest.raises(ValueError, match="no subcircuit other"):
        subckt_ports(deck, "other")


@pytest.mark.parametrize("ports, accepted", [
    (" ".join(MACRO_PORTS), True),
    ("VDD VSS RFP RFN LOP LON IREF EN IFP IFN params: c_coil=0", False),
    ("VDD VSS RFP RFN LOP LON IREF EN IFN IFP DEGP DEGN TAIL", False),
])
def test_macro_ports_from_the_top_level(tmp_path, ports, accepted):
    deck = tmp_path / "fenmix.spice"
    deck.write_text(f"* top\n.subckt fenmix {ports}\n.ends fenmix\n")
    if accepted:
        assert macro_ports(deck) == MACRO_PORTS
    else:
        with pytest.raises(AssertionError, match="not the macro's"):
            macro_ports(deck)
