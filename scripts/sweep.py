#!/usr/bin/env python3
"""Datasheet sweeps through sign-off."""
import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

from fenmix import tones  # noqa: E402

CONFIG = "signoff/fenmix.toml"
SWEEPS = ROOT / "doc" / "sweeps"

# stimulus of the two-tone testbench
A_LO_V = 0.4
A_RF_V = 12.75e-3
PIN_NOMINAL_DBM = -25.0

LO_STEPS_DB = (-4, -2, 0, 2, 4)
# settle the LO sweep longer: above the nominal drive the quad gates' DC drifts for longer than the
# two-tone testbench's 60 ns, and its records were refused at +2 and +4 dB
LO_SETTLE_S = 200e-9
# buffered LO across the on-chip termination: 141.4 mV a side from 50 ohm gives -10 dBm
A_LOB_V = 141.4e-3
LOB_NOMINAL_DBM = -10.0
LOB_DBM = (-16, -13, -10, -7, -4)
TEMPERATURES_C = (-40, 27, 85)
PINS_DBM = (-30, -25, -20, -15)
COIL_FF = (0, 100, 200)
CORNER_VDD = {"tt": 1.8, "slow": 1.62, "fast": 1.98}
IM3_MOVE_LIMIT_DB = 0.5
IF_RF_HZ = 1.9e9
IF_POINTS_HZ = (20e6, 100e6, 300e6)
IF_RECORD_S = 50e-9

TWOTONE_FIGURES = ("gain_db", "iip3_dbm", "pin_dbm", "im3_step_db", "floor_margin_db")
POINT_FIGURES = ("gain_db", "iip3_dbm", "pin_dbm", "floor_margin_db")
DRIVE_FIGURES = ("lo_peak_v", "lo_edge_ps")
SUMMARY = re.compile(r"^(?P<bench>[\w-]+) (?P<corner>\w+)(?P<changes>(?: [\w.]+=\S+)*): (?P<summary>.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(-?[\d.]+(?:e[-+]?\d+)?)$")
# sign-off prints an infinite figure as none, such as the schematic macro's IIP2 without mismatch
NO_VALUE = re.compile(r"^[A-Za-z_]\w*=none$")


class SweepError(Exception):
    pass


def word(value):
    """Write a number as the --at option takes it."""
    return f"{value:.6g}"


def label(value):
    """Write a number as sign-off names the point, which prints it as a Python float."""
    return str(float(value))


@dataclass
class Invocation:
    """One signoff sim run over a set of points."""

    name: str
    benches: tuple
    corners: tuple
    at: dict = field(default_factory=dict)
    schematic: bool = False
    samples: int = 0
    seed: int = 0
    config: str = CONFIG

    def command(self, out, jobs):
        command = ["signoff", "sim", str(self.config), *self.benches, "--corner", ",".join(self.corners)]
        for name, values in self.at.items():
            command += ["--at", f"{name}=" + ",".join(word(value) for value in values)]
        if self.schematic:
            command.append("--schematic")
        if self.samples:
            command += ["--samples", str(self.samples), "--seed", str(self.seed)]
        return command + ["-j", str(jobs), "--out", str(out / self.name)]

    def shown(self):
        return " ".join(self.command(Path("OUT"), "N")[:-4])


@dataclass
class Outcome:
    """What sign-off printed for one bench at one point."""

    bench: str
    corner: str
    changes: dict
    figures: dict
    fault: str = ""


def parse_summary(text):
    """Return every bench's outcome at every point from the output of signoff sim."""
    outcomes = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match["bench"] == "row":
            continue
        changes = dict(change.split("=", 1) for change in match["changes"].split())
        figures, fault = {}, ""
        for item in match["summary"].split(", "):
            figure = FIGURE.match(item)
            if figure:
                figures[figure[1]] = float(figure[2])
            elif NO_VALUE.match(item):
                continue
            else:
                fault = match["summary"]
                figures = {}
                break
        outcomes.append(Outcome(match["bench"], match["corner"], changes, figures, fault))
    return outcomes


def find(outcomes, bench, corner, **changes):
    """Return the outcome of one point, or a failed one where sign-off printed none."""
    wanted = {name.lower(): label(value) for name, value in changes.items()}
    for outcome in outcomes:
        if outcome.bench == bench and outcome.corner == corner and outcome.changes == wanted:
            return outcome
    return Outcome(bench, corner, wanted, {}, "signoff sim printed no result for this point")


def point_folder(out, invocation, outcome):
    """Return the run folder of one point, named as sign-off names it."""
    point = " ".join([outcome.corner, *(f"{name}={value}" for name, value in sorted(outcome.changes.items()))])
    return out / invocation.name / "spec" / outcome.bench / re.sub(r"[^\w.+-]", "_", point)


def refusal(folder):
    """Return the reason that a post script or command gave, if its log holds one."""
    for log in ("post.log", "command.log"):
        path = folder / log
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
                     if "refused" in line or "failed" in line]
            if lines:
                return lines[-1]
    return ""


def status(outcome, folder, wanted):
    """Return 'ok', or why the point has no figures."""
    if outcome.fault:
        reason = refusal(folder)
        return f"failed: {reason or outcome.fault}"
    missing = [name for name in wanted if name not in outcome.figures]
    if missing:
        return f"failed: no {', '.join(missing)} printed"
    return "ok"


def figures(outcome, wanted, state):
    return {name: (outcome.figures[name] if state == "ok" else "") for name in wanted}


# sweep definitions


def lo_drive():
    levels = {step: A_LO_V * 10 ** (step / 20) for step in LO_STEPS_DB}
    invocation = Invocation("lo", ("twotone",), ("tt", "slow"),
                            {"a_lo": list(levels.values()), "t_settle": [LO_SETTLE_S]})

    def rows(out, outcomes):
        for corner in invocation.corners:
            for step, a_lo in levels.items():
                outcome = find(outcomes, "twotone", corner, a_lo=float(word(a_lo)), t_settle=LO_SETTLE_S)
                state = status(outcome, point_folder(out, invocation, outcome), TWOTONE_FIGURES)
                yield {"corner": corner, "lo_step_db": step, "a_lo_v": word(a_lo),
                       **figures(outcome, TWOTONE_FIGURES, state), "status": state}

    return [invocation], rows


def lo_buffer():
    levels = {dbm: A_LOB_V * 10 ** ((dbm - LOB_NOMINAL_DBM) / 20) for dbm in LOB_DBM}
    invocation = Invocation("lo_buffer", ("twotone_lobuf", "gain_lobuf"), ("tt", "slow", "fast"),
                            {"a_lob": list(levels.values())})

    # the two-tone record gives gain and IIP3, the one-tone record the gate LO
    def rows(out, outcomes):
        for corner in invocation.corners:
            for dbm, a_lob in levels.items():
                twotone = find(outcomes, "twotone_lobuf", corner, a_lob=float(word(a_lob)))
                drive = find(outcomes, "gain_lobuf", corner, a_lob=float(word(a_lob)))
                state = status(twotone, point_folder(out, invocation, twotone), POINT_FIGURES)
                drive_state = status(drive, point_folder(out, invocation, drive), DRIVE_FIGURES)
                both = state if state != "ok" else drive_state
                yield {"corner": corner, "lo_dbm": dbm, "a_lob_v": word(a_lob),
                       **figures(twotone, POINT_FIGURES, both), **figures(drive, DRIVE_FIGURES, both), "status": both}

    return [invocation], rows


def wide_mode():
    """The wide mode's IIP3 at a 300 MHz IF at every corner, and its gain with the buffered LO too."""
    twotone = Invocation("wide_iip3", ("twotone_wide",), ("tt", "slow", "fast"))
    both = Invocation("wide_both", ("gain_wide",), ("tt",),
                      {"a_lo": [0.0], "a_lob": [A_LOB_V], "lobuf_from": [CORNER_VDD["tt"]],
                       "lobuf_to": [CORNER_VDD["tt"]]})

    def rows(out, outcomes):
        for corner in twotone.corners:
            outcome = find(outcomes, "twotone_wide", corner)
            state = status(outcome, point_folder(out, twotone, outcome), POINT_FIGURES)
            yield {"corner": corner, "lo": "direct", **figures(outcome, POINT_FIGURES, state), "status": state}
        for corner in both.corners:
            outcome = find(outcomes, "gain_wide", corner, a_lo=0.0, a_lob=float(word(A_LOB_V)),
                           lobuf_from=CORNER_VDD[corner], lobuf_to=CORNER_VDD[corner])
            state = status(outcome, point_folder(out, both, outcome), ("gain_db", "pin_dbm"))
            yield {"corner": corner, "lo": "buffered", **figures(outcome, ("gain_db", "pin_dbm"), state),
                   "status": state}

    return [twotone, both], rows


def temperature():
    invocation = Invocation("temperature", ("twotone", "headroom"), ("tt", "slow", "fast"),
                            {"temp": list(TEMPERATURES_C)})

    def rows(out, outcomes):
        for corner in invocation.corners:
            for temp in TEMPERATURES_C:
                twotone = find(outcomes, "twotone", corner, temp=temp)
                headroom = find(outcomes, "headroom", corner, temp=temp)
                twotone_state = status(twotone, point_folder(out, invocation, twotone), TWOTONE_FIGURES)
                headroom_folder = point_folder(out, invocation, headroom)
                headroom_state = status(headroom, headroom_folder, ("sat_margin_mv",))
                yield {"corner": corner, "vdd_v": CORNER_VDD[corner], "temp_c": temp,
                       **figures(twotone, TWOTONE_FIGURES, twotone_state), "twotone_status": twotone_state,
                       **figures(headroom, ("sat_margin_mv",), headroom_state),
                       "tightest_device": tightest(headroom_folder) if headroom_state == "ok" else "",
                       "headroom_status": headroom_state}

    return [invocation], rows


def tightest(folder):
    """Return the device that sets the headroom figure, from the bench's own log."""
    log = folder / "command.log"
    found = re.findall(r"headroom: worst (\S+)", log.read_text(errors="replace")) if log.is_file() else []
    if not found:
        raise SweepError(f"{log}: no 'headroom: worst' line")
    return found[-1]


def input_power():
    amplitudes = {pin: A_RF_V * 10 ** ((pin - PIN_NOMINAL_DBM) / 20) for pin in PINS_DBM}
    invocation = Invocation("power", ("twotone_point",), ("tt",), {"a_rf": list(amplitudes.values())})

    def rows(out, outcomes):
        for pin, a_rf in amplitudes.items():
            outcome = find(outcomes, "twotone_point", "tt", a_rf=float(word(a_rf)))
            state = status(outcome, point_folder(out, invocation, outcome), POINT_FIGURES)
            yield {"corner": "tt", "pin_nominal_dbm": pin, "a_rf_v": word(a_rf),
                   **figures(outcome, POINT_FIGURES, state), "status": state}

    return [invocation], rows


def coil_capacitance():
    invocation = Invocation("coil", ("twotone",), ("slow", "fast"), {"c_coil": [ff * 1e-15 for ff in COIL_FF]})

    def rows(out, outcomes):
        for corner in invocation.corners:
            for capacitance in COIL_FF:
                outcome = find(outcomes, "twotone", corner, c_coil=float(word(capacitance * 1e-15)))
                state = status(outcome, point_folder(out, invocation, outcome), TWOTONE_FIGURES)
                yield {"corner": corner, "c_coil_ff": capacitance,
                       **figures(outcome, TWOTONE_FIGURES, state), "status": state}

    return [invocation], rows


def tolerance():
    nominal = Invocation("nominal", ("twotone",), ("tt",))
    halved = Invocation("halved", ("twotone",), ("tt",), {"tran_reltol": [5e-4], "tran_step": [1e-12]})

    def rows(out, outcomes):
        measured = {}
        for invocation, changes in ((nominal, {}), (halved, {"tran_reltol": 5e-4, "tran_step": 1e-12})):
            outcome = find(outcomes, "twotone", "tt", **changes)
            folder = point_folder(out, invocation, outcome)
            state = status(outcome, folder, TWOTONE_FIGURES)
            row = {"run": invocation.name, "reltol": "", "max_step_s": "", "record_step_s": "",
                   "im3_low_dbv": "", "im3_high_dbv": "", "im3_move_db": "",
                   **figures(outcome, ("gain_db", "iip3_dbm"), state)}
            if state == "ok":
                reltol, step = settings(folder / "run.log")
                base = tones.read_record(folder / "twotone_base.dat")
                result = tones.measure(base)
                measured[invocation.name] = result
                row |= {"reltol": reltol, "max_step_s": step, "record_step_s": f"{base.step:.4g}",
                        "im3_low_dbv": f"{tones.db(result.im3_low):.3f}",
                        "im3_high_dbv": f"{tones.db(result.im3_high):.3f}"}
            yield row | {"status": state}
        if len(measured) == 2:
            move = max(abs(tones.db(measured["halved"].im3_low / measured["nominal"].im3_low)),
                       abs(tones.db(measured["halved"].im3_high / measured["nominal"].im3_high)))
            state = "ok" if move < IM3_MOVE_LIMIT_DB else f"failed: IM3 moves {move:.3f} dB, over {IM3_MOVE_LIMIT_DB} dB"
            yield {"run": "move", "im3_move_db": f"{move:.3f}", "status": state}

    return [nominal, halved], rows


@dataclass(frozen=True)
class IfMode:
    """Where one IF mode's points and model line come from."""

    bench: str
    model: str
    figure: str


# The wide mode's one-tone bench and model testbench hold IFW high.
IF_MODES = {
    "default": IfMode("gain", "model", "model_small_signal_gain_db"),
    "wide": IfMode("gain_wide", "model_wide", "wide_model_small_signal_gain_db"),
}


def if_response():
    """Gain against IF at tt and fast in both IF modes, RF at 1.900 GHz and the LO moved, beside the model's lines."""
    lo_hz = [IF_RF_HZ - frequency for frequency in IF_POINTS_HZ]
    transistors = Invocation("if_points", tuple(mode.bench for mode in IF_MODES.values()), ("tt", "fast"),
                             {"f_rf2": [IF_RF_HZ], "f_lo": lo_hz, "t_record": [IF_RECORD_S]})
    model = Invocation("if_model", tuple(mode.model for mode in IF_MODES.values()), ("tt", "fast"))

    def model_line(out, name, mode, corner, outcomes):
        outcome = find(outcomes, mode.model, corner)
        state = status(outcome, point_folder(out, model, outcome), (mode.figure,))
        if state != "ok":
            return {}, [{"mode": name, "corner": corner, "source": "model", "status": state}]
        path = point_folder(out, model, outcome) / "model.json"
        record = records.read_json(path)
        frequencies = records.series(record, path, "if_response", "frequency_hz")
        line = dict(zip(frequencies, records.series(record, path, "if_response", "gain_db", length=len(frequencies))))
        found = [{"mode": name, "corner": corner, "source": "model",
                  "if_1db_mhz": megahertz(records.item(record, path, "if_response", "if_1db_hz")),
                  "if_3db_mhz": megahertz(records.item(record, path, "if_response", "if_3db_hz")),
                  "status": state}]
        found += [{"mode": name, "corner": corner, "source": "model", "if_mhz": f"{frequency / 1e6:.0f}",
                   "gain_db": f"{gain:.3f}", "status": state} for frequency, gain in line.items()]
        return line, found

    def rows(out, outcomes):
        for name, mode in IF_MODES.items():
            for corner in transistors.corners:
                line, found = model_line(out, name, mode, corner, outcomes)
                yield from found
                for frequency, lo in zip(IF_POINTS_HZ, lo_hz):
                    outcome = find(outcomes, mode.bench, corner, f_rf2=IF_RF_HZ, f_lo=float(word(lo)),
                                   t_record=IF_RECORD_S)
                    state = status(outcome, point_folder(out, transistors, outcome), ("gain_db", "if_mhz"))
                    predicted = line.get(frequency)
                    yield {"mode": name, "corner": corner, "source": "transistors", "if_mhz": f"{frequency / 1e6:.0f}",
                           **figures(outcome, ("gain_db",), state),
                           "model_gain_db": "" if predicted is None else f"{predicted:.3f}", "status": state}

    return [transistors, model], rows


def megahertz(value):
    return "beyond 600" if value is None else f"{value / 1e6:.0f}"


def settings(log):
    """Return the reltol and maximum step that the two-tone deck says it ran with."""
    found = re.findall(r"twotone: reltol (\S+), maximum step (\S+) s", log.read_text(errors="replace"))
    if not found:
        raise SweepError(f"{log}: the deck did not print its reltol and maximum step")
    return found[-1]


SWEEPS_BY_NAME = {
    "wide_mode": ("sweep-wide", wide_mode),
    "lo_drive": ("sweep-lo", lo_drive),
    "lo_buffer": ("sweep-lo-buffer", lo_buffer),
    "temperature": ("sweep-temperature", temperature),
    "input_power": ("sweep-power", input_power),
    "coil_capacitance": ("coil-capacitance", coil_capacitance),
    "tolerance": ("twotone-tolerance", tolerance),
    "if_response": ("if-response", if_response),
}


def run(invocations, out, jobs):
    """Start every signoff sim at once, sharing the cores, and return their output."""
    share = max(1, jobs // len(invocations))

    # one deck at a time in a model testbench, so that each signoff sim keeps to its share of the cores
    environment = {**os.environ, "FENMIX_MODEL_JOBS": "1"}
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    processes = []
    for invocation in invocations:
        command = invocation.command(out, share)
        print(f"sweep: {' '.join(command)}", flush=True)
        log = open(out / f"{invocation.name}.log", "w")
        processes.append((invocation, log, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                                            env=environment)))
    text = ""
    for invocation, log, process in processes:
        code = process.wait()
        log.close()
        output = (out / f"{invocation.name}.log").read_text(errors="replace")
        print(f"sweep: {invocation.name} finished with exit code {code} after {time.monotonic() - started:.0f} s",
              flush=True)
        if code not in (0, 1):
            raise SweepError(f"signoff sim {invocation.name} could not run (exit code {code}), see {log.name}")
        text += output
    return text, time.monotonic() - started


def table(rows):
    columns = list(dict.fromkeys(name for row in rows for name in row))
    lines = ["| " + " | ".join(columns) + " |", "|" + " --- |" * len(columns)]
    for row in rows:
        lines.append("| " + " | ".join(str(row.get(name, "")) for name in columns) + " |")
    return columns, "\n".join(lines)


def write_csv(path, target, invocations, wall_s, rows, schematic, notes=()):
    """Write a sweep's rows under a line that says what generated them, then the notes and every run."""
    core = records.SCHEMATIC_WORDS if schematic else records.MACRO_WORDS
    records.write_sweep(path, [f"generated by make {target}, {core}, {wall_s:.0f} s of wall time", *notes,
                               *(invocation.shown() for invocation in invocations)], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=SWEEPS_BY_NAME)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps", help="folder for the sign-off runs")
    parser.add_argument("--csv", type=Path, help="result file (default doc/sweeps/SWEEP.csv)")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics, while the drawn macro lags behind them")
    args = parser.parse_args()

    target, define = SWEEPS_BY_NAME[args.sweep]
    invocations, rows_of = define()
    if args.schematic:
        for invocation in invocations:
            invocation.schematic = True
    out = (args.out / args.sweep).resolve()

    # run and collect
    try:
        text, wall_s = run(invocations, out, args.jobs)
        rows = list(rows_of(out, parse_summary(text)))
    except (SweepError, records.RecordError, tones.TwoToneError) as error:
        print(f"sweep: failed, {error}", file=sys.stderr)
        return 1

    # record
    path = args.csv or SWEEPS / f"{args.sweep}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_csv(path, target, invocations, wall_s, rows, any(invocation.schematic for invocation in invocations))
    print(table(rows)[1])
    failed = [row for row in rows if any(str(value).startswith("failed") for value in row.values())]
    print(f"sweep: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, "
          f"{len(rows)} rows, {len(failed)} with a failure, {wall_s:.0f} s of wall time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
