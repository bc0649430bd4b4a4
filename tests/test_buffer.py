"""IF buffer tests."""
import math

import pytest

from fenmix import buffer, decks, fit, records, tones
from fenmix import model as fenmix_model
from fenmix.spice import SpiceError
from model_cases import CASES, CELLS, SCHEMATICS, close, kit_header, passband, polar, write_record


def test_buffer_deck_steps_the_p_follower_of_the_buffer_view(tmp_path):
    wiring, _ = decks.write_wiring(tmp_path, CELLS, SCHEMATICS)
    text = buffer.buffer_deck(tmp_path, kit_header(tmp_path), "n", wiring, 1.35, 0.05, 0.048).read_text()
    assert "let nominal0 = @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert "alter @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[delvto] = $&stepped0" in text
    assert "alter @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8[delvto] = $restore0" in text
    assert "nominal1" not in text
    assert ".param v_out=1.350000000e+00 a_if1=5.000000000e-02 a_if2=4.800000000e-02" in text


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
        tones.IF1: A1 * VO1 + a3 * (abs(VO1) ** 2 + 2 * abs(VO2) ** 2) * VO1,
        tones.IF2: A1_F2 * VO2 + a3 * (abs(VO2) ** 2 + 2 * abs(VO1) ** 2) * VO2,
        80e6: a3_low * VO1**2 * VO2.conjugate(),
        140e6: a3_high * VO2**2 * VO1.conjugate(),
        fit.IM2: a2 * VO2 * VO1.conjugate(),
    }
    if spur:
        output[90e6] = spur
    return {
        "vout": lambda t: passband(t, {tones.IF1: VO1, tones.IF2: VO2}),
        "vif": lambda t: passband(t, output, 0.6 + dc),
    }


@pytest.mark.parametrize("low, high", [(A3_LOW, A3_HIGH), (A3_HIGH, A3_LOW)])
def test_buffer_of_a_known_cubic_and_step(tmp_path, low, high):
    start = buffer.BUFFER_SETTLE_S
    write_record(tmp_path / "base.dat", start, buffer_columns(low, high, A2_BASE, 0.0), step=1e-9)
    write_record(tmp_path / "step.dat", start, buffer_columns(low, high, A2_STEP, DC_BUFFER), step=1e-9)
    base = records.window(tmp_path / "base.dat", ("vout", "vif"), start, decks.RECORD_S)
    step = records.window(tmp_path / "step.dat", ("vout", "vif"), start, decks.RECORD_S)
    ac = {20e6: {"vout": 1.0, "vif": polar(0.864, -0.9)}, 1.8e9: {"vout": 1.0, "vif": polar(0.467, -49)}}
    section, figures = buffer.fit_buffer(base, step, ac, 1.349)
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
    start = buffer.BUFFER_SETTLE_S
    spur = 3e-6
    for name, a2 in (("base.dat", A2_BASE), ("step.dat", A2_STEP)):
        write_record(tmp_path / name, start, buffer_columns(A3_LOW, A3_HIGH, a2, 0.0, spur), step=1e-9)
    windows = [records.window(tmp_path / name, ("vout", "vif"), start, decks.RECORD_S) for name in ("base.dat", "step.dat")]
    ac = {20e6: {"vout": 1.0, "vif": 0.86}, 1.8e9: {"vout": 1.0, "vif": 0.5}}
    _, figures = buffer.fit_buffer(*windows, ac, 1.35)
    print(f"a3 margin {figures['a3_floor_margin_db']:.1f} dB")
    assert figures["a3_floor_margin_db"] < 10
    with pytest.raises(SpiceError, match="a3_floor_margin_db"):
        fit.check_margins(figures)


# buffer cubic from the core records

XO_LOW = polar(2.1e-5, 130)
XO_HIGH = polar(1.7e-5, -20)
GAIN_LINE = fenmix_model.line_through(tones.IF1, A1, tones.IF2, A1_F2)


def core_buffer_columns(scale, a3_low, a3_high, spur=0.0):
    """Return a core record's OUTP less OUTN and IF, the output carrying some IM3 of its own, scaled in level."""
    vo1, vo2, x_low, x_high = (scale * VO1, scale * VO2, scale**3 * XO_LOW, scale**3 * XO_HIGH)
    a3 = (a3_low + a3_high) / 2
    output = {
        tones.IF1: A1 * vo1 + a3 * (abs(vo1) ** 2 + 2 * abs(vo2) ** 2) * vo1,
        tones.IF2: A1_F2 * vo2 + a3 * (abs(vo2) ** 2 + 2 * abs(vo1) ** 2) * vo2,
        80e6: complex(GAIN_LINE(80e6)) * x_low + a3_low * vo1**2 * vo2.conjugate(),
        140e6: complex(GAIN_LINE(140e6)) * x_high + a3_high * vo2**2 * vo1.conjugate(),
    }
    if spur:
        output[90e6] = spur
    return {
        "vout": lambda t: passband(t, {tones.IF1: vo1, tones.IF2: vo2, 80e6: x_low, 140e6: x_high}),
        "vif": lambda t: passband(t, output, 0.6),
    }


def core_windows(tmp_path, runs):
    windows = []
    for index, (scale, low, high, spur) in enumerate(runs):
        path = write_record(tmp_path / f"core_{index}.dat", 0.0, core_buffer_columns(scale, low, high, spur), step=1e-9)
        windows.append(records.window(path, ("vout", "vif"), 0.0, decks.RECORD_S))
    return windows


@pytest.mark.parametrize("low, high", [(A3_LOW, A3_HIGH), (A3_HIGH, A3_LOW)])
def test_buffer_cubic_of_the_core_records_takes_the_output_im3_out(tmp_path, low, high):
    runs = core_windows(tmp_path, [(1.0, low, high, 0.0), (3.1623, low, high, 0.0)])
    a3, figures = buffer.fit_buffer_cubic(runs, GAIN_LINE)
    print(f"a3 {a3:.6g}, figures {figures}")
    assert close(a3, (A3_LOW + A3_HIGH) / 2, 1e-4)
    assert abs(figures["a3_core_high_over_base_db"]) < 0.01
    assert figures["a3_core_floor_margin_db"] > 40

    # a flat gain leaves the output's own IM3 in, which the fit must not accept as the buffer's
    flat, _ = buffer.fit_buffer_cubic(runs, lambda frequency: A1)
    assert not close(flat, (A3_LOW + A3_HIGH) / 2, 1e-2)


def test_buffer_cubic_weights_the_record_farther_from_its_floor(tmp_path):
    stronger = 1.1 * A3_LOW, 1.1 * A3_HIGH
    runs = core_windows(tmp_path, [(1.0, A3_LOW, A3_HIGH, 2e-6), (3.1623, *stronger, 2e-6)])
    a3, figures = buffer.fit_buffer_cubic(runs, GAIN_LINE)
    print(f"a3 {a3:.6g}, figures {figures}")
    assert close(a3, (stronger[0] + stronger[1]) / 2, 2e-3)
    assert figures["a3_core_high_over_base_db"] == pytest.approx(20 * math.log10(1.1), abs=0.05)

    # the same records in the other order give the same cubic
    back, _ = buffer.fit_buffer_cubic(runs[::-1], GAIN_LINE)
    assert close(back, a3, 1e-9)


def test_buffer_cubic_under_a_spur_is_refused(tmp_path):
    runs = core_windows(tmp_path, [(0.3, A3_LOW, A3_HIGH, 3e-6)])
    _, figures = buffer.fit_buffer_cubic(runs, GAIN_LINE)
    print(f"a3 margin {figures['a3_core_floor_margin_db']:.1f} dB")
    with pytest.raises(SpiceError, match="a3_core_floor_margin_db"):
        fit.check_margins(figures)


def test_buffer_cubic_of_a_record_without_the_if_fails(tmp_path):
    path = write_record(tmp_path / "core.dat", 0.0, {"vout": core_buffer_columns(1.0, A3_LOW, A3_HIGH)["vout"]},
                        step=1e-9)
    run = records.window(path, ("vout",), 0.0, decks.RECORD_S)
    with pytest.raises(SpiceError, match="holds no vif"):
        buffer.fit_buffer_cubic([run], lambda frequency: A1)


# Follower probes

def test_follower_probe_of_the_schematic(tmp_path):
    probes = buffer.follower_probes(CASES / "blocks_buffers.spice", kit_header(tmp_path))
    assert probes == ["@m.xbuffer.xm1.msky130_fd_pr__nfet_01v8"]


def test_follower_fingers_of_the_extraction_in_either_orientation(tmp_path):
    probes = buffer.follower_probes(CASES / "blocks_buffers_extracted.spice", kit_header(tmp_path))
    assert probes == [f"@m.xbuffer.{name}.msky130_fd_pr__nfet_01v8" for name in ("x1", "x2", "x4")]


def test_a_buffer_without_the_follower_fails(tmp_path):
    netlist = tmp_path / "buffer.spice"
    netlist.write_text(".subckt fenmix_buffer VDD VSS OUTP OUTN IFP IFN NB_BUF ENB\n"
                       "XM2 DRAINN OUTN IFN IFN sky130_fd_pr__nfet_01v8 L=0.3 W=200 nf=20\n.ends\n")
    with pytest.raises(SpiceError, match="no sky130_fd_pr__nfet_01v8 with its gate on OUTP"):
        buffer.follower_probes(netlist, kit_header(tmp_path))
