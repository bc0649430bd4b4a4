"""RF-to-LO coupling sum tests."""
from pathlib import Path

import pytest

from fenmix import coupling
from fenmix.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "coupling_cm.spice"
GATE = 53.0 / 44.0

# pin side: RFP-LOP and RFN-LON add, RFP-LON subtracts; gate side weighted by its impedance
KNOWN_PIN_F = 0.5 * (2.0 + 2.0 - 0.5) * 1e-15
KNOWN_GATE_F = 0.5 * (1.1 + 1.1) * GATE * 1e-15


def test_known_netlist_sums_every_site():
    found = coupling.couplings(KNOWN, "fenmix_cm")
    assert sorted(name for name, *_ in found) == ["C0", "C1", "C2", "C3", "C4"]
    assert coupling.per_side(found) == pytest.approx(KNOWN_PIN_F + KNOWN_GATE_F, rel=1e-9)


def test_swapped_lo_nets_flip_the_pin_side():
    found = coupling.couplings(CASES / "coupling_swapped.spice", "fenmix_cm")
    assert coupling.per_side(found) == pytest.approx(KNOWN_GATE_F - KNOWN_PIN_F, rel=1e-9)


def test_missing_net_fails():
    with pytest.raises(SpiceError, match="lon_g"):
        coupling.couplings(CASES / "coupling_missing.spice", "fenmix_cm")


def test_missing_net_fails_the_command(capsys):
    assert coupling.main([str(CASES / "coupling_missing.spice"), "--cell", "fenmix_cm"]) == 1
    assert "no net lon_g" in capsys.readouterr().err


def test_command_prints_the_total(capsys):
    assert coupling.main([str(KNOWN), "--cell", "fenmix_cm"]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert f"{(KNOWN_PIN_F + KNOWN_GATE_F) * 1e15:+.3f} fF per side" in last


def test_strip_removes_only_the_rf_to_lo_capacitors(tmp_path):
    out = tmp_path / "stripped.spice"
    removed = coupling.strip(KNOWN, ["fenmix_cm"], out)
    assert removed == ["C0", "C1", "C2", "C3", "C4"]
    text = out.read_text()
    assert "C5 RFP VSS 40f" in text and "C6 LOP rf_cm" in text
    assert "1.1e-15" not in text
    assert coupling.couplings(out, "fenmix_cm") == []
