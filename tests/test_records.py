"""Record and log reading against small records of known columns."""
import re

import pytest

from fenmix import records
from fenmix.spice import SpiceError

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
