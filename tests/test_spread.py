"""Mismatch and noise fit tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from fenmix import model, spread
from fenmix.spice import SpiceError
from fenmix.spread import SpreadError

UNITS = 60


def write_sweep(path, scale, columns, scale_name="v-sweep"):
    """Write a DC sweep record in the layout of wrdata with wr_vecnames and wr_singlescale."""
    names = [scale_name, *columns]
    rows = [" ".join(f"{value: .8e}" for value in (scale[index], *(columns[name][index] for name in columns)))
            for index in range(len(scale))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def write_noise(path, frequencies, densities, extra=None):
    """Write a noise1 record with the given device totals, their sum as the output density."""
    columns = {"onoise_spectrum": sum(np.asarray(value, dtype=float) for value in densities.values())}
    if extra is not None:
        columns["onoise_spectrum"] = columns["onoise_spectrum"] + extra
    columns.update(densities)
    names = ["frequency", *columns]
    rows = [" ".join(f"{value: .8e}" for value in (frequencies[index], *(columns[name][index] for name in columns)))
            for index in range(len(frequencies))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def drawn(sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(UNITS)


# pair


def pair_record(path, currents, second_orders, quartics=None):
    steps = spread.PAIR_STEP_V * np.arange(-2, 3)
    quartics = np.zeros(len(currents)) if quartics is None else quartics
    columns = {}
    for unit, (current, second, quartic) in enumerate(zip(currents, second_orders, quartics), start=1):
        for side, sign in (("vp", 1), ("vn", -1)):
            bias = 0.95e-3 * (1 + sign * current / 2)
            curvature = 0.12 * (1 + sign * second / 2)
            columns[f"v.xu{unit}.{side}#branch"] = (bias + 8e-3 * steps + curvature * steps**2
                                                    + sign * quartic * steps**4)
    return write_sweep(path, steps, columns)


def test_pair_fit_reads_known_imbalances(tmp_path):
    currents, second_orders = drawn(0.013, 1), drawn(0.017, 2)
    currents[0] = 0.02
    record = pair_record(tmp_path / "pair.dat", currents, second_orders)
    found_currents, found_second, found_wide = spread.pair_samples(record)
    print(f"unit 1: current {found_currents[0]:.5f} against 0.02000")
    assert found_currents == pytest.approx(currents, abs=1e-7)
    assert found_second == pytest.approx(second_orders, abs=1e-6)
    assert found_wide == pytest.approx(second_orders, abs=1e-6)
    current_sigma, second_sigma = spread.pair_sigmas(found_currents, found_second, found_wide)
    print(f"pair sigmas {current_sigma:.5f}, {second_sigma:.5f}")
    assert current_sigma == pytest.approx(np.std(currents, ddof=1), rel=1e-6)
    assert second_sigma == pytest.approx(np.std(second_orders, ddof=1), rel=1e-4)


def test_pair_second_order_that_hangs_on_the_step_is_refused(tmp_path):
    # a fourth-order imbalance moves the 20 mV estimate four times as far as the 10 mV one
    record = pair_record(tmp_path / "pair.dat", drawn(0.013, 1), drawn(0.017, 2), quartics=drawn(20.0, 9))
    with pytest.raises(SpreadError, match="over 10 mV") as caught:
        spread.pair_sigmas(*spread.pair_samples(record))
    print(caught.value)


def test_pair_record_on_other_steps_is_refused(tmp_path):
    record = pair_record(tmp_path / "pair.dat", drawn(0.013, 1), drawn(0.017, 2))
    text = record.read_text().replace("-2.00000000e-02", "-3.00000000e-02")
    record.write_text(text)
    with pytest.raises(SpreadError, match="gate steps"):
        spread.pair_samples(record)


# quad


def quad_record(path, first, second, slope=10e-3, current=0.95e-3):
    steps = np.array([-spread.SWITCH_STEP_V, 0.0, spread.SWITCH_STEP_V])
    columns = {}
    for unit, (dv1, dv2) in enumerate(zip(first, second), start=1):
        # the LOP_G switch steers toward its own output as the LO rises, less its threshold step
        columns[f"v.xu{unit}.vp_a#branch"] = current / 2 + slope / 2 * (steps - dv1 / 1e3)
        columns[f"v.xu{unit}.vn_a#branch"] = current / 2 - slope / 2 * (steps - dv1 / 1e3)
        columns[f"v.xu{unit}.vn_b#branch"] = current / 2 + slope / 2 * (steps - dv2 / 1e3)
        columns[f"v.xu{unit}.vp_b#branch"] = current / 2 - slope / 2 * (steps - dv2 / 1e3)
    return write_sweep(path, steps, columns)


def test_quad_fit_reads_known_offsets(tmp_path):
    first, second = drawn(2.2, 3), drawn(2.2, 4)
    first[0], second[0] = 2.0, -1.0
    offsets = spread.switch_offsets(quad_record(tmp_path / "quad.dat", first, second))
    print(f"unit 1: dv1 {offsets[0]:+.4f} mV, dv2 {offsets[1]:+.4f} mV against +2 and -1 mV")
    assert offsets[0] == pytest.approx(2.0, abs=1e-6)
    assert offsets[1] == pytest.approx(-1.0, abs=1e-6)
    assert offsets[0::2] == pytest.approx(first, abs=1e-6)
    assert offsets[1::2] == pytest.approx(second, abs=1e-6)
    assert spread.sigma(offsets, "switch offset") == pytest.approx(np.std(np.r_[first, second], ddof=1), rel=1e-2)


def test_quad_that_does_not_steer_is_refused(tmp_path):
    record = quad_record(tmp_path / "quad.dat", drawn(2.2, 3), drawn(2.2, 4), slope=-10e-3)
    with pytest.raises(SpreadError, match="does not steer"):
        spread.switch_offsets(record)


# load


def load_record(path, loads, injectors, resistor=0.62e-3, injector=0.33e-3):
    columns = {}
    for unit, (load, inject) in enumerate(zip(loads, injectors), start=1):
        # a larger P resistor carries less current at the held output
        resistor_p, resistor_n = resistor / (1 + load), resistor
        injector_p, injector_n = injector * (1 + inject), injector
        columns[f"v.xu{unit}.vp#branch"] = np.array([resistor_p + injector_p, resistor_p])
        columns[f"v.xu{unit}.vn#branch"] = np.array([resistor_n + injector_n, resistor_n])
    return write_sweep(path, np.array([0.0, 1.0]), columns)


def test_load_fit_reads_known_ratios(tmp_path):
    loads, injectors = drawn(0.0024, 5), drawn(0.0037, 6)
    loads[0], injectors[0] = 0.01, -0.02
    found_loads, found_injectors = spread.load_samples(load_record(tmp_path / "load.dat", loads, injectors))
    print(f"unit 1: load ratio {found_loads[0]:+.5f}, injector ratio {found_injectors[0]:+.5f}")
    assert found_loads == pytest.approx(loads, abs=1e-7)
    assert found_injectors == pytest.approx(injectors, abs=1e-7)


def test_load_with_a_dead_injector_is_refused(tmp_path):
    record = load_record(tmp_path / "load.dat", drawn(0.0024, 5), drawn(0.0037, 6), injector=0.0)
    with pytest.raises(SpreadError, match="carries no current"):
        spread.load_samples(record)


# buffer


def test_buffer_fit_reads_known_offsets(tmp_path):
    offsets = drawn(0.73, 7)
    offsets[0] = 1.5
    columns = {}
    for unit, offset in enumerate(offsets, start=1):
        # a larger P follower Vgs puts IFP lower
        columns[f"xu{unit}.ifp"] = np.array([1.34 - 0.75 - offset / 2e3])
        columns[f"xu{unit}.ifn"] = np.array([1.34 - 0.75 + offset / 2e3])
    found = spread.follower_offsets(write_sweep(tmp_path / "buffer.dat", np.array([0.0]), columns))
    print(f"unit 1: df {found[0]:+.4f} mV against +1.5 mV")
    assert found == pytest.approx(offsets, abs=1e-6)


# sigmas and operating point


def test_sigma_needs_its_samples():
    with pytest.raises(SpreadError, match="samples"):
        spread.sigma(np.ones(10), "short")
    with pytest.raises(SpreadError, match="did not draw"):
        spread.sigma(np.full(UNITS, 0.01), "equal")
    assert spread.sigma(np.r_[np.ones(30), -np.ones(30)], "even") == pytest.approx(math.sqrt(60 / 59))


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
    record = write_sweep(tmp_path / "operating.dat", np.array([0.0]), operating_columns())
    point = spread.operating_from(record)
    print(point)
    assert point["v_gate"] == pytest.approx(0.952)
    assert point["v_lo"] == pytest.approx(1.145)
    assert point["v_out"] == pytest.approx(1.354)
    assert point["id_side"] == pytest.approx(0.948e-3)
    assert point["i_side"] == pytest.approx(0.947e-3)


def test_unbiased_operating_point_is_refused(tmp_path):
    columns = operating_columns(**{"vdrain_p#branch": 0.0, "vdrain_n#branch": 0.0})
    with pytest.raises(SpreadError, match="not biased"):
        spread.operating_from(write_sweep(tmp_path / "operating.dat", np.array([0.0]), columns))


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
    text = spread.mismatch_header(header, tmp_path).read_text()
    print(text)
    assert ".param MC_MM_SWITCH=1" in text
    assert f".option seed={spread.SEED}" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1\n" not in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("broken", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_header_without_one_switch_and_seed_is_refused(tmp_path, broken):
    header = tmp_path / "header.spice"
    header.write_text(broken)
    with pytest.raises(SpreadError, match="expected one"):
        spread.mismatch_header(header, tmp_path)


def test_deck_gets_its_includes_and_parameters(tmp_path):
    deck = spread.compose("mismatch_load.sp", tmp_path, ("/a/header.spice", "/a/cells.spice"),
                          [".param v_out=1.25"])
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("Fenmix load mismatch")
    assert lines[1:3] == [".include /a/header.spice", ".include /a/cells.spice"]
    assert lines.index(".param v_out=1.25") == lines.index(".control") - 1
    assert lines.index(".param v_out=1.25") > next(i for i, line in enumerate(lines) if line.startswith(".param v_out=1.34"))
    assert sum(line.startswith("xu") for line in lines) == UNITS


@pytest.mark.parametrize("deck", ["mismatch_pair.sp", "mismatch_quad.sp", "mismatch_load.sp", "mismatch_buffer.sp"])
def test_mismatch_decks_hold_separate_instances(deck):
    lines = (spread.MODEL / deck).read_text().splitlines()
    units = [line.split()[0] for line in lines if line.startswith("xu")]
    assert len(set(units)) == spread.INSTANCES
    assert not any(" m=" in line for line in lines if line.startswith("xu"))
    assert any("MC_MM_SWITCH=1" in line for line in lines if line.startswith("*"))


# refused sweep records


def good_sweep(tmp_path):
    return write_sweep(tmp_path / "sweep.dat", np.array([0.0, 1.0]), {"a": np.array([1.0, 2.0])})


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
        spread.read_sweep(record, ["a"], 2)
    print(caught.value)


def test_missing_sweep_record_is_refused(tmp_path):
    with pytest.raises(SpreadError, match="missing"):
        spread.read_sweep(tmp_path / "absent.dat", ["a"], 2)


# noise


DRAIN_FREQUENCIES = np.array([1.7e9, 1.8e9, 1.9e9])
IF_FREQUENCIES = np.array([60e6, 80e6, 100e6])
TRANSCONDUCTOR = {"xm1": "pair", "xm2": "pair", "xr1": "degeneration", "xr2": "degeneration", "xm3": "tail"}
LOAD = {"xr1": "load", "xr2": "load", "xm1": "injectors", "xm2": "injectors", "xc1": None}


def flat(value):
    return np.full(3, value)


def drain_densities(**changes):
    densities = {
        "onoise_rrfp": np.array([3e-23, 0, 2e-23]),
        "onoise_rrfn": np.array([3e-23, 0, 2e-23]),
        "onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt": flat(3e-23),
        "onoise.m.xgm.xm2.msky130_fd_pr__nfet_01v8_lvt": flat(3e-23),
        "onoise_r.xgm.xr1.rbody": flat(1e-23),
        "onoise_r.xgm.xr2.rbody": flat(1e-23),
        "onoise.m.xgm.xm3.msky130_fd_pr__nfet_01v8": flat(2e-24),
        "onoise_rdegp": flat(4e-24),
        "onoise_rdegn": flat(4e-24),
        "onoise_r.xcm.xr1.rbody": flat(1e-24),
        "onoise.m.xquad.xm1.msky130_fd_pr__nfet_01v8_lvt": flat(5e-25),
    }
    densities.update(changes)
    return {name: value for name, value in densities.items() if value is not None}


def quad_densities():
    return {f"onoise.m.xquad.xm{k}.msky130_fd_pr__nfet_01v8_lvt": flat(1.2e-22) for k in range(1, 5)} | {
        "onoise.m.xload.xm1.msky130_fd_pr__pfet_01v8": flat(6e-24)}


def output_densities(**changes):
    densities = {
        "onoise.m.xload.xm1.msky130_fd_pr__pfet_01v8": flat(2e-17),
        "onoise.m.xload.xm2.msky130_fd_pr__pfet_01v8": flat(2e-17),
        "onoise_r.xload.xr1.rbody": flat(3e-18),
        "onoise_r.xload.xr2.rhead": flat(1e-18),
        "onoise.m.xbuffer.xm1.msky130_fd_pr__nfet_01v8": flat(2.5e-18),
        "onoise_rif": flat(1e-17),
    }
    densities.update(changes)
    return {name: value for name, value in densities.items() if value is not None}


def noise_records(tmp_path, drain=None, output=None):
    # each MOSFET's drain generator is written beside its total, as ngspice does
    drain = drain or drain_densities()
    generators = {name + ".id": 0.9 * value for name, value in drain.items() if name.startswith("onoise.m.")}
    generators |= {name + "_thermal": value for name, value in drain.items() if name.startswith("onoise_r")}
    paths = (
        write_noise(tmp_path / "drain.dat", DRAIN_FREQUENCIES, drain | generators,
                    extra=-sum(generators.values())),
        write_noise(tmp_path / "quad.dat", IF_FREQUENCIES, quad_densities()),
        write_noise(tmp_path / "output.dat", IF_FREQUENCIES, output or output_densities()),
    )
    return paths


def test_noise_section_of_known_densities(tmp_path):
    section = spread.noise_section(*noise_records(tmp_path), TRANSCONDUCTOR, LOAD)
    print(section)
    assert section["drain_source_rf"] == pytest.approx(4e-23)
    assert section["drain_source_image"] == pytest.approx(6e-23)
    assert section["drain_total_rf"] == pytest.approx(4e-23 + 6e-23 + 2e-23 + 2e-24 + 8e-24 + 1e-24 + 5e-25)
    assert section["transconductor"] == pytest.approx(
        {"pair": 6e-23, "degeneration": 2e-23, "tail": 2e-24, "coils": 8e-24, "bias": 1e-24})
    assert section["quad_crossover"] == pytest.approx(4.8e-22)
    assert section["output"] == pytest.approx({"load": 4e-18, "injectors": 4e-17, "buffer": 2.5e-18})


@pytest.mark.parametrize("missing", ["onoise_rdegp onoise_rdegn", "onoise.m.xgm.xm3.msky130_fd_pr__nfet_01v8",
                                     "onoise_rrfp onoise_rrfn"])
def test_missing_drain_group_is_refused(tmp_path, missing):
    drain = drain_densities(**{name: None for name in missing.split()})
    with pytest.raises(SpreadError, match="no device of the group") as caught:
        spread.noise_section(*noise_records(tmp_path, drain=drain), TRANSCONDUCTOR, LOAD)
    print(caught.value)


def test_zero_density_is_refused(tmp_path):
    drain = drain_densities(**{"onoise_rdegp": flat(0.0), "onoise_rdegn": flat(0.0)})
    with pytest.raises(SpreadError, match="makes no noise"):
        spread.noise_section(*noise_records(tmp_path, drain=drain), TRANSCONDUCTOR, LOAD)


def test_silent_load_resistors_are_refused(tmp_path):
    output = output_densities(**{"onoise_r.xload.xr1.rbody": flat(0.0), "onoise_r.xload.xr2.rhead": flat(0.0)})
    with pytest.raises(SpreadError, match="group load makes no noise"):
        spread.noise_section(*noise_records(tmp_path, output=output), TRANSCONDUCTOR, LOAD)


def test_devices_that_do_not_add_up_are_refused(tmp_path):
    path = write_noise(tmp_path / "drain.dat", DRAIN_FREQUENCIES, drain_densities(), extra=1e-22)
    with pytest.raises(SpreadError, match="do not add up"):
        spread.read_noise(path, (1.9e9,))


def test_noise_record_without_the_frequency_is_refused(tmp_path):
    path = write_noise(tmp_path / "output.dat", IF_FREQUENCIES, output_densities())
    with pytest.raises(SpreadError, match="no point"):
        spread.read_noise(path, (120e6,))


def test_unknown_transconductor_device_is_refused(tmp_path):
    drain = drain_densities(**{"onoise.m.xgm.xm9.msky130_fd_pr__nfet_01v8": flat(1e-24)})
    with pytest.raises(SpreadError, match="does not hold"):
        spread.noise_section(*noise_records(tmp_path, drain=drain), TRANSCONDUCTOR, LOAD)


def test_truncated_noise_record_is_refused(tmp_path):
    paths = noise_records(tmp_path)
    paths[0].write_text(paths[0].read_text()[:-40])
    with pytest.raises(SpiceError):
        spread.noise_section(*paths, TRANSCONDUCTOR, LOAD)


def test_noise_columns_name_their_devices():
    assert spread.device_of("onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt") == ("xgm", "xm1")
    assert spread.device_of("onoise_r.xload.xr4.rbody") == ("xload", "xr4")
    assert spread.device_of("onoise_rrfp") == ("rrfp", "")
    known = {"onoise_rrfp", "onoise_rrfp_thermal", "onoise.m.xgm.xm1.m", "onoise.m.xgm.xm1.m.id"}
    assert sorted(name for name in known if not spread.generator_of(name, known)) == [
        "onoise.m.xgm.xm1.m", "onoise_rrfp"]


NETLIST = """* cells
.subckt fenmix_gm VSS RFP_G RFN_G DP DN DEGP DEGN TAIL NB_TAIL
XM1 DP RFP_G SP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 DN RFN_G SN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=150 nf=30
XR1 DEGP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.2 mult=5 m=5
XM3 TAIL NB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=220 nf=44
.ends fenmix_gm
.subckt fenmix_odd A B
XQ1 A B sky130_fd_pr__pnp_05v5 area=1
.ends fenmix_odd
.subckt fenmix_ideal A B
R1 A B 1k
.ends fenmix_ideal
"""


def test_devices_are_grouped_by_their_model(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    groups = spread.device_groups(netlist, "fenmix_gm", spread.TRANSCONDUCTOR_MODELS)
    assert groups == {"xm1": "pair", "xm2": "pair", "xr1": "degeneration", "xm3": "tail"}
    with pytest.raises(SpreadError, match="no noise group"):
        spread.device_groups(netlist, "fenmix_odd", spread.TRANSCONDUCTOR_MODELS)
    with pytest.raises(SpreadError, match="not a kit device"):
        spread.device_groups(netlist, "fenmix_ideal", spread.TRANSCONDUCTOR_MODELS)


def resistor_records(tmp_path, density_factor):
    resistance, temperature = 712.8, 27.0
    write_sweep(tmp_path / "op.dat", np.array([1e-4]), {"v(a)": np.array([resistance * spread.RESISTOR_CURRENT])},
                scale_name="i-sweep")
    density = density_factor * 4 * spread.BOLTZMANN * (temperature + 273.15) * resistance
    write_noise(tmp_path / "noise.dat", np.array([1e6, 2e6, 3e6]), {"onoise_r.xunit.rbody": flat(density)})
    return tmp_path / "op.dat", tmp_path / "noise.dat", temperature


def test_poly_resistor_at_4ktr_passes(tmp_path):
    ratio = spread.resistor_ratio(*resistor_records(tmp_path, 1.0))
    assert ratio == pytest.approx(1.0)


@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0])
def test_poly_resistor_off_4ktr_is_refused(tmp_path, factor):
    with pytest.raises(SpreadError, match="4kTR"):
        spread.resistor_ratio(*resistor_records(tmp_path, factor))


def test_source_held_at_290_k(tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text("rrfp rfp_2 rfp 50 temp=16.85\nrrfn rfn_2 rfn 50 temp=16.85\n")
    spread.check_source_temperature(deck)
    deck.write_text("rrfp rfp_2 rfp 50 temp=16.85\nrrfn rfn_2 rfn 50\n")
    with pytest.raises(SpreadError, match="rrfn is not held"):
        spread.check_source_temperature(deck)


def test_missing_wiring_is_refused(tmp_path):
    with pytest.raises(SpreadError, match="wiring is missing"):
        spread.wiring_file(tmp_path)
    (tmp_path / spread.blocks.WIRING).write_text("* wiring\n")
    assert spread.wiring_file(tmp_path) == tmp_path / spread.blocks.WIRING


def test_mismatch_decks_take_the_macro_wiring_and_the_fixture_coils(tmp_path, monkeypatch):
    cases = Path(__file__).resolve().parent / "cases"
    monkeypatch.setattr(spread.blocks, "NETLISTS", cases / "blocks_schematics")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    point = {"v(rfp_g)": 0.95, "v(rfn_g)": 0.95, "v(lop_g)": 1.15, "v(lon_g)": 1.15, "v(dp)": 0.6, "v(dn)": 0.6,
             "v(tail)": 0.22, "v(nb_tail)": 0.6, "v(outp)": 1.34, "v(outn)": 1.34, "v(pb_load)": 0.71,
             "v(nb_buf)": 0.6, "vdrain_p#branch": 0.95e-3, "vdrain_n#branch": 0.95e-3,
             "vquad_p#branch": 1.2e-3, "vquad_n#branch": 1.2e-3}
    decks = []

    # stand in for ngspice: the operating point, then stop at the pair deck
    def run(deck, log=None):
        decks.append(Path(deck))
        if Path(deck).name == "mismatch_operating.sp":
            write_sweep(Path(deck).parent / "mismatch_operating.dat", [0.0],
                        {name: [value] for name, value in point.items()})
            return ""
        raise SpiceError("stopped after the pair deck")

    monkeypatch.setattr(spread.spice, "run", run)
    with pytest.raises(SpiceError, match="stopped after the pair deck"):
        spread.mismatch(tmp_path, header, cases / "blocks_cells.spice")
    assert [deck.name for deck in decks] == ["mismatch_operating.sp", "mismatch_pair.sp"]
    wiring = (tmp_path / spread.blocks.WIRING).read_text()
    assert ".subckt fenmix_core_wiring" in wiring and "Cw50 LO_CM VSS 2.000000e-16" in wiring
    assert f".include {tmp_path / spread.blocks.WIRING}" in decks[0].read_text()
    pair = decks[1].read_text()
    assert ".param l_deg=8.75n" in pair and ".param c_route_degp=20f" in pair
    assert "c_route_rfp" not in pair


def test_filter_switches_and_their_inverter_count_with_the_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* load cut down to one side
.subckt fenmix_load VDD VSS OUTP OUTN PB_LOAD IFW
XR1 OUTP VDD VSS sky130_fd_pr__res_high_po W=5.73 L=11.3 mult=1 m=1
XC1 OUTP FILTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XM1 OUTP PB_LOAD INJP VDD sky130_fd_pr__pfet_01v8_lvt L=0.7 W=600 nf=60
XRI1[9] INJP VDD VSS sky130_fd_pr__res_high_po W=1.41 L=12.1 mult=1 m=1
XM3 FILTP IFWB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
XM5 IFWB IFW VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM6 IFWB IFW VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends fenmix_load
""")
    groups = spread.device_groups(netlist, "fenmix_load", spread.LOAD_MODELS, spread.LOAD_DEVICES)
    print(groups)
    assert groups == {"xr1": "load", "xc1": None, "xm1": "injectors", "xri1[9]": "injectors", "xm3": "load",
                      "xm5": "load", "xm6": "load"}


def test_noise_section_at_the_wide_plan_reads_its_own_frequencies(tmp_path):
    drain = drain_densities()
    generators = {name + ".id": 0.9 * value for name, value in drain.items() if name.startswith("onoise.m.")}
    generators |= {name + "_thermal": value for name, value in drain.items() if name.startswith("onoise_r")}
    wide_if = np.array([260e6, 280e6, 300e6])
    paths = (write_noise(tmp_path / "drain.dat", np.array([1.3e9, 1.6e9, 1.9e9]), drain | generators,
                         extra=-sum(generators.values())),
             write_noise(tmp_path / "quad.dat", wide_if, quad_densities()),
             write_noise(tmp_path / "output.dat", wide_if, output_densities()))
    section = spread.noise_section(*paths, TRANSCONDUCTOR, LOAD, model.Plan(1.6e9))
    print(section)
    assert section["drain_source_image"] == pytest.approx(6e-23)
    assert section["output"] == pytest.approx({"load": 4e-18, "injectors": 4e-17, "buffer": 2.5e-18})
    with pytest.raises(SpreadError, match="no point at 1.7e\\+09"):
        spread.noise_section(*paths, TRANSCONDUCTOR, LOAD)


def test_noise_decks_take_the_frequencies_of_their_plan():
    core = (spread.MODEL / "noise_core.sp").read_text()
    load = (spread.MODEL / "noise_load.sp").read_text()
    assert ".csparam noise_image={2 * f_lo - 1.9e9}" in core
    assert "noise v(drain_p, drain_n) vrf1p lin 3 $&noise_image 1.9e9 1" in core
    assert "noise v(quad_p, quad_n) vrf1p lin 3 $&noise_if_low $&noise_if 1" in core
    assert ".param f_if=100e6" in load and "lin 3 $&noise_if_low $&noise_if 1" in load
