"""Switch selection, threshold step and includes of the IIP2 testbench."""
import re
from pathlib import Path

import pytest

from fenmix import decks, headroom, iip2
from fenmix.netlist import FIXTURE, TOP, Device, upper_levels
from model_cases import CASES, kit_header

LVT = "sky130_fd_pr__nfet_01v8_lvt"
CELLS = CASES / "upper_cells.spice"
MACRO = CASES / "upper_macro.spice"


def device(name, gate="xdut.lop_g", drain="xdut.outp", source="xdut.xcore.dp", model=LVT):
    return Device(name, f"@m.{name}.m{model}", model, drain, gate, source)


@pytest.mark.parametrize("devices, fingers", [
    # every finger of the switch in either orientation, beside M4, the other gate and a device that is no switch
    ([device("xdut.xcore.x6", drain="xdut.outn", source="xdut.xcore.dn"), device("xdut.xcore.x10"),
      device("xdut.xcore.x13", drain="xdut.xcore.dp", source="xdut.outp"), device("xdut.xcore.x8", gate="xdut.lon_g"),
      device("xdut.xcore.x2", model="sky130_fd_pr__nfet_01v8")], ["xdut.xcore.x10", "xdut.xcore.x13"]),
    # the flat macro
    ([device("xdut.x43", drain="xdut.outn", source="xdut.xcore_dn"),
      device("xdut.x44", gate="xdut.lon_g", source="xdut.xcore_dp"), device("xdut.x41", source="xdut.xcore_dp"),
      device("xdut.x42", drain="xdut.xcore_dp", source="xdut.outp")], ["xdut.x41", "xdut.x42"]),
])
def test_every_finger_of_the_switch_is_found(devices, fingers):
    found = iip2.switch_m1(devices)
    print([item.name for item in found])
    assert [item.name for item in found] == fingers


def test_a_netlist_without_the_switch_fails():
    with pytest.raises(iip2.Iip2Error, match="no sky130_fd_pr__nfet_01v8_lvt"):
        iip2.switch_m1([device("xdut.xcore.x6", drain="xdut.outn", source="xdut.xcore.dn")])


def test_the_step_is_added_to_the_corner_shift_and_put_back():
    raise_lines, restore = decks.threshold_lines([device("xdut.xcore.xquad.xm1").probe], 2e-3)
    print(raise_lines, restore, sep="\n")
    parameter = f"@m.xdut.xcore.xquad.xm1.m{LVT}[delvto]"
    assert f"let nominal0 = {parameter}" in raise_lines
    assert "let stepped0 = nominal0 + 0.002" in raise_lines
    assert f"alter {parameter} = $&stepped0" in raise_lines
    assert restore == f"alter {parameter} = $restore0"
    assert "= 0.002" not in raise_lines


def included(deck):
    return [Path(line.split()[1]) for line in deck.read_text().splitlines() if line.startswith(".include ")]


def definitions(paths, name):
    """Count the subcircuits called name that some files define."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s", re.IGNORECASE | re.MULTILINE)
    return sum(len(pattern.findall(path.read_text())) for path in paths)


def test_leaf_cells_take_the_project_top_level(tmp_path):
    header = kit_header(tmp_path)
    levels = upper_levels(CELLS)
    assert levels == [TOP, FIXTURE]
    judged, _ = headroom.find_devices(CELLS, header, levels)
    devices = iip2.switch_m1(judged)
    assert [item.name for item in devices] == ["xdut.xcore.x1", "xdut.xcore.x2"]
    paths = included(iip2.write_deck(tmp_path, header, CELLS, levels, devices))
    print("iip2 test: leaf cells include", [path.name for path in paths])
    assert paths == [header, CELLS, TOP, FIXTURE]
    assert definitions(paths[1:], "fenmix") == 1


def test_drawn_top_level_is_taken_from_the_netlist(tmp_path):
    header = kit_header(tmp_path)
    levels = upper_levels(MACRO)
    assert levels == [FIXTURE]
    judged, _ = headroom.find_devices(MACRO, header, levels)
    assert "xdut.x1" in [item.name for item in judged]
    paths = included(iip2.write_deck(tmp_path, header, MACRO, levels, judged[:1]))
    print("iip2 test: flat macro includes", [path.name for path in paths])
    assert paths == [header, MACRO, FIXTURE]
    assert definitions(paths[1:], "fenmix") == 1
    assert definitions(paths[1:], "fenmix_core") == 0


def test_netlist_without_a_leaf_of_the_top_level_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    text = CELLS.read_text()
    netlist.write_text(text[:text.index(".subckt fenmix_buffer")])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iip2.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert "defines no subcircuit fenmix_buffer" in error
    assert not (tmp_path / iip2.DECK).exists()
