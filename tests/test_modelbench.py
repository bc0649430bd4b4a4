"""Model testbench tests."""
import json
import math
import os
import shutil
import sys
import threading
import time
from pathlib import Path

import pytest

import fenmix.netlist
from fenmix import core, decks, modelbench, spice
from model_cases import CASES, polar

STAND_IN = Path(__file__).resolve().parent / "stand_in_ngspice.py"
CELLS = CASES / "upper_cells.spice"
MACRO = CASES / "upper_macro.spice"


def test_lo_drive_of_sign_off_follows_each_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_A_LO", "0.3177")
    assert modelbench.stimulus() == [".param a_lo=0.3177"]
    lines = modelbench.compare_deck(tmp_path, "header.spice", CELLS).read_text().splitlines()
    print("\n".join(lines[:12]))
    assert lines.index(".param a_lo=0.3177") > lines.index(".param a_rf1=12.75m a_rf2=0 a_lo=0.4")
    assert lines.index(".param a_lo=0.3177") < lines.index(".control")

    deck = core.core_deck(tmp_path, "base", "h", "n", "w", [("c.xcm.cw51", 2e-15)], modelbench.stimulus())
    lines = deck.read_text().splitlines()
    model_deck = next(index for index, line in enumerate(lines) if line.endswith("core.sp"))
    assert model_deck < lines.index(".param a_lo=0.3177") < lines.index(".control")


def test_nominal_lo_drive_adds_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_A_LO", raising=False)
    assert modelbench.stimulus() == []
    text = modelbench.compare_deck(tmp_path, "header.spice", CELLS).read_text()
    assert text.count("a_lo=") == 1


def included(deck):
    return [line.split()[1] for line in deck.read_text().splitlines() if line.startswith(".include ")]


# the project's top level over leaf cells, and a drawn top level from the netlist alone
@pytest.mark.parametrize("netlist, levels", [(CELLS, [fenmix.netlist.TOP, fenmix.netlist.FIXTURE]),
                                             (MACRO, [fenmix.netlist.FIXTURE])])
def test_comparison_includes_the_levels_that_the_netlist_lacks(tmp_path, netlist, levels):
    paths = included(modelbench.compare_deck(tmp_path, "header.spice", netlist))
    print(f"model test: comparison with {netlist.name} includes", paths)
    assert paths == ["header.spice", str(netlist), *map(str, levels)]


def test_comparison_without_a_leaf_of_the_top_level_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = CELLS.read_text()
    netlist.write_text(text[:text.index(".subckt fenmix_buffer")])
    (tmp_path / "compare").mkdir()
    with pytest.raises(spice.SpiceError, match="defines no subcircuit fenmix_buffer"):
        modelbench.compare_deck(tmp_path / "compare", "header.spice", netlist)
    assert not (tmp_path / "compare" / "compare.sp").exists()


def test_couplings_are_summed_over_the_flat_macro(capsys):
    found = modelbench.macro_couplings(CASES / "blocks_cells.spice")
    printed = capsys.readouterr().err
    print(printed)
    assert sorted(name for name, *_ in found) == ["Cw12", "Cw22"]
    assert "fenmix: 3 RF-to-LO coupling capacitors" in printed
    assert "1 of them end on the LO buffer's nets" in printed
    devices = decks.coupling_devices(found, fenmix.netlist.macro_wiring(CASES / "blocks_cells.spice",
                                                                  schematic_dir=CASES / "blocks_schematics"))
    assert sorted(device for device, _ in devices) == ["c.xcm.cw22", "c.xwiring.cw12"]


def test_netlist_of_leaf_cells_without_the_macro_is_refused():
    with pytest.raises(spice.SpiceError, match="no subcircuit fenmix"):
        modelbench.macro_couplings(CELLS)


def test_schematic_macro_has_no_couplings(capsys):
    assert modelbench.macro_couplings(CASES / "blocks_schematic_macro.spice") == []
    assert "fenmix is its schematic" in capsys.readouterr().err


def test_wide_mode_moves_the_lo_and_raises_ifw_in_every_deck():
    wide = modelbench.MODES["wide"]
    print(f"wide mode: {wide}")
    assert (wide.plan.lo, wide.plan.if1) == (1.6e9, 300e6)
    assert ".param ifw_level={vdd}" in wide.stimulus and ".param ifw_level={vdd}" in wide.blocks
    assert {".param ifw_from={vdd}", ".param ifw_to={vdd}"} <= set(wide.stimulus)
    assert modelbench.MODES["lobuf"].plan == modelbench.DEFAULT_MODE.plan
    assert modelbench.MODES["lobuf"].blocks == ()


def test_wide_comparison_runs_at_its_own_lo(tmp_path):
    wide = modelbench.comparison_lines(modelbench.MODES["wide"])
    lines = modelbench.compare_deck(tmp_path, "header.spice", CELLS, wide).read_text().splitlines()
    fixture = lines.index(f".include {fenmix.netlist.FIXTURE}")
    assert fixture < lines.index(".param f_lo=1.6e+09") < lines.index(".param ifw_from={vdd}") < lines.index(".control")
    assert modelbench.comparison_lines(modelbench.DEFAULT_MODE) == [".param f_lo=1.8e+09"]


# whole record


def test_small_signal_gain_of_a_known_chain():
    record = {
        "transconductor": {"y1": polar(5e-3, -57)},
        "quad": {"c1": polar(0.6, 80)},
        "load": {"z_diff": {"100e6": complex(-650, 240)}},
        "buffer": {"a1": polar(0.86, -4)},
    }
    expected = 20 * math.log10(5e-3 * 0.6 * abs(complex(-650, 240)) * 0.86)
    assert modelbench.small_signal_gain_db(record) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(5.046, abs=0.001)


def test_complex_values_become_pairs():
    record = modelbench.as_json({"quad": {"c1": 1 + 2j, "i_side": 1e-3}, "load": {"z_diff": {"20e6": -700 + 5j}}})
    assert record == {"quad": {"c1": [1.0, 2.0], "i_side": 1e-3}, "load": {"z_diff": {"20e6": [-700.0, 5.0]}}}


# runs of a corner


def test_every_run_of_a_corner_waits_only_for_runs_of_the_pool():
    runs = modelbench.corner_runs("h", "n", "w", "s", [("c.xcm.cw51", 2e-15)])
    names = [run.name for run in runs]
    print(f"model test: runs {names}")
    assert len(set(names)) == len(names) == 17
    assert names[:5] == ["core_base", "core_step", "core_offset", "core_high", "core_uncoupled"]
    assert all(set(run.needs) <= set(names) for run in runs)
    needs = {run.name: run.needs for run in runs if run.needs}
    assert {name for name, need in needs.items() if need == ("core_base",)} == {"load", "load_twotone", "buffer",
                                                                                "noise_load"}
    assert {name for name, need in needs.items() if need == ("mismatch_operating",)} == {
        f"mismatch_{block}" for block in ("pair", "quad", "load", "buffer")}
    assert len(needs) == 8
    assert "core_uncoupled" not in [run.name for run in modelbench.corner_runs("h", "n", "w", "s", [])]


@pytest.mark.parametrize("value, jobs", [(None, modelbench.JOBS), ("6", 6), ("1", 1), ("0", None), ("-2", None),
                                         ("four", None), ("", None)])
def test_job_count_comes_from_the_environment(monkeypatch, value, jobs):
    monkeypatch.delenv("FENMIX_MODEL_JOBS", raising=False)
    if value is not None:
        monkeypatch.setenv("FENMIX_MODEL_JOBS", value)
    if jobs is None:
        with pytest.raises(spice.SpiceError, match="not a count of decks"):
            modelbench.job_count()
    else:
        assert modelbench.job_count() == jobs


# the pool, with a stand-in for ngspice


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "NGSPICE", (sys.executable, str(STAND_IN)))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


def deck_run(name, control, events, needs=()):
    """Return a run whose deck holds the control lines given, its writes and reads logged in events."""
    def write(folder, *needed):
        events.append(("write", name, needed))
        deck = folder / f"{name}.sp"
        deck.write_text(f"Pool test deck {name}\nrload a 0 1k\n.control\n{control}\nrusage accept totalcputime\n"
                        ".endc\n.end\n")
        return deck

    def read(folder):
        events.append(("read", name))
        return (folder / f"{name}.dat").read_text()

    return modelbench.Run(name, write, read, needs)


def running_in(folder):
    """Return the processes whose working folder is folder."""
    found = []
    for process in Path("/proc").iterdir():
        try:
            if process.name.isdigit() and Path(os.readlink(process / "cwd")) == folder:
                found.append(process.name)
        except OSError:
            continue
    return found


def garbled_run(events, needs=()):
    def write(folder, *needed):
        events.append(("write", "model_garbled", needed))
        return Path(shutil.copy(CASES / "model_garbled.sp", folder))

    return modelbench.Run("model_garbled", write, lambda folder: events.append(("read", "model_garbled")), needs)


def test_dependent_deck_starts_only_after_the_record_that_it_needs(tmp_path, stand_in):
    events = []
    runs = [deck_run("base", "shell sleep 1\nwrdata base.dat", events),
            deck_run("load", "wrdata load.dat", events, ("base",)),
            deck_run("beside", "wrdata beside.dat", events)]
    results = modelbench.run_pool(tmp_path, runs, 3)
    print(f"model test: pool events {events}")
    assert events.index(("write", "beside", ())) < events.index(("read", "base"))
    assert events.index(("read", "base")) < events.index(("write", "load", ("base.sp\n",)))
    assert results == {"base": "base.sp\n", "load": "load.sp\n", "beside": "beside.sp\n"}
    assert all((tmp_path / name / f"{name}.log").is_file() for name in results)


def test_pool_starts_the_first_ready_deck_of_its_list(tmp_path, stand_in):
    events = []
    runs = [deck_run("base", "wrdata base.dat", events), deck_run("load", "wrdata load.dat", events, ("base",)),
            deck_run("beside", "wrdata beside.dat", events)]
    modelbench.run_pool(tmp_path, runs, 1)
    assert [event[1] for event in events if event[0] == "write"] == ["base", "load", "beside"]


def test_pool_with_a_need_that_no_run_meets_is_refused(tmp_path, stand_in):
    with pytest.raises(spice.SpiceError, match="load need runs that the pool lacks"):
        modelbench.run_pool(tmp_path, [deck_run("load", "wrdata load.dat", [], ("base",))], 2)


@pytest.mark.parametrize("failing, fault", [
    ("model_garbled", "'rload outp' is not a valid resistor instance line"),
    ("crash", "ngspice exited with -11 on crash.sp"),
])
def test_failed_deck_stops_the_pool_and_names_its_log(tmp_path, stand_in, failing, fault):
    events = []
    failed = garbled_run(events) if failing == "model_garbled" else deck_run("crash", "shell kill -SEGV $PPID", events)
    runs = [deck_run("slow", "shell sleep 60\nwrdata slow.dat", events), failed,
            deck_run("later", "wrdata later.dat", events)]
    started = time.monotonic()
    with pytest.raises(spice.SpiceError) as caught:
        modelbench.run_pool(tmp_path, runs, 2)
    print(f"model test: {caught.value}, events {events}")
    assert time.monotonic() - started < 30
    assert fault in str(caught.value)
    assert str(tmp_path / failing / f"{failing}.log") in str(caught.value)

    # the slow run is stopped and the waiting one never starts
    assert running_in(tmp_path / "slow") == []
    assert not (tmp_path / "slow" / "slow.dat").exists()
    assert not (tmp_path / "later").exists()
    assert [event[1] for event in events] == ["slow", failing]


def slot_folder(folder, count):
    folder.mkdir()
    for index in range(count):
        (folder / f"slot_{index}").write_text("")
    return folder


def test_each_deck_holds_a_shared_slot_of_its_own(tmp_path):
    slots = modelbench.Slots(slot_folder(tmp_path / "slots", 2))
    first, second = slots.take(), slots.take()
    assert {Path(first.name).name, Path(second.name).name} == {"slot_0", "slot_1"}
    assert slots.take() is None
    slots.give(first)
    third = slots.take()
    assert Path(third.name).name == Path(first.name).name
    assert modelbench.Slots().take() is True


def test_slot_folder_without_slots_is_refused(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("FENMIX_MODEL_SLOTS", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="holds no slot_"):
        modelbench.Slots()
    monkeypatch.setenv("FENMIX_MODEL_SLOTS", str(tmp_path / "missing"))
    with pytest.raises(spice.SpiceError, match="holds no slot_"):
        modelbench.Slots()


def test_pool_waits_while_other_testbenches_hold_every_slot(tmp_path, stand_in, monkeypatch):
    folder = slot_folder(tmp_path / "slots", 1)
    monkeypatch.setenv("FENMIX_MODEL_SLOTS", str(folder))
    other = modelbench.Slots().take()
    events = []
    runs = [deck_run("base", "wrdata base.dat", events)]
    freed = threading.Timer(1.0, modelbench.Slots.give, (other,))
    started = time.monotonic()
    freed.start()
    results = modelbench.run_pool(tmp_path / "run", runs, 2)
    print(f"model test: pool waited {time.monotonic() - started:.1f} s for the shared slot")
    assert time.monotonic() - started >= 1.0
    assert results == {"base": "base.sp\n"}
    assert modelbench.Slots().take() is not None


def signoff_environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    for name, value in (("HEADER", header), ("NETLIST", CASES / "blocks_cells.spice"), ("DIR", tmp_path / "run"),
                        ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(decks, "NETLISTS", CASES / "blocks_schematics")
    return tmp_path / "run"


def test_failed_deck_fails_the_testbench_without_a_figure(tmp_path, stand_in, monkeypatch, capsys):
    run_dir = signoff_environment(monkeypatch, tmp_path)
    events = []
    runs = [deck_run("slow", "shell sleep 60\nwrdata slow.dat", events), garbled_run(events, ("beside",)),
            deck_run("beside", "wrdata beside.dat", events)]
    monkeypatch.setattr(modelbench, "corner_runs", lambda *arguments: runs)
    assert modelbench.main([]) == 1
    out, err = capsys.readouterr()
    print(err)
    assert out == ""
    assert "model: failed, ngspice on model_garbled.sp" in err
    assert str(run_dir / "model_garbled" / "model_garbled.log") in err
    assert ("read", "beside") in events
    assert not (run_dir / "model.json").exists() and not (run_dir / "blocks.json").exists()


@pytest.mark.parametrize("arguments, printed", [([], "gain_error_db"), (["--mode", "lobuf"], "lobuf_gain_error_db"),
                                                (["--mode", "wide"], "wide_gain_error_db")])
def test_each_mode_prints_its_figures_under_its_name(tmp_path, monkeypatch, capsys, arguments, printed):
    run_dir = signoff_environment(monkeypatch, tmp_path)
    run_dir.mkdir()
    figures = {name: 0.25 for name in [*modelbench.MODE_FIGURES, "iip2_yield_pct"]}
    modes = []

    def evaluate(folder, header, netlist, mode, jobs):
        modes.append(mode)
        return figures, {"corner": "tt", "figures": figures}

    monkeypatch.setattr(modelbench, "evaluate", evaluate)
    assert modelbench.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    assert f"{printed} = 0.2500" in lines
    assert len(lines) == (len(figures) if not arguments else len(modelbench.MODE_FIGURES))
    assert modes == [modelbench.MODES[arguments[1]] if arguments else modelbench.DEFAULT_MODE]
    assert json.loads((run_dir / "model.json").read_text())["figures"] == figures


def test_unknown_mode_is_refused():
    with pytest.raises(SystemExit):
        modelbench.main(["--mode", "narrow"])

