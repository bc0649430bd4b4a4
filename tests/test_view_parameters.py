import csv
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "view"))

import parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "view_runs"


def copy_of_cases(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    return runs


def edit_figure(runs, bench, corner, name, value):
    path = runs / "figures.csv"
    rows = list(csv.DictReader(path.open(newline="")))
    found = [row for row in rows if (row["bench"], row["corner"], row["name"]) == (bench, corner, name)]
    assert found, f"no {name} of {bench} at {corner} in the cases"
    for row in found:
        row["value"] = value
    if value is None:
        rows = [row for row in rows if row not in found]
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, ["bench", "corner", "at", "name", "value"])
        writer.writeheader()
        writer.writerows(rows)


# the view's own equations

def test_a_hard_limiter_converts_with_its_fundamental():
    assert parameters.tanh_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert parameters.tanh_fundamental(1e-4) == pytest.approx(1e-4, rel=1e-6)


def test_a_pin_network_comes_back_from_its_two_admittances():
    pin = parameters.Pin(gdc=2e-5, vdc=0.6, rs=45.0, cs=0.5e-12)
    found = parameters.shunt_pin(complex(2e-5, 0), pin.admittance(1.8e9), 1.8e9, 0.6)
    assert found.rs == pytest.approx(45.0)
    assert found.cs == pytest.approx(0.5e-12)
    assert found.gdc == pytest.approx(2e-5)


def test_an_inductive_pin_is_refused():
    with pytest.raises(parameters.ParameterError, match="series R C"):
        parameters.shunt_pin(0j, complex(1e-3, -2e-3), 1.9e9, 0.0)


def test_the_saturation_current_comes_back_from_its_im3():
    amplitude = parameters.tone_amplitude(-25.0)
    ratio = parameters.im3_ratio(6e-3, 2.5e-3, amplitude)
    assert 1e-4 < ratio < 1e-2
    assert parameters.solve_saturation(6e-3, amplitude, ratio) == pytest.approx(2.5e-3, rel=1e-6)


def test_the_lo_knee_comes_back_from_the_gain_against_the_lo():
    pin = parameters.Pin(gdc=6e-5, vdc=0.0, rs=45.0, cs=0.52e-12)
    gains = [20 * math.log10(parameters.tanh_fundamental(pin.amplitude(level, 1.8e9) / 0.19))
             for level in parameters.LO_LEVELS]
    knee, error = parameters.fit_lo_knee(parameters.LO_LEVELS, gains, pin)
    assert knee == pytest.approx(0.19, rel=1e-4)
    assert error < 1e-4


def test_the_poles_come_back_from_an_if_response():
    frequencies = np.arange(1, 31) * 20e6
    response = [20 * math.log10(abs(parameters.if_transfer(frequency, 700.0, 0.5e-12, 1.0, 0.2e-9, 68.0)))
                for frequency in frequencies]
    model = {"curve": (frequencies, np.array(response) + 3.0), "z_low": abs(700.0 / (1 + 2j * math.pi * 20e6 * 350e-12))}
    rl, cl, tau, residual = parameters.fit_poles(model, 68.0)
    assert rl * cl == pytest.approx(350e-12, rel=1e-4)
    assert tau == pytest.approx(0.2e-9, rel=1e-4)
    assert rl == pytest.approx(700.0, rel=1e-4)
    assert residual < 1e-4


# a known record

def test_the_known_runs_give_their_parameters(tmp_path):
    text = parameters.generate(CASES)
    print(text)
    assert "make view-parameters on tree a3a0049" in text
    cards = {line.split()[1]: line for line in text.splitlines() if line.startswith(".model")}
    assert sorted(cards) == ["fenmix_view_fast", "fenmix_view_slow", "fenmix_view_tt"]

    figures = parameters.read_figures(CASES / "figures.csv")
    models = {mode: parameters.read_model(CASES / "model" / f"{bench}_tt.json") for mode, bench in parameters.MODES.items()}
    values, targets = parameters.corner_parameters(figures, models, "tt")

    # pins, supply and tail straight from the pin and supply testbenches
    assert values["rf_rs"] == pytest.approx(70.4088, rel=1e-5)
    assert values["rf_cs"] == pytest.approx(2.61019e-13, rel=1e-5)
    assert values["lob_gdc"] == pytest.approx(0.0195673, rel=1e-5)
    assert values["ro"] == pytest.approx(68.7611, rel=1e-5)
    assert values["r_off"] == pytest.approx(814.668, rel=1e-5)
    assert values["idd"] == pytest.approx(4.4393e-3, rel=1e-5)
    assert values["i_tail"] == pytest.approx(1.92033e-3, rel=1e-5)

    # fits
    assert values["gm"] == pytest.approx(5.89164e-3, rel=1e-5)
    assert values["vk_lo"] == pytest.approx(0.188892, rel=1e-4)
    assert values["tau_lob"] == pytest.approx(108.16e-12 / math.log(9), rel=1e-9)
    assert values["isat"] == pytest.approx(2.65491e-3, rel=1e-4)
    assert targets["pole_residual_db"] < 0.15

    # the view's equations give back the transistors' gain of each mode and the model's IIP3
    lo = parameters.Pin(values["lo_gdc"], values["lo_vdc"], values["lo_rs"], values["lo_cs"])
    conversion = parameters.tanh_fundamental(lo.amplitude(parameters.LO_EMF, 1.8e9) / values["vk_lo"]) / 2
    narrow = parameters.if_transfer(100e6, values["rl"], values["cl"], values["a_if"], values["tau_if"], values["ro"])
    gain = values["gm"] * values["kc"] * conversion * abs(narrow)
    assert 20 * math.log10(gain) == pytest.approx(models["direct"]["transistor_gain_db"], abs=1e-9)
    amplitude = parameters.tone_amplitude(-25.0)
    ratio = parameters.im3_ratio(values["gm"], values["isat"], amplitude)
    spread = max(abs(parameters.if_transfer(low, values["rl"], values["cl"], 1.0, values["tau_if"], values["ro"])
                     / parameters.if_transfer(tone, values["rl"], values["cl"], 1.0, values["tau_if"], values["ro"])) for
                 low, tone in ((80e6, 100e6), (140e6, 120e6)))
    assert -25.0 - 10 * math.log10(ratio * spread) == pytest.approx(models["direct"]["iip3_dbm"], abs=1e-6)


def test_the_include_names_its_run_and_says_that_it_is_generated(tmp_path):
    out = tmp_path / "fenmix_view.lib"
    assert parameters.main(["--runs", str(CASES), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* Fenmix behavioural view")
    assert "Generated by view/parameters.py" in text
    assert "2026-12-22T15:32:01+00:00" in text


def test_the_committed_include_holds_every_parameter_of_the_view():
    declared = {line.split()[2] for line in (ROOT / "view" / "fenmix_view.va").read_text().splitlines()
                if line.startswith("parameter real")}
    text = (ROOT / "view" / "fenmix_view.lib").read_text()
    assert "Generated by view/parameters.py" in text

    # the control pins' logic width and the disabled reference pin's leak keep the module's defaults
    for card in text.split(".model")[1:]:
        given = {word.split("=")[0] for word in card.split() if "=" in word}
        assert given == declared - {"v_logic", "g_ref_off"}


# records that the generator refuses

@pytest.mark.parametrize("bench, name, value, message", [
    ("view_ports", "rfp_g_1g9_s", "0.0006x", "not a number"),
    ("view_ports", "tail_v", "nan", "tail_v is nan"),
    ("view_ports", "coil_a", None, "printed no coil_a at tt"),
    ("supply", "idd_on_ma", None, "printed no idd_on_ma at tt"),
    ("gain", "gain_db", None, "printed no gain_db at tt at a_lo=0.317731"),
    ("gain_lobuf", "lo_edge_ps", None, "printed no lo_edge_ps at tt"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, capsys, bench, name, value, message):
    runs = copy_of_cases(tmp_path)
    edit_figure(runs, bench, "tt", name, value)
    assert parameters.main(["--runs", str(runs), "--out", str(tmp_path / "out.lib")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_a_name_printed_twice_with_two_values_cannot_be_read(tmp_path):
    figures = parameters.read_figures(CASES / "figures.csv")
    with pytest.raises(parameters.ParameterError, match="idd_avg at tt with 2 values"):
        parameters.figure(figures, "supply", "tt", "idd_avg")


def test_a_model_record_without_its_if_response_fails(tmp_path, capsys):
    runs = copy_of_cases(tmp_path)
    path = runs / "model" / "model_wide_slow.json"
    record = json.loads(path.read_text())
    del record["if_response"]
    path.write_text(json.dumps(record))
    assert parameters.main(["--runs", str(runs), "--out", str(tmp_path / "out.lib")]) == 1
    assert "model_wide_slow.json lacks a figure the view needs" in capsys.readouterr().err


def test_a_missing_model_record_fails(tmp_path, capsys):
    runs = copy_of_cases(tmp_path)
    (runs / "model" / "model_lobuf_fast.json").unlink()
    assert parameters.main(["--runs", str(runs), "--out", str(tmp_path / "out.lib")]) == 1
    assert "model_lobuf_fast.json is missing" in capsys.readouterr().err


def test_runs_without_their_tree_fail(tmp_path, capsys):
    runs = copy_of_cases(tmp_path)
    (runs / "runs.json").write_text(json.dumps({"date": "2026-12-22"}))
    assert parameters.main(["--runs", str(runs), "--out", str(tmp_path / "out.lib")]) == 1
    assert "does not name its tree" in capsys.readouterr().err
