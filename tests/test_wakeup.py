"""Wake-up extraction against records of known settling."""
import numpy as np
import pytest

from fenmix import wakeup

STEP = 20e-12
FINAL = 0.05
TAU = 50e-9


def write_record(path, columns, names):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(["time", *names]), comments="")


def make_records(tmp_path, edge_s=20e-9, tau=TAU, length_s=1020e-9):
    time = np.arange(0, length_s + STEP / 2, STEP)
    ramp = np.clip((time - edge_s) / 1e-9 + 0.5, 0, 1)
    enable = 1.8 * ramp
    amplitude = FINAL * np.where(time > edge_s, 1 - np.exp(-(time - edge_s) / tau), 0)
    feedthrough = 0.02 * np.sin(2 * np.pi * 1.8e9 * time)
    vif = amplitude * np.sin(2 * np.pi * 100e6 * time) + feedthrough
    step_path = tmp_path / "wakeup_step.dat"
    write_record(step_path, [time, vif, enable], ["vif", "ven"])
    ref_time = np.arange(0, 100e-9 + STEP / 2, STEP)
    ref_vif = FINAL * np.sin(2 * np.pi * 100e6 * ref_time) + 0.02 * np.sin(2 * np.pi * 1.8e9 * ref_time)
    ref_path = tmp_path / "wakeup_ref.dat"
    write_record(ref_path, [ref_time, ref_vif], ["vif"])
    return step_path, ref_path


def expected_wake(tau):
    # the envelope reaches 1 dB below final at tau ln(1 / (1 - 10^(-1/20)))
    return tau * np.log(1 / (1 - 10 ** (-1 / 20)))


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
def test_settling_time_matches_exponential(tmp_path, tau):
    step_path, ref_path = make_records(tmp_path, tau=tau)
    wake_s, final = wakeup.wake_time(step_path, ref_path)
    assert final == pytest.approx(FINAL, rel=1e-3)
    # window-end stamping makes the estimate up to one 10 ns window late
    assert expected_wake(tau) <= wake_s <= expected_wake(tau) + 10e-9


def test_edge_moves_answer(tmp_path):
    early = wakeup.wake_time(*make_records(tmp_path, edge_s=20e-9))[0]
    late = wakeup.wake_time(*make_records(tmp_path, edge_s=120e-9))[0]
    assert late == pytest.approx(early, abs=2e-9)


def test_unsettled_record_is_refused(tmp_path):
    with pytest.raises(wakeup.WakeupError, match="not within 1 dB"):
        wakeup.wake_time(*make_records(tmp_path, tau=600e-9))


def test_missing_record_fails(tmp_path):
    with pytest.raises(wakeup.WakeupError, match="missing"):
        wakeup.wake_time(tmp_path / "none.dat", tmp_path / "none_ref.dat")


def test_garbled_record_fails(tmp_path):
    step_path, ref_path = make_records(tmp_path)
    lines = step_path.read_text().splitlines()
    lines[500] = "0.1 garbled"
    step_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wakeup.WakeupError, match="unreadable"):
        wakeup.wake_time(step_path, ref_path)
