"""Mode toggle figures against records of known shifts."""
import numpy as np
import pytest

from fenmix import toggle

STEP_S = 40e-12


def write_record(path, shift_v=0.0, tail_s=50e-9, toggled=True, select="lobuf"):
    time = np.arange(0, 1000e-9 + STEP_S / 2, STEP_S)
    lobuf = np.where((time >= 100e-9) & (time < 400e-9), 1.8, 0.0) if toggled else np.zeros_like(time)
    columns = {"time": time}
    for name in toggle.NODES:
        level = np.full_like(time, 0.6)
        # the buffered mode moves every node, which comes back with a tail after LOBUF falls
        level[(time >= 100e-9) & (time < 400e-9)] += 0.02
        after = time >= 400e-9
        level[after] += 0.02 * np.exp(-(time[after] - 400e-9) / (tail_s / 5)) + shift_v
        columns[name] = level
    columns[select] = lobuf
    columns["idd"] = np.full_like(time, 4.4e-3)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=" " + " ".join(columns), comments="")
    return path


def test_settled_toggle(tmp_path):
    shift, idd_shift, settle = toggle.measure(write_record(tmp_path / "toggle.dat"))
    assert shift < 1e-6
    assert idd_shift < 1e-9
    # 20 mV decaying with 10 ns falls under 1 mV after about 30 ns, read on 10 ns windows
    assert 20e-9 < settle < 50e-9


def test_lasting_shift_is_reported(tmp_path):
    shift, _, settle = toggle.measure(write_record(tmp_path / "toggle.dat", shift_v=5e-3))
    assert shift == pytest.approx(5e-3, rel=1e-3)
    assert settle > 500e-9


def test_record_without_a_toggle_is_refused(tmp_path):
    with pytest.raises(toggle.ToggleError, match="does not rise and fall"):
        toggle.measure(write_record(tmp_path / "toggle.dat", toggled=False))


def test_wide_toggle_reads_its_own_select(tmp_path):
    path = write_record(tmp_path / "toggle.dat", shift_v=2e-3, select="ifw")
    shift, _, _ = toggle.measure(path, select="ifw")
    assert shift == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(toggle.ToggleError):
        toggle.measure(path)
