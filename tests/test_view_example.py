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
MEASURE = re.compile(r"^(supply|if_level|if_high|if_low)\s*=\s*(\S+)", re.MULTILINE)
DRAWN = re.compile(r"^\* tt: drawn to the extracted macro's gain of (\S+) dB direct", re.MULTILINE)


BUFFERED = {
    "rlobp lobp 0 50": "vlobp lobp_1 0 sin(0 {a_lob} 1.8e9)\nrlobp lobp_1 lobp 50",
    "rlobn lobn 0 50": "vlobn lobn_1 0 sin(0 {-a_lob} 1.8e9)\nrlobn lobn_1 lobn 50",
    "vlobuf lobuf 0 0": "vlobuf lobuf 0 {vdd}",
}


def run_example(tmp_path, name, a_rf=12.75e-3, a_lo=0.4, a_lob=None):
    """Run the example deck with other drive levels, or with the buffered LO at a_lob a side, and return
    (gain in dB, {IF level, high, low})."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert MODULE.is_file(), f"{MODULE} is missing: make build/view/fenmix_view.osdi"
    text = EXAMPLE.read_text()
    assert PARAMETERS in text
    deck = tmp_path / f"{name}.sp"
    text = text.replace(PARAMETERS, f".param vdd=1.8 a_rf={a_rf:g} a_lo={a_lo:g} a_lob={a_lob or 0:g}")
    if a_lob is not None:
        for line, buffered in BUFFERED.items():
            assert line in text
            text = text.replace(line, buffered)
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(f"view example: {name}, a_rf {a_rf:g} V and a_lo {a_lo:g} V")
    assert done.returncode == 0, output
    assert "error" not in output.lower(), output
    lines = {float(frequency): float(magnitude) for frequency, magnitude in HARMONIC.findall(output)}
    levels = {name: float(value) for name, value in MEASURE.findall(output)}
    assert set(lines) == {100e6, 1.9e9} and set(levels) == {"supply", "if_level", "if_high", "if_low"}, output
    assert all(math.isfinite(value) for value in [*lines.values(), *levels.values()])
    return 20 * math.log10(lines[100e6] / lines[1.9e9]), levels


def test_the_example_converts_with_the_transistors_gain(tmp_path):
    gain, levels = run_example(tmp_path, "nominal")
    drawn = float(DRAWN.search(LIBRARY.read_text())[1])
    print(f"view example: {gain:.3f} dB against the {drawn:.3f} dB that the parameters were drawn to")
    assert gain == pytest.approx(drawn, abs=0.1)
    assert 0 < levels["if_low"] < levels["if_level"] < levels["if_high"] < 1.8

    # the example draws its reference from VDD too, so its supply is the card's idd
    card = re.search(r"\.model fenmix_view_tt .*?\+ \)", LIBRARY.read_text(), re.DOTALL)[0]
    idd = float(re.search(r"\bidd=(\S+)", card)[1])
    assert -levels["supply"] == pytest.approx(idd, rel=1e-3)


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


def test_the_buffered_gain_does_not_follow_the_lo_level(tmp_path):
    # -16, -10 and -4 dBm across the 100 ohm termination, with the direct LO silent
    gains = [run_example(tmp_path, f"lobuf_{level}", a_lo=0, a_lob=0.1414 * 10 ** (level / 20))[0]
             for level in (-6, 0, 6)]
    print("view example: buffered gains " + ", ".join(f"{gain:.3f}" for gain in gains))
    assert max(gains) - min(gains) < 0.05
    drawn = float(re.search(r"dB direct, (\S+) dB buffered", LIBRARY.read_text())[1])
    assert gains[1] == pytest.approx(drawn, abs=0.1)
