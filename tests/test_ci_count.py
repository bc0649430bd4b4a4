"""Time point count of the sign-off runs."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fenmix import core, headroom, iip2, load, spice
from fenmix.netlist import Device

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "ci_count"
SCRIPT = ROOT / "scripts" / "ci_count.py"
sys.path.insert(0, str(ROOT / "scripts"))
import ci_count  # noqa: E402

# the normal set: supply at tt (two circuit loads), one offset sample, a noise deck, a leaf's gain
# run at slow and the buffer fault's supply rerun at fast (two loads)
NORMAL_POINTS = 1511 + 1511 + 520 + 0 + 6300 + 1520 + 1530
NORMAL_SECONDS = 33.405 + 31.2 + 14.1 + 95.5 + 30.0


def count(root, capsys, *arguments):
    status = ci_count.main(["--root", str(root), *arguments])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out, captured.err


def test_normal_set_sums_every_run(capsys):
    status, out, _ = count(CASES / "normal", capsys)
    assert status == 0
    assert f"ci_count: sum {NORMAL_POINTS} accepted time points in 5 ngspice runs, {NORMAL_SECONDS:.0f} s" in out
    rows = {line.split()[0]: line.split()[1:] for line in out.splitlines()[1:-1]}
    assert rows["fenmix:supply"][:2] == ["1", "3022"]
    assert rows["fenmix:offset"][:2] == ["1", "520"]
    assert rows["fenmix:model"][:2] == ["1", "0"] and rows["fenmix:model"][3] == "-"
    assert rows["fenmix:buffer_header_enable:supply"][:2] == ["1", "3050"]
    assert rows["fenmix_core:gain"][:2] == ["1", "6300"]


def test_breakdown_by_corner_and_by_deck(capsys):
    _, out, _ = count(CASES / "normal", capsys, "--by", "corner")
    assert "fenmix:offset tt " in out and "fenmix_core:gain slow " in out
    _, out, _ = count(CASES / "normal", capsys, "--by", "deck")
    assert "fenmix:model noise_core " in out and "fenmix:supply run " in out


def test_named_configurations_only(capsys):
    status, out, _ = count(CASES / "normal", capsys, "fenmix_core")
    assert status == 0
    assert "ci_count: sum 6300 accepted time points in 1 ngspice runs" in out


@pytest.mark.parametrize("case, arguments, fault", [
    ("normal", ("fenmix", "fenmix_macro"), "fenmix_macro: no sign-off folder"),
    ("no_count", (), "run.log: no count of accepted time points"),
    ("garbled", (), "unreadable count 'Accepted timepoints = 70x12'"),
    ("no_logs", (), "fenmix_bias: no ngspice run in this configuration's folder"),
])
def test_set_that_cannot_be_counted_fails(capsys, case, arguments, fault):
    status, out, err = count(CASES / case, capsys, *arguments)
    assert status == 1
    assert fault in err and "sum" not in out


def test_configuration_without_runs_fails_beside_others(tmp_path, capsys):
    root = copy_normal(tmp_path)
    shutil.copytree(CASES / "no_logs" / "fenmix_bias", root / "fenmix_bias")
    status, out, err = count(root, capsys)
    assert status == 1
    assert "fenmix_bias: no ngspice run in this configuration's folder" in err and "sum" not in out


def test_empty_root_fails(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    status, _, err = count(tmp_path / "signoff", capsys)
    assert status == 1 and "no ngspice log under" in err


def test_missing_root_fails(tmp_path, capsys):
    status, _, err = count(tmp_path / "signoff", capsys)
    assert status == 1 and "does not exist" in err


def copy_normal(tmp_path):
    root = tmp_path / "signoff"
    shutil.copytree(CASES / "normal", root)
    return root


def cut_after_the_reset(log):
    text = log.read_text()
    log.write_text(text[:text.index("Reset re-loads")])


def edit(log, old, new):
    log.write_text(log.read_text().replace(old, new))


GAIN_RUN = "fenmix_core/spec/gain/slow"


@pytest.mark.parametrize("damage, fault", [
    (lambda root: cut_after_the_reset(root / "fenmix/spec/supply/tt/run.log"), "1 counts for the 2 circuit loads of run.sp"),
    (lambda root: edit(root / GAIN_RUN / "run.log", "= 6300", "= 0"),
     "runs a transient, but its log counts no time point"),
    (lambda root: (root / GAIN_RUN / "run.log").write_text("Accepted timepoints = 6300\n"),
     "no ngspice time beside the count"),
    (lambda root: (root / GAIN_RUN / "run.log").unlink(), "a deck with no log beside it"),
    (lambda root: (root / GAIN_RUN / "run.sp").unlink(), "an ngspice log with no deck beside it"),
])
def test_damaged_run_fails(tmp_path, capsys, damage, fault):
    root = copy_normal(tmp_path)
    damage(root)
    status, _, err = count(root, capsys)
    assert status == 1 and fault in err


def test_command_line_exit_status():
    normal = subprocess.run([sys.executable, str(SCRIPT), "--root", str(CASES / "normal")], capture_output=True,
                            text=True)
    empty = subprocess.run([sys.executable, str(SCRIPT), "--root", str(CASES / "no_logs")], capture_output=True,
                           text=True)
    print(normal.stdout, normal.stderr, empty.stderr)
    assert normal.returncode == 0 and f"sum {NORMAL_POINTS} " in normal.stdout
    assert empty.returncode == 1


def counted_loads(text):
    """Return (count lines, circuit loads) of a deck's text."""
    lines = ci_count.control_lines(text)
    loads, _ = ci_count.circuit_loads(text)
    return lines.count(spice.COUNT), loads


# the decks that run on their own; the block decks without a control block are included by others
RUN_DECKS = sorted(path for path in [*(ROOT / "benches").glob("*.sp"), *(ROOT / "model").glob("*.sp")]
                   if ".control" in path.read_text())


@pytest.mark.parametrize("deck", RUN_DECKS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_every_deck_counts_each_circuit_load(deck):
    printed, loads = counted_loads(deck.read_text())
    assert printed == loads


def test_generated_decks_count_each_circuit_load(tmp_path):
    header, netlist, wiring = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "wiring.spice"
    device = Device("xdut.xcore.m1", "@m.xdut.xcore.m1", iip2.SWITCH_MODEL, "xdut.outp", iip2.SWITCH_GATE,
                    "xdut.xcore.dp")
    decks = {
        "headroom": headroom.write_deck(tmp_path, header, netlist, [], [device]),
        "iip2": iip2.write_deck(tmp_path, header, netlist, [], [device]),
        "load": load.load_deck(tmp_path, header, netlist, wiring, 1e-3),
        "load_twotone": load.load_twotone_deck(tmp_path, header, netlist, wiring, 1e-3, 1.3, 1e-3, 1e-3),
    }
    couplings = [("c.xcm.c1", 1e-16)]
    decks |= {f"core_{name}": core.core_deck(tmp_path, name, header, netlist, wiring, couplings)
              for name in core.core_records(couplings)}
    for name, deck in decks.items():
        printed, loads = counted_loads(Path(deck).read_text())
        print(f"ci_count test: {name} deck prints {printed} counts for {loads} circuit loads")
        assert printed == loads
    assert [counted_loads(decks[f"core_{name}"].read_text())[1] for name in core.RECORDS] == [1, 1, 1, 2, 2]
