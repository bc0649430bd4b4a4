"""LO drive figures against gate records of known edges."""
import numpy as np
import pytest

from fenmix import lodrive

LO_HZ = 1.8e9


def square(time, edge_s, low, high, phase=0.0):
    """A trapezoid LO between two levels with linear edges of a known 0 to 100% time."""
    period = 1 / LO_HZ
    position = ((time / period + phase) % 1.0) * period
    half = period / 2
    wave = np.where(position < half, high, low).astype(float)
    rising = position < edge_s
    wave[rising] = low + (high - low) * position[rising] / edge_s
    falling = (position >= half) & (position < half + edge_s)
    wave[falling] = high - (high - low) * (position[falling] - half) / edge_s
    return wave


def write_record(path, edge_s=50e-12, swing=0.9, points=20000, lon_edge_s=None):
    time = 10e-9 + np.linspace(0, 25e-9, points)
    lop = square(time, edge_s, 1.15 - swing / 2, 1.15 + swing / 2)
    lon = square(time, lon_edge_s or edge_s, 1.15 - swing / 2, 1.15 + swing / 2, phase=0.5)
    outp = np.full_like(time, 0.9)
    outn = np.full_like(time, 0.95)
    dp = np.full_like(time, 0.2)
    dn = np.full_like(time, 0.21)
    columns = [time, lop, lon, outp, outn, dp, dn]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" time lop_g lon_g outp outn dp dn", comments="")
    return path


def test_known_edge_peak_and_oxide(tmp_path):
    peak, edge, oxide = lodrive.measure(write_record(tmp_path / "lo_drive.dat"))
    # a linear edge of 50 ps gives 40 ps from 10 to 90%
    assert edge == pytest.approx(40e-12, rel=0.02)
    assert peak == pytest.approx(0.9, rel=0.01)
    assert oxide == pytest.approx(1.15 + 0.45 - 0.2, abs=1e-3)


def test_slowest_edge_of_either_node(tmp_path):
    _, edge, _ = lodrive.measure(write_record(tmp_path / "lo_drive.dat", lon_edge_s=80e-12))
    assert edge == pytest.approx(64e-12, rel=0.02)


def test_dead_gate_is_refused(tmp_path):
    with pytest.raises(lodrive.DriveError, match="no LO edges"):
        lodrive.measure(write_record(tmp_path / "lo_drive.dat", swing=0.01))


def test_short_record_is_refused(tmp_path):
    path = write_record(tmp_path / "lo_drive.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1500]) + "\n")
    with pytest.raises(lodrive.DriveError, match="under 20 LO periods"):
        lodrive.measure(path)


def test_missing_column_is_refused(tmp_path):
    path = write_record(tmp_path / "lo_drive.dat")
    text = path.read_text().replace(" dn\n", " dx\n", 1)
    path.write_text(text)
    with pytest.raises(lodrive.DriveError, match="no column dn"):
        lodrive.measure(path)
