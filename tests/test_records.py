"""Record reader tests."""
import numpy as np
import pytest

from fenmix import buffer, core, decks, load, records
from fenmix.spice import SpiceError
from model_cases import CASES, write_record, write_sweep


def test_sweep_without_its_point_is_refused(tmp_path):
    path = write_sweep(tmp_path / "ac.dat", np.linspace(30e6, 1.8e9, 60), {"vdiff": lambda f: 1j, "vcm": lambda f: 1j})
    with pytest.raises(SpiceError, match="no point at 2e\\+07"):
        records.sweep_points(path, ("vdiff", "vcm"), load.LOAD_POINTS)


# malformed records

@pytest.mark.parametrize("name, fault", [
    ("blocks_truncated.dat", "truncated"),
    ("blocks_garbled.dat", "non-numeric"),
    ("blocks_short.dat", "before 1.2e-07"),
])
def test_malformed_record_is_refused(name, fault):
    with pytest.raises(SpiceError) as caught:
        records.window(CASES / name, ("vout", "vif"), buffer.BUFFER_SETTLE_S, decks.RECORD_S)
    print(caught.value)
    assert fault in str(caught.value)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        records.window(tmp_path / "core_base.dat", core.CORE_COLUMNS, core.SETTLE_S, decks.RECORD_S)


def test_record_without_a_column_is_refused(tmp_path):
    path = write_record(tmp_path / "buffer.dat", buffer.BUFFER_SETTLE_S, {"vout": np.cos}, step=1e-9)
    with pytest.raises(SpiceError, match="vif"):
        records.window(path, ("vout", "vif"), buffer.BUFFER_SETTLE_S, decks.RECORD_S)


def test_record_that_starts_late_is_refused(tmp_path):
    path = write_record(tmp_path / "buffer.dat", 25e-9, {"vout": np.cos, "vif": np.sin}, step=1e-9)
    with pytest.raises(SpiceError, match="does not begin"):
        records.window(path, ("vout", "vif"), buffer.BUFFER_SETTLE_S, decks.RECORD_S)


def test_record_of_uneven_steps_is_refused(tmp_path):
    path = write_record(tmp_path / "buffer.dat", buffer.BUFFER_SETTLE_S, {"vout": np.cos, "vif": np.sin}, step=1e-9)
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[0] = f"{float(fields[0]) + 0.3e-9:.12e}"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match="not uniform"):
        records.window(path, ("vout", "vif"), buffer.BUFFER_SETTLE_S, decks.RECORD_S)
