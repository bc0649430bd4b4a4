"""Wide-IF droop figures against records of known gains."""
import math

import numpy as np
import pytest

from fenmix import droop

STEP = 4e-12
RF_PEAK = 0.0255
RF_HZ = 1.90e9
LOW_LO_HZ, HIGH_LO_HZ = 1.80e9, 1.65e9


def write_record(path, gain_db, side_db=0.0, lo_hz=LOW_LO_HZ, span=20e-9, step=STEP):
    time = 10e-9 + np.arange(0, span + step / 2, step)
    vrf = RF_PEAK * np.cos(2 * np.pi * RF_HZ * time)
    intermediate = RF_PEAK * 10 ** (gain_db / 20) * np.cos(2 * np.pi * (RF_HZ - lo_hz) * time + 0.3)

    # split the IF between the pins by side_db, with LO feedthrough in common mode
    share = 10 ** (side_db / 20)
    common = 0.6 + 0.01 * np.sin(2 * np.pi * lo_hz * time)
    vifp = intermediate * share / (1 + share) + common
    vifn = -intermediate / (1 + share) + common
    np.savetxt(path, np.column_stack([time, vifp - vifn, vrf, vifp, vifn]), fmt="%.12e",
               header="time vif vrf vifp vifn", comments="")
    return path


def write_folder(folder, low_db=4.8, high_db=4.0, side_db=0.0, lines=None):
    write_record(folder / droop.LOW_RECORD, low_db)
    write_record(folder / droop.HIGH_RECORD, high_db, side_db, lo_hz=HIGH_LO_HZ)
    if lines is None:
        lines = [f"droop: droop_low.dat at {RF_HZ:g} Hz RF and {LOW_LO_HZ:g} Hz LO",
                 f"droop: droop_high.dat at {RF_HZ:g} Hz RF and {HIGH_LO_HZ:g} Hz LO"]
    (folder / droop.LOG).write_text("\n".join(["Circuit: Fenmix IF droop testbench, wide IF", *lines, ""]))
    return folder


def test_droop_and_side_match_the_records(tmp_path):
    figures = droop.figures(write_folder(tmp_path, 4.8, 3.7, side_db=0.8))
    assert figures["gain_low_db"] == pytest.approx(4.8, abs=1e-3)
    assert figures["gain_high_db"] == pytest.approx(3.7, abs=1e-3)
    assert figures["droop_db"] == pytest.approx(1.1, abs=1e-3)
    assert figures["side_db"] == pytest.approx(0.8, abs=1e-3)


def test_peaking_and_a_low_side_print_as_magnitudes(tmp_path):
    figures = droop.figures(write_folder(tmp_path, 3.0, 3.4, side_db=-0.5))
    assert figures["droop_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["side_db"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("gain_db, options, fault", [
    (4.0, {"span": 15e-9}, "not whole periods"),
    (4.0, {"step": 400e-12}, "too coarse"),
    (-math.inf, {}, "holds no"),
    (4.0, {"lo_hz": HIGH_LO_HZ}, "holds no tone"),
])
def test_record_that_cannot_be_read_is_refused(tmp_path, gain_db, options, fault):
    path = write_record(tmp_path / "droop.dat", gain_db, **options)
    with pytest.raises(droop.DroopError, match=fault):
        droop.measure(path, RF_HZ, LOW_LO_HZ)


@pytest.mark.parametrize("lines, message", [
    ([], "no tone plan line for droop_low.dat"),
    (["droop: droop_low.dat at 1.9e+09 Hz RF and 1.8e+09 Hz LO"], "no tone plan line for droop_high.dat"),
    (["droop: droop_low.dat at 1.9e+09 Hz RF and 1.8e+09 Hz LO"] * 2, "two tone plan lines"),
    (["droop: droop_low.dat at 1.9e+09 Hz RF and 1.65e+09 Hz LO",
      "droop: droop_high.dat at 1.9e+09 Hz RF and 1.8e+09 Hz LO"], "out of order"),
    (["droop: droop_low.dat at 1.9e+09 Hz RF and 2.0e+09 Hz LO"], "no down-converted IF"),
])
def test_bad_tone_plan_is_refused(tmp_path, lines, message):
    with pytest.raises(droop.DroopError, match=message):
        droop.figures(write_folder(tmp_path, lines=lines))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(droop.DroopError, match="log is missing"):
        droop.tone_plans(tmp_path / "run.log")
