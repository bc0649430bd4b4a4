"""Two-tone extraction tests."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fenmix import tones, twotone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TOLERANCE_DB = 0.05

FIGURES = {
    "gain_db",
    "iip3_dbm",
    "pin_dbm",
    "pin1_dbm",
    "pin2_dbm",
    "im3_step_db",
    "floor_margin_db",
    "iip3_step_dbm",
    "lo_at_rf_dbm",
}


def amplitude_for(power_dbm):
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (power_dbm / 10))


# Default tones. Both sides differ in pin power, gain and IM3, so any swap
# of a fundamental and its IM3 product moves IIP3 by more than 0.5 dB.
RF = (amplitude_for(-25.0), amplitude_for(-25.4))
GAIN = (10 ** (3.7 / 20), 10 ** (4.1 / 20))
IM3 = (45e-6, 34e-6)


def hand_figures(rf, gain, im3):
    """Return the expected figures, worked out from the tone amplitudes."""
    pin1 = 10 * math.log10(rf[0] ** 2 / 200 / 1e-3)
    pin2 = 10 * math.log10(rf[1] ** 2 / 200 / 1e-3)
    if1 = gain[0] * rf[0]
    if2 = gain[1] * rf[1]
    gain_low = 20 * math.log10(gain[0])
    gain_high = 20 * math.log10(gain[1])
    iip3_low = pin1 + (20 * math.log10(if1) - 20 * math.log10(im3[0])) / 2
    iip3_high = pin2 + (20 * math.log10(if2) - 20 * math.log10(im3[1])) / 2
    return {
        "pin1_dbm": pin1,
        "pin2_dbm": pin2,
        "pin_dbm": min(pin1, pin2),
        "gain_low_db": gain_low,
        "gain_high_db": gain_high,
        "gain_db": min(gain_low, gain_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "iip3_dbm": min(iip3_low, iip3_high),
    }


def write_record(
    path,
    rf=RF,
    gain=GAIN,
    im3=IM3,
    periods=2,
    step=10e-12,
    start=50e-9,
    noise=1e-6,
    spurs=(),
    seed=1,
    im2=300e-6,
    rf_lines=(),
    lo=tones.LO,
):
    """Write a synthetic two-tone record in the wrdata layout and return its path."""
    count = round(periods * tones.PERIOD / step)
    time = start + step * np.arange(count + 1)
    rng = np.random.default_rng(seed)
    omega = 2 * np.pi * time

    def tone(amplitude, frequency, phase):
        return amplitude * np.cos(omega * frequency + phase)

    # build the pin voltage
    vrf = tone(rf[0], tones.F1, 0.3) + tone(rf[1], tones.F2, 1.1)
    for frequency, amplitude in rf_lines:
        vrf += tone(amplitude, frequency, 0.8)
    vrf += noise * rng.standard_normal(len(time))

    # build the IF with its products and LO feedthrough
    if1, if2 = tones.F1 - lo, tones.F2 - lo
    vif = tone(gain[0] * rf[0], if1, 0.5) + tone(gain[1] * rf[1], if2, 2.0)
    vif += tone(im3[0], 2 * if1 - if2, 0.9) + tone(im3[1], 2 * if2 - if1, 1.7)
    vif += tone(im2, if2 - if1, 0.2) + tone(500e-6, 2 * if1, 1.3) + tone(400e-6, 2 * if2, 2.6)
    vif += tone(20e-6, 3 * if1, 0.4) + tone(200e-6, lo, 0.0) + tone(50e-6, tones.F1, 0.7)
    for frequency, amplitude in spurs:
        vif += tone(amplitude, frequency, 0.0)
    vif += noise * rng.standard_normal(len(time))

    # write it as ngspice does
    np.savetxt(
        path,
        np.column_stack([time, vif, vrf]),
        fmt="% .12e",
        header=" time                vif                 vrf                ",
        comments="",
    )
    return path


def write_pair(folder, rise=(9.0, 9.0), **options):
    """Write a base record and a step record 3 dB higher, with the given IM3 rises."""
    write_record(folder / twotone.BASE_RECORD, **options)
    rf = tuple(amplitude * math.sqrt(2) for amplitude in RF)
    im3 = tuple(amplitude * 10 ** (db / 20) for amplitude, db in zip(IM3, rise))
    write_record(folder / twotone.STEP_RECORD, rf=rf, im3=im3, seed=2, **options)


def measure(path):
    return tones.measure(tones.read_record(path))


# synthetic two-tone of known IM3


def test_synthetic_two_tone(tmp_path):
    result = measure(write_record(tmp_path / "twotone_base.dat"))
    expected = hand_figures(RF, GAIN, IM3)
    print(f"gain {result.gain_db:.3f} dB, IIP3 {result.iip3_dbm:.3f} dBm")
    for name, value in expected.items():
        assert getattr(result, name) == pytest.approx(value, abs=TOLERANCE_DB), name


def test_loud_products_stay_out_of_the_floor(tmp_path):
    result = measure(write_record(tmp_path / "twotone_base.dat"))
    print(f"floor {result.floor * 1e9:.1f} nV at {result.floor_frequency / 1e6:.0f} MHz")
    assert result.floor_frequency % 20e6 != 0
    assert result.floor_margin_db > 40


def test_record_at_the_testbench_step_counts_its_rows(tmp_path):
    path = write_record(tmp_path / "twotone_base.dat")
    assert len(path.read_text().splitlines()) == 1 + 10001
    record = tones.read_record(path)
    assert len(record.vif) == 10000
    assert record.periods == 2
    assert record.step == pytest.approx(10e-12)


def test_doubled_im3_moves_iip3_by_3_db(tmp_path):
    reference = hand_figures(RF, GAIN, IM3)["iip3_low_dbm"]
    doubled = measure(write_record(tmp_path / "twotone_base.dat", im3=(2 * IM3[0], IM3[1])))
    print(f"doubled lower IM3: IIP3 {doubled.iip3_low_dbm:.3f} dBm against {reference:.3f} dBm")
    assert abs(doubled.iip3_low_dbm - reference) > 20 * TOLERANCE_DB
    assert doubled.iip3_low_dbm == pytest.approx(reference - 10 * math.log10(2), abs=TOLERANCE_DB)


def test_swapped_im3_changes_the_answer(tmp_path):
    swapped_im3 = (IM3[1], IM3[0])
    result = measure(write_record(tmp_path / "twotone_base.dat", im3=swapped_im3))
    expected = hand_figures(RF, GAIN, swapped_im3)
    original = hand_figures(RF, GAIN, IM3)
    for name in ("iip3_low_dbm", "iip3_high_dbm"):
        assert getattr(result, name) == pytest.approx(expected[name], abs=TOLERANCE_DB), name
        assert abs(getattr(result, name) - original[name]) > 10 * TOLERANCE_DB, name


def test_swapped_rf_tones_change_the_answer(tmp_path):
    swapped_rf = (RF[1], RF[0])
    result = measure(write_record(tmp_path / "twotone_base.dat", rf=swapped_rf))
    expected = hand_figures(swapped_rf, GAIN, IM3)
    original = hand_figures(RF, GAIN, IM3)
    assert result.pin1_dbm == pytest.approx(expected["pin1_dbm"], abs=TOLERANCE_DB)
    assert result.iip3_low_dbm == pytest.approx(expected["iip3_low_dbm"], abs=TOLERANCE_DB)
    assert result.iip3_high_dbm == pytest.approx(expected["iip3_high_dbm"], abs=TOLERANCE_DB)
    assert abs(result.iip3_low_dbm - original["iip3_low_dbm"]) > 10 * TOLERANCE_DB


def test_paired_products_not_crossed(tmp_path):
    result = measure(write_record(tmp_path / "twotone_base.dat"))
    pin1 = 10 * math.log10(RF[0] ** 2 / 200 / 1e-3)
    crossed = pin1 + 20 * math.log10(GAIN[0] * RF[0] / IM3[1]) / 2
    assert abs(result.iip3_low_dbm - crossed) > 10 * TOLERANCE_DB


# worse side


@pytest.mark.parametrize("im3, worse", [((60e-6, 30e-6), "low"), ((30e-6, 60e-6), "high")])
def test_worse_iip3_side_is_taken(tmp_path, im3, worse):
    result = measure(write_record(tmp_path / "twotone_base.dat", rf=(RF[0], RF[0]), im3=im3))
    expected = hand_figures((RF[0], RF[0]), GAIN, im3)
    assert result.iip3_dbm == pytest.approx(expected[f"iip3_{worse}_dbm"], abs=TOLERANCE_DB)
    assert result.iip3_dbm == pytest.approx(expected["iip3_dbm"], abs=TOLERANCE_DB)


@pytest.mark.parametrize("gain_db, worse", [((3.0, 4.5), "low"), ((4.5, 3.0), "high")])
def test_worse_gain_side_is_taken(tmp_path, gain_db, worse):
    gain = tuple(10 ** (db / 20) for db in gain_db)
    result = measure(write_record(tmp_path / "twotone_base.dat", gain=gain))
    expected = hand_figures(RF, gain, IM3)
    assert result.gain_db == pytest.approx(min(gain_db), abs=TOLERANCE_DB)
    assert result.gain_db == pytest.approx(expected[f"gain_{worse}_db"], abs=TOLERANCE_DB)


@pytest.mark.parametrize("power_dbm", [(-25.0, -25.5), (-25.5, -25.0)])
def test_lower_pin_power_is_taken(tmp_path, power_dbm):
    rf = tuple(amplitude_for(power) for power in power_dbm)
    result = measure(write_record(tmp_path / "twotone_base.dat", rf=rf))
    assert result.pin1_dbm == pytest.approx(power_dbm[0], abs=TOLERANCE_DB)
    assert result.pin2_dbm == pytest.approx(power_dbm[1], abs=TOLERANCE_DB)
    assert result.pin_dbm == pytest.approx(-25.5, abs=TOLERANCE_DB)


# malformed records


@pytest.mark.parametrize(
    "name, fault",
    [
        ("twotone_truncated.dat", "truncated"),
        ("twotone_short_span.dat", "not a whole number of 50 ns periods"),
        ("twotone_non_numeric.dat", "line 125 holds a non-numeric value"),
        ("twotone_wrong_columns.dat", "line 202 has 2 columns, expected 3"),
        ("twotone_nonuniform.dat", "time step is not uniform"),
        ("twotone_wrong_header.dat", "header reads 'time vrf vif'"),
    ],
)
def test_malformed_record_is_refused(name, fault):
    with pytest.raises(tones.RecordError) as caught:
        tones.read_record(CASES / name)
    print(caught.value)
    assert name in str(caught.value)
    assert fault in str(caught.value)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(tones.RecordError, match=r"twotone_base\.dat: file not found"):
        tones.read_record(tmp_path / "twotone_base.dat")


@pytest.mark.parametrize(
    "text, fault",
    [
        ("", "is empty"),
        (" time  vif  vrf \n", "holds 0 rows"),
        (" time  vif  vrf \n 5.0e-08 1.0e-03 inf \n 5.1e-08 0 0 \n 5.2e-08 0 0 \n", "not finite"),
    ],
)
def test_empty_record_is_refused(tmp_path, text, fault):
    path = tmp_path / "twotone_base.dat"
    path.write_text(text)
    with pytest.raises(tones.RecordError, match=fault):
        tones.read_record(path)


@pytest.mark.parametrize("options, fault", [({"periods": 1}, "the floor needs at least two"),
                                            ({"step": 100e-9 / 333}, "too coarse")])
def test_single_period_or_coarse_step_is_refused(tmp_path, options, fault):
    path = write_record(tmp_path / "twotone_base.dat", **options)
    with pytest.raises(tones.RecordError, match=fault):
        measure(path)


# floor


def test_im3_buried_in_noise_is_refused(tmp_path):
    path = write_record(tmp_path / "twotone_base.dat", im3=(10e-6, 10e-6), noise=200e-6)
    with pytest.raises(tones.MeasurementError, match="above the floor of the empty IF bins") as caught:
        measure(path)
    print(caught.value)
    assert "twotone_base.dat" in str(caught.value)


@pytest.mark.parametrize("margin_db", [8.0, 9.8])
def test_im3_near_an_off_grid_spur_is_refused(tmp_path, margin_db):
    spur = min(IM3) / 10 ** (margin_db / 20)
    path = write_record(tmp_path / "twotone_base.dat", spurs=[(250e6, spur)])
    with pytest.raises(tones.MeasurementError, match="250 MHz"):
        measure(path)


@pytest.mark.parametrize("margin_db", [10.2, 12.0])
def test_im3_clear_of_the_floor_is_accepted(tmp_path, margin_db):
    spur = min(IM3) / 10 ** (margin_db / 20)
    result = measure(write_record(tmp_path / "twotone_base.dat", spurs=[(250e6, spur)]))
    assert result.floor_frequency == pytest.approx(250e6)
    assert result.floor_margin_db == pytest.approx(margin_db, abs=TOLERANCE_DB)


# IM3 step


@pytest.mark.parametrize(
    "rise, printed",
    [
        ((9.0, 9.0), 9.0),
        ((9.6, 8.7), 9.6),
        ((8.7, 9.6), 9.6),
        ((8.4, 9.3), 8.4),
        ((9.3, 8.4), 8.4),
        ((9.95, 8.2), 9.95),
    ],
)
def test_im3_step_inside_the_window_is_accepted(tmp_path, rise, printed):
    write_pair(tmp_path, rise=rise)
    results = twotone.figures(tmp_path)
    expected = hand_figures(RF, GAIN, IM3)
    assert set(results) == FIGURES
    assert results["im3_step_db"] == pytest.approx(printed, abs=TOLERANCE_DB)
    for name in ("gain_db", "iip3_dbm", "pin_dbm", "pin1_dbm", "pin2_dbm"):
        assert results[name] == pytest.approx(expected[name], abs=TOLERANCE_DB), name


def test_iip3_holds_over_a_cubic_step(tmp_path):
    write_pair(tmp_path, rise=(20 * math.log10(2 * math.sqrt(2)),) * 2)
    results = twotone.figures(tmp_path)
    assert results["iip3_step_dbm"] == pytest.approx(results["iip3_dbm"], abs=TOLERANCE_DB)


@pytest.mark.parametrize(
    "rise, side",
    [
        ((11.0, 9.0), "lower"),
        ((9.0, 7.5), "upper"),
        ((6.0, 6.0), "lower"),
        ((10.1, 9.0), "lower"),
        ((9.0, 7.9), "upper"),
    ],
)
def test_im3_step_outside_the_window_is_refused(tmp_path, rise, side):
    write_pair(tmp_path, rise=rise)
    with pytest.raises(tones.MeasurementError, match=f"{side} IM3") as caught:
        twotone.figures(tmp_path)
    print(caught.value)
    assert "twotone_step.dat" in str(caught.value)
    assert "outside 9 +/- 1 dB" in str(caught.value)


# IM2 and IIP2


def hand_iip2(rf, gain, im2):
    """Return the IIP2 of each side, worked out from the tone amplitudes."""
    return tuple(10 * math.log10(amplitude**2 / 200 / 1e-3) + 20 * math.log10(factor * amplitude / im2)
                 for amplitude, factor in zip(rf, gain))


def test_iip2_of_known_im2(tmp_path):
    result = tones.measure_im2(tones.read_record(write_record(tmp_path / "iip2_step.dat", im2=20e-6)))
    low, high = hand_iip2(RF, GAIN, 20e-6)
    print(f"IIP2 {result.iip2_dbm:.3f} dBm, sides {low:.3f} and {high:.3f} dBm")
    assert result.im2 == pytest.approx(20e-6, rel=0.01)
    assert result.iip2_low_dbm == pytest.approx(low, abs=TOLERANCE_DB)
    assert result.iip2_high_dbm == pytest.approx(high, abs=TOLERANCE_DB)
    assert result.iip2_dbm == pytest.approx(min(low, high), abs=TOLERANCE_DB)


def test_doubled_im2_moves_iip2_by_6_db(tmp_path):
    single = tones.measure_im2(tones.read_record(write_record(tmp_path / "single.dat", im2=20e-6)))
    double = tones.measure_im2(tones.read_record(write_record(tmp_path / "double.dat", im2=40e-6)))
    assert single.iip2_dbm - double.iip2_dbm == pytest.approx(20 * math.log10(2), abs=TOLERANCE_DB)


@pytest.mark.parametrize("gain_db, worse", [((3.0, 4.5), "low"), ((4.5, 3.0), "high")])
def test_worse_iip2_side_is_taken(tmp_path, gain_db, worse):
    gain = tuple(10 ** (db / 20) for db in gain_db)
    result = tones.measure_im2(tones.read_record(write_record(tmp_path / "iip2_step.dat", rf=(RF[0], RF[0]), gain=gain,
                                                              im2=20e-6)))
    low, high = hand_iip2((RF[0], RF[0]), gain, 20e-6)
    assert result.iip2_dbm == pytest.approx(low if worse == "low" else high, abs=TOLERANCE_DB)
    assert abs(low - high) > 1.0


def test_im2_against_a_reference_keeps_what_the_step_adds(tmp_path):
    stepped = tones.read_record(write_record(tmp_path / "iip2_step.dat", im2=12e-6))
    plain = tones.read_record(write_record(tmp_path / "iip2_plain.dat", im2=4e-6, seed=2))
    added = tones.measure_im2(stepped, reference=plain)
    assert added.im2 == pytest.approx(8e-6, rel=0.01)
    assert added.iip2_dbm == pytest.approx(min(hand_iip2(RF, GAIN, 8e-6)), abs=TOLERANCE_DB)
    assert tones.measure_im2(stepped).im2 == pytest.approx(12e-6, rel=0.01)


def test_reference_of_another_length_is_refused(tmp_path):
    stepped = tones.read_record(write_record(tmp_path / "iip2_step.dat", im2=12e-6))
    plain = tones.read_record(write_record(tmp_path / "iip2_plain.dat", im2=4e-6, periods=3))
    with pytest.raises(tones.RecordError, match="does not match iip2_step.dat"):
        tones.measure_im2(stepped, reference=plain)


def test_im2_near_the_floor_is_refused_unless_asked(tmp_path):
    record = tones.read_record(write_record(tmp_path / "iip2_plain.dat", im2=1e-6, spurs=[(250e6, 1e-6)]))
    with pytest.raises(tones.MeasurementError, match="IM2 at 20 MHz is only"):
        tones.measure_im2(record)
    assert tones.measure_im2(record, check_floor=False).im2 == pytest.approx(1e-6, rel=0.05)


# post script


def run_post_script(folder, *options):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "fenmix.twotone", *options],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_post_script_prints_its_figures(tmp_path):
    write_pair(tmp_path)
    completed = run_post_script(tmp_path)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in lines), lines
    assert {line.split(" = ")[0] for line in lines} == FIGURES


@pytest.mark.parametrize("write, faults", [
    (lambda folder: write_pair(folder, rise=(6.0, 9.0)), ("twotone_step.dat", "outside 9 +/- 1 dB")),
    (lambda folder: write_record(folder / twotone.BASE_RECORD), ("twotone_step.dat: file not found",)),
    (None, ("SIGNOFF_DIR",)),
])
def test_post_script_refuses_a_bad_step_a_missing_record_and_no_run_folder(tmp_path, write, faults):
    if write:
        write(tmp_path)
    completed = run_post_script(tmp_path if write else None)
    assert completed.returncode != 0
    assert completed.stdout == ""
    for fault in faults:
        assert fault in completed.stderr


def printed(completed):
    lines = completed.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in lines), lines
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_post_script_reads_a_base_record_alone(tmp_path):
    write_record(tmp_path / twotone.BASE_RECORD)
    completed = run_post_script(tmp_path, "--base-only")
    assert completed.returncode == 0, completed.stderr
    results = printed(completed)
    expected = hand_figures(RF, GAIN, IM3)
    assert set(results) == FIGURES - {"im3_step_db", "iip3_step_dbm"}
    for name in ("gain_db", "iip3_dbm", "pin_dbm"):
        assert results[name] == pytest.approx(expected[name], abs=0.01), name


def test_iip2_records_give_the_im2_that_the_step_adds(tmp_path):
    write_record(tmp_path / twotone.IIP2_STEP_RECORD, im2=20e-6)
    write_record(tmp_path / twotone.IIP2_PLAIN_RECORD, im2=0.5e-6, seed=2)
    results = twotone.iip2_figures(tmp_path)
    print(results)

    # the step adds 19.5 uV in phase with the 0.5 uV that the plain record holds
    assert results["iip2_dbm"] == pytest.approx(min(hand_iip2(RF, GAIN, 19.5e-6)), abs=0.02)
    assert results["im2_uv"] == pytest.approx(19.5, abs=0.1)
    assert results["im2_step_uv"] == pytest.approx(20, abs=0.1)
    assert results["im2_plain_uv"] == pytest.approx(0.5, abs=0.05)


def test_a_missing_iip2_record_is_refused(tmp_path):
    write_record(tmp_path / twotone.IIP2_STEP_RECORD, im2=20e-6)
    with pytest.raises(tones.RecordError, match="iip2_plain.dat: file not found"):
        twotone.iip2_figures(tmp_path)


# LO at the RF pins

LO_AT_RF_DBM = -48.0


def test_lo_at_the_rf_pins_reads_its_level(tmp_path):
    line = (tones.LO, amplitude_for(LO_AT_RF_DBM))
    path = write_record(tmp_path / twotone.BASE_RECORD, step=2e-12, rf_lines=[line])
    results = twotone.base_figures(tmp_path)
    print(f"LO at the RF pins {results['lo_at_rf_dbm']:.3f} dBm against {LO_AT_RF_DBM} dBm")
    assert results["lo_at_rf_dbm"] == pytest.approx(LO_AT_RF_DBM, abs=0.01)
    assert tones.measure_im2(tones.read_record(path)).lo_at_rf_dbm == pytest.approx(LO_AT_RF_DBM, abs=0.01)


def test_lo_at_the_rf_pins_keeps_the_rf_tones(tmp_path):
    line = (tones.LO, amplitude_for(LO_AT_RF_DBM))
    result = measure(write_record(tmp_path / twotone.BASE_RECORD, step=2e-12, rf_lines=[line]))
    expected = hand_figures(RF, GAIN, IM3)
    for name in ("pin1_dbm", "pin2_dbm", "gain_db", "iip3_dbm"):
        assert getattr(result, name) == pytest.approx(expected[name], abs=TOLERANCE_DB), name


def test_line_beside_the_lo_is_not_read_as_the_lo(tmp_path):
    # the bin at exactly 1.800 GHz is read, so a line at 1.790 GHz leaves only the noise there
    line = (1.790e9, amplitude_for(LO_AT_RF_DBM))
    write_record(tmp_path / twotone.BASE_RECORD, step=2e-12, rf_lines=[line])
    results = twotone.base_figures(tmp_path)
    print(f"LO at the RF pins {results['lo_at_rf_dbm']:.1f} dBm with the line at 1.790 GHz")
    assert results["lo_at_rf_dbm"] < LO_AT_RF_DBM - 60


def test_second_order_mode_prints_the_lo_at_the_rf_pins(tmp_path):
    line = (tones.LO, amplitude_for(LO_AT_RF_DBM))
    write_record(tmp_path / twotone.BASE_RECORD, step=2e-12, rf_lines=[line])
    completed = run_post_script(tmp_path, "--second-order")
    assert completed.returncode == 0, completed.stderr
    results = printed(completed)
    assert set(results) == {"iip2_dbm", "pin_dbm", "im2_floor_margin_db", "lo_feedthrough_mv", "lo_at_rf_dbm"}
    assert results["lo_at_rf_dbm"] == pytest.approx(LO_AT_RF_DBM, abs=0.01)
    assert "LO at the RF pins -48.00 dBm" in completed.stderr


def test_truncated_record_with_an_lo_line_is_refused(tmp_path):
    line = (tones.LO, amplitude_for(LO_AT_RF_DBM))
    path = write_record(tmp_path / twotone.BASE_RECORD, step=2e-12, rf_lines=[line])
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rstrip("\n")[:-7])
    with pytest.raises(tones.RecordError, match=r"twotone_base\.dat: record ends in the middle of a row"):
        twotone.base_figures(tmp_path)
    completed = run_post_script(tmp_path, "--base-only")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "cut short" in completed.stderr


# the wide mode's tone plan, LO at 1.600 GHz


def test_record_at_a_moved_lo_reads_its_own_bins(tmp_path):
    path = write_record(tmp_path / "wide.dat", lo=1.6e9)
    result = tones.measure(tones.read_record(path), 1.6e9)
    expected = hand_figures(RF, GAIN, IM3)
    assert result.gain_db == pytest.approx(expected["gain_db"], abs=0.01)
    assert result.iip3_dbm == pytest.approx(expected["iip3_dbm"], abs=0.01)
    with pytest.raises(tones.MeasurementError):
        tones.measure(tones.read_record(path))


def test_post_script_takes_the_lo_from_the_log(tmp_path):
    write_record(tmp_path / twotone.BASE_RECORD, lo=1.6e9)
    (tmp_path / "run.log").write_text("twotone: LO at 1.6e+09 Hz\n")
    completed = run_post_script(tmp_path, "--base-only", "--tone-plan")
    assert completed.returncode == 0, completed.stderr
    assert "LO 1.600 GHz" in completed.stderr


@pytest.mark.parametrize("log, fault", [
    (None, "log is missing"),
    ("", "0 LO lines"),
    ("twotone: LO at 1.6e+09 Hz\ntwotone: LO at 1.6e+09 Hz\n", "2 LO lines"),
    ("twotone: LO at 2.0e+09 Hz\n", "no down-converted IF"),
])
def test_post_script_refuses_a_bad_lo_line(tmp_path, log, fault):
    write_record(tmp_path / twotone.BASE_RECORD, lo=1.6e9)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    completed = run_post_script(tmp_path, "--base-only", "--tone-plan")
    assert completed.returncode == 1
    assert fault in completed.stderr
