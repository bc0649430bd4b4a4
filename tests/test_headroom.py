"""Saturation headroom against netlists and records of known margins."""
import numpy as np
import pytest

from fenmix import headroom
from fenmix.netlist import upper_levels
from model_cases import CASES, kit_header

TOP = CASES / "headroom_top.spice"
FIXTURE = CASES / "headroom_fixture.spice"
MACRO = CASES / "headroom_macro.spice"
LEAVES = CASES / "headroom_leaves.spice"
CORE = CASES / "headroom_core.spice"
EXTRACTED = CASES / "headroom_extracted.spice"
OWN = {"fenmix": TOP, "fenmix_core": CORE}
# one whole beat, closing point included, at a 2 ps step: finer than the testbench's, which the reader
# accepts, so that the swinging device below is sampled within 0.5 mV of its known margin
RECORD_STEP_S = 2e-12
POINTS = round(headroom.BEAT_S / RECORD_STEP_S) + 1
TIME = np.arange(0, POINTS) * RECORD_STEP_S + headroom.SETTLE_S


def device(name, model="sky130_fd_pr__nfet_01v8_lvt"):
    inner = "m" + model
    return headroom.Device(name, f"@m.{name}.{inner}", model, "d", "g", "s")


def write_record(path, waveforms, time=TIME, header=None):
    """Write a wrdata record of vds, vdsat and id for each named device."""
    names = ["time"]
    columns = [time]
    for item, (vds, vdsat, current) in waveforms.items():
        for vector, values in zip(headroom.vectors(item), (vds, vdsat, current)):
            names.append(vector)
            columns.append(np.broadcast_to(values, time.shape))
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=header or " ".join(names), comments="")
    return path


def known_waveforms():
    phase = 2 * np.pi * (TIME - headroom.SETTLE_S) / 5e-9
    return {
        # steady nfet, 300 mV
        device("xdut.xa"): (0.5, 0.2, 1e-3),
        # pfet with negative vds, vdsat and id, 150 mV
        device("xdut.xb", "sky130_fd_pr__pfet_01v8"): (-0.4, -0.25, -2e-4),
        # swinging device, judged only above a tenth of its own peak: 0.09 - 0.1 V
        device("xdut.xc"): (0.25 + 0.2 * np.cos(phase), 0.1, 1e-4 * (1 + np.cos(phase)) / 2),
    }


def test_known_margins(tmp_path):
    waveforms = known_waveforms()
    print("headroom test: three devices of known margin")
    margins = headroom.measure(list(waveforms), write_record(tmp_path / "headroom.dat", waveforms))
    values = {entry.device.name: entry.margin_mv for entry in margins}
    assert values["xdut.xa"] == pytest.approx(300, abs=0.01)
    assert values["xdut.xb"] == pytest.approx(150, abs=0.01)
    assert values["xdut.xc"] == pytest.approx(-10, abs=0.5)
    assert headroom.worst(margins).device.name == "xdut.xc"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_margins(order):
    entries = [headroom.Margin(device("xdut.xlow"), 12.0, 5e-8), headroom.Margin(device("xdut.xhigh"), 24.0, 6e-8)]
    assert headroom.worst([entries[index] for index in order]).device.name == "xdut.xlow"


@pytest.mark.parametrize("early", [True, False])
def test_worst_instant_in_either_half(tmp_path, early):
    vds = np.full(TIME.shape, 0.5)
    start = POINTS // 25 if early else POINTS - POINTS // 25
    dip = slice(start, start + 10)
    vds[dip] = 0.3
    item = device("xdut.xd")
    margins = headroom.measure([item], write_record(tmp_path / "headroom.dat", {item: (vds, 0.2, 1e-3)}))
    assert margins[0].margin_mv == pytest.approx(100, abs=0.01)
    assert margins[0].time_s == pytest.approx(TIME[dip.start])


def test_hierarchy_finds_the_deep_worst_device(tmp_path):
    judged, _ = headroom.find_devices(LEAVES, kit_header(tmp_path), [CORE, TOP, FIXTURE])
    names = [item.name for item in judged]
    assert "xdut.xcore.xgm.xm1" in names
    probes = {item.name: item.probe for item in judged}
    assert probes["xdut.xcore.xgm.xm1"] == "@m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt"

    # give the device two levels down the least margin
    waveforms = {item: (0.6, 0.2, 1e-4) for item in judged}
    deep = next(item for item in judged if item.name == "xdut.xcore.xgm.xm1")
    waveforms[deep] = (0.25, 0.2, 1e-4)
    least = headroom.worst(headroom.measure(judged, write_record(tmp_path / "headroom.dat", waveforms)))
    assert least.device.name == "xdut.xcore.xgm.xm1"
    assert least.margin_mv == pytest.approx(50, abs=0.01)


def test_extracted_core_is_walked_flat(tmp_path):
    judged, left_out = headroom.find_devices(EXTRACTED, kit_header(tmp_path), [LEAVES, TOP, FIXTURE])
    probes = {item.name: item.probe for item in judged}
    assert probes["xdut.xcore.x0"] == "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt"
    assert probes["xdut.xcore.x3"] == "@m.xdut.xcore.x3.msky130_fd_pr__pfet_01v8"
    shorted = {item.name: reason for item, reason in left_out if "drain and source" in reason}
    assert sorted(shorted) == ["xdut.xcore.x1", "xdut.xcore.x2"]


def test_drawn_top_level_comes_from_the_netlist_alone(tmp_path):
    levels = upper_levels(MACRO, OWN, FIXTURE)
    print("headroom test: upper levels of a flat macro", [path.name for path in levels])
    assert levels == [FIXTURE]
    judged, left_out = headroom.find_devices(MACRO, kit_header(tmp_path), levels)
    assert sorted(item.name for item in judged) == ["xdut.x1", "xdut.x2", "xdut.x3"]
    assert [(item.name, reason) for item, reason in left_out] == [("xdut.x0", "power-down switch, gate on en")]
    gates = {item.name: item.gate for item in judged}
    assert gates["xdut.x2"] == "xdut.xcore_nb"


def test_bench_without_a_leaf_of_the_top_level_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "upper_cells.spice").read_text()
    start = text.index(".subckt fenmix_cm ")
    netlist.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert headroom.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert "defines no subcircuit fenmix_cm, which" in error and "spice/fenmix.spice instantiates" in error
    assert not (tmp_path / headroom.DECK).exists()


def test_enable_gates_through_renamed_ports(tmp_path):
    judged, left_out = headroom.find_devices(LEAVES, kit_header(tmp_path), [CORE, TOP, FIXTURE])
    switches = {item.name: reason for item, reason in left_out}
    assert "gate on en" in switches["xdut.xbias.xm1"]
    assert "gate on xdut.enb" in switches["xdut.xbias.xm2"]
    names = [item.name for item in judged]
    # a leaf's own net called EN is no enable
    assert "xdut.xbias.xm3" in names and "xdut.xbias.xm4" in names


def test_mode_select_leaves_out_the_gates_and_switches_that_it_drives():
    def fet(name, drain, gate, source):
        return headroom.Device(name, f"@m.{name}", "sky130_fd_pr__nfet_01v8", drain, gate, source)

    devices = [
        fet("xdut.xcm.xm9", "xdut.xcm.direct_on", "lobuf", "vdd"),
        fet("xdut.xcm.xm11", "xdut.xcm.direct_on", "lobuf", "0"),
        fet("xdut.xcm.xm6", "xdut.xcm.lop_plate", "xdut.xcm.direct_on", "lop"),
        fet("xdut.xcm.xm15", "xdut.xcm.plate_bias", "xdut.xcm.direct_on", "0"),
        fet("xdut.xcm.xm10", "xdut.xcm.direct_on", "xdut.enb", "0"),
        # judged: a gate on a rail, and the quad, whose gate meets the plate only through a cap
        fet("xdut.xbias.xm9", "xdut.xbias.pg", "vdd", "0"),
        fet("xdut.xcore.xquad.xm1", "outp", "xdut.lop_g", "xdut.dp"),
    ]
    enables = {"en", "xdut.enb", "lobuf"}
    control = headroom.control_nets(devices, enables, {"xdut.xcm.lop_plate"}, {"lop", "outp", "vdd", "0"})
    print("headroom test: formed nets", sorted(control - enables))
    assert control - enables == {"xdut.xcm.direct_on", "xdut.xcm.plate_bias"}
    judged, left_out = headroom.classify(devices, enables, {"xdut.xcm.lop_plate"}, {"lop", "outp", "vdd", "0"})
    assert [item.name for item in judged] == ["xdut.xbias.xm9", "xdut.xcore.xquad.xm1"]
    reasons = {item.name: reason for item, reason in left_out}
    assert reasons["xdut.xcm.xm6"] == "mode switch, gate on xdut.xcm.direct_on, which the enable gates form"
    assert reasons["xdut.xcm.xm10"] == "power-down switch, gate on xdut.enb"


def test_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="fenmix_core"):
        headroom.find_devices(LEAVES, kit_header(tmp_path), [TOP, FIXTURE])


def test_missing_vector_fails(tmp_path):
    waveforms = known_waveforms()
    record = write_record(tmp_path / "headroom.dat", dict(list(waveforms.items())[:2]))
    with pytest.raises(headroom.HeadroomError, match="missing"):
        headroom.measure(list(waveforms), record)


GARBLED = {
    "word": lambda lines: [*lines[:500], lines[500].replace("e", "x", 1), *lines[501:]],
    "short_line": lambda lines: [*lines[:500], " ".join(lines[500].split()[:-1]), *lines[501:]],
    "truncated": lambda lines: lines[: len(lines) // 2],
    "empty": lambda lines: [],
    "no_header": lambda lines: lines[1:],
}


@pytest.mark.parametrize("damage", list(GARBLED))
def test_garbled_record_fails(tmp_path, damage):
    waveforms = known_waveforms()
    record = write_record(tmp_path / "headroom.dat", waveforms)
    record.write_text("\n".join(GARBLED[damage](record.read_text().splitlines())) + "\n")
    with pytest.raises(headroom.HeadroomError):
        headroom.measure(list(waveforms), record)


def test_device_without_current_fails(tmp_path):
    item = device("xdut.xoff")
    record = write_record(tmp_path / "headroom.dat", {item: (0.5, 0.2, 0.0)})
    with pytest.raises(headroom.HeadroomError, match="no current"):
        headroom.measure([item], record)


def test_ngspice_error_in_log_fails(tmp_path):
    log = tmp_path / "headroom.log"
    log.write_text("Reference value :  4.00010e-08\nError: no such vector @m.xdut.xcore.xgm.xm9.msky130_fd_pr__nfet_01v8[vds]\n")
    with pytest.raises(headroom.HeadroomError, match="no such vector"):
        headroom.check_log(log)
    log.write_text("Warning: xdut.xbuffer.xd4: IKR too small - model effect disabled!\n")
    headroom.check_log(log)


def test_included_netlist_is_read(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.include {LEAVES}\n.include {EXTRACTED}\n")
    assert upper_levels(netlist, OWN, FIXTURE) == [TOP, FIXTURE]
    judged, _ = headroom.find_devices(netlist, kit_header(tmp_path), [TOP, FIXTURE])
    assert "xdut.xcore.x0" in [item.name for item in judged]


MODES = CASES / "headroom_modes.spice"


def mode_fixture(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("* fixture\nxdut vdd 0 en lobuf lop lop_g outp fenmix\n")
    return fixture


@pytest.mark.parametrize("mode", ["direct", "lobuf"])
def test_mode_switches_and_formed_enables_are_left_out(tmp_path, mode):
    judged, left_out = headroom.find_devices(MODES, kit_header(tmp_path), [mode_fixture(tmp_path)], mode)
    reasons = {item.name: reason for item, reason in left_out}
    names = [item.name for item in judged]
    assert "gate on lobuf" in reasons["xdut.m1"] and "gate on lobuf" in reasons["xdut.m2"]
    assert "xdut.direct, which the enable gates form" in reasons["xdut.m3"]
    assert "gate on en" in reasons["xdut.m4"]
    # lo_cm carries a resistor, and OUTP is a port, so neither is a formed net
    assert "xdut.m5" in names and "xdut.m6" in names
    for gated in ("xdut.m7", "xdut.m8", "xdut.m9"):
        assert "which the enable gates form" in reasons[gated]
    if mode == "direct":
        for idle in ("xdut.m14", "xdut.m15", "xdut.m16", "xdut.m17"):
            assert "which the direct mode turns off" in reasons[idle]
    else:
        assert "xdut.m14" in names and "xdut.m15" in names
        for switching in ("xdut.m16", "xdut.m17"):
            assert "switching inverter of xlobuf" in reasons[switching]
    assert len(judged) + len(left_out) == 17


def test_unknown_mode_fails(capsys):
    assert headroom.main(["--mode", "unknown"]) == 1
    assert "no mode unknown" in capsys.readouterr().err
