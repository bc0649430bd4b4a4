"""Mismatch deck tests."""
import math

import numpy as np
import pytest

from fenmix import decks, mismatch, modelbench
from fenmix.mismatch import SpreadError
from model_cases import CELLS, SCHEMATICS, write_dc_sweep


UNITS = 60


def drawn(sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(UNITS)


# pair

def pair_record(path, currents, second_orders, quartics=None):
    steps = mismatch.PAIR_STEP_V * np.arange(-2, 3)
    quartics = np.zeros(len(currents)) if quartics is None else quartics
    columns = {}
    for unit, (current, second, quartic) in enumerate(zip(currents, second_orders, quartics), start=1):
        for side, sign in (("vp", 1), ("vn", -1)):
            bias = 0.95e-3 * (1 + sign * current / 2)
            curvature = 0.12 * (1 + sign * second / 2)
            columns[f"v.xu{unit}.{side}#branch"] = (bias + 8e-3 * steps + curvature * steps**2
                                                    + sign * quartic * steps**4)
    return write_dc_sweep(path, steps, columns)


def test_pair_fit_reads_known_imbalances(tmp_path):
    currents, second_orders = drawn(0.013, 1), drawn(0.017, 2)
    currents[0] = 0.02
    record = pair_record(tmp_path / "pair.dat", currents, second_orders)
    found_currents, found_second, found_wide = mismatch.pair_samples(record)
    print(f"unit 1: current {found_currents[0]:.5f} against 0.02000")
    assert found_currents == pytest.approx(currents, abs=1e-7)
    assert found_second == pytest.approx(second_orders, abs=1e-6)
    assert found_wide == pytest.approx(second_orders, abs=1e-6)
    current_sigma, second_sigma = mismatch.pair_sigmas(found_currents, found_second, found_wide)
    print(f"pair sigmas {current_sigma:.5f}, {second_sigma:.5f}")
    assert current_sigma == pytest.approx(np.std(currents, ddof=1), rel=1e-6)
    assert second_sigma == pytest.approx(np.std(second_orders, ddof=1), rel=1e-4)


def test_pair_second_order_that_hangs_on_the_step_is_refused(tmp_path):
    # a fourth-order imbalance moves the 20 mV estimate four times as far as the 10 mV one
    record = pair_record(tmp_path / "pair.dat", drawn(0.013, 1), drawn(0.017, 2), quartics=drawn(20.0, 9))
    with pytest.raises(SpreadError, match="over 10 mV") as caught:
        mismatch.pair_sigmas(*mismatch.pair_samples(record))
    print(caught.value)


def test_pair_record_on_other_steps_is_refused(tmp_path):
    record = pair_record(tmp_path / "pair.dat", drawn(0.013, 1), drawn(0.017, 2))
    text = record.read_text().replace("-2.00000000e-02", "-3.00000000e-02")
    record.write_text(text)
    with pytest.raises(SpreadError, match="gate steps"):
        mismatch.pair_samples(record)


# quad

def quad_record(path, first, second, slope=10e-3, current=0.95e-3):
    steps = np.array([-mismatch.SWITCH_STEP_V, 0.0, mismatch.SWITCH_STEP_V])
    columns = {}
    for unit, (dv1, dv2) in enumerate(zip(first, second), start=1):
        # the LOP_G switch steers toward its own output as the LO rises, less its threshold step
        columns[f"v.xu{unit}.vp_a#branch"] = current / 2 + slope / 2 * (steps - dv1 / 1e3)
        columns[f"v.xu{unit}.vn_a#branch"] = current / 2 - slope / 2 * (steps - dv1 / 1e3)
        columns[f"v.xu{unit}.vn_b#branch"] = current / 2 + slope / 2 * (steps - dv2 / 1e3)
        columns[f"v.xu{unit}.vp_b#branch"] = current / 2 - slope / 2 * (steps - dv2 / 1e3)
    return write_dc_sweep(path, steps, columns)


def test_quad_fit_reads_known_offsets(tmp_path):
    first, second = drawn(2.2, 3), drawn(2.2, 4)
    first[0], second[0] = 2.0, -1.0
    offsets = mismatch.switch_offsets(quad_record(tmp_path / "quad.dat", first, second))
    print(f"unit 1: dv1 {offsets[0]:+.4f} mV, dv2 {offsets[1]:+.4f} mV against +2 and -1 mV")
    assert offsets[0] == pytest.approx(2.0, abs=1e-6)
    assert offsets[1] == pytest.approx(-1.0, abs=1e-6)
    assert offsets[0::2] == pytest.approx(first, abs=1e-6)
    assert offsets[1::2] == pytest.approx(second, abs=1e-6)
    assert mismatch.sigma(offsets, "switch offset") == pytest.approx(np.std(np.r_[first, second], ddof=1), rel=1e-2)


def test_quad_that_does_not_steer_is_refused(tmp_path):
    record = quad_record(tmp_path / "quad.dat", drawn(2.2, 3), drawn(2.2, 4), slope=-10e-3)
    with pytest.raises(SpreadError, match="does not steer"):
        mismatch.switch_offsets(record)


# load

def load_record(path, loads, injectors, resistor=0.62e-3, injector=0.33e-3):
    columns = {}
    for unit, (load, inject) in enumerate(zip(loads, injectors), start=1):
        # a larger P resistor carries less current at the held output
        resistor_p, resistor_n = resistor / (1 + load), resistor
        injector_p, injector_n = injector * (1 + inject), injector
        columns[f"v.xu{unit}.vp#branch"] = np.array([resistor_p + injector_p, resistor_p])
        columns[f"v.xu{unit}.vn#branch"] = np.array([resistor_n + injector_n, resistor_n])
    return write_dc_sweep(path, np.array([0.0, 1.0]), columns)


def test_load_fit_reads_known_ratios(tmp_path):
    loads, injectors = drawn(0.0024, 5), drawn(0.0037, 6)
    loads[0], injectors[0] = 0.01, -0.02
    found_loads, found_injectors = mismatch.load_samples(load_record(tmp_path / "load.dat", loads, injectors))
    print(f"unit 1: load ratio {found_loads[0]:+.5f}, injector ratio {found_injectors[0]:+.5f}")
    assert found_loads == pytest.approx(loads, abs=1e-7)
    assert found_injectors == pytest.approx(injectors, abs=1e-7)


def test_load_with_a_dead_injector_is_refused(tmp_path):
    record = load_record(tmp_path / "load.dat", drawn(0.0024, 5), drawn(0.0037, 6), injector=0.0)
    with pytest.raises(SpreadError, match="carries no current"):
        mismatch.load_samples(record)


# buffer

def test_buffer_fit_reads_known_offsets(tmp_path):
    offsets = drawn(0.73, 7)
    offsets[0] = 1.5
    columns = {}
    for unit, offset in enumerate(offsets, start=1):
        # a larger P follower Vgs puts IFP lower
        columns[f"xu{unit}.ifp"] = np.array([1.34 - 0.75 - offset / 2e3])
        columns[f"xu{unit}.ifn"] = np.array([1.34 - 0.75 + offset / 2e3])
    found = mismatch.follower_offsets(write_dc_sweep(tmp_path / "buffer.dat", np.array([0.0]), columns))
    print(f"unit 1: df {found[0]:+.4f} mV against +1.5 mV")
    assert found == pytest.approx(offsets, abs=1e-6)


# sigmas and operating point

def test_sigma_needs_its_samples():
    with pytest.raises(SpreadError, match="samples"):
        mismatch.sigma(np.ones(10), "short")
    with pytest.raises(SpreadError, match="did not draw"):
        mismatch.sigma(np.full(UNITS, 0.01), "equal")
    assert mismatch.sigma(np.r_[np.ones(30), -np.ones(30)], "even") == pytest.approx(math.sqrt(60 / 59))


def operating_columns(**changes):
    values = {
        "v(rfp_g)": 0.953, "v(rfn_g)": 0.951, "v(lop_g)": 1.146, "v(lon_g)": 1.144, "v(dp)": 0.568,
        "v(dn)": 0.566, "v(tail)": 0.215, "v(nb_tail)": 0.61, "v(outp)": 1.355, "v(outn)": 1.353,
        "v(pb_load)": 0.711, "v(nb_buf)": 0.62, "vdrain_p#branch": 0.949e-3, "vdrain_n#branch": 0.947e-3,
        "vquad_p#branch": 0.948e-3, "vquad_n#branch": 0.946e-3,
    }
    values.update(changes)
    return {name: np.array([value]) for name, value in values.items()}


def test_operating_point_is_read_as_means(tmp_path):
    record = write_dc_sweep(tmp_path / "operating.dat", np.array([0.0]), operating_columns())
    point = mismatch.operating_from(record)
    print(point)
    assert point["v_gate"] == pytest.approx(0.952)
    assert point["v_lo"] == pytest.approx(1.145)
    assert point["v_out"] == pytest.approx(1.354)
    assert point["id_side"] == pytest.approx(0.948e-3)
    assert point["i_side"] == pytest.approx(0.947e-3)


def test_unbiased_operating_point_is_refused(tmp_path):
    columns = operating_columns(**{"vdrain_p#branch": 0.0, "vdrain_n#branch": 0.0})
    with pytest.raises(SpreadError, match="not biased"):
        mismatch.operating_from(write_dc_sweep(tmp_path / "operating.dat", np.array([0.0]), columns))


# decks and header

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 
.temp 27
"""


def test_mismatch_header_turns_mismatch_on_with_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = mismatch.mismatch_header(header, tmp_path).read_text()
    print(text)
    assert ".param MC_MM_SWITCH=1" in text
    assert f".option seed={mismatch.SEED}" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1\n" not in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("broken", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_header_without_one_switch_and_seed_is_refused(tmp_path, broken):
    header = tmp_path / "header.spice"
    header.write_text(broken)
    with pytest.raises(SpreadError, match="expected one"):
        mismatch.mismatch_header(header, tmp_path)


@pytest.mark.parametrize("deck", ["mismatch_pair.sp", "mismatch_quad.sp", "mismatch_load.sp", "mismatch_buffer.sp"])
def test_mismatch_decks_hold_separate_instances(deck):
    lines = (decks.MODEL / deck).read_text().splitlines()
    units = [line.split()[0] for line in lines if line.startswith("xu")]
    assert len(set(units)) == mismatch.INSTANCES
    assert not any(" m=" in line for line in lines if line.startswith("xu"))
    assert any("MC_MM_SWITCH=1" in line for line in lines if line.startswith("*"))


# refused sweep records

def good_sweep(tmp_path):
    return write_dc_sweep(tmp_path / "sweep.dat", np.array([0.0, 1.0]), {"a": np.array([1.0, 2.0])})


@pytest.mark.parametrize(
    "damage, fault",
    [
        (lambda text: "", "empty"),
        (lambda text: text[:-1], "cut short"),
        (lambda text: text.replace("2.00000000e+00", "2.0x"), "non-numeric"),
        (lambda text: text.replace("2.00000000e+00", "nan"), "not finite"),
        (lambda text: text.replace(" 2.00000000e+00", ""), "columns"),
        (lambda text: text.replace("v-sweep", "time"), "sweep scale"),
        (lambda text: text.replace(" a\n", " b\n"), "no column a"),
        (lambda text: text + " 2.00000000e+00  3.00000000e+00\n", "rows"),
    ],
)
def test_garbled_sweep_record_is_refused(tmp_path, damage, fault):
    record = good_sweep(tmp_path)
    record.write_text(damage(record.read_text()))
    with pytest.raises(SpreadError, match=fault) as caught:
        mismatch.read_sweep(record, ["a"], 2)
    print(caught.value)


def test_missing_sweep_record_is_refused(tmp_path):
    with pytest.raises(SpreadError, match="missing"):
        mismatch.read_sweep(tmp_path / "absent.dat", ["a"], 2)


def test_mismatch_decks_take_the_macro_wiring_and_the_fixture_coils(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "NETLISTS", SCHEMATICS)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    point = {"v(rfp_g)": 0.95, "v(rfn_g)": 0.95, "v(lop_g)": 1.15, "v(lon_g)": 1.15, "v(dp)": 0.6, "v(dn)": 0.6,
             "v(tail)": 0.22, "v(nb_tail)": 0.6, "v(outp)": 1.34, "v(outn)": 1.34, "v(pb_load)": 0.71,
             "v(nb_buf)": 0.6, "vdrain_p#branch": 0.95e-3, "vdrain_n#branch": 0.95e-3,
             "vquad_p#branch": 1.2e-3, "vquad_n#branch": 1.2e-3}
    wiring, _ = decks.write_wiring(tmp_path, CELLS)
    seeded = mismatch.mismatch_header(header, tmp_path)
    runs = {run.name: run for run in modelbench.corner_runs(header, CELLS, wiring, seeded, [])}

    # the operating point first, then the pair deck at the point that it read
    assert runs["mismatch_operating"].needs == () and runs["mismatch_pair"].needs == ("mismatch_operating",)
    folders = [tmp_path / name for name in ("mismatch_operating", "mismatch_pair")]
    for folder in folders:
        folder.mkdir()
    operating = runs["mismatch_operating"].write(folders[0])
    write_dc_sweep(folders[0] / "mismatch_operating.dat", [0.0], {name: [value] for name, value in point.items()})
    pair = runs["mismatch_pair"].write(folders[1], runs["mismatch_operating"].read(folders[0]))
    assert [deck.name for deck in (operating, pair)] == ["mismatch_operating.sp", "mismatch_pair.sp"]
    text = wiring.read_text()
    assert ".subckt fenmix_core_wiring" in text and "Cw50 LO_CM VSS 2.000000e-16" in text
    assert f".include {tmp_path / decks.WIRING}" in operating.read_text()
    pair = pair.read_text()
    assert ".param l_deg=8.25n" in pair and ".param c_route_degp=20f" in pair
    assert "c_route_rfp" not in pair
