"""Netlist reading against small netlists of known cards."""
import pytest

from fenmix import netlist
from fenmix.spice import SpiceError
from model_cases import CASES, CELLS, SCHEMATICS, SCHEMATIC_MACRO, kit_header, macro_wiring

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
    header = kit_header(tmp_path)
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


def test_macro_wiring_is_split_by_block():
    wiring = macro_wiring()
    views = {cell: {name: (first, second) for name, first, second, _ in capacitors}
             for cell, capacitors in wiring.views.items()}
    print(f"core {sorted(wiring.core)}\nviews {views}")
    assert set(wiring.core) == {f"cw{index}" for index in (0, 1, 2, 3, 5, 6, 7, 8, 10, 11, 12, 13, 50, 51)}
    assert list(views) == ["fenmix_bias", "fenmix_cm", "fenmix_buffer", "fenmix_lobuf"]

    # the core in its own names, every other block in its schematic's
    assert wiring.core["cw0"] == ("dp", "xgm_sp", 2e-14)
    assert wiring.core["cw2"] == ("outp", "dp", 8e-15)
    assert wiring.core["cw7"] == ("outn", "pb_load", 5.4e-14)
    assert views["fenmix_bias"] == {"Cw23": ("ICM", "EN"), "Cw30": ("NREF", "VSS"), "Cw31": ("PG", "VDD"),
                                    "Cw51": ("PG", "VSS")}
    assert views["fenmix_cm"] == {"Cw20": ("RFP", "RFP_G"), "Cw21": ("RF_CM", "VSS"), "Cw22": ("RFP", "LOP"),
                                  "Cw24": ("LON_G", "LON"), "Cw50": ("LO_CM", "VSS"), "Cw52": ("RFN", "VSS"),
                                  "Cw60": ("RFN", "VSS")}
    assert views["fenmix_buffer"] == {"Cw40": ("OUTP", "DRAINP"), "Cw41": ("IFP", "VSS"), "Cw42": ("OUTN", "NB_BUF"),
                                      "Cw52": ("IFN", "VSS")}
    assert views["fenmix_lobuf"] == {"Cw60": ("LOBN", "VSS")}


def test_capacitor_that_two_blocks_hold_goes_to_the_core_first():
    wiring = macro_wiring()
    assert wiring.core["cw12"] == ("rfp_g", "lop_g", 1.1e-15)
    assert wiring.held["cw12"] == "fenmix_core_wiring"
    assert wiring.held["cw22"] == "fenmix_cm_model"
    assert wiring.held["cw42"] == "fenmix_buffer_model"


def test_capacitor_between_blocks_is_lumped_at_each_end_and_counted():
    wiring = macro_wiring()
    lumped = {name: (first, second) for name, first, second, _ in wiring.lumped}
    summary = wiring.summary()
    print(f"lumped {lumped}, {summary}")
    assert lumped == {"Cw50": ("xcm_lo_cm", "xcore_dp"), "Cw51": ("xbias_pg", "outp"), "Cw52": ("RFN", "IFN"),
                      "Cw60": ("RFN", "LOBN")}
    assert wiring.core["cw50"] == ("dp", "vss", 2e-16)
    assert wiring.core["cw51"] == ("outp", "vss", 6e-16)
    assert not any(name in wiring.held for name in ("cw50", "cw51", "cw52"))
    assert summary["lumped"] == 4
    assert summary["lumped_farads"] == pytest.approx(1.4e-15, rel=1e-9)


def test_capacitors_on_the_load_links_are_left_out_and_counted():
    wiring = macro_wiring()
    assert [name for name, *_ in wiring.links] == ["Cw4", "Cw9"]
    assert wiring.summary()["links_farads"] == pytest.approx(4.1e-15, rel=1e-9)
    placed = len(wiring.core) + sum(len(capacitors) for capacitors in wiring.views.values())
    assert placed + len(wiring.links) == 28 + len(wiring.lumped)


def test_net_totals_as_added():
    totals = netlist.net_totals(macro_wiring().core)
    expected = {"dp": 36.2e-15, "dn": 22.04e-15, "sp": 29e-15, "sn": 30e-15, "outp": 83.6e-15,
                "outn": 56.6e-15, "rfp_g": 1.14e-15, "rfn_g": 2e-15, "lop_g": 3.7e-15, "wiring": 201.54e-15}
    for key, value in expected.items():
        print(f"{key}: {totals[key] * 1e15:.2f} fF")
        assert totals[key] == pytest.approx(value, rel=1e-9), key
    assert "vss" not in totals


@pytest.mark.parametrize("name, fault", [
    ("blocks_unknown_net.spice", "a_n120_340#"),
    ("blocks_garbled_capacitor.spice", "7.5x-14"),
])
def test_bad_capacitor_is_refused(name, fault):
    with pytest.raises(SpiceError) as caught:
        macro_wiring(CASES / name)
    print(caught.value)
    assert fault in str(caught.value)


@pytest.mark.parametrize("net", ["xcore_xquad_m1_g", "xbias_a_12_7#", "xlobuf_out", "outp_q"])
def test_capacitor_on_a_net_that_no_block_holds_is_refused(tmp_path, net):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("Cw31 xbias_pg VDD", f"Cw31 {net} VDD"))
    with pytest.raises(SpiceError, match=f"capacitor Cw31 ends on net {net}, which no block deck holds"):
        macro_wiring(cells)


@pytest.mark.parametrize("text, damaged, fault", [
    ("Cw31 xbias_pg", "CW30 xbias_pg", "CW30 is named twice"),
    ("fenmix VDD", "fenmix_other VDD", "no subcircuit fenmix"),
    (".ends fenmix\n", "* cut\n", "no .ends"),
    ("Cw31 xbias_pg VDD 1.2e-15", "Cw31 xbias_pg VDD -1.2e-15", "capacitor cw31 is negative"),
])
def test_damaged_macro_is_refused(tmp_path, text, damaged, fault):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.read_text().replace(text, damaged))
    with pytest.raises(SpiceError, match=fault):
        macro_wiring(path)


def test_macro_without_core_wiring_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    kept = [line for line in CELLS.read_text().splitlines()
            if not line.startswith(("Cw0 ", "Cw1 ", "Cw2 ", "Cw3 ", "Cw5 ", "Cw6 ", "Cw7 ", "+ 5.4", "Cw8 ", "Cw10 ",
                                    "Cw11 ", "Cw12 ", "Cw13 ", "Cw50 ", "Cw51 "))]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(SpiceError, match="holds no wiring capacitor of fenmix_core"):
        macro_wiring(path)


def test_top_level_instances_and_their_nets():
    instances = netlist.top_level()
    assert [(instance, cell) for instance, cell, _ in instances] == [
        ("xbias", "fenmix_bias"), ("xcm", "fenmix_cm"), ("xcore", "fenmix_core"), ("xbuffer", "fenmix_buffer"),
        ("xlobuf", "fenmix_lobuf")]
    found = {block.instance: block for block in netlist.macro_blocks(schematic_dir=SCHEMATICS)}
    assert list(found) == ["xcore", "xbias", "xcm", "xbuffer", "xlobuf"]
    assert found["xcore"].nets["degp"] == "degp" and found["xcore"].nets["xcore_xgm_sp"] == "xgm_sp"
    assert found["xcm"].nets["rfp_g"] == "RFP_G" and found["xcm"].nets["xcm_lo_cm"] == "LO_CM"
    assert "xcm_rfp_g" not in found["xcm"].nets
    assert found["xbuffer"].nets["enb"] == "ENB" and found["xbuffer"].ground == "VSS"


@pytest.mark.parametrize("edit, fault", [
    (lambda text: text.replace("xbuffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW",
                               "xbuffer VDD VSS OUTP OUTN IFP IFN ENB IFW"),
     "xbuffer has 8 nodes, and fenmix_buffer"),
    (lambda text: text.replace(".ends fenmix", "rshort OUTP OUTN 1\n.ends fenmix"), "which is no block instance"),
    (lambda text: text.replace(" fenmix_core\n", " fenmix_core_other\n"), "holds no fenmix_core"),
])
def test_top_level_that_cannot_be_read_is_refused(tmp_path, edit, fault):
    top = tmp_path / "fenmix.spice"
    top.write_text(edit(netlist.TOP.read_text()))
    with pytest.raises(SpiceError, match=fault):
        netlist.macro_wiring(CELLS, top=top, schematic_dir=SCHEMATICS)


def test_spice_numbers():
    for text, value in (("4.3e-18", 4.3e-18), ("20f", 20e-15), ("8.75n", 8.75e-9), ("1meg", 1e6), ("2.5pF", 2.5e-12)):
        assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12), text
    with pytest.raises(SpiceError):
        netlist.spice_number("7.5x-14")


def test_ports_stop_at_the_parameters(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt fenmix VDD VSS RFP\n+ RFN params: c_coil=0\nr1 VDD VSS 1k\n.ends fenmix\n")
    ports, body = netlist.subcircuit(path, "fenmix")
    assert ports == ["VDD", "VSS", "RFP", "RFN"]
    assert body == ["r1 VDD VSS 1k"]


def test_core_deck_instances_are_read_from_the_deck():
    instances = netlist.deck_instances()
    assert instances["fenmix_core_wiring"] == "xwiring"
    assert instances["fenmix_cm_model"] == "xcm"
    assert instances["fenmix_bias_model"] == "xbias"


def test_schematic_macro_is_told_from_the_drawn_one():
    assert netlist.schematic_macro(SCHEMATIC_MACRO)
    assert not netlist.schematic_macro(CELLS)
