"""LO buffer stability figures against records of known rings."""
import numpy as np
import pytest

from fenmix import stability

STEP_S = 5e-12
RING_HZ = 2.25e9


def write_record(path, common_v=0.0, difference_v=0.0, rail_v=0.0, settle_s=10e-9, rises=True, end_s=120e-9):
    time = np.arange(0, end_s + STEP_S / 2, STEP_S)
    lobuf = np.where(time >= 5e-9, 1.8, 0.0) if rises else np.zeros_like(time)
    after = np.clip(time - 5e-9, 0, None)
    ring = np.sin(2 * np.pi * RING_HZ * time)
    # the drivers' outputs jump at the step and settle with settle_s
    drive = np.where(time >= 5e-9, 0.9 + 0.5 * np.exp(-after / (settle_s / 5)), 0.0)
    columns = {
        "time": time,
        "lobuf": lobuf,
        "lop_g": 1.15 + common_v * ring + difference_v / 2 * ring,
        "lon_g": 1.15 + common_v * ring - difference_v / 2 * ring,
        "outp": np.full_like(time, 1.2),
        "outn": np.full_like(time, 1.2),
        "dp": np.full_like(time, 0.35),
        "dn": np.full_like(time, 0.35),
        "rail": 1.7 + rail_v * ring,
        "drvp": drive,
        "drvn": drive,
    }
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=" " + " ".join(columns), comments="")
    return path


def test_quiet_chain(tmp_path):
    diff, common, rail, startup, oxide = stability.measure(write_record(tmp_path / "stability.dat"))
    assert diff < 1e-9 and common < 1e-9 and rail < 1e-9
    # a 0.5 V jump decaying with 2 ns falls under 10 mV after about 7.8 ns
    assert 7e-9 < startup < 9e-9
    assert oxide == pytest.approx(0.8, abs=1e-6)


def test_common_mode_ring_shows_on_common_mode_and_rail_only(tmp_path):
    diff, common, rail, _, _ = stability.measure(write_record(tmp_path / "stability.dat", common_v=0.4, rail_v=0.05))
    assert diff < 1e-9
    assert common == pytest.approx(0.4, rel=0.01)
    assert rail == pytest.approx(0.05, rel=0.01)


def test_differential_ring(tmp_path):
    diff, common, _, _, _ = stability.measure(write_record(tmp_path / "stability.dat", difference_v=0.3))
    assert diff == pytest.approx(0.3, rel=0.01)
    assert common < 1e-9


@pytest.mark.parametrize("options, fault", [({"rises": False}, "not from low to high"),
                                            ({"end_s": 20e-9}, "under the 20 ns window")])
def test_record_without_the_step_or_the_window_is_refused(tmp_path, options, fault):
    with pytest.raises(stability.StabilityError, match=fault):
        stability.measure(write_record(tmp_path / "stability.dat", **options))
