"""View testbench tests."""
import math
import sys
from pathlib import Path

import pytest

import fenmix.netlist
from fenmix import spice, viewbench

CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = Path(__file__).resolve().parent / "stand_in_view_ngspice.py"
MACRO = CASES / "upper_macro.spice"
LIBRARY = "\n".join(f".model fenmix_view_{corner} fenmix_view (gm=6e-3 rl=680)" for corner in ("tt", "slow", "fast"))


@pytest.fixture
def library(tmp_path, monkeypatch):
    path = tmp_path / "fenmix_view.lib"
    path.write_text(LIBRARY + "\n")
    monkeypatch.setattr(viewbench, "VIEW_LIB", path)
    return path


def included(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include ")]


def view_deck(tmp_path, name, corner="tt"):
    wrapper = viewbench.write_wrapper(tmp_path, MACRO, corner)
    step = viewbench.step_lines(name, viewbench.VIEW_STEPS_S["gain"])
    return wrapper, viewbench.write_deck(tmp_path / f"view_{name}", name, tmp_path / "header.spice", wrapper, step)


# decks


def test_view_deck_takes_the_wrapper_and_a_step_after_its_own(tmp_path, library):
    wrapper, deck = view_deck(tmp_path, "gain", "slow")
    lines = deck.read_text().splitlines()
    print("\n".join(lines[:6]))
    assert lines[0] == "Fenmix one-tone gain testbench"
    assert included(deck.read_text()) == [str(tmp_path / "header.spice"), str(wrapper), str(fenmix.netlist.FIXTURE)]
    step = viewbench.VIEW_STEPS_S["gain"]
    own, view = lines.index(".param tran_step=4p"), lines.index(f".param tran_step={step:g}")
    assert own < view < lines.index(".control")
    assert "rusage accept totalcputime" in lines

    # the wrapper holds the corner's view in the macro's pins
    pins = " ".join(viewbench.PINS)
    assert wrapper.read_text().splitlines()[1:] == [f".include {library}", f".subckt fenmix {pins}",
                                                    f"nview {pins} fenmix_view_slow", ".ends fenmix"]


def test_macro_deck_takes_the_netlist_and_keeps_its_step(tmp_path):
    deck = viewbench.write_deck(tmp_path / "macro_twotone", "twotone", tmp_path / "header.spice", MACRO)
    text = deck.read_text()
    assert deck.name == "macro_twotone.sp"
    assert included(text) == [str(tmp_path / "header.spice"), str(MACRO), str(fenmix.netlist.FIXTURE)]
    assert text.count("tran_step=") == 1 and text.count("rusage accept totalcputime") == 2
    assert viewbench.step_lines("supply", 8e-12) == []


def test_supply_decks_lose_the_probes_of_inner_nets(tmp_path, library):
    _, view = view_deck(tmp_path, "supply")
    macro = viewbench.write_deck(tmp_path / "macro_supply", "supply", tmp_path / "header.spice", MACRO)
    for deck in (view, macro):
        text = deck.read_text()
        assert "xdut." not in text and "vox_" not in text
        assert text.count("save i(vdd) i(viref) v(ifp) v(ifn)\n") == 2
        assert 'echo "if_off_mv = $&if_off_mv"' in text and 'echo "idd_off_ua = $&idd_off_ua"' in text
    assert view.read_text().replace(f"{tmp_path}/view.spice", str(MACRO)) == macro.read_text()


def test_deck_with_an_include_of_its_own_is_refused(tmp_path, monkeypatch):
    (tmp_path / "gain.sp").write_text("Deck\n.include data/tones.spice\n.control\n.endc\n.end\n")
    monkeypatch.setattr(viewbench, "BENCHES", tmp_path)
    with pytest.raises(viewbench.ViewError, match="includes data/tones.spice"):
        viewbench.write_deck(tmp_path / "macro_gain", "gain", tmp_path / "header.spice", MACRO)


def test_wrapper_without_the_library_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(viewbench, "VIEW_LIB", tmp_path / "missing.lib")
    with pytest.raises(viewbench.ViewError, match="missing.lib is missing"):
        viewbench.write_wrapper(tmp_path, MACRO, "tt")


def test_wrapper_without_the_corner_card_is_refused(tmp_path, library):
    with pytest.raises(viewbench.ViewError, match="no .model fenmix_view_typical"):
        viewbench.write_wrapper(tmp_path, MACRO, "typical")


def test_macro_with_other_pins_is_refused(tmp_path, library):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MACRO.read_text().replace("LOBUF IFW", "IFW LOBUF", 1))
    with pytest.raises(viewbench.ViewError, match="the pins"):
        viewbench.write_wrapper(tmp_path, netlist, "tt")


@pytest.mark.parametrize("text, step", [(None, viewbench.VIEW_STEPS_S["twotone"]), ("4e-12", 4e-12), ("4p", None),
                                        ("0", None), ("2e-9", None)])
def test_view_step_comes_from_sign_off(monkeypatch, text, step):
    monkeypatch.delenv("SIGNOFF_VIEW_STEP", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_VIEW_STEP", text)
    if step is None:
        with pytest.raises(viewbench.ViewError, match="view_step is"):
            viewbench.view_step("twotone")
    else:
        assert viewbench.view_step("twotone") == step


# whole runs, with a stand-in for ngspice


@pytest.fixture
def bench(tmp_path, monkeypatch, library):
    """Return a runner of one part under a stand-in ngspice, with sign-off's variables set."""
    monkeypatch.setattr(spice, "NGSPICE", (sys.executable, str(STAND_IN)))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": MACRO, "SIGNOFF_DIR": run_dir,
                        "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    for name in ("SIGNOFF_VIEW_STEP", "FENMIX_VIEW_ONLY", "STAND_IN_FAULT"):
        monkeypatch.delenv(name, raising=False)
    return lambda part="gain": viewbench.main([part])


def printed(capsys):
    out, err = capsys.readouterr()
    print(err)
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))


def test_gain_part_prints_both_sides_and_the_view_less_the_macro(bench, capsys, tmp_path):
    assert bench() == 0
    figures = printed(capsys)
    print(figures)
    assert figures["view_gain_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-3)
    assert figures["macro_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert figures["gain_difference_db"] == pytest.approx(20 * math.log10(0.75), abs=1e-3)
    assert (figures["view_if_off_mv"], figures["macro_if_off_mv"]) == (0.25, 0.5)
    assert sorted(path.name for path in (tmp_path / "run").glob("*/*.sp")) == [
        "macro_gain.sp", "macro_supply.sp", "view_gain.sp", "view_supply.sp"]


def test_view_alone_prints_no_difference(bench, capsys, monkeypatch):
    monkeypatch.setenv("FENMIX_VIEW_ONLY", "1")
    assert bench("wide") == 0
    assert list(printed(capsys)) == ["view_wide_gain_db"]


@pytest.mark.parametrize("fault, reason", [
    ("crash", "ngspice exited with 3 on view_gain.sp"),
    ("error", "ngspice on view_gain.sp: Error: no such vector vif"),
    ("garbled", "view_gain/gain.dat: header 'garbled'"),
    ("silent", "view_supply.log: 0 if_off_mv lines"),
    ("step", "record step 4.000 ps, not the view's 8.000 ps"),
])
def test_failed_or_garbled_run_fails_the_bench(bench, capsys, monkeypatch, fault, reason):
    monkeypatch.setenv("STAND_IN_FAULT", fault)
    assert bench() == 1
    out, err = capsys.readouterr()
    print(err)
    assert out == ""
    assert reason in err
