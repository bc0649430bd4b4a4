"""One-tone gain extraction against records of known gain."""
import math

import numpy as np
import pytest

from fenmix import gain

STEP = 2e-12
RF_PEAK = 0.0174


def write_record(path, time, vif, vrf):
    with open(path, "w") as handle:
        handle.write("time vif vrf\n")
        for row in zip(time, vif, vrf):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def make_record(tmp_path, gain_db, span=25e-9, if_hz=gain.IF_HZ, name="gain.dat"):
    time = 40e-9 + np.arange(0, span + STEP / 2, STEP)
    vrf = RF_PEAK * np.cos(2 * np.pi * gain.RF_HZ * time)
    vif = RF_PEAK * 10 ** (gain_db / 20) * np.cos(2 * np.pi * if_hz * time + 0.4)

    # add the LO feedthrough and its second harmonic, which must not move the answer
    vif = vif + 0.02 * np.sin(2 * np.pi * 1.8e9 * time) + 0.01 * np.cos(2 * np.pi * 3.6e9 * time)
    path = tmp_path / name
    write_record(path, time, vif, vrf)
    return path


@pytest.mark.parametrize("expected", [4.15, -1.2])
def test_gain_matches_record(tmp_path, expected):
    gain_db, pin_dbm = gain.measure(make_record(tmp_path, expected))
    assert gain_db == pytest.approx(expected, abs=1e-3)
    assert pin_dbm == pytest.approx(10 * math.log10(RF_PEAK**2 / 200 / 1e-3), abs=1e-3)


def test_factor_of_two_moves_six_db(tmp_path):
    low = gain.measure(make_record(tmp_path, 4.0, name="low.dat"))[0]
    high = gain.measure(make_record(tmp_path, 4.0 + 20 * math.log10(2), name="high.dat"))[0]
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_swapped_columns_read_as_loss(tmp_path):
    path = make_record(tmp_path, 4.15)
    time, vif, vrf = np.loadtxt(path, skiprows=1, unpack=True)
    write_record(path, time, vrf, vif)
    with pytest.raises(gain.GainError, match="no RF tone|no IF tone"):
        gain.measure(path)


def test_wrong_if_reads_nothing(tmp_path):
    # an IF at 80 MHz, on the same grid, puts nothing in the 120 MHz bin
    path = make_record(tmp_path, 4.15, if_hz=80e6)
    result = gain.measure(path)[0]
    assert result < -60


def test_truncated_record_fails(tmp_path):
    path = make_record(tmp_path, 4.15, span=24e-9)
    with pytest.raises(gain.GainError, match="not whole"):
        gain.measure(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(gain.GainError, match="missing"):
        gain.measure(tmp_path / "gain.dat")


def test_garbled_record_fails(tmp_path):
    path = make_record(tmp_path, 4.15)
    text = path.read_text().splitlines()
    text[100] = "4.1e-08 garbled 0.1"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(gain.GainError, match="non-numeric"):
        gain.measure(path)
