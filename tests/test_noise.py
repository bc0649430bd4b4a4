"""Noise deck tests."""
import numpy as np
import pytest

from fenmix import decks, model, noise
from fenmix.mismatch import SpreadError
from fenmix.spice import SpiceError
from model_cases import write_dc_sweep


def write_noise(path, frequencies, densities, extra=None):
    """Write a noise1 record with the given device totals, their sum as the output density."""
    columns = {"onoise_spectrum": sum(np.asarray(value, dtype=float) for value in densities.values())}
    if extra is not None:
        columns["onoise_spectrum"] = columns["onoise_spectrum"] + extra
    columns.update(densities)
    return write_dc_sweep(path, frequencies, columns, scale_name="frequency")


# noise

DRAIN_FREQUENCIES = np.array([1.7e9, 1.8e9, 1.9e9])
IF_FREQUENCIES = np.array([60e6, 80e6, 100e6])
TRANSCONDUCTOR = {"xm1": "pair", "xm2": "pair", "xr1": "degeneration", "xr2": "degeneration", "xm3": "tail"}
LOAD = {"xr1": "load", "xr2": "load", "xm1": "injectors", "xm2": "injectors", "xc1": None}


def flat(value):
    return np.full(3, value)


def changed(densities, changes):
    """Return the densities with the changes made, a density of None left out."""
    return {name: value for name, value in (densities | changes).items() if value is not None}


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
    return changed(densities, changes)


def quad_densities():
    return {f"onoise.m.xquad.xm{k}.msky130_fd_pr__nfet_01v8_lvt": flat(1.2e-22) for k in range(1, 5)} | {
        "onoise.m.xload.xm1.msky130_fd_pr__pfet_01v8": flat(6e-24)}


def output_densities(**changes):
    densities = {f"onoise.m.xload.xm{k}.msky130_fd_pr__pfet_01v8": flat(2e-17) for k in (1, 2)} | {
        "onoise_r.xload.xr1.rbody": flat(3e-18), "onoise_r.xload.xr2.rhead": flat(1e-18),
        "onoise.m.xbuffer.xm1.msky130_fd_pr__nfet_01v8": flat(2.5e-18), "onoise_rif": flat(1e-17)}
    return changed(densities, changes)


def noise_records(tmp_path, drain=None, output=None, drain_frequencies=DRAIN_FREQUENCIES,
                  if_frequencies=IF_FREQUENCIES):
    # each MOSFET's drain generator is written beside its total, as ngspice does
    drain = drain or drain_densities()
    generators = {name + ".id": 0.9 * value for name, value in drain.items() if name.startswith("onoise.m.")}
    generators |= {name + "_thermal": value for name, value in drain.items() if name.startswith("onoise_r")}
    paths = (
        write_noise(tmp_path / "drain.dat", drain_frequencies, drain | generators,
                    extra=-sum(generators.values())),
        write_noise(tmp_path / "quad.dat", if_frequencies, quad_densities()),
        write_noise(tmp_path / "output.dat", if_frequencies, output or output_densities()),
    )
    return paths


def test_noise_section_of_known_densities(tmp_path):
    section = noise.noise_section(*noise_records(tmp_path), TRANSCONDUCTOR, LOAD)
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
        noise.noise_section(*noise_records(tmp_path, drain=drain), TRANSCONDUCTOR, LOAD)
    print(caught.value)


@pytest.mark.parametrize("drain, output, fault", [
    ({"onoise_rdegp": flat(0.0), "onoise_rdegn": flat(0.0)}, {}, "makes no noise"),
    ({}, {"onoise_r.xload.xr1.rbody": flat(0.0), "onoise_r.xload.xr2.rhead": flat(0.0)}, "group load makes no noise"),
    ({"onoise.m.xgm.xm9.msky130_fd_pr__nfet_01v8": flat(1e-24)}, {}, "does not hold"),
])
def test_silent_or_unknown_device_is_refused(tmp_path, drain, output, fault):
    paths = noise_records(tmp_path, drain=drain_densities(**drain), output=output_densities(**output))
    with pytest.raises(SpreadError, match=fault):
        noise.noise_section(*paths, TRANSCONDUCTOR, LOAD)


@pytest.mark.parametrize("frequencies, densities, extra, point, fault", [
    (DRAIN_FREQUENCIES, drain_densities(), 1e-22, 1.9e9, "do not add up"),
    (IF_FREQUENCIES, output_densities(), None, 120e6, "no point"),
])
def test_noise_record_that_cannot_be_read_is_refused(tmp_path, frequencies, densities, extra, point, fault):
    path = write_noise(tmp_path / "noise.dat", frequencies, densities, extra)
    with pytest.raises(SpreadError, match=fault):
        noise.read_noise(path, (point,))


def test_truncated_noise_record_is_refused(tmp_path):
    paths = noise_records(tmp_path)
    paths[0].write_text(paths[0].read_text()[:-40])
    with pytest.raises(SpiceError):
        noise.noise_section(*paths, TRANSCONDUCTOR, LOAD)


def test_noise_columns_name_their_devices():
    assert noise.device_of("onoise.m.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt") == ("xgm", "xm1")
    assert noise.device_of("onoise_r.xload.xr4.rbody") == ("xload", "xr4")
    assert noise.device_of("onoise_rrfp") == ("rrfp", "")
    known = {"onoise_rrfp", "onoise_rrfp_thermal", "onoise.m.xgm.xm1.m", "onoise.m.xgm.xm1.m.id"}
    assert sorted(name for name in known if not noise.generator_of(name, known)) == [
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
    groups = noise.device_groups(netlist, "fenmix_gm", noise.TRANSCONDUCTOR_MODELS)
    assert groups == {"xm1": "pair", "xm2": "pair", "xr1": "degeneration", "xm3": "tail"}
    with pytest.raises(SpreadError, match="no noise group"):
        noise.device_groups(netlist, "fenmix_odd", noise.TRANSCONDUCTOR_MODELS)
    with pytest.raises(SpreadError, match="not a kit device"):
        noise.device_groups(netlist, "fenmix_ideal", noise.TRANSCONDUCTOR_MODELS)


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
    groups = noise.device_groups(netlist, "fenmix_load", noise.LOAD_MODELS, noise.LOAD_DEVICES)
    print(groups)
    assert groups == {"xr1": "load", "xc1": None, "xm1": "injectors", "xri1[9]": "injectors", "xm3": "load",
                      "xm5": "load", "xm6": "load"}


def resistor_records(tmp_path, density_factor):
    resistance, temperature = 712.8, 27.0
    write_dc_sweep(tmp_path / "op.dat", np.array([1e-4]), {"v(a)": np.array([resistance * noise.RESISTOR_CURRENT])},
                   scale_name="i-sweep")
    density = density_factor * 4 * noise.BOLTZMANN * (temperature + 273.15) * resistance
    write_noise(tmp_path / "noise.dat", np.array([1e6, 2e6, 3e6]), {"onoise_r.xunit.rbody": flat(density)})
    return tmp_path / "op.dat", tmp_path / "noise.dat", temperature


def test_poly_resistor_at_4ktr_passes(tmp_path):
    ratio = noise.resistor_ratio(*resistor_records(tmp_path, 1.0))
    assert ratio == pytest.approx(1.0)


@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0])
def test_poly_resistor_off_4ktr_is_refused(tmp_path, factor):
    with pytest.raises(SpreadError, match="4kTR"):
        noise.resistor_ratio(*resistor_records(tmp_path, factor))


def test_source_held_at_290_k(tmp_path):
    deck = tmp_path / "core.sp"
    deck.write_text("rrfp rfp_2 rfp 50 temp=16.85\nrrfn rfn_2 rfn 50 temp=16.85\n")
    noise.check_source_temperature(deck)
    deck.write_text("rrfp rfp_2 rfp 50 temp=16.85\nrrfn rfn_2 rfn 50\n")
    with pytest.raises(SpreadError, match="rrfn is not held"):
        noise.check_source_temperature(deck)


def test_missing_wiring_is_refused(tmp_path):
    with pytest.raises(SpreadError, match="wiring is missing"):
        noise.wiring_file(tmp_path / decks.WIRING)
    (tmp_path / decks.WIRING).write_text("* wiring\n")
    assert noise.wiring_file(tmp_path / decks.WIRING) == tmp_path / decks.WIRING


def test_noise_section_at_the_wide_plan_reads_its_own_frequencies(tmp_path):
    paths = noise_records(tmp_path, drain_frequencies=np.array([1.3e9, 1.6e9, 1.9e9]),
                          if_frequencies=np.array([260e6, 280e6, 300e6]))
    section = noise.noise_section(*paths, TRANSCONDUCTOR, LOAD, model.Plan(1.6e9))
    print(section)
    assert section["drain_source_image"] == pytest.approx(6e-23)
    assert section["output"] == pytest.approx({"load": 4e-18, "injectors": 4e-17, "buffer": 2.5e-18})
    with pytest.raises(SpreadError, match="no point at 1.7e\\+09"):
        noise.noise_section(*paths, TRANSCONDUCTOR, LOAD)


def test_noise_decks_take_the_frequencies_of_their_plan():
    core = (decks.MODEL / "noise_core.sp").read_text()
    load = (decks.MODEL / "noise_load.sp").read_text()
    assert ".csparam noise_image={2 * f_lo - 1.9e9}" in core
    assert "noise v(drain_p, drain_n) vrf1p lin 3 $&noise_image 1.9e9 1" in core
    assert "noise v(quad_p, quad_n) vrf1p lin 3 $&noise_if_low $&noise_if 1" in core
    assert ".param f_if=100e6" in load and "lin 3 $&noise_if_low $&noise_if 1" in load
