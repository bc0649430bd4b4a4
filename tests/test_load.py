"""Load tests."""
import math

import numpy as np
import pytest

from fenmix import buffer, decks, fit, load, modelbench, records, tones
from fenmix.spice import SpiceError
from model_cases import CELLS, SCHEMATICS, STEP, WIDE, close, kit_header, passband, polar, write_record, write_sweep


def test_load_deck_sinks_the_side_current(tmp_path):
    text = load.load_deck(tmp_path, "h", "n", "w", 0.95e-3).read_text()
    assert ".param i_side=9.500000000e-04" in text
    assert "alter @itest_n[acphase] = 180" in text
    assert "alter @itest_n[acphase] = 0" in text


def test_load_twotone_deck_drives_the_quad_outputs(tmp_path):
    text = load.load_twotone_deck(tmp_path, "h", "n", "w", 0.9e-3, 0.55, 75e-6, 74e-6).read_text()
    assert ".param i_side=9.000000000e-04 v_drain=5.500000000e-01 a_if1=7.500000000e-05 a_if2=7.400000000e-05" in text
    assert "tran 5e-12 1.2e-07 2e-08 5e-12" in text
    assert "let iq = vquad_p#branch - vquad_n#branch" in text
    assert ".param f_if1=100000000 f_if2=120000000" in text
    deck = (decks.MODEL / "load_twotone.sp").read_text()
    assert "itest1_p outp_q 0 sin(0 {a_if1 / 2} {f_if1})" in deck
    assert "vquad_p outp outp_q 0" in deck


def test_load_and_buffer_decks_take_the_plan_and_the_mode(tmp_path):
    mode = [".param ifw_level={vdd}"]
    lines = load.load_deck(tmp_path, "h", "n", "w", 0.9e-3, mode).read_text().splitlines()
    assert lines.index(".param i_side=9.000000000e-04") < lines.index(".param ifw_level={vdd}") < lines.index(".control")
    twotone = load.load_twotone_deck(tmp_path, "h", "n", "w", 0.9e-3, 0.55, 75e-6, 74e-6, mode, WIDE).read_text()
    assert ".param f_if1=300000000 f_if2=320000000\n.param ifw_level={vdd}" in twotone
    wiring, _ = decks.write_wiring(tmp_path, CELLS, SCHEMATICS)
    text = buffer.buffer_deck(tmp_path, kit_header(tmp_path), CELLS, wiring, 1.34, 0.05, 0.05, mode, WIDE).read_text()
    assert ".param f_if1=300000000 f_if2=320000000\n.param ifw_level={vdd}" in text
    for deck in ("load.sp", "load_twotone.sp", "buffer.sp"):
        assert "vifw ifw 0 {ifw_level}" in (decks.MODEL / deck).read_text(), deck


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
    return (records.sweep_points(diff, ("vdiff", "vcm"), load.LOAD_POINTS),
            records.sweep_points(cm, ("vdiff", "vcm"), load.LOAD_POINTS), differential, common)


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
    section = load.fit_load(operating, differential, common, i_side)
    print(f"z_diff {section['z_diff']['100e6']:.5g} ohm, r_side {section['r_side']:.3f} ohm")
    for frequency, key in load.LOAD_KEYS.items():
        assert close(section["z_diff"][key], z_diff(frequency)), key
        assert close(section["z_cm"][key], z_cm(frequency)), key
    assert section["z_diff"]["20e6"].real < 0
    resistances = [(1.8 - 1.35) / (i_side - 0.33e-3), (1.8 - 1.34) / (i_side - 0.31e-3)]
    assert section["r_side"] == pytest.approx(sum(resistances) / 2, rel=1e-9)
    assert section["i_resistor"] == pytest.approx(i_side - 0.32e-3, rel=1e-9)
    assert section["i_injector"] == pytest.approx(0.32e-3, rel=1e-9)


def test_load_without_resistor_current_is_refused(tmp_path):
    differential, common, _, _ = load_records(tmp_path)
    operating = {"vdd": np.full(3, 1.8), "voutp": np.full(3, 1.35), "voutn": np.full(3, 1.35),
                 "iinjp": np.full(3, -1e-3), "iinjn": np.full(3, -0.3e-3)}
    with pytest.raises(SpiceError, match="injectors"):
        load.fit_load(operating, differential, common, 0.95e-3)


def test_load_at_the_wide_plan_is_keyed_by_its_points(tmp_path):
    differential = parallel_rc(700.0, 0.1e-12)
    frequencies = np.linspace(20e6, 1.8e9, 90)
    path = write_sweep(tmp_path / "diff.dat", frequencies, {"vdiff": differential, "vcm": differential})
    points = records.sweep_points(path, ("vdiff", "vcm"), WIDE.load_points)
    operating = {"vdd": np.full(3, 1.8), "voutp": np.full(3, 1.35), "voutn": np.full(3, 1.35),
                 "iinjp": np.full(3, -0.3e-3), "iinjn": np.full(3, -0.3e-3)}
    section = load.fit_load(operating, points, points, 0.95e-3, WIDE)
    print(f"wide load {section['z_diff']}")
    assert list(section["z_diff"]) == ["20e6", "300e6", "1.6e9"]
    assert close(section["z_diff"]["300e6"], differential(300e6))
    record = {"transconductor": {"y1": 0.01}, "quad": {"c1": 0.6}, "load": section, "buffer": {"a1": 0.8}}
    expected = 20 * math.log10(abs(0.01 * 0.6 * 0.8 * differential(300e6)))
    assert modelbench.small_signal_gain_db(record, WIDE) == pytest.approx(expected)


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
    current = {tones.IF1: IQ1, tones.IF2: IQ2, 80e6: leak * IQ1, 140e6: -leak * IQ2}
    voltage = {
        tones.IF1: load_impedance(tones.IF1) * IQ1 + z3 * (abs(IQ1) ** 2 + 2 * abs(IQ2) ** 2) * IQ1,
        tones.IF2: load_impedance(tones.IF2) * IQ2 + z3 * (abs(IQ2) ** 2 + 2 * abs(IQ1) ** 2) * IQ2,
        80e6: load_impedance(80e6) * current[80e6] + z3_low * IQ1**2 * IQ2.conjugate(),
        140e6: load_impedance(140e6) * current[140e6] + z3_high * IQ2**2 * IQ1.conjugate(),
    }
    if spur:
        voltage[110e6] = spur
    return {"iq": lambda t: passband(t, current), "vout": lambda t: passband(t, voltage, 1e-4)}


def load_window(path, columns, step=STEP):
    write_record(path, load.LOAD_SETTLE_S, columns, step=step)
    return records.window(path, load.LOAD_TWOTONE_COLUMNS, load.LOAD_SETTLE_S, decks.RECORD_S)


# z3 of a known cubic must come back within 1e-5 of itself, the IM3 of the probe current taken out first
@pytest.mark.parametrize("low, high", [(Z3_LOW, Z3_HIGH), (Z3_HIGH, Z3_LOW)])
def test_load_of_a_known_cubic(tmp_path, low, high):
    window = load_window(tmp_path / "load.dat", load_columns(low, high, leak=2e-3))
    z3, figures = load.fit_load_cubic(window, load_impedance(80e6), load_impedance(140e6))
    print(f"z3 {z3:.6g} against {(low + high) / 2:.6g}, load IM3 {figures['load_im3_dbc']:.2f} dBc, "
          f"margin {figures['z3_floor_margin_db']:.1f} dB")
    assert close(z3, (Z3_LOW + Z3_HIGH) / 2, 1e-5)
    assert figures["z3_low_over_high_db"] == pytest.approx(20 * math.log10(abs(low / high)), abs=1e-3)
    y1 = abs(load_impedance(tones.IF1) * IQ1)
    assert figures["load_tone_mv"] == pytest.approx(1e3 * abs(load_impedance(tones.IF2) * IQ2), rel=1e-3)
    y2 = abs(load_impedance(tones.IF2) * IQ2)
    y_low = abs(load_impedance(80e6) * 2e-3 * IQ1 + low * IQ1**2 * IQ2.conjugate())
    y_high = abs(-load_impedance(140e6) * 2e-3 * IQ2 + high * IQ2**2 * IQ1.conjugate())
    assert figures["load_im3_dbc"] == pytest.approx(max(20 * math.log10(y_low / y1), 20 * math.log10(y_high / y2)),
                                                    abs=0.01)
    assert figures["z3_floor_margin_db"] > 60
    fit.check_margins(figures)


def test_load_cubic_without_its_probe_current_im3_reads_wrong(tmp_path):
    window = load_window(tmp_path / "load.dat", load_columns(Z3_LOW, Z3_LOW, leak=2e-2))
    z3, _ = load.fit_load_cubic(window, 0, 0)
    assert not close(z3, Z3_LOW, 1e-2)


def test_load_im3_under_a_spur_is_refused(tmp_path):
    window = load_window(tmp_path / "load.dat", load_columns(Z3_LOW, Z3_HIGH, spur=1e-5))
    _, figures = load.fit_load_cubic(window, load_impedance(80e6), load_impedance(140e6))
    print(f"z3 margin {figures['z3_floor_margin_db']:.1f} dB")
    assert figures["z3_floor_margin_db"] < 10
    with pytest.raises(SpiceError, match="z3_floor_margin_db"):
        fit.check_margins(figures)
