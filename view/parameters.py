#!/usr/bin/env python3
"""Fenmix view parameters."""

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from fenmix.model import tone_amplitude  # noqa: E402
from fenmix.tones import F1, F2, LO  # noqa: E402
from view_runs import LO_LEVELS_V as LO_LEVELS  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODES = {"direct": "model", "lobuf": "model_lobuf", "wide": "model_wide"}

# testbench fixture: 50 ohm sources, the LO levels of the decks and the IF load
SOURCE_OHMS = 50.0
LO_EMF = 0.4
LOBUF_EMF = 0.1414
IF_LOAD_OHMS = 500.0
IF_LOAD_FARADS = 2e-12
REFERENCE_AMPS = 10e-6

# tone plan of the judged figures
RF_PAIR = (F1, F2)
LO_WIDE = 1.6e9
PIN_DBM = -25.0

# The limiter's knee keeps the buffered gain within 0.02 dB over -16 to -4 dBm on LOBP and LOBN, and
# a 10 to 90% edge of a single pole is ln 9 time constants
LOBUF_KNEE = 5e-3
EDGE_TIME_CONSTANTS = math.log(9.0)

# share of the room between the IF level and either rail that the followers may swing
SWING_SHARE = 0.9

# grid of the memoryless two-tone: the tones at 95 and 96 times 20 MHz
GRID_HZ = 20e6
GRID_SAMPLES = 4096
PHASE_SAMPLES = 4096


class ParameterError(Exception):
    """A run record that the view's parameters cannot be drawn from."""


@dataclass(frozen=True)
class Pin:
    """A pin's shunt conductance to its DC level and its series R C, in differential drive."""

    gdc: float
    vdc: float
    rs: float
    cs: float

    def admittance(self, frequency):
        return self.gdc + 1.0 / (self.rs + 1.0 / (2j * math.pi * frequency * self.cs))

    def amplitude(self, emf, frequency):
        """Return the differential peak at the pins of a source of emf a side through the fixture's 50 ohm."""
        return 2 * abs(emf / (1.0 + SOURCE_OHMS * self.admittance(frequency)))


# records of the runs

def read_figures(path):
    """Return {(bench, corner, at, name): [value, ...]} from the runs' figure table, in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = ("bench", "corner", "at", "name", "value")
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
            raise ParameterError(f"{path} lacks one of the columns {', '.join(columns)}")
        for line, row in enumerate(reader, start=2):
            key = tuple(row[column] or "" for column in columns[:4])
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise ParameterError(f"{path}:{line}: {row['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ParameterError(f"{path}:{line}: {row['name']} is {row['value']}")
            figures.setdefault(key, []).append(value)
    return figures


def figure(figures, bench, corner, name, at=""):
    """Return one printed figure; a name that a testbench printed with two values cannot be read."""
    where = f" at {at}" if at else ""
    values = set(figures.get((bench, corner, at, name), ()))
    if not values:
        raise ParameterError(f"{bench} printed no {name} at {corner}{where}")
    if len(values) > 1:
        raise ParameterError(f"{bench} printed {name} at {corner}{where} with {len(values)} values")
    return values.pop()


def read_model(path):
    """Return the model testbench's record, with the parts the view reads checked."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    try:
        curve = record["if_response"]
        frequencies = np.array(curve["frequency_hz"], dtype=float)
        gains = np.array(curve["gain_db"], dtype=float)
        model = {
            "corner": record["corner"],
            "lo": float(record["record"]["tones"]["f_lo"]),
            "pin_dbm": float(record["record"]["tones"]["pin_dbm"]),
            "vdd": float(record["record"]["vdd"]),
            "gm": abs(complex(*record["record"]["transconductor"]["y1"])),
            "a1": abs(complex(*record["record"]["buffer"]["a1"])),
            "z_low": abs(complex(*record["record"]["load"]["z_diff"]["20e6"])),
            "iip3_dbm": float(record["figures"]["model_iip3_dbm"]),
            "transistor_gain_db": float(record["figures"]["transistor_gain_db"]),
            "curve": (frequencies, gains),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path} lacks a figure the view needs ({error})") from None
    if len(frequencies) < 3 or len(frequencies) != len(gains) or not np.all(np.isfinite(gains)):
        raise ParameterError(f"{path}: the IF response is not a curve of finite gains")
    for name in ("vdd", "lo", "gm", "a1", "z_low", "iip3_dbm", "transistor_gain_db", "pin_dbm"):
        if not math.isfinite(model[name]):
            raise ParameterError(f"{path}: {name} is not finite")
    return model


# the view's own equations

def tanh_fundamental(x):
    """Return the fundamental of tanh(x sin wt), which is 4/pi for a hard limiter."""
    phase = 2 * np.pi * np.arange(PHASE_SAMPLES) / PHASE_SAMPLES
    return float(2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)))


def im3_ratio(gm, saturation, amplitude):
    """Return the lower IM3 over its tone at the drain of gm and its tanh, for two tones of amplitude each."""
    time = np.arange(GRID_SAMPLES) / (GRID_SAMPLES * GRID_HZ)
    low, high = (round(frequency / GRID_HZ) for frequency in RF_PAIR)
    voltage = amplitude * (np.cos(2 * np.pi * low * GRID_HZ * time) + np.cos(2 * np.pi * high * GRID_HZ * time))
    spectrum = np.abs(np.fft.rfft(saturation * np.tanh(gm * voltage / saturation)))
    return spectrum[2 * low - high] / spectrum[low]


def solve_saturation(gm, amplitude, ratio):
    """Return the tanh's saturation current whose two-tone IM3 ratio at the drain is ratio."""
    if not 0 < ratio < 0.1:
        raise ParameterError(f"an IM3 ratio of {ratio!r} is not that of a mixer at -25 dBm")

    # the ratio falls as the current rises, about as its square
    guess = gm * amplitude / math.sqrt(4 * ratio)
    low, high = guess / 4, guess * 4
    return optimize.brentq(lambda current: math.log(im3_ratio(gm, current, amplitude) / ratio), low, high,
                           xtol=guess * 1e-9)


def if_load_side(frequency):
    return 1.0 / (1.0 / IF_LOAD_OHMS + 2j * math.pi * frequency * IF_LOAD_FARADS)


def if_transfer(frequency, rl, cl, gain, tau, ro):
    """Return the IF at the pins over the commutated current, into the fixture's IF load."""
    load = rl / (1.0 + 2j * math.pi * frequency * rl * cl)
    follower = gain / (1.0 + 2j * math.pi * frequency * tau)
    side = if_load_side(frequency)
    return load * follower * side / (side + ro)


def fit_poles(model, ro, low_frequency=20e6):
    """Return the load's (rl, cl) and the follower's time constant whose response into the fixture
    follows the model's IF response in shape, and the largest difference in dB."""
    frequencies, gains = model["curve"]

    def shape(logs):
        load, follower = np.exp(logs)
        view = [20 * math.log10(abs(if_transfer(frequency, 1.0, load, 1.0, follower, ro)))
                for frequency in frequencies]
        error = np.array(view) - gains
        return error - np.mean(error)

    # the load's pole is taken as the lower of the two
    start = np.log([3e-10, 1e-10])
    found = optimize.least_squares(shape, start, bounds=(np.log(1e-13), np.log(1e-8)), xtol=1e-12, ftol=1e-12)
    load, follower = sorted(np.exp(found.x), reverse=True)
    residual = float(np.max(np.abs(shape(np.log([load, follower])))))
    rl = model["z_low"] * abs(1.0 + 2j * math.pi * low_frequency * load)
    return rl, load / rl, follower, residual


def fit_lo_knee(levels, gains_db, pin, frequency=LO):
    """Return the direct LO's tanh knee whose conversion follows the transistors' gain over the LO levels."""
    levels = np.asarray(levels, dtype=float)
    steps = np.asarray(gains_db, dtype=float) - gains_db[list(levels).index(LO_EMF)]
    amplitudes = np.array([pin.amplitude(level, frequency) for level in levels])
    nominal = pin.amplitude(LO_EMF, frequency)

    def cost(log_knee):
        knee = math.exp(log_knee)
        view = [20 * math.log10(tanh_fundamental(amplitude / knee) / tanh_fundamental(nominal / knee))
                for amplitude in amplitudes]
        return float(np.sum((np.array(view) - steps) ** 2))

    bounds = (math.log(1e-3), math.log(10.0))
    found = optimize.minimize_scalar(cost, bounds=bounds, method="bounded", options={"xatol": 1e-6})
    if min(abs(found.x - bound) for bound in bounds) < 1e-3:
        raise ParameterError("the transistors' gain against the LO level has no tanh knee between 1 mV and 10 V")
    return math.exp(found.x), math.sqrt(cost(found.x) / len(levels))


def shunt_pin(low, high, frequency, vdc):
    """Return the Pin whose admittance is low at 1 MHz and high at frequency (complex, siemens)."""
    gdc = max(low.real, 0.0)
    series = 1.0 / (high - gdc)
    if series.real <= 0 or series.imag >= 0:
        raise ParameterError(f"an admittance of {high:.4g} S at {frequency / 1e9:g} GHz is not that of a "
                             "conductance beside a series R C")
    return Pin(gdc=gdc, vdc=vdc, rs=series.real, cs=-1.0 / (2 * math.pi * frequency * series.imag))


# one corner

PORTS = "view_ports"


def mean_of(figures, corner, names):
    return sum(figure(figures, PORTS, corner, name) for name in names) / len(names)


def pin_of(figures, corner, pins, frequency_key, frequency):
    """Return the Pin of an input pair from its two pins' admittances and levels, averaged."""
    def admittance(key):
        return complex(mean_of(figures, corner, [f"{pin}_g_{key}_s" for pin in pins]),
                       mean_of(figures, corner, [f"{pin}_b_{key}_s" for pin in pins]))

    level = mean_of(figures, corner, [f"{pin}_v" for pin in pins])
    return shunt_pin(admittance("1meg"), admittance(frequency_key), frequency, level)


def output_resistance(figures, corner, prefix, frequency_key):
    """Return the follower's output impedance at the IF pins in magnitude, averaged over both sides."""
    sides = [complex(figure(figures, PORTS, corner, f"{prefix}{side}_r_{frequency_key}_ohm"),
                     figure(figures, PORTS, corner, f"{prefix}{side}_x_{frequency_key}_ohm"))
             for side in ("ifp", "ifn")]
    return sum(abs(side) for side in sides) / 2


def corner_parameters(figures, models, corner):
    """Return the view's parameters at one corner and the figures they were drawn to."""
    direct, lobuf, wide = (models[mode] for mode in MODES)

    # input pins
    rf = pin_of(figures, corner, ("rfp", "rfn"), "1g9", RF_PAIR[0])
    lo = pin_of(figures, corner, ("lop", "lon"), "1g8", LO)
    lob = pin_of(figures, corner, ("lobp", "lobn"), "1g8", LO)

    # follower output impedance at the IF of each mode, the IF levels and the disabled outputs
    ro = output_resistance(figures, corner, "", "100meg")
    ro_wide = output_resistance(figures, corner, "wide_", "300meg")
    v_if = mean_of(figures, corner, ("ifp_v", "ifn_v"))
    v_if_wide = mean_of(figures, corner, ("wide_ifp_v", "wide_ifn_v"))
    r_off = mean_of(figures, corner, ("off_ifp_r_1meg_ohm", "off_ifn_r_1meg_ohm"))

    # load and follower poles, in shape from the model's IF response of each IF mode
    rl, cl, tau_if, residual = fit_poles(direct, ro)
    rl_wide, cl_wide, tau_if_wide, residual_wide = fit_poles(wide, ro_wide)
    narrow = (rl, cl, 1.0, tau_if, ro)
    broad = (rl_wide, cl_wide, 1.0, tau_if_wide, ro_wide)

    # commutation by the direct LO, whose knee follows the transistors' gain against the LO level
    gains = [figure(figures, "gain", corner, "gain_db", f"a_lo={level:g}") for level in LO_LEVELS]
    vk_lo, knee_error = fit_lo_knee(LO_LEVELS, gains, lo)
    direct_conversion = tanh_fundamental(lo.amplitude(LO_EMF, LO) / vk_lo) / 2
    wide_conversion = tanh_fundamental(lo.amplitude(LO_EMF, LO_WIDE) / vk_lo) / 2

    # limited LO, with the buffered gate LO's edge
    tau_lob = figure(figures, "gain_lobuf", corner, "lo_edge_ps") * 1e-12 / EDGE_TIME_CONSTANTS
    limited = (tanh_fundamental(lob.amplitude(LOBUF_EMF, LO) / LOBUF_KNEE)
               / abs(1.0 + 2j * math.pi * LO * tau_lob) / 2)

    # follower gain from the model's buffer, then each mode's conversion scale to the transistors' gain
    # of its model testbench's own comparison run, one tone at 1.900 GHz landing at the mode's IF
    gm = direct["gm"]
    if_plan = RF_PAIR[0] - direct["lo"]
    if_wide = RF_PAIR[0] - wide["lo"]
    side = if_load_side(if_plan)
    a_if = direct["a1"] * abs((side + ro) / side) * abs(1.0 + 2j * math.pi * if_plan * tau_if)
    narrow_gain = abs(if_transfer(if_plan, rl, cl, a_if, tau_if, ro))
    kc = 10 ** (direct["transistor_gain_db"] / 20) / (gm * direct_conversion * narrow_gain)
    kc_lobuf = 10 ** (lobuf["transistor_gain_db"] / 20) / (gm * limited * narrow_gain)
    a_if_wide = (10 ** (wide["transistor_gain_db"] / 20)
                 / (gm * kc * wide_conversion * abs(if_transfer(if_wide, *broad))))

    # effective cubic of each mode, from the model's whole IM3 on its worse side at -25 dBm
    amplitude = tone_amplitude(PIN_DBM)
    saturations = {}
    for mode, model, transfer in (("direct", direct, narrow), ("lobuf", lobuf, narrow), ("wide", wide, broad)):
        if1, if2 = (frequency - model["lo"] for frequency in RF_PAIR)
        low, high = 2 * if1 - if2, 2 * if2 - if1
        ratio = 10 ** ((model["pin_dbm"] - model["iip3_dbm"]) / 10)
        spread = max(abs(if_transfer(low, *transfer) / if_transfer(if1, *transfer)),
                     abs(if_transfer(high, *transfer) / if_transfer(if2, *transfer)))
        saturations[mode] = solve_saturation(gm, amplitude, ratio / spread)

    # supply, tail and reference
    idd = figure(figures, "supply", corner, "idd_on_ma") * 1e-3
    idd_lobuf = figure(figures, "supply_lobuf", corner, "idd_on_ma") * 1e-3
    idd_wide = figure(figures, "supply_wide", corner, "idd_on_ma") * 1e-3
    idd_off = figure(figures, "supply", corner, "idd_off_ua") * 1e-6
    i_tail = figure(figures, PORTS, corner, "coil_a")
    v_tail = figure(figures, PORTS, corner, "tail_v")
    if not 0 < i_tail < idd:
        raise ParameterError(f"a tail current of {i_tail:.4g} A at {corner} does not lie within the supply's {idd:.4g} A")
    vdd = direct["vdd"]

    parameters = {
        "rf_gdc": rf.gdc, "rf_vdc": rf.vdc, "rf_rs": rf.rs, "rf_cs": rf.cs,
        "lo_gdc": lo.gdc, "lo_vdc": lo.vdc, "lo_rs": lo.rs, "lo_cs": lo.cs,
        "lob_gdc": lob.gdc, "lob_vdc": lob.vdc, "lob_rs": lob.rs, "lob_cs": lob.cs,
        "gm": gm, "isat": saturations["direct"], "isat_lobuf": saturations["lobuf"], "isat_wide": saturations["wide"],
        "vk_lo": vk_lo, "vk_lob": LOBUF_KNEE, "tau_lob": tau_lob, "kc": kc, "kc_lobuf": kc_lobuf,
        "rl": rl, "cl": cl, "rl_wide": rl_wide, "cl_wide": cl_wide, "a_if": a_if, "a_if_wide": a_if_wide,
        "tau_if": tau_if, "tau_if_wide": tau_if_wide,
        "ro": ro, "ro_wide": ro_wide, "v_if": v_if, "v_if_wide": v_if_wide,
        "v_swing": SWING_SHARE * min(v_if, v_if_wide, vdd - v_if, vdd - v_if_wide), "r_off": r_off,
        "idd": idd, "idd_lobuf": idd_lobuf, "idd_wide": idd_wide, "idd_off": idd_off,
        "i_tail": i_tail, "v_tail": v_tail, "i_ref": REFERENCE_AMPS, "v_ref": figure(figures, PORTS, corner, "iref_v"),
    }
    for name, value in parameters.items():
        signed = name.endswith("vdc")
        if not math.isfinite(value) or (not signed and value < 0) or (value == 0 and not (signed or name.endswith("gdc"))):
            raise ParameterError(f"{name} comes out at {value!r} at {corner}")
    targets = {
        "gain_db": direct["transistor_gain_db"], "lobuf_gain_db": lobuf["transistor_gain_db"],
        "wide_gain_db": wide["transistor_gain_db"], "iip3_dbm": direct["iip3_dbm"],
        "lobuf_iip3_dbm": lobuf["iip3_dbm"], "wide_iip3_dbm": wide["iip3_dbm"],
        "pole_residual_db": max(residual, residual_wide), "lo_knee_residual_db": knee_error,
    }
    return parameters, targets


# the include

def card(corner, parameters, per_line=4):
    names = list(parameters)
    lines = [f".model fenmix_view_{corner} fenmix_view ("]
    for start in range(0, len(names), per_line):
        lines.append("+ " + " ".join(f"{name}={parameters[name]:.6g}" for name in names[start:start + per_line]))
    lines.append("+ )")
    return lines


def library(corners, provenance):
    """Return the text of the include: one card a corner, each with the figures it was drawn to."""
    lines = ["* Fenmix behavioural view, parameters of each corner",
             "* Generated by view/parameters.py; do not edit. Make it again with make view-parameters.",
             f"* Runs: {provenance}",
             "* The figures hold with the testbench fixture's coils, 8.25 nH of Q 10 from DEGP and DEGN to TAIL.",
             ""]
    for corner, (parameters, targets) in corners.items():
        lines.append(f"* {corner}: drawn to the extracted macro's gain of {targets['gain_db']:.3f} dB direct, "
                     f"{targets['lobuf_gain_db']:.3f} dB buffered and {targets['wide_gain_db']:.3f} dB wide, "
                     f"and the model's IIP3 of {targets['iip3_dbm']:+.2f}, {targets['lobuf_iip3_dbm']:+.2f} and "
                     f"{targets['wide_iip3_dbm']:+.2f} dBm")
        lines += card(corner, parameters)
        lines.append("")
    return "\n".join(lines)


def provenance_of(runs):
    path = Path(runs) / "runs.json"
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
        tree = record["tree"]
        state = "" if tree.get("clean") else ", work tree changed"
        return f"make view-parameters on tree {tree['commit'][:7]}{state}, {record['date']}"
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ParameterError(f"{path} does not name its tree and date ({error})") from None


def generate(runs):
    runs = Path(runs)
    figures = read_figures(runs / "figures.csv")
    corners = {}
    for corner in CORNERS:
        models = {mode: read_model(runs / "model" / f"{bench}_{corner}.json") for mode, bench in MODES.items()}
        corners[corner] = corner_parameters(figures, models, corner)
        print(f"view: {corner} drawn, load pole within {corners[corner][1]['pole_residual_db']:.3f} dB "
              f"of the model's IF response", flush=True)
    return library(corners, provenance_of(runs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the view's parameters from the runs of make view-parameters.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "view"), help="folder of the runs' records")
    parser.add_argument("--out", default=str(ROOT / "view" / "fenmix_view.lib"), help="the include to write")
    arguments = parser.parse_args(argv)
    try:
        text = generate(arguments.runs)
    except ParameterError as error:
        print(f"view: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text + "\n")
    print(f"view: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
