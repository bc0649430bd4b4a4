"""Transconductor and quad tests."""
import math
from pathlib import Path

import numpy as np
import pytest

from fenmix import core, decks, fit, model, records, tones
from fenmix.spice import SpiceError
from model_cases import WIDE, close, passband, polar, write_record


# run decks

COUPLINGS = [("c.xcm.cw51", 2.33032e-15), ("c.xwiring.cw25", 1.166e-16)]


def core_decks(tmp_path, couplings, *names):
    """Return the lines of every core deck of a macro with these couplings, by record."""
    return {name: core.core_deck(tmp_path, name, *names, couplings).read_text().splitlines()
            for name in core.core_records(couplings)}


def test_core_deck_steps_switch_m1_and_raises_the_tones_10_db(tmp_path):
    decks = core_decks(tmp_path, COUPLINGS, "header.spice", "cells.spice", "wiring.spice")
    for name, lines in decks.items():
        includes = [line.split()[1] for line in lines if line.startswith(".include")]
        assert [Path(path).name for path in includes] == ["header.spice", "cells.spice", "wiring.spice", "core.sp"]
        assert lines.count("tran 2e-12 1.4e-07 4e-08 2e-12") == 1, name
    step = decks["step"]
    assert "let nominal0 = @m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]" in step
    assert "let stepped0 = nominal0 + 0.002" in step
    assert "alter @m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&stepped0" in step
    assert "set restore0 = $&nominal0" in step
    for name in ("high", "uncoupled"):
        assert "alterparam a_rf1=0.040319" in decks[name]
        assert "alterparam a_rf2=0.040319" in decks[name]
    assert sum(lines.count("tran 2e-12 1.4e-07 4e-08 2e-12") for lines in decks.values()) == 5
    assert [name for name, lines in decks.items() if "ac lin 3 1.7e+09 1.9e+09" in lines] == ["base"]


def test_core_deck_runs_once_without_the_couplings(tmp_path):
    decks = core_decks(tmp_path, COUPLINGS, "h", "n", "w")
    lines = decks["uncoupled"]
    removed = [lines.index("alter c.xcm.cw51 = 0"), lines.index("alter c.xwiring.cw25 = 0")]
    record = lines.index(f"wrdata core_uncoupled.dat {' '.join(core.CORE_COLUMNS)}")
    higher = lines.index("alterparam a_rf1=0.040319")
    reset = lines.index("reset")
    print(f"higher tones at {higher}, reset at {reset}, removed at {removed}, record at {record}")

    # both tones 10 dB up in a circuit of their own, the couplings removed once it is loaded
    assert higher < reset < min(removed)
    assert max(removed) < lines.index("tran 2e-12 1.4e-07 4e-08 2e-12") < record
    high = decks["high"]
    assert high.index("alterparam a_rf1=0.040319") < high.index("reset")
    assert high.index("reset") < high.index(f"wrdata core_high.dat {' '.join(core.CORE_COLUMNS)}")
    assert not any(line.startswith("alter c.") for name in ("base", "step", "offset", "high") for line in decks[name])
    assert "alter c.xcm.cw51 = 2.330320e-15" not in lines

    # the output offset's own run, its test current at zero in every other record
    assert all("ioffset outn outp dc 0" in lines for lines in decks.values())
    offset = decks["offset"]
    assert offset.index("alter @m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = $restore0") < offset.index(
        "alter @ioffset[dc] = 1e-06") < offset.index(f"wrdata core_offset.dat {' '.join(core.CORE_COLUMNS)}")
    assert not any(line.startswith("alter @ioffset") for name in ("base", "step", "high", "uncoupled")
                   for line in decks[name])


def test_core_deck_without_couplings_has_no_uncoupled_run(tmp_path):
    decks = core_decks(tmp_path, [], "h", "n", "w")
    assert list(decks) == ["base", "step", "offset", "high"]
    assert f"wrdata core_high.dat {' '.join(core.CORE_COLUMNS)}" in decks["high"]
    lines = [line for deck in decks.values() for line in deck]
    assert not any("core_uncoupled" in line or line.startswith("alter c.") for line in lines)
    assert lines.count("tran 2e-12 1.4e-07 4e-08 2e-12") == 4


def test_core_deck_takes_the_lo_of_its_plan(tmp_path):
    deck = core.core_deck(tmp_path, "base", "h", "n", "w", COUPLINGS, [".param ifw_level={vdd}"], WIDE)
    lines = deck.read_text().splitlines()
    model_deck = next(index for index, line in enumerate(lines) if line.endswith("core.sp"))
    assert model_deck < lines.index(".param f_lo=1.6e+09") < lines.index(".param ifw_level={vdd}")
    assert lines.index(".param ifw_level={vdd}") < lines.index(".control")
    assert "ac lin 3 1.3e+09 1.9e+09" in lines
    deck = (decks.MODEL / "core.sp").read_text()
    assert "vlop lop_1 0 sin(0 {a_lo} {f_lo})" in deck
    assert "xload vdd 0 outp outn pb_load ifw fenmix_load" in deck
    assert "vifw ifw 0 {ifw_level}" in deck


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
        tones.F1: Y1 * v1 + y3 * (abs(v1) ** 2 + 2 * abs(v2) ** 2) * v1,
        tones.F2: Y1_F2 * v2 + y3 * (abs(v2) ** 2 + 2 * abs(v1) ** 2) * v2,
        core.IM3_LOW: y3_low * v1**2 * v2.conjugate(),
        core.IM3_HIGH: y3_high * v2**2 * v1.conjugate(),
        fit.IM2: Y2_DIFF * v2 * v1.conjugate(),
        tones.LO: 2e-7,
        1.7e9: 5e-7,
    }
    if spur:
        differential[1.89e9] = spur
    common = {fit.IM2: Y2_CM * v2 * v1.conjugate(), 2 * tones.LO: 3e-4}
    return differential, common


def core_columns(v1, v2, differential, common, quad, quad_common, step_dc=0.0, lo=True, intermediate=None):
    """Return the column builders of a core record from its phasors."""
    def drain(sign):
        return lambda t: passband(t, common, ID_SIDE) + sign * passband(t, differential) / 2

    def output(sign):
        return lambda t: passband(t, quad_common, ID_SIDE) + sign * passband(t, quad, step_dc) / 2

    def switch(sign):
        return lambda t: ID_SIDE * (1 + sign * np.sin(2 * np.pi * tones.LO * t)) / 2

    pins = {tones.F1: v1, tones.F2: v2, tones.LO: 6e-6 if lo else 0.0}
    return {
        "vrf": lambda t: passband(t, pins),
        "idp": drain(1), "idn": drain(-1),
        "iqp": output(1), "iqn": output(-1),
        "voutp": lambda t: passband(t, {tones.IF1: 0.024}, 1.35),
        "voutn": lambda t: passband(t, {tones.IF1: -0.024}, 1.348),
        "vif": lambda t: passband(t, intermediate or {tones.IF1: 0.04}),
        "vlop": lambda t: passband(t, {tones.LO: 0.3}, 1.145),
        "vlon": lambda t: passband(t, {tones.LO: -0.3}, 1.145),
        "vdp": lambda t: np.full_like(t, 0.604),
        "vdn": lambda t: np.full_like(t, 0.603),
        "isw1": switch(1), "isw2": switch(-1),
    }


def core_window(path, columns):
    write_record(path, core.SETTLE_S, columns)
    return core.core_signals(records.window(path, core.CORE_COLUMNS, core.SETTLE_S, decks.RECORD_S))


def flat_ac():
    return {model.DEFAULT_PLAN.image: {"vrf": 1.0, "id": polar(5.3e-3, -52)}, tones.F1: {"vrf": 1.0, "id": polar(5.1e-3, -57)}}


@pytest.mark.parametrize("low, high", [(Y3_LOW, Y3_HIGH), (Y3_HIGH, Y3_LOW)])
def test_transconductor_of_a_known_cubic(tmp_path, low, high):
    differential, common = drain_tones(V1, V2, low, high)
    base = core_window(tmp_path / "base.dat", core_columns(V1, V2, differential, common, {}, {}))
    section, figures = core.fit_transconductor([base], flat_ac())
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
        return amplitudes[0] * np.cos(2 * np.pi * tones.F1 * t) + amplitudes[1] * np.cos(2 * np.pi * tones.F2 * t + 1.0)

    def drain(sign):
        return lambda t: ID_SIDE + sign * (gain * pins(t) + cubic * pins(t) ** 3) / 2

    columns = core_columns(1, 1, {}, {}, {}, {})
    columns.update({"vrf": pins, "idp": drain(1), "idn": drain(-1)})
    base = core_window(tmp_path / "base.dat", columns)
    section, _ = core.fit_transconductor([base], flat_ac())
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
    section, figures = core.fit_transconductor([base, high], flat_ac())
    print(f"y3 {section['y3']:.6g} against {expected:.6g}, runs {figures['y3_high_over_base_db']:.2f} dB apart")
    assert close(section["y3"], expected, 1e-4)
    assert figures["y3_high_over_base_db"] == pytest.approx(20 * math.log10(abs(y3_high / y3_base)), abs=1e-3)
    margin = 20 * math.log10(abs(expected) * math.sqrt(sum(weights)))
    assert figures["y3_floor_margin_db"] == pytest.approx(margin, abs=0.01)


def test_im3_near_the_floor_is_refused(tmp_path):
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH, spur=1.2e-8)
    base = core_window(tmp_path / "base.dat", core_columns(V1, V2, differential, common, {}, {}))
    _, figures = core.fit_transconductor([base], flat_ac())
    print(f"margin {figures['y3_floor_margin_db']:.2f} dB")
    assert 4 < figures["y3_floor_margin_db"] < 7
    with pytest.raises(SpiceError, match="y3_floor_margin_db"):
        fit.check_margins(figures)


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
    i1, i2 = differential[tones.F1], differential[tones.F2]
    c3 = (c3_low + c3_high) / 2
    return {
        tones.IF1: C1 * i1 + c3 * (abs(i1) ** 2 + 2 * abs(i2) ** 2) * i1,
        tones.IF2: C1_F2 * i2 + c3 * (abs(i2) ** 2 + 2 * abs(i1) ** 2) * i2,
        core.IM3_LOW - tones.LO: C1 * differential[core.IM3_LOW] + c3_low * i1**2 * i2.conjugate(),
        core.IM3_HIGH - tones.LO: C1 * differential[core.IM3_HIGH] + c3_high * i2**2 * i1.conjugate(),
        fit.IM2: im2 * v2 * v1.conjugate(),
        2 * tones.IF1: 3e-7,
    }


@pytest.mark.parametrize("low, high", [(C3_LOW, C3_HIGH), (C3_HIGH, C3_LOW)])
def test_quad_of_a_known_cubic_and_step(tmp_path, low, high):
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH)
    quad_common = {fit.IM2: IM2_CM * V2 * V1.conjugate()}
    base = core_window(tmp_path / "base.dat", core_columns(
        V1, V2, differential, common, quad_tones(differential, low, high, V1, V2, IM2_BASE), quad_common, 3e-7))
    step = core_window(tmp_path / "step.dat", core_columns(
        V1, V2, differential, common, quad_tones(differential, low, high, V1, V2, IM2_STEP), quad_common,
        3e-7 + DC_STEP))
    section, figures = core.fit_quad([base], step)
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
    assert core.crossover_share(first, 1 - first) == pytest.approx(0.1, abs=0.002)
    with pytest.raises(SpiceError):
        core.crossover_share(first, np.zeros_like(first))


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
        quad = {tones.IF1: 7.3e-5, tones.IF2: 7.2e-5, fit.IM2: 3e-9 + im2 * product}
        intermediate = {tones.IF1: 0.041, fit.IM2: 1e-6 + (A1_IM2 * Z_IM2 * im2 + k * offset) * product}
        columns = core_columns(V1, V2, differential, common, quad, {}, intermediate=intermediate)
        columns["voutp"] = lambda t, dc=1.35 + offset / 2: passband(t, {tones.IF1: 0.024}, dc)
        columns["voutn"] = lambda t, dc=1.35 - offset / 2: passband(t, {tones.IF1: -0.024}, dc)
        windows.append(core_window(tmp_path / f"core_{name}.dat", columns))
    return windows


STEP_IM2 = complex(-1.2e-6, 4e-7)


def test_im2_of_an_output_offset(tmp_path):
    base, offset, step = offset_windows(tmp_path, [("offset", complex(4e-9, 1e-9), 1.29e-3),
                                                   ("step", STEP_IM2, 1.22e-3)])
    k, figures = core.fit_offset_im2(base, offset, step, Z_IM2, A1_IM2)
    print(f"im2 per offset {k:.6g} against {K_OFFSET}, {figures}")
    assert close(k, K_OFFSET, 1e-5)
    assert figures["offset_run_mv"] == pytest.approx(1.29, rel=1e-9)
    assert figures["im2_offset_floor_margin_db"] > 40
    assert figures["im2_offset_quad_share"] < 0.01

    # the step's offset share against its quad's own IM2
    share = abs(K_OFFSET * 1.22e-3 / (A1_IM2 * Z_IM2 * STEP_IM2))
    assert figures["im2_step_offset_share_db"] == pytest.approx(20 * math.log10(share), abs=1e-3)
    assert figures["step_offset_mv"] == pytest.approx(1.22, rel=1e-9)
    fit.check_margins(figures)


def test_offset_run_without_an_offset_is_refused(tmp_path):
    base, offset, step = offset_windows(tmp_path, [("offset", 0j, 0.0), ("step", STEP_IM2, 1.22e-3)])
    with pytest.raises(SpiceError, match="leaves no offset"):
        core.fit_offset_im2(base, offset, step, Z_IM2, A1_IM2)


def test_offset_im2_under_the_floor_is_refused(tmp_path):
    base, offset, step = offset_windows(tmp_path, [("offset", 0j, 1.29e-3), ("step", STEP_IM2, 1.22e-3)],
                                        k=complex(2e-4, 0))
    offset.columns["vif"] = offset.columns["vif"] + 2e-8 * np.cos(2 * np.pi * 50e6 * offset.time)
    _, figures = core.fit_offset_im2(base, offset, step, Z_IM2, A1_IM2)
    print(f"margin {figures['im2_offset_floor_margin_db']:.1f} dB")
    assert figures["im2_offset_floor_margin_db"] < 10
    with pytest.raises(SpiceError, match="im2_offset_floor_margin_db"):
        fit.check_margins(figures)


# systematic IM2 by difference

IM2_IF = complex(0.021, -0.004)
OFFSET_V = -3.6e-3


def systematic_windows(tmp_path, im2_if=IM2_IF, spur=0.0):
    """Return base and uncoupled core windows whose IF differs by a known IM2 and offset."""
    differential, common = drain_tones(V1, V2, Y3_LOW, Y3_HIGH)
    shared = {tones.IF1: 0.052, tones.IF2: polar(0.051, 40), fit.IM2: 1e-6, 80e6: 5e-5, 110e6: spur}
    coupled = dict(shared)
    coupled[fit.IM2] = shared[fit.IM2] + im2_if * V2 * V1.conjugate()
    windows = []
    for name, intermediate, offset in (("base", coupled, OFFSET_V), ("uncoupled", shared, 0.0)):
        columns = core_columns(V1, V2, differential, common, {}, {}, intermediate=intermediate)
        columns["vif"] = lambda t, tones=intermediate, dc=offset: passband(t, tones, dc)
        windows.append(core_window(tmp_path / f"core_{name}.dat", columns))
    return windows


def test_systematic_im2_of_a_known_difference(tmp_path):
    section, figures = core.fit_systematic(*systematic_windows(tmp_path))
    print(f"im2_if {section['im2_if']:.6g} against {IM2_IF:.6g}, offset {section['offset_v'] * 1e3:.4f} mV, "
          f"margin {figures['im2_systematic_floor_margin_db']:.1f} dB")
    assert close(section["im2_if"], IM2_IF, 1e-6)
    assert section["offset_v"] == pytest.approx(OFFSET_V, rel=1e-9)
    assert section["floor_margin_db"] == figures["im2_systematic_floor_margin_db"]
    assert figures["im2_systematic_uv"] == pytest.approx(1e6 * abs(IM2_IF * V2 * V1.conjugate()), rel=1e-6)
    fit.check_margins(figures)


def test_systematic_difference_without_a_floor_is_kept_as_resolved(tmp_path):
    base, uncoupled = systematic_windows(tmp_path)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(core, "off_grid_floor", lambda *args: 0.0)
        section, figures = core.fit_systematic(base, uncoupled)
    assert figures["im2_systematic_floor_margin_db"] == math.inf
    assert section["floor_margin_db"] == 999.0


def test_systematic_im2_under_the_floor_of_the_difference_is_bounded(tmp_path):
    windows = systematic_windows(tmp_path, im2_if=IM2_IF * 1e-3)
    windows[0].columns["vif"] = windows[0].columns["vif"] + 2e-7 * np.cos(2 * np.pi * 50e6 * windows[0].time)
    _, figures = core.fit_systematic(*windows)
    print(f"margin {figures['im2_systematic_floor_margin_db']:.1f} dB")
    assert figures["im2_systematic_floor_margin_db"] < 10

    # the model carries the layout's IM2 as a bound, with its margin, while another term near its floor is refused
    fit.check_margins(figures)
    with pytest.raises(SpiceError, match="c3_floor_margin_db"):
        fit.check_margins(figures | {"c3_floor_margin_db": 9.0})


def test_a_truncated_uncoupled_record_fails(tmp_path):
    systematic_windows(tmp_path)
    path = tmp_path / "core_uncoupled.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SpiceError, match="before 1.4e-07"):
        records.window(path, core.CORE_COLUMNS, core.SETTLE_S, decks.RECORD_S)


def test_records_on_other_time_points_are_refused(tmp_path):
    base, uncoupled = systematic_windows(tmp_path)
    uncoupled.time = uncoupled.time + 1e-12
    with pytest.raises(SpiceError, match="time points"):
        core.fit_systematic(base, uncoupled)
