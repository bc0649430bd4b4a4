"""Netlist reading against small netlists of known cards."""
from pathlib import Path

import pytest

from fenmix import netlist
from fenmix.spice import SpiceError

CASES = Path(__file__).parent / "cases"
TOP, FIXTURE, LEAVES, CORE, EXTRACTED = (CASES / f"headroom_{name}.spice"
                                         for name in ("top", "fixture", "leaves", "core", "extracted"))
OWN = {"fenmix": TOP, "fenmix_core": CORE}
CELL = """* known cell
.subckt cell A B
+ C params: w=1
XM1 A B C C sky130_fd_pr__nfet_01v8 w = 2 $ drawn
+ l=0.15 ; as drawn
* a comment between cards
R1 A C 1k
.ends cell
xdut a b c cell
"""


def test_cards_of_a_known_cell(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    subcircuits, top = netlist.read_subcircuits([path])
    print("netlist test: cards", subcircuits["cell"].cards, top)
    assert subcircuits["cell"].ports == ["a", "b", "c"]
    assert subcircuits["cell"].cards == [["xm1", "a", "b", "c", "c", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.15"],
                                         ["r1", "a", "c", "1k"]]
    assert top == [["xdut", "a", "b", "c", "cell"]]
    ports, body = netlist.subcircuit(path, "CELL")
    assert ports == ["A", "B", "C"] and body[-1] == "R1 A C 1k"


@pytest.mark.parametrize("edit, fault", [
    (lambda text: text.replace(".ends cell\n", ""), "has no .ends"),
    (lambda text: text.replace("R1 A C 1k", ".subckt inner A\n.ends"), "has no .ends before .subckt inner"),
    (lambda text: "+ w=1\n" + text, "nothing to continue"),
    (lambda text: text + ".include none.spice\n", "none.spice is missing"),
    (lambda text: text.replace("cell", "other"), "no subcircuit cell"),
])
def test_missing_cut_or_garbled_netlist_fails(tmp_path, edit, fault):
    path = tmp_path / "cell.spice"
    path.write_text(edit(CELL))
    with pytest.raises(SpiceError, match=fault):
        netlist.read_subcircuits([path])
        netlist.subcircuit(path, "cell")


def test_kit_mosfets_name_their_transistors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'headroom_models.spice'}\n")
    inner = netlist.kit_mosfets(header)
    assert inner["sky130_fd_pr__nfet_01v8_lvt"] == "msky130_fd_pr__nfet_01v8_lvt"
    assert inner["sky130_fd_pr__pfet_01v8"] == "msky130_fd_pr__pfet_01v8"
    header.write_text("* tt\n.include none.spice\n")
    with pytest.raises(SpiceError, match="none.spice is missing"):
        netlist.kit_mosfets(header)


def test_core_level_follows_the_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(LEAVES.read_text() + EXTRACTED.read_text())
    assert netlist.upper_levels(cells, OWN, FIXTURE) == [TOP, FIXTURE]
    assert netlist.upper_levels(LEAVES, OWN, FIXTURE) == [CORE, TOP, FIXTURE]


def test_macro_ports_of_the_top_level_and_the_fixture():
    subcircuits, top = netlist.read_subcircuits([netlist.TOP, netlist.FIXTURE])
    ports = "vdd vss rfp rfn lop lon iref en ifp ifn degp degn tail lobp lobn lobuf ifw".split()
    assert subcircuits["fenmix"].ports == ports
    dut = next(tokens for tokens in top if tokens[0] == netlist.DUT)
    assert len(netlist.nodes_of(dut)) == len(ports) + 1


@pytest.mark.parametrize("dropped", ["fenmix_bias", "fenmix_gm"])
def test_netlist_without_a_needed_subcircuit_fails(tmp_path, dropped):
    cells = tmp_path / "cells.spice"
    text = LEAVES.read_text()
    start = text.index(f".subckt {dropped} ")
    cells.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    with pytest.raises(SpiceError, match=f"defines no subcircuit {dropped}, which .* instantiates"):
        netlist.upper_levels(cells, OWN, FIXTURE)
