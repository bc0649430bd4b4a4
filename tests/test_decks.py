"""Block deck and wiring tests."""
import pytest

import fenmix.netlist
from fenmix import decks, mismatch
from fenmix.spice import SpiceError
from model_cases import CASES, CELLS, SCHEMATICS, SCHEMATIC_MACRO, macro_wiring


def test_drain_ends_placed_on_their_side():
    core, load = decks.wiring_cards(macro_wiring().core)
    core = {card.split()[0]: card.split()[1:3] for card in core}
    load = {card.split()[0]: card.split()[1:3] for card in load}
    print(f"core {core}\nload {load}")

    # couplings to the transconductor go on the pair's side of the probes
    assert core["cw0"] == ["dp_gm", "sp"]
    assert core["cw5"] == ["dn_gm", "rfp_g"]
    assert core["cw6"] == ["dn_gm", "sn"]

    # everything else stays on the quad's side or at the load
    assert core["cw1"] == ["dp", "vss"]
    assert core["cw2"] == ["outp", "dp"]
    assert core["cw11"] == ["dn", "dp"]
    assert core["cw10"] == ["lop_g", "outn"]
    assert core["cw50"] == ["dp", "vss"]

    # the load deck keeps its own nets and puts the far ends on VSS
    assert set(load) == {"cw2", "cw3", "cw7", "cw10", "cw51"}
    assert load["cw2"] == ["outp", "vss"]
    assert load["cw3"] == ["outp", "vdd"]
    assert load["cw10"] == ["vss", "outn"]


def test_injector_source_wiring_is_lumped_to_vdd(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("Cw12 rfp_g", "Cw14 outp xcore_xload_injp 6f\nCw12 rfp_g"))
    core, load = decks.wiring_cards(macro_wiring(netlist).core)
    assert "cw14 outp vdd 6.000000e-15" in core
    assert "cw14 outp vdd 6.000000e-15" in load


# generated include

def test_transconductor_copy_brings_out_the_sources():
    lines = decks.exposed_transconductor(CELLS)
    print("\n".join(lines))
    assert lines[0] == ".subckt fenmix_gm_nodes VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL SP SN"
    assert lines[-1] == ".ends fenmix_gm_nodes"
    assert "+ nf=30" in lines


def test_transconductor_without_a_source_net_is_refused():
    with pytest.raises(SpiceError, match="no net sn"):
        decks.exposed_transconductor(CASES / "blocks_no_source.spice")


def test_coil_and_route_values_are_read():
    lines = decks.coil_and_route_values()
    print("\n".join(lines))
    assert ".param l_deg=8.25n" in lines
    assert ".param c_route_degp=20f" in lines
    assert ".param c_route_tail=20f" in lines
    assert any(line.startswith(".param r_coil={") and "l_deg" in line for line in lines)

    # the gate feeds are drawn, so no estimate of them is taken
    assert not any("c_route_lop" in line or "c_route_rfp" in line for line in lines)
    assert "c_route_rfp" not in (decks.MODEL / "core.sp").read_text()


@pytest.mark.parametrize("card", ["croute_tail", ".param l_deg", ".param r_coil"])
def test_missing_coil_or_route_is_refused(tmp_path, card):
    edited = tmp_path / "fixture.spice"
    edited.write_text("\n".join(line for line in decks.FIXTURE.read_text().splitlines() if not line.startswith(card)))
    with pytest.raises(SpiceError, match=card.split()[-1]):
        decks.coil_and_route_values(fixture=edited)


def test_wiring_file_holds_every_part(tmp_path):
    path, wiring = decks.write_wiring(tmp_path, CELLS, SCHEMATICS)
    text = path.read_text()
    assert text.startswith("* ")
    for part in (".subckt fenmix_gm_nodes", ".subckt fenmix_core_wiring", ".subckt fenmix_load_wiring",
                 ".param l_deg=", ".subckt fenmix_bias_model", ".subckt fenmix_cm_model", ".subckt fenmix_buffer_model"):
        assert part in text, part
    assert "cw0 dp_gm sp 2.000000e-14" in text
    assert "cw50 dp vss 2.000000e-16" in text
    assert "Cw50 LO_CM VSS 2.000000e-16" in text
    assert "net_" not in text
    assert wiring.summary()["core"] == 14


def test_leaf_view_is_the_schematic_with_its_share_of_the_wiring():
    cards = decks.leaf_view("fenmix_buffer", macro_wiring().views["fenmix_buffer"], SCHEMATICS)
    assert cards[0] == ".subckt fenmix_buffer_model VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW"
    assert "XM1 DRAINP OUTP IFP IFP sky130_fd_pr__nfet_01v8 L=0.3 W=200 nf=20" in cards
    assert "Cw40 OUTP DRAINP 4.400000e-15" in cards
    assert "Cw41 IFP VSS 2.200000e-14" in cards
    assert "Cw52 IFN VSS 1.000000e-16" in cards
    assert cards[-1] == ".ends fenmix_buffer_model"
    assert not any(card.startswith("X5 ") for card in cards)


def test_leaf_view_without_wiring_is_the_schematic():
    cards = decks.leaf_view("fenmix_bias", [], SCHEMATICS)
    assert cards[0] == ".subckt fenmix_bias_model VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD"
    assert len(cards) == 4


def test_coupling_capacitors_are_named_as_the_core_deck_holds_them():
    wiring = macro_wiring()
    found = [("Cw22", "rfp", "lop", 2e-15), ("Cw12", "rfp_g", "lop_g", 1.1e-15)]
    assert decks.coupling_devices(found, wiring) == [("c.xcm.cw22", 2e-15), ("c.xwiring.cw12", 1.1e-15)]


@pytest.mark.parametrize("found, fault", [
    ([("Cw52", "rfn", "lop", 1e-16)], "capacitor Cw52 \\(RFN to LOP\\) is held whole by no block deck"),
    ([("Cw99", "rfp_g", "lop_g", 1e-16)], "capacitor Cw99"),
    ([], "no RF-to-LO coupling capacitor"),
])
def test_coupling_capacitor_outside_the_wiring_is_refused(found, fault):
    with pytest.raises(SpiceError, match=fault):
        decks.coupling_devices(found, macro_wiring())


def test_coupling_in_a_block_that_the_core_deck_lacks_is_refused(tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text((decks.MODEL / "core.sp").read_text().replace("fenmix_cm_model", "fenmix_cm"))
    with pytest.raises(SpiceError, match="holds no instance of fenmix_cm_model"):
        decks.coupling_devices([("Cw22", "rfp", "lop", 2e-15)], macro_wiring(), deck)


def test_schematic_macro_has_no_wiring(tmp_path):
    wiring = macro_wiring(SCHEMATIC_MACRO)
    print(f"schematic macro: {wiring.summary()}")
    assert wiring.core == {} and wiring.held == {} and wiring.lumped == [] and wiring.links == []
    assert all(capacitors == [] for capacitors in wiring.views.values())
    totals = fenmix.netlist.net_totals(wiring.core, drawn=False)
    assert totals["outp"] == 0.0 and totals["wiring"] == 0.0
    with pytest.raises(SpiceError, match="no wiring capacitance on dp"):
        fenmix.netlist.net_totals(wiring.core)
    assert decks.coupling_devices([], wiring, drawn=False) == []
    with pytest.raises(SpiceError, match="no RF-to-LO coupling capacitor"):
        decks.coupling_devices([], wiring)


def test_deck_gets_its_includes_and_parameters(tmp_path):
    deck = decks.compose("mismatch_load.sp", tmp_path, ("/a/header.spice", "/a/cells.spice"),
                          [".param v_out=1.25"])
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("Fenmix load mismatch")
    assert lines[1:3] == [".include /a/header.spice", ".include /a/cells.spice"]
    assert lines.index(".param v_out=1.25") == lines.index(".control") - 1
    assert lines.index(".param v_out=1.25") > next(i for i, line in enumerate(lines) if line.startswith(".param v_out=1.34"))
    assert sum(line.startswith("xu") for line in lines) == mismatch.INSTANCES
