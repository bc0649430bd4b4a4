"""One-tone gain extraction against records of known gain."""
import math

import numpy as np
import pytest

from fenmix import gain

STEP = 2e-12
RF_PEAK = 0.0174
RF_HZ = 1.920e9
LO_HZ = 1.800e9


def write_record(path, time, vif, vrf):
    np.savetxt(path, np.column_stack([time, vif, vrf]), fmt="%.12e", header="time vif vrf", comments="")


def make_record(tmp_path, gain_db, span=25e-9, rf_hz=RF_HZ, lo_hz=LO_HZ, if_hz=None, name="gain.dat"):
    time = 40e-9 + np.arange(0, span + STEP / 2, STEP)
    vrf = RF_PEAK * np.cos(2 * np.pi * rf_hz * time)
    if_hz = rf_hz - lo_hz if if_hz is None else if_hz
    vif = RF_PEAK * 10 ** (gain_db / 20) * np.cos(2 * np.pi * if_hz * time + 0.4)

    # add the LO feedthrough and its second harmonic, which must not move the answer
    vif = vif + 0.02 * np.sin(2 * np.pi * lo_hz * time) + 0.01 * np.cos(2 * np.pi * 2 * lo_hz * time)
    path = tmp_path / name
    write_record(path, time, vif, vrf)
    return path


def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: Fenmix one-tone gain testbench", *lines, ""]))
    return path


@pytest.mark.parametrize("expected", [4.15, -1.2])
def test_gain_matches_record(tmp_path, expected):
    gain_db, pin_dbm = gain.measure(make_record(tmp_path, expected), RF_HZ, LO_HZ)
    assert gain_db == pytest.approx(expected, abs=1e-3)
    assert pin_dbm == pytest.approx(10 * math.log10(RF_PEAK**2 / 200 / 1e-3), abs=1e-3)


def test_factor_of_two_moves_six_db(tmp_path):
    low = gain.measure(make_record(tmp_path, 4.0, name="low.dat"), RF_HZ, LO_HZ)[0]
    high = gain.measure(make_record(tmp_path, 4.0 + 20 * math.log10(2), name="high.dat"), RF_HZ, LO_HZ)[0]
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_moved_lo_reads_its_own_if(tmp_path):
    # RF at 1.900 GHz and the LO at 1.600 GHz put the IF at 300 MHz over a 50 ns record
    path = make_record(tmp_path, 2.5, span=50e-9, rf_hz=1.9e9, lo_hz=1.6e9)
    assert gain.measure(path, 1.9e9, 1.6e9)[0] == pytest.approx(2.5, abs=1e-3)


def test_swapped_columns_are_refused(tmp_path):
    path = make_record(tmp_path, 4.15)
    time, vif, vrf = np.loadtxt(path, skiprows=1, unpack=True)
    write_record(path, time, vrf, vif)
    with pytest.raises(gain.GainError, match="no RF tone|no IF tone"):
        gain.measure(path, RF_HZ, LO_HZ)


def test_wrong_if_reads_nothing(tmp_path):
    # an IF at 80 MHz, on the same grid, puts nothing in the 120 MHz bin
    path = make_record(tmp_path, 4.15, if_hz=80e6)
    assert gain.measure(path, RF_HZ, LO_HZ)[0] < -60


@pytest.mark.parametrize("span, rf_hz, lo_hz, fault", [
    (24e-9, RF_HZ, LO_HZ, "not whole periods"),
    # 25 ns hold 47.5 periods of 1.900 GHz, so the IF response needs 50 ns records
    (25e-9, 1.9e9, 1.8e9, "1900 MHz RF"),
])
def test_record_of_part_periods_fails(tmp_path, span, rf_hz, lo_hz, fault):
    path = make_record(tmp_path, 4.15, span=span, rf_hz=rf_hz, lo_hz=lo_hz)
    with pytest.raises(gain.GainError, match=fault):
        gain.measure(path, rf_hz, lo_hz)


def garble(path):
    text = path.read_text().splitlines()
    text[100] = "4.1e-08 garbled 0.1"
    path.write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("damage, fault", [(lambda path: path.unlink(), "missing"), (garble, "non-numeric")])
def test_missing_or_garbled_record_fails(tmp_path, damage, fault):
    path = make_record(tmp_path, 4.15)
    damage(path)
    with pytest.raises(gain.GainError, match=fault):
        gain.measure(path, RF_HZ, LO_HZ)


def test_tone_plan_is_read_from_the_log(tmp_path):
    log = write_log(tmp_path, ["gain: tones at 1.9e+09 Hz RF and 1.6e+09 Hz LO"])
    assert gain.tone_plan(log) == (1.9e9, 1.6e9)


@pytest.mark.parametrize("lines, fault", [
    ([], "0 tone plan lines"),
    (["gain: tones at 1.92e9 Hz RF and 1.8e9 Hz LO"] * 2, "2 tone plan lines"),
    (["gain: tones at 1.92e9 Hz RF and 1.8e9x Hz LO"], "garbled"),
    (["gain: tones at 1.8e9 Hz RF and 1.92e9 Hz LO"], "no down-converted IF"),
])
def test_bad_tone_plan_fails(tmp_path, lines, fault):
    with pytest.raises(gain.GainError, match=fault):
        gain.tone_plan(write_log(tmp_path, lines))


def test_missing_log_fails(tmp_path):
    with pytest.raises(gain.GainError, match="log is missing"):
        gain.tone_plan(tmp_path / "run.log")
