"""Runs for the behavioural view."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import view_runs  # noqa: E402

# a pin testbench log as ngspice writes it, cut short
DECK_LOG = """\
Circuit: * view_ports at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 112
view_ports: enabled, operating point within 2.68496E-12 V and 1.12502E-13 A of the transient's end
rfp_v = 7.20528E-15
idd_a = 0.00442011
idd_avg             =  -4.429304e-03 from=  1.000000e-08 to=  3.000000e-08
ifp_r_100meg_ohm = 68.4685
Accepted timepoints = 112
Total elapsed time (seconds) = 0.747
"""


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def test_a_deck_log_gives_its_figures_in_order(tmp_path):
    folder = write(tmp_path, "run.log", DECK_LOG)
    figures = view_runs.read_figures(folder)
    print(figures)
    assert figures == [("rfp_v", "7.20528E-15"), ("idd_a", "0.00442011"), ("idd_avg", "-4.429304e-03"),
                       ("ifp_r_100meg_ohm", "68.4685")]


def test_a_post_script_figure_wins_over_the_deck_figure(tmp_path):
    write(tmp_path, "run.log", "gain_db = 1.0\nnote = 2\n")
    folder = write(tmp_path, "post.log", "gain: read gain.dat\ngain_db = 5.382\npin_dbm = -25.281\n")
    assert view_runs.read_figures(folder) == [("note", "2"), ("gain_db", "5.382"), ("pin_dbm", "-25.281")]


@pytest.mark.parametrize("line", ["gain_db = 5.3x2", "gain_db = nan", "gain_db = failed", "gain_db =",
                                  "meas tran gain_db avg v(ifp) from=1n to=2n failed!"])
def test_a_garbled_figure_is_refused(tmp_path, line):
    folder = write(tmp_path, "post.log", f"pin_dbm = -25.281\n{line}\n")
    with pytest.raises(view_runs.ViewError, match="gain_db"):
        view_runs.read_figures(folder)
    print(f"refused: {line}")


def test_a_folder_without_a_log_is_refused(tmp_path):
    with pytest.raises(view_runs.ViewError, match="holds no run.log"):
        view_runs.read_figures(tmp_path)


def test_a_missing_figure_is_refused():
    figures = [("gain_db", "5.382"), ("pin_dbm", "-25.281")]
    with pytest.raises(view_runs.ViewError, match="no if_mhz printed"):
        view_runs.check_figures(figures, view_runs.GAIN_FIGURES, "gain_db=5.382, pin_dbm=-25.281", "gain_tt")


def test_the_logs_must_agree_with_what_sign_off_printed():
    figures = [("idd_avg", "-4.429304e-03"), ("idd_avg", "-3.64412e-10"), ("gain_db", "5.382"),
               ("pin_dbm", "-25.281"), ("if_mhz", "120")]
    printed = "idd_avg=-0.0044293..-3.6441e-10, gain_db=5.382, pin_dbm=-25.281 and 1 more"
    view_runs.check_figures(figures, view_runs.GAIN_FIGURES, printed, "gain_tt")
    with pytest.raises(view_runs.ViewError, match="its logs give 5.382"):
        view_runs.check_figures(figures, view_runs.GAIN_FIGURES, "gain_db=5.3821", "gain_tt")


def test_a_run_is_judged_by_its_summary_line():
    run = view_runs.Run(view_runs.sweep.Invocation("gain_tt", ("gain",), ("tt",), {"a_lo": [0.4]}), exit_code=1)
    good = "gain tt a_lo=0.4: gain_db=5.382, pin_dbm=-25.281, if_mhz=120\nrow converts, not met: 5.382 dB\n"
    assert view_runs.judge(run, good) == ("ok", ["row converts, not met: 5.382 dB"])
    refused = "gain tt a_lo=0.4: the post of bench gain exited with 1: gain: refused; see x/post.log\n"
    assert view_runs.judge(run, refused)[0].startswith("failed: the post of bench gain exited")
    assert view_runs.judge(run, "gain tt a_lo=0.5: gain_db=5.1\n")[0] == "failed: signoff sim printed no result for this point"
    run.exit_code = 2
    assert view_runs.judge(run, good)[0] == "failed: signoff sim exited with 2"


def test_every_corner_runs_every_bench():
    runs = view_runs.plan(view_runs.CORNERS, 1, 4)
    assert len(runs) == 33
    assert len({run.name for run in runs}) == 33
    assert sorted(run.at for run in runs if run.bench == "gain" and run.corner == "slow") == [
        "a_lo=0.317731", "a_lo=0.4", "a_lo=0.50357"]
    model = next(run for run in runs if run.bench == "model_wide")
    assert model.environment == {"FENMIX_MODEL_JOBS": "1"}
    assert model.folder(Path("/out")) == Path("/out/model_wide_tt/spec/model_wide/tt")
    gain = next(run for run in runs if run.name == "gain_fast_a_lo_0.50357")
    assert gain.folder(Path("/out")) == Path("/out/gain_fast_a_lo_0.50357/spec/gain/fast_a_lo_0.50357")
    assert "--at a_lo=0.50357" in gain.shown(Path("out"))


def test_the_pin_testbench_prints_every_expected_figure():
    deck = (ROOT / "benches" / "view_ports.sp").read_text()
    printed = re.findall(r'(?m)^\s*echo "(\S+) = \$&', deck)
    loop = re.search(r"(?m)^foreach node (.*)\n\s*let level", deck)[1].split()
    names = [name for name in printed if "{$node}" not in name] + [f"{node}_v" for node in loop]
    assert sorted(names) == sorted(view_runs.view_port_figures())
    assert len(set(names)) == len(names)
