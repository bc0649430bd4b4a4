"""Envelope fit tests."""
import math

import pytest

from fenmix import buffer, decks, fit, records
from fenmix.spice import SpiceError
from model_cases import passband, write_record


@pytest.mark.parametrize("value, accepted", [(10.1, True), (9.9, False), (math.inf, True), (math.nan, False)])
def test_margin_limit(value, accepted):
    figures = {"a3_floor_margin_db": value, "y3_high_over_base_db": -30.0}
    if accepted:
        fit.check_margins(figures)
    else:
        with pytest.raises(SpiceError):
            fit.check_margins(figures)


@pytest.mark.parametrize("spur, lowest, highest", [
    ({110e6: 5e-9, 50e6: 3e-11}, 33.5, 34.5),
    ({30e6: 5e-9, 50e6: 3e-11}, -11.0, -10.0),
])
def test_step_floor_is_taken_beside_the_im2(tmp_path, spur, lowest, highest):
    """A spur beside the IF tones leaves the IM2 change alone, and one beside the IM2 bin buries it."""
    start = buffer.BUFFER_SETTLE_S
    write_record(tmp_path / "base.dat", start, {"vif": lambda t: passband(t, {fit.IM2: 1e-9})}, step=1e-9)
    write_record(tmp_path / "step.dat", start, {"vif": lambda t: passband(t, {fit.IM2: 1e-9 + 1.5e-9, **spur})},
                 step=1e-9)
    base, step = (records.window(tmp_path / name, ("vif",), start, decks.RECORD_S) for name in ("base.dat", "step.dat"))
    margin = fit.step_margin_db(base, step, "vif")
    print(f"spur {spur}: margin {margin:.1f} dB")
    assert lowest < margin < highest


def test_margins_of_the_schematic_macro_are_notes(capsys):
    figures = {"quad_im2_step_floor_margin_db": 3.3, "y3_floor_margin_db": 25.0}
    with pytest.raises(SpiceError, match="quad_im2_step_floor_margin_db is 3.3 dB"):
        fit.check_margins(figures)
    fit.check_margins(figures, drawn=False)
    assert "note: quad_im2_step_floor_margin_db is 3.3 dB" in capsys.readouterr().err
