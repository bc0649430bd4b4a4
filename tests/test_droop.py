"""Wide-IF droop figures against records of known gains."""
import math

import numpy as np
import pytest

from fenmix import droop

STEP = 4e-12
RF_PEAK = 0.0255
LOW_HZ, HIGH_HZ, LO_HZ = 1.70e9, 1.85e9, 1.60e9


def write_record(path, low_db, high_db, side_db=0.0, span=20e-9, step=STEP):
    time = 10e-9 + np.arange(0, span + step / 2, step)
    vrf = RF_PEAK * (np.cos(2 * np.pi * LOW_HZ * time) + np.cos(2 * np.pi * HIGH_HZ * time))
    low = RF_PEAK * 10 ** (low_db / 20) * np.cos(2 * np.pi * (LOW_HZ - LO_HZ) * time + 0.3)
    high = RF_PEAK * 10 ** (high_db / 20) * np.cos(2 * np.pi * (HIGH_HZ - LO_HZ) * time - 0.7)

    # split the upper IF between the pins by side_db, the lower evenly
    share = 10 ** (side_db / 20)
    vifp = low / 2 + high * share / (1 + share) + 0.6
    vifn = -low / 2 - high / (1 + share) + 0.6
    vif = vifp - vifn
    with open(path, "w") as handle:
        handle.write("time vif vrf vifp vifn\n")
        for row in zip(time, vif, vrf, vifp, vifn):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: Fenmix IF droop testbench, wide IF", *lines, ""]))
    return path


def test_droop_and_side_match_the_record(tmp_path):
    figures = droop.measure(write_record(tmp_path / "droop.dat", 4.2, 3.1, side_db=0.8), LOW_HZ, HIGH_HZ, LO_HZ)
    assert figures["gain_low_db"] == pytest.approx(4.2, abs=1e-3)
    assert figures["gain_high_db"] == pytest.approx(3.1, abs=1e-3)
    assert figures["droop_db"] == pytest.approx(1.1, abs=1e-3)
    assert figures["side_db"] == pytest.approx(0.8, abs=1e-3)


def test_peaking_and_a_low_side_print_as_magnitudes(tmp_path):
    figures = droop.measure(write_record(tmp_path / "droop.dat", 3.0, 3.4, side_db=-0.5), LOW_HZ, HIGH_HZ, LO_HZ)
    assert figures["droop_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["side_db"] == pytest.approx(0.5, abs=1e-3)


def test_record_of_part_periods_is_refused(tmp_path):
    path = write_record(tmp_path / "droop.dat", 4.0, 3.0, span=15e-9)
    with pytest.raises(droop.DroopError, match="not whole periods"):
        droop.measure(path, LOW_HZ, HIGH_HZ, LO_HZ)


def test_coarse_step_is_refused(tmp_path):
    path = write_record(tmp_path / "droop.dat", 4.0, 3.0, step=400e-12)
    with pytest.raises(droop.DroopError, match="too coarse"):
        droop.measure(path, LOW_HZ, HIGH_HZ, LO_HZ)


def test_missing_tone_is_refused(tmp_path):
    path = write_record(tmp_path / "droop.dat", 4.0, -math.inf)
    with pytest.raises(droop.DroopError, match="holds no tone"):
        droop.measure(path, LOW_HZ, HIGH_HZ, LO_HZ)


def test_tone_plan_is_read_from_the_log(tmp_path):
    path = write_log(tmp_path, ["droop: tones at 1.7e+09 and 1.85e+09 Hz RF and 1.6e+09 Hz LO"])
    assert droop.tone_plan(path) == (1.7e9, 1.85e9, 1.6e9)


@pytest.mark.parametrize("lines, message", [
    ([], "0 tone plan lines"),
    (["droop: tones at 1.7e+09 and 1.85e+09 Hz RF and 1.6e+09 Hz LO"] * 2, "2 tone plan lines"),
    (["droop: tones at 1.85e+09 and 1.7e+09 Hz RF and 1.6e+09 Hz LO"], "out of order"),
])
def test_bad_tone_plan_is_refused(tmp_path, lines, message):
    with pytest.raises(droop.DroopError, match=message):
        droop.tone_plan(write_log(tmp_path, lines))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(droop.DroopError, match="log is missing"):
        droop.tone_plan(tmp_path / "run.log")
