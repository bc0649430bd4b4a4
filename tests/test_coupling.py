"""RF-to-LO coupling sum tests."""
import pytest

from fenmix import coupling
from fenmix.spice import SpiceError
from model_cases import CASES

KNOWN = CASES / "coupling_macro.spice"
GATE = 53.0 / 44.0

# pin side: RFP-LOP and RFN-LON add, RFP-LON, DEGN-LOP and RFN to the LOP plate behind its switch
# subtract; gate side weighted by its impedance, the pair's source and the coil pin at half the swing
KNOWN_PIN_F = 0.5 * (2.0 + 2.0 - 0.5 - 0.5 * 0.2 - 0.3) * 1e-15
KNOWN_GATE_F = 0.5 * (1.1 + 1.1 + 0.5 * 0.4) * GATE * 1e-15
# the LO buffer: RFP to LOBP behind about 25 ohm adds, RFN to the LOBP chain's driver, which
# carries the LO of LOP_G after six inversions, subtracts
KNOWN_BUFFER_F = 0.5 * (0.4 * 25.0 / 44.0 - 0.2 * GATE) * 1e-15
KNOWN_NAMES = ["C0", "C1", "C10", "C12", "C13", "C2", "C3", "C4", "C7", "C8"]
CM = CASES / "coupling_cm.spice"
# the four plate couplings cancel, so the gate pair and the pin pair remain
CM_F = 0.5 * (0.5 * GATE + 0.2) * 1e-15


def test_known_macro_sums_every_site():
    found = coupling.couplings(KNOWN, "fenmix")
    print("coupling test: found", [(name, rf, lo) for name, rf, lo, _ in found])
    assert sorted(name for name, *_ in found) == KNOWN_NAMES
    assert next(item for item in found if item[0] == "C7")[1:3] == ("xcore_xgm_sp", "lop_g")
    assert coupling.per_side(found) == pytest.approx(KNOWN_PIN_F + KNOWN_GATE_F + KNOWN_BUFFER_F, rel=1e-9)


def test_swapped_lo_nets_change_the_sign():
    known = coupling.per_side(coupling.couplings(KNOWN, "fenmix"))
    swapped = coupling.per_side(coupling.couplings(CASES / "coupling_swapped.spice", "fenmix"))
    print(f"coupling test: {known * 1e15:+.4f} fF as drawn, {swapped * 1e15:+.4f} fF with the LO swapped")
    assert known > 0
    assert swapped == pytest.approx(-known, rel=1e-9)


@pytest.mark.parametrize("text, cell, fault", [
    ((CASES / "coupling_missing.spice").read_text(), "fenmix", "lon_g"),
    (KNOWN.read_text().replace(" DEGP DEGN TAIL", " TAIL").replace("C8 DEGN LOP 0.2f\n", ""), "fenmix",
     "no net degp, degn"),
    (CM.read_text().replace("lop_plate", "lop"), "fenmix_cm", "no net lop_plate"),
])
def test_missing_net_fails(tmp_path, text, cell, fault):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=fault):
        coupling.couplings(path, cell)


def test_missing_net_fails_the_command(capsys):
    assert coupling.main([str(CASES / "coupling_missing.spice"), "--cell", "fenmix"]) == 1
    assert "no net lon_g" in capsys.readouterr().err


def test_command_prints_the_total(capsys):
    assert coupling.main([str(KNOWN), "--cell", "fenmix"]) == 0
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    assert f"fenmix differential {(KNOWN_PIN_F + KNOWN_GATE_F + KNOWN_BUFFER_F) * 1e15:+.3f} fF per side" in printed[-2]
    assert f"{(KNOWN_PIN_F + KNOWN_GATE_F + KNOWN_BUFFER_F) * 1e15:+.3f} fF per side" in printed[-1]


def test_strip_removes_only_the_rf_to_lo_capacitors(tmp_path):
    out = tmp_path / "stripped.spice"
    removed = coupling.strip(KNOWN, ["fenmix"], out)
    assert removed == KNOWN_NAMES
    text = out.read_text()
    assert "C5 RFP VSS 40f" in text and "C6 LOP xcm_rf_cm" in text and "C9 xcore_dp lop_g 3f" in text
    assert "1.1e-15" not in text
    assert coupling.couplings(out, "fenmix") == []


def test_cm_block_alone_sums_its_switched_plates():
    found = coupling.couplings(CM, "fenmix_cm")
    print("coupling test: the cm block alone", [(name, rf, lo) for name, rf, lo, _ in found])
    assert sorted(name for name, *_ in found) == ["C0", "C1", "C2", "C3", "C4", "C5"]
    assert coupling.per_side(found) == pytest.approx(CM_F, rel=1e-9)
