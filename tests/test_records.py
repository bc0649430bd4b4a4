"""Record and log reading against small records of known columns."""
import re

import numpy as np
import pytest

from fenmix import buffer, core, decks, load, records
from fenmix.spice import SpiceError
from model_cases import CASES, write_record, write_sweep

RECORD = " time  vif  vrf \n 0.0e+00 1.0 -1.0 \n 1.0e-12 2.0 -2.0 \n 2.0e-12 3.0 -3.0 \n"
PLAN = re.compile(r"^gain: tones at (?P<rf>\S+) Hz RF and (\S+) Hz LO\s*$")
LOG = "Circuit: known\ngain: tones at 1.9e+09 Hz RF and 1.8e+09 Hz LO\n"


def test_known_record_and_log_line(tmp_path):
    (tmp_path / "known.dat").write_text(RECORD)
    (tmp_path / "run.log").write_text(LOG)
    time, columns = records.read_wrdata(tmp_path / "known.dat", ("TIME", "vif", "vrf"), exact=True, uniform=True)
    print("records test: read", time, columns)
    assert time == pytest.approx([0, 1e-12, 2e-12]) and list(columns) == ["time", "vif", "vrf"]
    assert columns["vrf"] == pytest.approx([-1, -2, -3])
    assert records.echoed(tmp_path / "run.log", PLAN, "tone plan", count=1) == [("1.9e+09", 1.8e9)]
    records.down_converted(tmp_path, 1.9e9, 1.8e9)
    with pytest.raises(SpiceError, match="no down-converted IF"):
        records.down_converted(tmp_path, 1.8e9, 1.9e9)


@pytest.mark.parametrize("text, options, fault", [
    (None, {}, "file not found, so the record is missing"),
    (RECORD[:-3], {}, "cut short"),
    (RECORD.replace("2.0 -2.0", "2.0 -2.x"), {}, "line 3 holds a non-numeric value"),
    (RECORD.replace(" 3.0 -3.0", ""), {}, "line 4 has 1 columns, expected 3"),
    (RECORD.replace("vif  vrf", "vrf  vif"), {"names": ("time", "vif", "vrf"), "exact": True},
     "header reads 'time vrf vif', expected 'time vif vrf'"),
    (RECORD.replace("2.0e-12", "1.0e-12"), {}, "time does not rise at line 4"),
    (RECORD.replace("2.0e-12", "2.1e-12"), {"uniform": True}, "time step is not uniform"),
])
def test_missing_cut_or_garbled_record_fails(tmp_path, text, options, fault):
    if text is not None:
        (tmp_path / "known.dat").write_text(text)
    with pytest.raises(SpiceError, match=re.escape(fault)):
        records.read_wrdata(tmp_path / "known.dat", **options)


@pytest.mark.parametrize("log, fault", [
    (None, "the deck's log is missing"),
    ("Circuit: known\n", "0 tone plan lines, expected one"),
    (LOG + LOG, "2 tone plan lines, expected one"),
    (LOG.replace("1.8e+09", "1.8e+0x"), "the tone plan line is garbled"),
])
def test_missing_short_or_garbled_log_fails(tmp_path, log, fault):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(SpiceError, match=fault):
        records.echoed(tmp_path / "run.log", PLAN, "tone plan", count=1)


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


@pytest.mark.parametrize("start, columns, fault", [
    (buffer.BUFFER_SETTLE_S, {"vout": np.cos}, "vif"),
    (25e-9, {"vout": np.cos, "vif": np.sin}, "does not begin"),
])
def test_record_without_a_column_or_its_start_is_refused(tmp_path, start, columns, fault):
    path = write_record(tmp_path / "buffer.dat", start, columns, step=1e-9)
    with pytest.raises(SpiceError, match=fault):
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
