"""Tests of the finger merge of an extracted netlist."""
import os
import subprocess

import pytest

from fenmix import merge
from fenmix.spice import SpiceError
from model_cases import CASES

FINGERS = CASES / "merge_fingers.spice"


def merged_lines():
    return merge.merge(FINGERS.read_text().splitlines(keepends=True))


def fets(lines):
    return [line.split() for line in lines if line[:1] in "xX" and "fet_" in line]


def test_parallel_fingers_become_one_instance():
    found = fets(merged_lines())
    print("merge test:", [" ".join(words) for words in found])
    assert len(found) == 3
    nfet = found[0]
    assert nfet[:6] == ["X0", "D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "m=4" in nfet and "mult=4" in nfet
    # each finger turned to drain D before the means: drains 0.29, 0.29, 0.29, 0.29 um2,
    # sources 0.58, 0.29, 0.29, 0.58 um2
    params = dict(word.split("=") for word in nfet if "=" in word)
    assert float(params["ad"]) == pytest.approx(0.29)
    assert float(params["as"]) == pytest.approx(0.435)
    assert float(params["ps"]) == pytest.approx(3.58)
    # the pfets differ in width, so both stay, unmultiplied
    assert [words[0] for words in found[1:]] == ["X4", "X5"]
    assert not any(word.startswith(("m=", "mult=")) for words in found[1:] for word in words)


def test_other_lines_are_kept():
    lines = merged_lines()
    assert sum(1 for line in lines if line.startswith(("X6 ", "X7 "))) == 2
    assert any(line.startswith("C0 D VSS 1.5f") for line in lines)
    assert lines[-1].strip() == ".ends"


def test_a_multiplied_finger_is_refused():
    text = FINGERS.read_text().replace("X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29",
                                       "X2 D G S VSS sky130_fd_pr__nfet_01v8 m=2 ad=0.29")
    with pytest.raises(ValueError, match="X2: already multiplied"):
        merge.merge(text.splitlines(keepends=True))


def test_scaled_numbers_are_read():
    # the areas are read as ngspice reads them, by the project's one SPICE number reader
    assert merge.spice_number("1.26308k") == pytest.approx(1263.08)
    assert merge.spice_number("2meg") == pytest.approx(2e6)
    assert merge.spice_number("0.58") == pytest.approx(0.58)
    with pytest.raises(SpiceError):
        merge.spice_number("p0.5")


DECK = """* finger merge against ngspice: {name}
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.option scale=1e-6
.include {cells}
vd d 0 1.2
vg g 0 dc 0.9 ac 1
vdd vdd 0 1.8
x1 d g 0 vdd 0 fingers
.control
op
print -i(vd)
ac lin 1 1e9 1e9
let ym = mag(i(vd))
let yp = ph(i(vd))
print ym
print yp
.endc
.end
"""


def run_ngspice(tmp_path, name, lines):
    cells = tmp_path / f"{name}.spice"
    cells.write_text("".join(lines))
    deck = tmp_path / f"{name}.sp"
    deck.write_text(DECK.format(name=name, kit=os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A", cells=cells))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("-i(vd)", "ym", "yp"):
            values[words[0]] = float(words[1])
    assert len(values) == 3, done.stdout[-2000:]
    return values


def test_merged_instance_simulates_as_its_fingers(tmp_path):
    """The drain current and its small-signal admittance at 1 GHz agree within 1e-6."""
    plain = run_ngspice(tmp_path, "plain", FINGERS.read_text().splitlines(keepends=True))
    merged = run_ngspice(tmp_path, "merged", merged_lines())
    print("merge test: plain", plain, "merged", merged)
    for key, value in plain.items():
        assert merged[key] == pytest.approx(value, rel=1e-6, abs=1e-15)
