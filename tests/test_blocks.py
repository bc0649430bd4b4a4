"""Block deck fit tests."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

import fenmix.netlist
from fenmix import blocks, model, records
from fenmix.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "blocks_cells.spice"
STEP = 50e-12
RELATIVE = 1e-6


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def passband(time_s, tones, dc=0.0):
    """Return dc plus the real signal of some phasors {frequency: complex}."""
    signal = np.full_like(time_s, dc)
    for frequency, value in tones.items():
        signal += np.real(value * np.exp(2j * np.pi * frequency * time_s))
    return signal


def write_record(path, start, columns, step=STEP, span=blocks.RECORD_S, scale="time"):
    """Write a record in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    count = round(span / step)
    time_s = start + step * np.arange(count + 1)
    values = {name: build(time_s) for name, build in columns.items()}
    header = " ".join([scale, *values])
    rows = [" ".join(f"{number:.12e}" for number in row) for row in zip(time_s, *values.values())]
    Path(path).write_text("\n".join([header, *rows]) + "\n")
    return path


def write_sweep(path, frequencies, columns):
    """Write an AC record of complex columns as name_re and name_im."""
    names = [f"{name}_{part}" for name in columns for part in ("re", "im")]
    rows = []
    for frequency in frequencies:
        values = [frequency]
        for response in columns.values():
            value = response(frequency)
            values += [value.real, value.imag]
        rows.append(" ".join(f"{number:.12e}" for number in values))
    Path(path).write_text("\n".join([" ".join(["frequency", *names]), *rows]) + "\n")
    return path


def close(value, expected, relative=RELATIVE):
    return abs(value - expected) <= relative * abs(expected)


# wiring of the flat macro

SCHEMATICS = CASES / "blocks_schematics"


def macro_wiring(netlist=CELLS):
    return fenmix.netlist.macro_wiring(netlist, schematic_dir=SCHEMATICS)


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
    totals = fenmix.netlist.net_totals(macro_wiring().core)
    expected = {"dp": 36.2e-15, "dn": 22.04e-15, "sp": 29e-15, "sn": 30e-15, "outp": 83.6e-15,
                "outn": 56.6e-15, "rfp_g": 1.14e-15, "rfn_g": 2e-15, "lop_g": 3.7e-15, "wiring": 201.54e-15}
    for key, value in expected.items():
        print(f"{key}: {totals[key] * 1e15:.2f} fF")
        assert totals[key] == pytest.approx(value, rel=1e-9), key
    assert "vss" not in totals


def test_drain_ends_placed_on_their_side():
    core, load = blocks.wiring_cards(macro_wiring().core)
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
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("Cw31 xbias_pg VDD", f"Cw31 {net} VDD"))
    with pytest.raises(SpiceError, match=f"capacitor Cw31 ends on net {net}, which no block deck holds"):
        macro_wiring(netlist)


def test_capacitor_named_twice_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("Cw31 xbias_pg", "CW30 xbias_pg"))
    with pytest.raises(SpiceError, match="CW30 is named twice"):
        macro_wiring(netlist)


@pytest.mark.parametrize("text, damaged, fault", [
    ("fenmix VDD", "fenmix_other VDD", "no subcircuit fenmix"),
    (".ends fenmix\n", "* cut\n", "no .ends"),
])
def test_netlist_without_a_whole_macro_is_refused(tmp_path, text, damaged, fault):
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
    instances = fenmix.netlist.top_level()
    assert [(instance, cell) for instance, cell, _ in instances] == [
        ("xbias", "fenmix_bias"), ("xcm", "fenmix_cm"), ("xcore", "fenmix_core"), ("xbuffer", "fenmix_buffer"),
        ("xlobuf", "fenmix_lobuf")]
    found = {block.instance: block for block in fenmix.netlist.macro_blocks(schematic_dir=SCHEMATICS)}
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
    top.write_text(edit(fenmix.netlist.TOP.read_text()))
    with pytest.raises(SpiceError, match=fault):
        fenmix.netlist.macro_wiring(CELLS, top=top, schematic_dir=SCHEMATICS)


def test_spice_numbers():
    for text, value in (("4.3e-18", 4.3e-18), ("20f", 20e-15), ("8.75n", 8.75e-9), ("1meg", 1e6), ("2.5pF", 2.5e-12)):
        assert fenmix.netlist.spice_number(text) == pytest.approx(value, rel=1e-12), text
    with pytest.raises(SpiceError):
        fenmix.netlist.spice_number("7.5x-14")


# generated include


def test_transconductor_copy_brings_out_the_sources():
    lines = blocks.exposed_transconductor(CELLS)
    print("\n".join(lines))
    assert lines[0] == ".subckt fenmix_gm_nodes VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL SP SN"
    assert lines[-1] == ".ends fenmix_gm_nodes"
    assert "+ nf=30" in lines


def test_transconductor_without_a_source_net_is_refused():
    with pytest.raises(SpiceError, match="no net sn"):
        blocks.exposed_transconductor(CASES / "blocks_no_source.spice")


def test_coil_and_route_values_are_read():
    lines = blocks.coil_and_route_values()
    print("\n".join(lines))
    assert ".param l_deg=8.75n" in lines
    assert ".param c_route_degp=20f" in lines
    assert ".param c_route_tail=20f" in lines
    assert any(line.startswith(".param r_coil={") and "l_deg" in line for line in lines)

    # the gate feeds are drawn, so no estimate of them is taken
    assert not any("c_route_lop" in line or "c_route_rfp" in line for line in lines)
    assert "c_route_rfp" not in (blocks.MODEL / "core.sp").read_text()


def test_ports_stop_at_the_parameters(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt fenmix VDD VSS RFP\n+ RFN params: c_coil=0\nr1 VDD VSS 1k\n.ends fenmix\n")
    ports, body = fenmix.netlist.subcircuit(path, "fenmix")
    assert ports == ["VDD", "VSS", "RFP", "RFN"]
    assert body == ["r1 VDD VSS 1k"]


@pytest.mark.parametrize("card", ["croute_tail", ".param l_deg", ".param r_coil"])
def test_missing_coil_or_route_is_refused(tmp_path, card):
    edited = tmp_path / "fixture.spice"
    edited.write_text("\n".join(line for line in blocks.FIXTURE.read_text().splitlines() if not line.startswith(card)))
    with pytest.raises(SpiceError, match=card.split()[-1]):
        blocks.coil_and_route_values(fixture=edited)


def test_wiring_file_holds_every_part(tmp_path):
    path, wiring = blocks.write_wiring(tmp_path, CELLS, SCHEMATICS)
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
    cards = blocks.leaf_view("fenmix_buffer", macro_wiring().views["fenmix_buffer"], SCHEMATICS)
    assert cards[0] == ".subckt fenmix_buffer_model VDD VSS OUTP OUTN IFP IFN NB_BUF ENB IFW"
    assert "XM1 DRAINP OUTP IFP IFP sky130_fd_pr__nfet_01v8 L=0.3 W=200 nf=20" in cards
    assert "Cw40 OUTP DRAINP 4.400000e-15" in cards
    assert "Cw41 IFP VSS 2.200000e-14" in cards
    assert "Cw52 IFN VSS 1.000000e-16" in cards
    assert cards[-1] == ".ends fenmix_buffer_model"
    assert not any(card.startswith("X5 ") for card in cards)


def test_leaf_view_without_wiring_is_the_schematic():
    cards = blocks.leaf_view("fenmix_bias", [], SCHEMATICS)
    assert cards[0] == ".subckt fenmix_bias_model VDD VSS IREF EN ENB NB_TAIL NB_BUF ICM PB_LOAD"
    assert len(cards) == 4


# run decks


COUPLINGS = [("c.xcm.cw51", 2.33032e-15), ("c.xwiring.cw25", 1.166e-16)]


def test_core_deck_steps_switch_m1_and_raises_the_tones_10_db(tmp_path):
    text = blocks.core_deck(tmp_path, "header.spice", "cells.spice", "wiring.spice", COUPLINGS).read_text()
    lines = text.splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert [Path(path).name for path in includes] == ["header.spice", "cells.spice", "wiring.spice", "core.sp"]
    assert "let nominal0 = @m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]" in lines
    assert "let stepped0 = nominal0 + 0.002" in lines
    assert "alter @m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&stepped0" in lines
    assert "alter @m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $restore0" in lines
    assert "alterparam a_rf1=0.040319" in lines
    assert "alterparam a_rf2=0.040319" in lines
    assert lines.count("tran 2e-12 1.4e-07 4e-08 2e-12") == 5
    assert "ac lin 3 1.7e+09 1.9e+09" in lines


def test_core_deck_runs_once_without_the_couplings_and_puts_them_back(tmp_path):
    lines = blocks.core_deck(tmp_path, "h", "n", "w", COUPLINGS).read_text().splitlines()
    removed = [lines.index("alter c.xcm.cw51 = 0"), lines.index("alter c.xwiring.cw25 = 0")]
    record = lines.index(f"wrdata core_uncoupled.dat {' '.join(blocks.CORE_COLUMNS)}")
    restored = [lines.index("alter c.xcm.cw51 = 2.330320e-15"), lines.index("alter c.xwiring.cw25 = 1.166000e-16")]
    higher = lines.index("alterparam a_rf1=0.040319")
    high = lines.index(f"wrdata core_high.dat {' '.join(blocks.CORE_COLUMNS)}")
    print(f"higher tones at {higher}, their record at {high}, removed at {removed}, record at {record}, "
          f"restored at {restored}")

    # the higher pair runs last of the transients, both 10 dB up, the couplings removed between them
    assert higher < high < min(removed)
    assert max(removed) < lines.index("tran 2e-12 1.4e-07 4e-08 2e-12", max(removed)) < record < min(restored)
    assert "reset" not in lines[high:record]
    assert max(restored) < lines.index("ac lin 3 1.7e+09 1.9e+09")

    # the output offset's own run, its test current back at zero before the higher tones
    assert "ioffset outn outp dc 0" in lines
    offset = lines.index("alter @ioffset[dc] = 1e-06")
    assert lines.index(f"wrdata core_step.dat {' '.join(blocks.CORE_COLUMNS)}") < offset
    assert offset < lines.index(f"wrdata core_offset.dat {' '.join(blocks.CORE_COLUMNS)}")
    assert lines.index("alter @ioffset[dc] = 0") < higher


def test_coupling_capacitors_are_named_as_the_core_deck_holds_them():
    wiring = macro_wiring()
    found = [("Cw22", "rfp", "lop", 2e-15), ("Cw12", "rfp_g", "lop_g", 1.1e-15)]
    assert blocks.coupling_devices(found, wiring) == [("c.xcm.cw22", 2e-15), ("c.xwiring.cw12", 1.1e-15)]


def test_core_deck_instances_are_read_from_the_deck():
    instances = fenmix.netlist.deck_instances()
    assert instances["fenmix_core_wiring"] == "xwiring"
    assert instances["fenmix_cm_model"] == "xcm"
    assert instances["fenmix_bias_model"] == "xbias"


@pytest.mark.parametrize("found, fault", [
    ([("Cw52", "rfn", "lop", 1e-16)], "capacitor Cw52 \\(RFN to LOP\\) is held whole by no block deck"),
    ([("Cw99", "rfp_g", "lop_g", 1e-16)], "capacitor Cw99"),
    ([], "no RF-to-LO coupling capacitor"),
])
def test_coupling_capacitor_outside_the_wiring_is_refused(found, fault):
    with pytest.raises(SpiceError, match=fault):
        blocks.coupling_devices(found, macro_wiring())


def test_coupling_in_a_block_that_the_core_deck_lacks_is_refused(tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text((blocks.MODEL / "core.sp").read_text().replace("fenmix_cm_model", "fenmix_cm"))
    with pytest.raises(SpiceError, match="holds no instance of fenmix_cm_model"):
        blocks.coupling_devices([("Cw22", "rfp", "lop", 2e-15)], macro_wiring(), deck)


def test_load_twotone_deck_drives_the_quad_outputs(tmp_path):
    text = blocks.load_twotone_deck(tmp_path, "h", "n", "w", 0.9e-3, 0.55, 75e-6, 74e-6).read_text()
    assert ".param i_side=9.000000000e-04 v_drain=5.500000000e-01 a_if1=7.500000000e-05 a_if2=7.400000000e-05" in text
    assert "tran 5e-12 1.2e-07 2e-08 5e-12" in text
    assert "let iq = vquad_p#branch - vquad_n#branch" in text
    assert ".param f_if1=100000000 f_if2=120000000" in text
    deck = (blocks.MODEL / "load_twotone.sp").read_text()
    assert "itest1_p outp_q 0 sin(0 {a_if1 / 2} {f_if1})" in deck
    assert "vquad_p outp outp_q 0" in deck


def test_buffer_deck_steps_the_p_follower_of_the_buffer_view(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'headroom_models.spice'}\n.temp 27\n")
    wiring, _ = blocks.write_wiring(tmp_path, CELLS, SCHEMATICS)
    text = blocks.buffer_deck(tmp_path, header, "n", wiring, 1.35, 0.05, 0.048).read_text()
    assert "let nominal0 = @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert "alter @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[delvto] = $&stepped0" in text
    assert "alter @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[delvto] = $restore0" in text
    assert "nominal1" not in text
    assert ".param v_out=1.350000000e+00 a_if1=5.000000000e-02 a_if2=4.800000000e-02" in text


def test_load_deck_sinks_the_side_current(tmp_path):
    text = blocks.load_deck(tmp_path, "h", "n", "w", 0.95e-3).read_text()
    assert ".param i_side=9.500000000e-04" in text
    assert "alter @itest_n[acphase] = 180" in text
    assert "alter @itest_n[acphase] = 0" in text


# transconductor


V1 = polar(24.6e-3, 20)
V2 = polar(24.0e-3, -35)
Y1 = polar(5.1e-3, -57)
Y1_F2 = polar(5.0e-3, -58)
Y3_LOW = complex(-6.3e-4, 1.45e-3)
Y3_HIGH = complex(-4.8e-4, 1.40e-3)
Y2_CM = complex(1.5e-4, 2e-5)
Y2_DIFF = complex(-6e-5, -2e-6)
ID_SIDE = 0.95e-3


def drain_tones(v1, v2, y3_low, y3_high, spur=0.0):
    """Return the differential and common-mode drain phasors of an envelope cubic with unequal sides."""
    y3 = (y3_low + y3_high) / 2
    differential = {
        blocks.F1: Y1 * v1 + y3 * (abs(v1) ** 2 + 2 * abs(v2) ** 2) * v1,
        blocks.F2: Y1_F2 * v2 + y3 * (abs(v2) ** 2 + 2 * abs(v1) ** 2) * v2,
        blocks.IM3_LOW: y3_low * v1**2 * v2.conjugate(),
        blocks.IM3_HIGH: y3_high * v2**2 * v1.conjugate(),
        blocks.IM2: Y2_DIFF * v2 * v1.conjugate(),
        blocks.LO: 2e-7,
        1.7e9: 5e-7,
    }
    if spur:
        differential[1.89e9] = spur
    common = {blocks.IM2: Y2_CM * v2 * v1.conjugate(), 2 * blocks.LO: 3e-4}
    return differential, common


def core_columns(v1, v2, differential, common, quad, quad_common, step_dc=0.0, lo=True, intermediate=None):
    """Return the column builders of a core record from its phasors."""
    def drain(sign):
        return lambda t: passband(t, common, ID_SIDE) + sign * passband(t, differential) / 2

    def output(sign):
        return lambda t: passband(t, quad_common, ID_SIDE) + sign * passband(t, quad, step_dc) / 2

    def switch(sign):
        return lambda t: ID_SIDE * (1 + sign * np.sin(2 * np.pi * blocks.LO * t)) / 2

    pins = {blocks.F1: v1, blocks.F2: v2, blocks.LO: 6e-6 if lo else 0.0}
    return {
        "vrf": lambda t: passband(t, pins),
        "idp": drain(1), "idn": drain(-1),
        "iqp": output(1), "iqn": output(-1),
        "voutp": lambda t: passband(t, {blocks.IF1: 0.024}, 1.35),
        "voutn": lambda t: passband(t, {blocks.IF1: -0.024}, 1.348),
        "vif": lambda t: passband(t, intermediate or {blocks.IF1: 0.04}),
        "vlop": lambda t: passband(t, {blocks.LO: 0.3}, 1.145),
        "vlon": lambda t: passband(t, {blocks.LO: -0.3}, 1.145),
        "vdp": lambda t: np.full_like(t, 0.604),
        "vdn": lambda t: np.full_like(t, 0.603),
        "isw1": switch(1), "isw2": switch(-1),
    }


def core_window(path, columns):
    write_record(path, blocks.SETTLE_S, columns)
    return blocks.core_signals(records.window(path, blocks.CORE_COLUMNS, blocks.SETTLE_S, blocks.RECORD_S))


def flat_ac():
    return {blocks.IMAGE: {"vrf": 1.0, "id": polar(5.3e-3, -52)}, blocks.F1: {"vrf": 1.0, "id": polar(5.1e-3, -57)}}


@pytest.mark.parametrize("low, high", [(Y3_LOW, Y3_HIGH), (Y3_HIGH, Y3_LOW)])
def test_transconductor_of_a_known_cubic(tmp_path, low, high):
    differential, common = drain_tones(V1, V2, low, high)
    base = core_window(tmp_path / "base.dat", core_columns(V1, V2, differential, common, {}, {}))
    section, figures = blocks.fit_transconductor([base], flat_ac())
    print(f"y1 {section['y1']:.6g}, y3 {section['y3']:.6g}, margin {figures['y3_floor_margin_db']:.1f} dB")
    assert close(section["y1"], Y1)
    assert close(section["y1_f2"], Y1_F2)
    assert close(section["y3"], (Y3_LOW + Y3_HIGH) / 2)
    assert close(section["y2_cm"], Y2_CM, 1e-4)
    assert close(section["y2_diff"], Y2_DIFF, 1e-4)
    assert section["id_side"] == pytest.approx(ID_SIDE, rel=1e-9)
    assert close(section["y1_image"], Y1 * polar(5.3 / 5.1, 5))


def test_transconductor_of_a_memoryless_cubic(tmp_path):
    gain, cubic = 5e-3, -2.0
    amplitudes = (24.6e-3, 23.9e-3)

    def pins(t):
        return amplitudes[0] * np.cos(2 * np.pi * blocks.F1 * t) + amplitudes[1] * np.cos(2 * np.pi * blocks.F2 * t + 1.0)

    def drain(sign):
        return lambda t: ID_SIDE + sign * (gain * pins(t) + cubic * pins(t) ** 3) / 2

    columns = core_columns(1, 1, {}, {}, {}, {})
    columns.update({"vrf": pins, "idp": drain(1), "idn": drain(-1)})
    base = core_window(tmp_path / "base.dat", columns)
    section, _ = blocks.fit_transconductor([base], flat_ac())
    print(f"y1 {section['y1']:.6g} against {gain}, y3 {section['y3']:.6g} against {0.75 * cubic}")
    assert close(section["y1"], gain)
    assert close(section["y1_f2"], gain)
    assert close(section["y3"], 0.75 * cubic)


def test_higher_run_is_weighted_by_its_floor(tmp_path):
    v1_high, v2_high = 2 * V1, 2 * V2
    y3_base, y3_high = complex(-6e-4, 1.4e-3), complex(-5e-4, 1.5e-3)
    spur_base, spur_high = 2e-9, 8e-9
    differential, common = drain_tones(V1, V2, y3_base, y3_base, spur_base)
    base = core_window(tmp_path / "base.dat", core_columns(V1, V2, differential, common, {}, {}))
    differential, common = drain_tones(v1_high, v2_high, y3_high, y3_high, spur_high)
    high = core_window(tmp_path / "high.dat", core_columns(v1_high, v2_high, differential, common, {}, {}))

    # each weight is the inverse square of floor / |V1|^2 |V2|
    weights = [(abs(v1) ** 2 * abs(v2) / spur) ** 2 for v1, v2, spur in ((V1, V2, spur_base),
                                                                          (v1_high, v2_high, spur_high))]
    expected = (weights[0] * y3_base + weights[1] * y3_high) / sum(weights)
    section, figures = blocks.fit_transconductor([base, high], flat_ac())
    print(f"y3 {section['y3']:.6g} against {expected:.6g}, runs {figures['y3_high_over_base_db']:.2f} dB apart")
    assert close(section["y3"], expected, 1e-4)
    assert figures["y3_high_over_base_db"] == pytest.approx(20 * math.log10(abs(y3_high / y3_base)), abs=1e-3)
    margin = 20 * math.log10(abs(expected) * math.sqrt(sum(weights)))
    assert figures["y3_floor_margin_db"] == pytest.approx(margin, abs=0.01)


def test_im3_near_the_floor_is_refused(tmp_path):
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH, spur=1.2e-8)
    base = core_window(tmp_path / "base.dat", core_columns(V1, V2, differential, common, {}, {}))
    _, figures = blocks.fit_transconductor([base], flat_ac())
    print(f"margin {figures['y3_floor_margin_db']:.2f} dB")
    assert 4 < figures["y3_floor_margin_db"] < 7
    with pytest.raises(SpiceError, match="y3_floor_margin_db"):
        blocks.check_margins(figures)


@pytest.mark.parametrize("value, accepted", [(10.1, True), (9.9, False), (math.inf, True), (math.nan, False)])
def test_margin_limit(value, accepted):
    figures = {"a3_floor_margin_db": value, "y3_high_over_base_db": -30.0}
    if accepted:
        blocks.check_margins(figures)
    else:
        with pytest.raises(SpiceError):
            blocks.check_margins(figures)


# quad


C1 = polar(0.583, 82.6)
C1_F2 = polar(0.582, 82.0)
C3_LOW = complex(1.8e4, -9.0e3)
C3_HIGH = complex(1.6e4, -8.4e3)
IM2_BASE = complex(2e-6, 1e-6)
IM2_STEP = complex(-1.6e-6, 1.2e-6)
IM2_CM = complex(1.5e-4, 2.4e-5)
DC_STEP = -1.8e-6


def quad_tones(differential, c3_low, c3_high, v1, v2, im2):
    """Return the differential quad output phasors of an envelope cubic in the drain current."""
    i1, i2 = differential[blocks.F1], differential[blocks.F2]
    c3 = (c3_low + c3_high) / 2
    return {
        blocks.IF1: C1 * i1 + c3 * (abs(i1) ** 2 + 2 * abs(i2) ** 2) * i1,
        blocks.IF2: C1_F2 * i2 + c3 * (abs(i2) ** 2 + 2 * abs(i1) ** 2) * i2,
        blocks.IM3_LOW - blocks.LO: C1 * differential[blocks.IM3_LOW] + c3_low * i1**2 * i2.conjugate(),
        blocks.IM3_HIGH - blocks.LO: C1 * differential[blocks.IM3_HIGH] + c3_high * i2**2 * i1.conjugate(),
        blocks.IM2: im2 * v2 * v1.conjugate(),
        2 * blocks.IF1: 3e-7,
    }


@pytest.mark.parametrize("low, high", [(C3_LOW, C3_HIGH), (C3_HIGH, C3_LOW)])
def test_quad_of_a_known_cubic_and_step(tmp_path, low, high):
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH)
    quad_common = {blocks.IM2: IM2_CM * V2 * V1.conjugate()}
    base = core_window(tmp_path / "base.dat", core_columns(
        V1, V2, differential, common, quad_tones(differential, low, high, V1, V2, IM2_BASE), quad_common, 3e-7))
    step = core_window(tmp_path / "step.dat", core_columns(
        V1, V2, differential, common, quad_tones(differential, low, high, V1, V2, IM2_STEP), quad_common,
        3e-7 + DC_STEP))
    section, figures = blocks.fit_quad([base], step)
    print(f"c1 {section['c1']:.6g}, c3 {section['c3']:.6g}, im2 {section['im2_per_mv']:.4g} per mV, "
          f"dc {section['dc_per_mv']:.4g} A/mV, crossover {section['crossover_share']:.4f}")
    assert close(section["c1"], C1)
    assert close(section["c3"], (C3_LOW + C3_HIGH) / 2, 1e-5)
    assert close(section["im2_per_mv"], (IM2_STEP - IM2_BASE) / 2, 1e-4)
    assert section["dc_per_mv"] == pytest.approx(DC_STEP / 2, rel=1e-6)
    assert close(section["im2_cm"], IM2_CM, 1e-4)
    assert section["i_side"] == pytest.approx(ID_SIDE, rel=1e-9)
    assert figures["c1_f2_over_c1_db"] == pytest.approx(20 * math.log10(abs(C1_F2 / C1)), abs=1e-4)

    # both switches above a tenth of the pair while |sin| < 0.8
    assert section["crossover_share"] == pytest.approx(2 / math.pi * math.asin(0.8), abs=0.015)


def test_crossover_share_of_square_steering():
    phase = np.linspace(0, 1, 1000, endpoint=False)
    first = np.where(phase < 0.5, 1.0, 0.0)
    first[(phase > 0.45) & (phase < 0.55)] = 0.5
    assert blocks.crossover_share(first, 1 - first) == pytest.approx(0.1, abs=0.002)
    with pytest.raises(SpiceError):
        blocks.crossover_share(first, np.zeros_like(first))


@pytest.mark.parametrize("spur, lowest, highest", [
    ({110e6: 5e-9, 50e6: 3e-11}, 33.5, 34.5),
    ({30e6: 5e-9, 50e6: 3e-11}, -11.0, -10.0),
])
def test_step_floor_is_taken_beside_the_im2(tmp_path, spur, lowest, highest):
    """A spur beside the IF tones leaves the IM2 change alone, and one beside the IM2 bin buries it."""
    start = blocks.BUFFER_SETTLE_S
    write_record(tmp_path / "base.dat", start, {"vif": lambda t: passband(t, {blocks.IM2: 1e-9})}, step=1e-9)
    write_record(tmp_path / "step.dat", start, {"vif": lambda t: passband(t, {blocks.IM2: 1e-9 + 1.5e-9, **spur})},
                 step=1e-9)
    base, step = (records.window(tmp_path / name, ("vif",), start, blocks.RECORD_S) for name in ("base.dat", "step.dat"))
    margin = blocks.step_margin_db(base, step, "vif")
    print(f"spur {spur}: margin {margin:.1f} dB")
    assert lowest < margin < highest


# load


def parallel_rc(resistance, capacitance, sign=-1.0):
    return lambda frequency: sign * resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def load_records(tmp_path):
    differential = parallel_rc(700.0, 0.75e-12)
    common = parallel_rc(680.0, 0.9e-12)
    frequencies = np.linspace(20e6, 1.8e9, 90)
    diff = write_sweep(tmp_path / "diff.dat", frequencies,
                       {"vdiff": lambda f: differential(f) * 1.0, "vcm": lambda f: 0j})
    cm = write_sweep(tmp_path / "cm.dat", frequencies,
                     {"vdiff": lambda f: 0j, "vcm": lambda f: common(f) * 0.5})
    return (records.sweep_points(diff, ("vdiff", "vcm"), blocks.LOAD_POINTS),
            records.sweep_points(cm, ("vdiff", "vcm"), blocks.LOAD_POINTS), differential, common)


@pytest.mark.parametrize("order", [1, -1])
def test_load_of_a_known_network(tmp_path, order):
    differential, common, z_diff, z_cm = load_records(tmp_path)
    sides = [(1.35, 0.33e-3), (1.34, 0.31e-3)][::order]
    operating = {
        "vdd": np.full(3, 1.8),
        "voutp": np.full(3, sides[0][0]), "voutn": np.full(3, sides[1][0]),
        "iinjp": np.full(3, -sides[0][1]), "iinjn": np.full(3, -sides[1][1]),
    }
    i_side = 0.95e-3
    section = blocks.fit_load(operating, differential, common, i_side)
    print(f"z_diff {section['z_diff']['100e6']:.5g} ohm, r_side {section['r_side']:.3f} ohm")
    for frequency, key in blocks.LOAD_KEYS.items():
        assert close(section["z_diff"][key], z_diff(frequency)), key
        assert close(section["z_cm"][key], z_cm(frequency)), key
    assert section["z_diff"]["20e6"].real < 0
    resistances = [(1.8 - 1.35) / (i_side - 0.33e-3), (1.8 - 1.34) / (i_side - 0.31e-3)]
    assert section["r_side"] == pytest.approx(sum(resistances) / 2, rel=1e-9)
    assert section["i_resistor"] == pytest.approx(i_side - 0.32e-3, rel=1e-9)
    assert section["i_injector"] == pytest.approx(0.32e-3, rel=1e-9)


def test_sweep_without_its_point_is_refused(tmp_path):
    path = write_sweep(tmp_path / "ac.dat", np.linspace(30e6, 1.8e9, 60), {"vdiff": lambda f: 1j, "vcm": lambda f: 1j})
    with pytest.raises(SpiceError, match="no point at 2e\\+07"):
        records.sweep_points(path, ("vdiff", "vcm"), blocks.LOAD_POINTS)


def test_load_without_resistor_current_is_refused(tmp_path):
    differential, common, _, _ = load_records(tmp_path)
    operating = {"vdd": np.full(3, 1.8), "voutp": np.full(3, 1.35), "voutn": np.full(3, 1.35),
                 "iinjp": np.full(3, -1e-3), "iinjn": np.full(3, -0.3e-3)}
    with pytest.raises(SpiceError, match="injectors"):
        blocks.fit_load(operating, differential, common, 0.95e-3)


# load two-tone


IQ1 = polar(74.9e-6, 30)
IQ2 = polar(74.2e-6, -80)
Z3_LOW = complex(3.62e7, -5.0e6)
Z3_HIGH = complex(3.72e7, -1.2e7)


def load_impedance(frequency):
    return -725.0 / (1 + 2j * np.pi * frequency * 725.0 * 0.75e-12)


def load_columns(z3_low, z3_high, leak=0.0, spur=0.0):
    """Return the columns of a load two-tone whose probe current carries a little IM3 of its own."""
    z3 = (z3_low + z3_high) / 2
    current = {blocks.IF1: IQ1, blocks.IF2: IQ2, 80e6: leak * IQ1, 140e6: -leak * IQ2}
    voltage = {
        blocks.IF1: load_impedance(blocks.IF1) * IQ1 + z3 * (abs(IQ1) ** 2 + 2 * abs(IQ2) ** 2) * IQ1,
        blocks.IF2: load_impedance(blocks.IF2) * IQ2 + z3 * (abs(IQ2) ** 2 + 2 * abs(IQ1) ** 2) * IQ2,
        80e6: load_impedance(80e6) * current[80e6] + z3_low * IQ1**2 * IQ2.conjugate(),
        140e6: load_impedance(140e6) * current[140e6] + z3_high * IQ2**2 * IQ1.conjugate(),
    }
    if spur:
        voltage[110e6] = spur
    return {"iq": lambda t: passband(t, current), "vout": lambda t: passband(t, voltage, 1e-4)}


def load_window(path, columns, step=STEP):
    write_record(path, blocks.LOAD_SETTLE_S, columns, step=step)
    return records.window(path, blocks.LOAD_TWOTONE_COLUMNS, blocks.LOAD_SETTLE_S, blocks.RECORD_S)


# z3 of a known cubic must come back within 1e-5 of itself, the IM3 of the probe current taken out first
@pytest.mark.parametrize("low, high", [(Z3_LOW, Z3_HIGH), (Z3_HIGH, Z3_LOW)])
def test_load_of_a_known_cubic(tmp_path, low, high):
    window = load_window(tmp_path / "load.dat", load_columns(low, high, leak=2e-3))
    z3, figures = blocks.fit_load_cubic(window, load_impedance(80e6), load_impedance(140e6))
    print(f"z3 {z3:.6g} against {(low + high) / 2:.6g}, load IM3 {figures['load_im3_dbc']:.2f} dBc, "
          f"margin {figures['z3_floor_margin_db']:.1f} dB")
    assert close(z3, (Z3_LOW + Z3_HIGH) / 2, 1e-5)
    assert figures["z3_low_over_high_db"] == pytest.approx(20 * math.log10(abs(low / high)), abs=1e-3)
    y1 = abs(load_impedance(blocks.IF1) * IQ1)
    assert figures["load_tone_mv"] == pytest.approx(1e3 * abs(load_impedance(blocks.IF2) * IQ2), rel=1e-3)
    y2 = abs(load_impedance(blocks.IF2) * IQ2)
    y_low = abs(load_impedance(80e6) * 2e-3 * IQ1 + low * IQ1**2 * IQ2.conjugate())
    y_high = abs(-load_impedance(140e6) * 2e-3 * IQ2 + high * IQ2**2 * IQ1.conjugate())
    assert figures["load_im3_dbc"] == pytest.approx(max(20 * math.log10(y_low / y1), 20 * math.log10(y_high / y2)),
                                                    abs=0.01)
    assert figures["z3_floor_margin_db"] > 60
    blocks.check_margins(figures)


def test_load_cubic_without_its_probe_current_im3_reads_wrong(tmp_path):
    window = load_window(tmp_path / "load.dat", load_columns(Z3_LOW, Z3_LOW, leak=2e-2))
    z3, _ = blocks.fit_load_cubic(window, 0, 0)
    assert not close(z3, Z3_LOW, 1e-2)


def test_load_im3_under_a_spur_is_refused(tmp_path):
    window = load_window(tmp_path / "load.dat", load_columns(Z3_LOW, Z3_HIGH, spur=1e-5))
    _, figures = blocks.fit_load_cubic(window, load_impedance(80e6), load_impedance(140e6))
    print(f"z3 margin {figures['z3_floor_margin_db']:.1f} dB")
    assert figures["z3_floor_margin_db"] < 10
    with pytest.raises(SpiceError, match="z3_floor_margin_db"):
        blocks.check_margins(figures)


# IM2 of an output offset


Z_IM2 = complex(-690.0, 35.0)
A1_IM2 = polar(0.864, -0.9)
K_OFFSET = complex(1.1, -0.5)


def offset_windows(tmp_path, runs, k=K_OFFSET):
    """Return core windows, base first, whose IF IM2 holds each run's quad IM2 and its output offset's share."""
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH)
    product = V2 * V1.conjugate()
    windows = []
    for name, im2, offset in (("base", 0j, 0.0), *runs):
        quad = {blocks.IF1: 7.3e-5, blocks.IF2: 7.2e-5, blocks.IM2: 3e-9 + im2 * product}
        intermediate = {blocks.IF1: 0.041, blocks.IM2: 1e-6 + (A1_IM2 * Z_IM2 * im2 + k * offset) * product}
        columns = core_columns(V1, V2, differential, common, quad, {}, intermediate=intermediate)
        columns["voutp"] = lambda t, dc=1.35 + offset / 2: passband(t, {blocks.IF1: 0.024}, dc)
        columns["voutn"] = lambda t, dc=1.35 - offset / 2: passband(t, {blocks.IF1: -0.024}, dc)
        windows.append(core_window(tmp_path / f"core_{name}.dat", columns))
    return windows


STEP_IM2 = complex(-1.2e-6, 4e-7)


def test_im2_of_an_output_offset(tmp_path):
    base, offset, step = offset_windows(tmp_path, [("offset", complex(4e-9, 1e-9), 1.29e-3),
                                                   ("step", STEP_IM2, 1.22e-3)])
    k, figures = blocks.fit_offset_im2(base, offset, step, Z_IM2, A1_IM2)
    print(f"im2 per offset {k:.6g} against {K_OFFSET}, {figures}")
    assert close(k, K_OFFSET, 1e-5)
    assert figures["offset_run_mv"] == pytest.approx(1.29, rel=1e-9)
    assert figures["im2_offset_floor_margin_db"] > 40
    assert figures["im2_offset_quad_share"] < 0.01

    # the step's offset share against its quad's own IM2
    share = abs(K_OFFSET * 1.22e-3 / (A1_IM2 * Z_IM2 * STEP_IM2))
    assert figures["im2_step_offset_share_db"] == pytest.approx(20 * math.log10(share), abs=1e-3)
    assert figures["step_offset_mv"] == pytest.approx(1.22, rel=1e-9)
    blocks.check_margins(figures)


def test_offset_run_without_an_offset_is_refused(tmp_path):
    base, offset, step = offset_windows(tmp_path, [("offset", 0j, 0.0), ("step", STEP_IM2, 1.22e-3)])
    with pytest.raises(SpiceError, match="leaves no offset"):
        blocks.fit_offset_im2(base, offset, step, Z_IM2, A1_IM2)


def test_offset_im2_under_the_floor_is_refused(tmp_path):
    base, offset, step = offset_windows(tmp_path, [("offset", 0j, 1.29e-3), ("step", STEP_IM2, 1.22e-3)],
                                        k=complex(2e-4, 0))
    offset.columns["vif"] = offset.columns["vif"] + 2e-8 * np.cos(2 * np.pi * 50e6 * offset.time)
    _, figures = blocks.fit_offset_im2(base, offset, step, Z_IM2, A1_IM2)
    print(f"margin {figures['im2_offset_floor_margin_db']:.1f} dB")
    assert figures["im2_offset_floor_margin_db"] < 10
    with pytest.raises(SpiceError, match="im2_offset_floor_margin_db"):
        blocks.check_margins(figures)


# systematic IM2 by difference


IM2_IF = complex(0.021, -0.004)
OFFSET_V = -3.6e-3


def systematic_windows(tmp_path, im2_if=IM2_IF, spur=0.0):
    """Return base and uncoupled core windows whose IF differs by a known IM2 and offset."""
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH)
    shared = {blocks.IF1: 0.052, blocks.IF2: polar(0.051, 40), blocks.IM2: 1e-6, 80e6: 5e-5, 110e6: spur}
    coupled = dict(shared)
    coupled[blocks.IM2] = shared[blocks.IM2] + im2_if * V2 * V1.conjugate()
    windows = []
    for name, intermediate, offset in (("base", coupled, OFFSET_V), ("uncoupled", shared, 0.0)):
        columns = core_columns(V1, V2, differential, common, {}, {}, intermediate=intermediate)
        columns["vif"] = lambda t, tones=intermediate, dc=offset: passband(t, tones, dc)
        windows.append(core_window(tmp_path / f"core_{name}.dat", columns))
    return windows


def test_systematic_im2_of_a_known_difference(tmp_path):
    section, figures = blocks.fit_systematic(*systematic_windows(tmp_path))
    print(f"im2_if {section['im2_if']:.6g} against {IM2_IF:.6g}, offset {section['offset_v'] * 1e3:.4f} mV, "
          f"margin {figures['im2_systematic_floor_margin_db']:.1f} dB")
    assert close(section["im2_if"], IM2_IF, 1e-6)
    assert section["offset_v"] == pytest.approx(OFFSET_V, rel=1e-9)
    assert section["floor_margin_db"] == figures["im2_systematic_floor_margin_db"]
    assert figures["im2_systematic_uv"] == pytest.approx(1e6 * abs(IM2_IF * V2 * V1.conjugate()), rel=1e-6)
    blocks.check_margins(figures)


def test_systematic_difference_without_a_floor_is_kept_as_resolved(tmp_path):
    base, uncoupled = systematic_windows(tmp_path)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(blocks, "off_grid_floor", lambda *args: 0.0)
        section, figures = blocks.fit_systematic(base, uncoupled)
    assert figures["im2_systematic_floor_margin_db"] == math.inf
    assert section["floor_margin_db"] == 999.0


def test_systematic_im2_under_the_floor_of_the_difference_is_bounded(tmp_path):
    windows = systematic_windows(tmp_path, im2_if=IM2_IF * 1e-3)
    windows[0].columns["vif"] = windows[0].columns["vif"] + 2e-7 * np.cos(2 * np.pi * 50e6 * windows[0].time)
    _, figures = blocks.fit_systematic(*windows)
    print(f"margin {figures['im2_systematic_floor_margin_db']:.1f} dB")
    assert figures["im2_systematic_floor_margin_db"] < 10

    # the model carries the layout's IM2 as a bound, with its margin, while another term near its floor is refused
    blocks.check_margins(figures)
    with pytest.raises(SpiceError, match="c3_floor_margin_db"):
        blocks.check_margins(figures | {"c3_floor_margin_db": 9.0})


def test_a_truncated_uncoupled_record_fails(tmp_path):
    systematic_windows(tmp_path)
    path = tmp_path / "core_uncoupled.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SpiceError, match="before 1.4e-07"):
        records.window(path, blocks.CORE_COLUMNS, blocks.SETTLE_S, blocks.RECORD_S)


def test_records_on_other_time_points_are_refused(tmp_path):
    base, uncoupled = systematic_windows(tmp_path)
    uncoupled.time = uncoupled.time + 1e-12
    with pytest.raises(SpiceError, match="time points"):
        blocks.fit_systematic(base, uncoupled)


# buffer


VO1 = polar(48.7e-3, 40)
VO2 = polar(47.0e-3, -70)
A1 = polar(0.861, -4.4)
A1_F2 = polar(0.860, -5.3)
A3_LOW = complex(-0.030, -0.0095)
A3_HIGH = complex(-0.027, -0.0110)
A2_BASE = complex(1e-6, 2e-7)
A2_STEP = complex(2.1e-4, 7e-6)
DC_BUFFER = -1.7e-3


def buffer_columns(a3_low, a3_high, a2, dc, spur=0.0):
    a3 = (a3_low + a3_high) / 2
    output = {
        blocks.IF1: A1 * VO1 + a3 * (abs(VO1) ** 2 + 2 * abs(VO2) ** 2) * VO1,
        blocks.IF2: A1_F2 * VO2 + a3 * (abs(VO2) ** 2 + 2 * abs(VO1) ** 2) * VO2,
        80e6: a3_low * VO1**2 * VO2.conjugate(),
        140e6: a3_high * VO2**2 * VO1.conjugate(),
        blocks.IM2: a2 * VO2 * VO1.conjugate(),
    }
    if spur:
        output[90e6] = spur
    return {
        "vout": lambda t: passband(t, {blocks.IF1: VO1, blocks.IF2: VO2}),
        "vif": lambda t: passband(t, output, 0.6 + dc),
    }


@pytest.mark.parametrize("low, high", [(A3_LOW, A3_HIGH), (A3_HIGH, A3_LOW)])
def test_buffer_of_a_known_cubic_and_step(tmp_path, low, high):
    start = blocks.BUFFER_SETTLE_S
    write_record(tmp_path / "base.dat", start, buffer_columns(low, high, A2_BASE, 0.0), step=1e-9)
    write_record(tmp_path / "step.dat", start, buffer_columns(low, high, A2_STEP, DC_BUFFER), step=1e-9)
    base = records.window(tmp_path / "base.dat", ("vout", "vif"), start, blocks.RECORD_S)
    step = records.window(tmp_path / "step.dat", ("vout", "vif"), start, blocks.RECORD_S)
    ac = {20e6: {"vout": 1.0, "vif": polar(0.864, -0.9)}, 1.8e9: {"vout": 1.0, "vif": polar(0.467, -49)}}
    section, figures = blocks.fit_buffer(base, step, ac, 1.349)
    print(f"a1 {section['a1']:.6g}, a3 {section['a3']:.6g}, a2 {section['a2_per_mv']:.4g} per mV")
    assert close(section["a1"], A1)
    assert close(section["a1_f2"], A1_F2)
    assert close(section["a3"], (A3_LOW + A3_HIGH) / 2, 1e-5)
    assert close(section["a2_per_mv"], (A2_STEP - A2_BASE) / 2, 1e-5)
    assert section["dc_per_mv"] == pytest.approx(DC_BUFFER / 2, rel=1e-6)
    assert close(section["a1_im2"], polar(0.864, -0.9))
    assert close(section["a1_lo"], polar(0.467, -49))
    assert section["v_outp"] == 1.349
    assert figures["a3_floor_margin_db"] > 60


def test_buffer_im3_under_a_spur_is_refused(tmp_path):
    start = blocks.BUFFER_SETTLE_S
    spur = 3e-6
    for name, a2 in (("base.dat", A2_BASE), ("step.dat", A2_STEP)):
        write_record(tmp_path / name, start, buffer_columns(A3_LOW, A3_HIGH, a2, 0.0, spur), step=1e-9)
    windows = [records.window(tmp_path / name, ("vout", "vif"), start, blocks.RECORD_S) for name in ("base.dat", "step.dat")]
    ac = {20e6: {"vout": 1.0, "vif": 0.86}, 1.8e9: {"vout": 1.0, "vif": 0.5}}
    _, figures = blocks.fit_buffer(*windows, ac, 1.35)
    print(f"a3 margin {figures['a3_floor_margin_db']:.1f} dB")
    assert figures["a3_floor_margin_db"] < 10
    with pytest.raises(SpiceError, match="a3_floor_margin_db"):
        blocks.check_margins(figures)


# whole record


def test_small_signal_gain_of_a_known_chain():
    record = {
        "transconductor": {"y1": polar(5e-3, -57)},
        "quad": {"c1": polar(0.6, 80)},
        "load": {"z_diff": {"100e6": complex(-650, 240)}},
        "buffer": {"a1": polar(0.86, -4)},
    }
    expected = 20 * math.log10(5e-3 * 0.6 * abs(complex(-650, 240)) * 0.86)
    assert blocks.small_signal_gain_db(record) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(5.046, abs=0.001)


def test_complex_values_become_pairs():
    record = blocks.as_json({"quad": {"c1": 1 + 2j, "i_side": 1e-3}, "load": {"z_diff": {"20e6": -700 + 5j}}})
    assert record == {"quad": {"c1": [1.0, 2.0], "i_side": 1e-3}, "load": {"z_diff": {"20e6": [-700.0, 5.0]}}}


# malformed records


@pytest.mark.parametrize("name, fault", [
    ("blocks_truncated.dat", "truncated"),
    ("blocks_garbled.dat", "non-numeric"),
    ("blocks_short.dat", "before 1.2e-07"),
])
def test_malformed_record_is_refused(name, fault):
    with pytest.raises(SpiceError) as caught:
        records.window(CASES / name, ("vout", "vif"), blocks.BUFFER_SETTLE_S, blocks.RECORD_S)
    print(caught.value)
    assert fault in str(caught.value)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        records.window(tmp_path / "core_base.dat", blocks.CORE_COLUMNS, blocks.SETTLE_S, blocks.RECORD_S)


def test_record_without_a_column_is_refused(tmp_path):
    path = write_record(tmp_path / "buffer.dat", blocks.BUFFER_SETTLE_S, {"vout": np.cos}, step=1e-9)
    with pytest.raises(SpiceError, match="vif"):
        records.window(path, ("vout", "vif"), blocks.BUFFER_SETTLE_S, blocks.RECORD_S)


def test_record_that_starts_late_is_refused(tmp_path):
    path = write_record(tmp_path / "buffer.dat", 25e-9, {"vout": np.cos, "vif": np.sin}, step=1e-9)
    with pytest.raises(SpiceError, match="does not begin"):
        records.window(path, ("vout", "vif"), blocks.BUFFER_SETTLE_S, blocks.RECORD_S)


def test_record_of_uneven_steps_is_refused(tmp_path):
    path = write_record(tmp_path / "buffer.dat", blocks.BUFFER_SETTLE_S, {"vout": np.cos, "vif": np.sin}, step=1e-9)
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[0] = f"{float(fields[0]) + 0.3e-9:.12e}"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match="not uniform"):
        records.window(path, ("vout", "vif"), blocks.BUFFER_SETTLE_S, blocks.RECORD_S)


# Follower probes

def kit_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'headroom_models.spice'}\n.temp 27\n")
    return header


def test_follower_probe_of_the_schematic(tmp_path):
    probes = blocks.follower_probes(CASES / "blocks_buffers.spice", kit_header(tmp_path))
    assert probes == ["@m.xbuffer.xm1.msky130_fd_pr__nfet_01v8"]


def test_follower_fingers_of_the_extraction_in_either_orientation(tmp_path):
    probes = blocks.follower_probes(CASES / "blocks_buffers_extracted.spice", kit_header(tmp_path))
    assert probes == [f"@m.xbuffer.{name}.msky130_fd_pr__nfet_01v8" for name in ("x1", "x2", "x4")]


def test_a_buffer_without_the_follower_fails(tmp_path):
    netlist = tmp_path / "buffer.spice"
    netlist.write_text(".subckt fenmix_buffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB\n"
                       "XM2 DRAINN OUTN IFN IFN sky130_fd_pr__nfet_01v8 L=0.3 W=200 nf=20\n.ends\n")
    with pytest.raises(SpiceError, match="no sky130_fd_pr__nfet_01v8 with its gate on OUTP"):
        blocks.follower_probes(netlist, kit_header(tmp_path))


def test_injector_source_wiring_is_lumped_to_vdd(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("Cw12 rfp_g", "Cw14 outp xcore_xload_injp 6f\nCw12 rfp_g"))
    core, load = blocks.wiring_cards(macro_wiring(netlist).core)
    assert "cw14 outp vdd 6.000000e-15" in core
    assert "cw14 outp vdd 6.000000e-15" in load


def test_negative_wiring_capacitor_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("Cw31 xbias_pg VDD 1.2e-15", "Cw31 xbias_pg VDD -1.2e-15"))
    with pytest.raises(SpiceError, match="capacitor cw31 is negative"):
        macro_wiring(netlist)


# the macro as its schematic

SCHEMATIC_MACRO = CASES / "blocks_schematic_macro.spice"


def test_schematic_macro_is_told_from_the_drawn_one():
    assert fenmix.netlist.schematic_macro(SCHEMATIC_MACRO)
    assert not fenmix.netlist.schematic_macro(CELLS)


def test_schematic_macro_has_no_wiring(tmp_path):
    wiring = macro_wiring(SCHEMATIC_MACRO)
    print(f"schematic macro: {wiring.summary()}")
    assert wiring.core == {} and wiring.held == {} and wiring.lumped == [] and wiring.links == []
    assert all(capacitors == [] for capacitors in wiring.views.values())
    totals = fenmix.netlist.net_totals(wiring.core, drawn=False)
    assert totals["outp"] == 0.0 and totals["wiring"] == 0.0
    with pytest.raises(SpiceError, match="no wiring capacitance on dp"):
        fenmix.netlist.net_totals(wiring.core)
    assert blocks.coupling_devices([], wiring, drawn=False) == []
    with pytest.raises(SpiceError, match="no RF-to-LO coupling capacitor"):
        blocks.coupling_devices([], wiring)


def test_core_deck_without_couplings_has_no_uncoupled_run(tmp_path):
    lines = blocks.core_deck(tmp_path, "h", "n", "w", []).read_text().splitlines()
    assert f"wrdata core_high.dat {' '.join(blocks.CORE_COLUMNS)}" in lines
    assert not any("core_uncoupled" in line or line.startswith("alter c.") for line in lines)
    assert lines.count("tran 2e-12 1.4e-07 4e-08 2e-12") == 4


def test_margins_of_the_schematic_macro_are_notes(capsys):
    figures = {"quad_im2_step_floor_margin_db": 3.3, "y3_floor_margin_db": 25.0}
    with pytest.raises(SpiceError, match="quad_im2_step_floor_margin_db is 3.3 dB"):
        blocks.check_margins(figures)
    blocks.check_margins(figures, drawn=False)
    assert "note: quad_im2_step_floor_margin_db is 3.3 dB" in capsys.readouterr().err


# the tone plan of the wide IF mode

WIDE = model.Plan(1.6e9)


def test_core_deck_takes_the_lo_of_its_plan(tmp_path):
    deck = blocks.core_deck(tmp_path, "h", "n", "w", COUPLINGS, [".param ifw_level={vdd}"], WIDE)
    lines = deck.read_text().splitlines()
    model_deck = next(index for index, line in enumerate(lines) if line.endswith("core.sp"))
    assert model_deck < lines.index(".param f_lo=1.6e+09") < lines.index(".param ifw_level={vdd}")
    assert lines.index(".param ifw_level={vdd}") < lines.index(".control")
    assert "ac lin 3 1.3e+09 1.9e+09" in lines
    deck = (blocks.MODEL / "core.sp").read_text()
    assert "vlop lop_1 0 sin(0 {a_lo} {f_lo})" in deck
    assert "xload vdd 0 outp outn pb_load ifw fenmix_load" in deck
    assert "vifw ifw 0 {ifw_level}" in deck


def test_load_and_buffer_decks_take_the_plan_and_the_mode(tmp_path):
    mode = [".param ifw_level={vdd}"]
    load = blocks.load_deck(tmp_path, "h", "n", "w", 0.9e-3, mode).read_text().splitlines()
    assert load.index(".param i_side=9.000000000e-04") < load.index(".param ifw_level={vdd}") < load.index(".control")
    twotone = blocks.load_twotone_deck(tmp_path, "h", "n", "w", 0.9e-3, 0.55, 75e-6, 74e-6, mode, WIDE).read_text()
    assert ".param f_if1=300000000 f_if2=320000000\n.param ifw_level={vdd}" in twotone
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'headroom_models.spice'}\n.temp 27\n")
    wiring, _ = blocks.write_wiring(tmp_path, CELLS, SCHEMATICS)
    buffer = blocks.buffer_deck(tmp_path, header, CELLS, wiring, 1.34, 0.05, 0.05, mode, WIDE).read_text()
    assert ".param f_if1=300000000 f_if2=320000000\n.param ifw_level={vdd}" in buffer
    for deck in ("load.sp", "load_twotone.sp", "buffer.sp"):
        assert "vifw ifw 0 {ifw_level}" in (blocks.MODEL / deck).read_text(), deck


def test_load_at_the_wide_plan_is_keyed_by_its_points(tmp_path):
    differential = parallel_rc(700.0, 0.1e-12)
    frequencies = np.linspace(20e6, 1.8e9, 90)
    path = write_sweep(tmp_path / "diff.dat", frequencies, {"vdiff": differential, "vcm": differential})
    points = records.sweep_points(path, ("vdiff", "vcm"), WIDE.load_points)
    operating = {"vdd": np.full(3, 1.8), "voutp": np.full(3, 1.35), "voutn": np.full(3, 1.35),
                 "iinjp": np.full(3, -0.3e-3), "iinjn": np.full(3, -0.3e-3)}
    section = blocks.fit_load(operating, points, points, 0.95e-3, WIDE)
    print(f"wide load {section['z_diff']}")
    assert list(section["z_diff"]) == ["20e6", "300e6", "1.6e9"]
    assert close(section["z_diff"]["300e6"], differential(300e6))
    record = {"transconductor": {"y1": 0.01}, "quad": {"c1": 0.6}, "load": section, "buffer": {"a1": 0.8}}
    expected = 20 * math.log10(abs(0.01 * 0.6 * 0.8 * differential(300e6)))
    assert blocks.small_signal_gain_db(record, WIDE) == pytest.approx(expected)
