import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "view" / "example.sp"
MODULE = ROOT / "build" / "view" / "fenmix_view.osdi"
LIBRARY = ROOT / "view" / "fenmix_view.lib"
PARAMETERS = ".param vdd=1.8 a_rf=12.75m a_lo=0.4"
HARMONIC = re.compile(r"^\s*1\s+(\S+)\s+(\S+)\s", re.MULTILINE)
MEASURE = re.compile(r"^(if_level|if_high|if_low)\s*=\s*(\S+)", re.MULTILINE)
DRAWN = re.compile(r"^\* tt: drawn to the extracted macro's gain of (\S+) dB direct", re.MULTILINE)


def run_example(tmp_path, name, a_rf=12.75e-3, a_lo=0.4):
    """Run the example deck with other drive levels and return (gain in dB, IF level, high, low)."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert MODULE.is_file(), f"{MODULE} is missing: make build/view/fenmix_view.osdi"
    text = EXAMPLE.read_text()
    assert PARAMETERS in text
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text.replace(PARAMETERS, f".param vdd=1.8 a_rf={a_rf:g} a_lo={a_lo:g}"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(f"view example: {name}, a_rf {a_rf:g} V and a_lo {a_lo:g} V")
    assert done.returncode == 0, output
    assert "error" not in output.lower(), output
    lines = {float(frequency): float(magnitude) for frequency, magnitude in HARMONIC.findall(output)}
    levels = {name: float(value) for name, value in MEASURE.findall(output)}
    assert set(lines) == {100e6, 1.9e9} and set(levels) == {"if_level", "if_high", "if_low"}, output
    assert all(math.isfinite(value) for value in [*lines.values(), *levels.values()])
    return 20 * math.log10(lines[100e6] / lines[1.9e9]), levels


def test_the_example_converts_with_the_transistors_gain(tmp_path):
    gain, levels = run_example(tmp_path, "nominal")
    drawn = float(DRAWN.search(LIBRARY.read_text())[1])
    print(f"view example: {gain:.3f} dB against the {drawn:.3f} dB that the parameters were drawn to")
    assert gain == pytest.approx(drawn, abs=0.1)
    assert 0 < levels["if_low"] < levels["if_level"] < levels["if_high"] < 1.8


def test_the_view_compresses_smoothly_and_stays_within_the_supply(tmp_path):
    # from about -25 dBm at the pins to beyond +5 dBm, with the LO at twice its level last
    gains = []
    for power_dbm in (-25, -15, -5, 0, 6):
        a_rf = 12.75e-3 * 10 ** ((power_dbm + 25) / 20)
        gain, levels = run_example(tmp_path, f"rf_{power_dbm}", a_rf=a_rf)
        gains.append(gain)
        assert 0 <= levels["if_low"] and levels["if_high"] <= 1.8
    print("view example: gains " + ", ".join(f"{gain:.2f}" for gain in gains))
    assert all(later <= earlier + 0.01 for earlier, later in zip(gains, gains[1:]))
    assert gains[-1] < gains[0] - 1.0

    gain, levels = run_example(tmp_path, "rf_5_lo_doubled", a_rf=12.75e-3 * 10 ** (31 / 20), a_lo=0.8)
    assert 0 <= levels["if_low"] and levels["if_high"] <= 1.8
    assert gain < gains[0]
