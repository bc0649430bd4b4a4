"""Model testbench tests."""
from pathlib import Path

import pytest

import fenmix.netlist
from fenmix import blocks, headroom, modelbench, spice

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "upper_cells.spice"
MACRO = CASES / "upper_macro.spice"


def test_lo_drive_of_sign_off_follows_each_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_A_LO", "0.3177")
    assert modelbench.stimulus() == [".param a_lo=0.3177"]
    lines = modelbench.compare_deck(tmp_path, "header.spice", CELLS).read_text().splitlines()
    print("\n".join(lines[:12]))
    assert lines.index(".param a_lo=0.3177") > lines.index(".param a_rf1=12.75m a_rf2=0 a_lo=0.4")
    assert lines.index(".param a_lo=0.3177") < lines.index(".control")

    core = blocks.core_deck(tmp_path, "h", "n", "w", [("c.xcm.cw51", 2e-15)], modelbench.stimulus())
    lines = core.read_text().splitlines()
    model_deck = next(index for index, line in enumerate(lines) if line.endswith("core.sp"))
    assert model_deck < lines.index(".param a_lo=0.3177") < lines.index(".control")


def test_nominal_lo_drive_adds_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_A_LO", raising=False)
    assert modelbench.stimulus() == []
    text = modelbench.compare_deck(tmp_path, "header.spice", CELLS).read_text()
    assert text.count("a_lo=") == 1


def included(deck):
    return [line.split()[1] for line in deck.read_text().splitlines() if line.startswith(".include ")]


def test_comparison_includes_the_top_level_over_leaf_cells(tmp_path):
    paths = included(modelbench.compare_deck(tmp_path, "header.spice", CELLS))
    print("model test: comparison with leaf cells includes", paths)
    assert paths == ["header.spice", str(CELLS), str(headroom.TOP), str(headroom.FIXTURE)]


def test_comparison_takes_a_drawn_top_level_from_the_netlist(tmp_path):
    paths = included(modelbench.compare_deck(tmp_path, "header.spice", MACRO))
    print("model test: comparison with a flat macro includes", paths)
    assert paths == ["header.spice", str(MACRO), str(headroom.FIXTURE)]


def test_comparison_without_a_leaf_of_the_top_level_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = CELLS.read_text()
    netlist.write_text(text[:text.index(".subckt fenmix_buffer")])
    with pytest.raises(spice.SpiceError, match="defines no subcircuit fenmix_buffer"):
        modelbench.transistor_gain(tmp_path / "compare", "header.spice", netlist)
    assert not (tmp_path / "compare" / "compare.sp").exists()


def test_couplings_are_summed_over_the_flat_macro(capsys):
    found = modelbench.macro_couplings(CASES / "blocks_cells.spice")
    printed = capsys.readouterr().err
    print(printed)
    assert sorted(name for name, *_ in found) == ["Cw12", "Cw22"]
    assert "fenmix: 3 RF-to-LO coupling capacitors" in printed
    assert "1 of them end on the LO buffer's nets" in printed
    devices = blocks.coupling_devices(found, fenmix.netlist.macro_wiring(CASES / "blocks_cells.spice",
                                                                  schematic_dir=CASES / "blocks_schematics"))
    assert sorted(device for device, _ in devices) == ["c.xcm.cw22", "c.xwiring.cw12"]


def test_netlist_of_leaf_cells_without_the_macro_is_refused():
    with pytest.raises(spice.SpiceError, match="no subcircuit fenmix"):
        modelbench.macro_couplings(CELLS)


def test_schematic_macro_has_no_couplings(capsys):
    assert modelbench.macro_couplings(CASES / "blocks_schematic_macro.spice") == []
    assert "fenmix is its schematic" in capsys.readouterr().err


def test_wide_mode_moves_the_lo_and_raises_ifw_in_every_deck():
    wide = modelbench.MODES["wide"]
    print(f"wide mode: {wide}")
    assert (wide.plan.lo, wide.plan.if1) == (1.6e9, 300e6)
    assert ".param ifw_level={vdd}" in wide.stimulus and ".param ifw_level={vdd}" in wide.blocks
    assert {".param ifw_from={vdd}", ".param ifw_to={vdd}"} <= set(wide.stimulus)
    assert modelbench.MODES["lobuf"].plan == modelbench.DEFAULT_MODE.plan
    assert modelbench.MODES["lobuf"].blocks == ()


def test_wide_comparison_runs_at_its_own_lo(tmp_path):
    wide = modelbench.comparison_lines(modelbench.MODES["wide"])
    lines = modelbench.compare_deck(tmp_path, "header.spice", CELLS, wide).read_text().splitlines()
    fixture = lines.index(f".include {headroom.FIXTURE}")
    assert fixture < lines.index(".param f_lo=1.6e+09") < lines.index(".param ifw_from={vdd}") < lines.index(".control")
    assert modelbench.comparison_lines(modelbench.DEFAULT_MODE) == [".param f_lo=1.8e+09"]
