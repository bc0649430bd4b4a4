"""Switch selection and threshold step of the IIP2 testbench."""
import pytest

from fenmix import blocks, headroom, iip2

LVT = "sky130_fd_pr__nfet_01v8_lvt"


def device(name, gate="xdut.lop_g", drain="xdut.outp", source="xdut.xcore.dp", model=LVT):
    return headroom.Device(name, f"@m.{name}.m{model}", model, drain, gate, source)


def test_every_finger_of_the_switch_is_found_in_either_orientation():
    fingers = [device("xdut.xcore.x10"), device("xdut.xcore.x13", drain="xdut.xcore.dp", source="xdut.outp")]
    others = [
        device("xdut.xcore.x6", drain="xdut.outn", source="xdut.xcore.dn"),  # M4
        device("xdut.xcore.x8", gate="xdut.lon_g"),  # the other gate
        device("xdut.xcore.x2", model="sky130_fd_pr__nfet_01v8"),  # not a switch
    ]
    found = iip2.switch_m1(others[:1] + fingers + others[1:])
    print([item.name for item in found])
    assert [item.name for item in found] == ["xdut.xcore.x10", "xdut.xcore.x13"]


def test_a_netlist_without_the_switch_fails():
    with pytest.raises(iip2.Iip2Error, match="no sky130_fd_pr__nfet_01v8_lvt"):
        iip2.switch_m1([device("xdut.xcore.x6", drain="xdut.outn", source="xdut.xcore.dn")])


def test_the_step_is_added_to_the_corner_shift_and_put_back():
    raise_lines, restore = blocks.threshold_lines([device("xdut.xcore.xquad.xm1").probe], 2e-3)
    print(raise_lines, restore, sep="\n")
    parameter = f"@m.xdut.xcore.xquad.xm1.m{LVT}[delvto]"
    assert f"let nominal0 = {parameter}" in raise_lines
    assert "let stepped0 = nominal0 + 0.002" in raise_lines
    assert f"alter {parameter} = $&stepped0" in raise_lines
    assert restore == f"alter {parameter} = $restore0"
    assert "= 0.002" not in raise_lines
