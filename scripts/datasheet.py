#!/usr/bin/env python3
"""Fenmix datasheet generator."""
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import RecordError  # noqa: E402

from fenmix import tones  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CORNER_COLOURS = ("tab:blue", "tab:red", "tab:green")
MIXER = "signoff run signoff/fenmix.toml"
MACRO = "fenmix"
LEAVES = ("fenmix_bias", "fenmix_cm", "fenmix_core", "fenmix_buffer", "fenmix_lobuf")
VIEW = "fenmix_view"
CONFIGS = ("fenmix", *LEAVES, "fenmix_macro", VIEW)
LEAF_ROLES = {
    "fenmix_bias": "bias mirror, enable inverter and power-down switches",
    "fenmix_cm": "RF and LO coupling caps, gate resistors and the replica stack",
    "fenmix_core": "transconductor, quad and loads with their injectors",
    "fenmix_buffer": "IF source followers, sinks, headers and pull-downs",
    "fenmix_lobuf": "termination, self-biased and limiting inverters, drivers, coupling caps and enable gates",
}
PIN_DESCRIPTIONS = {
    "VDD": "1.62 to 1.98 V",
    "VSS": "substrate and every source return",
    **dict.fromkeys(("RFP", "RFN"), "RF at 1.900 GHz from 50 ohm per side, AC-coupled on chip"),
    **dict.fromkeys(("LOP", "LON"), "direct LO at 1.800 GHz, 0.4 V peak per side from 50 ohm, DC-coupled to the direct "
                                    "LO switches, which a DC level turns off, so drive it with no DC level (centred "
                                    "on VSS), used while LOBUF is low, and it may carry up to 0.8 V peak per side "
                                    "while LOBUF is high"),
    "IREF": "10 uA into the pin while enabled, opened while disabled",
    "EN": "active high at VDD level. Raise it after VDD has settled, because with EN high as VDD ramps the IF takes "
          "longer than the 500 ns wake-up limit to settle.",
    **dict.fromkeys(("IFP", "IFN"), "100 MHz IF, or up to 300 MHz while IFW is high, into 2 pF per side and 1 kohm across"),
    **dict.fromkeys(("DEGP", "DEGN", "TAIL"), "one 8.25 nH coil of Q 10 from each of DEGP and DEGN to TAIL"),
    **dict.fromkeys(("LOBP", "LOBN"), "buffered LO at 1.800 GHz, -16 to -4 dBm across the on-chip 100 ohm termination, "
                                      "used while LOBUF is high, and it may carry up to -4 dBm while LOBUF is low"),
    "LOBUF": "high at VDD level selects the buffered LO on LOBP and LOBN, low the direct LO on LOP and LON. After "
             "LOBUF falls with EN high, the direct LO takes longer than a wake-up from EN to reach the IF.",
    "IFW": "high at VDD level selects the wide IF of up to 300 MHz, low the default 100 MHz IF, and it may be high "
           "together with LOBUF",
}
SIDES = ("left", "right", "bottom", "top")
EDGE_TOLERANCE_UM = 1e-4
DRAWS = 1000
IIP2_ROW_DBM = 40.0
MODEL_FIGURES = ("model_gain_db", "transistor_gain_db", "gain_error_db", "model_iip3_dbm", "nf_ssb_db",
                 "iip2_yield_pct", "iip2_p10_dbm", "iip2_p50_dbm", "iip2_step_dbm", "offset_3sigma_mv",
                 "lo_feedthrough_mv")
MODEL_LABELS = {
    "model_gain_db": ("Conversion gain, model", "dB"),
    "transistor_gain_db": ("Conversion gain, extracted, one tone", "dB"),
    "gain_error_db": ("Model gain against the transistors", "dB"),
    "model_iip3_dbm": ("IIP3, model", "dBm"),
    "nf_ssb_db": ("Single-sideband noise figure, estimate from block .noise densities", "dB"),
    "iip2_yield_pct": ("Draws with IIP2 of at least +40 dBm", "%"),
    "iip2_p10_dbm": ("IIP2 at 10% of the draws", "dBm"),
    "iip2_p50_dbm": ("IIP2 at 50% of the draws", "dBm"),
    "iip2_step_dbm": ("IIP2 with 2 mV on quad switch M1", "dBm"),
    "offset_3sigma_mv": ("IF offset, \\|mean\\| + 3 sigma of the draws", "mV"),
    "lo_feedthrough_mv": ("LO-to-IF feedthrough", "mV"),
}
DECIMALS = {"dB": 2, "dBm": 2, "mA": 2, "uA": 3, "mV": 2, "ns": 1, "ps": 1, "V": 3, "%": 1}

# the buffered mode: its testbenches, the model's mode record and the LO drive around -10 dBm
LOBUF_PINS = ("LOBP", "LOBN", "LOBUF")
LOBUF_SUFFIX = "_lobuf"
LOBUF_MODEL_BENCH = "model" + LOBUF_SUFFIX
MODE_FIGURES = ("model_gain_db", "transistor_gain_db", "gain_error_db", "model_iip3_dbm", "nf_ssb_db")
LOB_NOMINAL_DBM = -10.0
LOB_SPAN_DBM = (-16.0, -4.0)
LOB_IIP3_AIM_DB = 1.0
LOB_PEAK_BAND_V = (0.63, 1.05)

# the wide-IF mode: its testbenches, the model's mode record and the aims of its sweeps
WIDE_PINS = ("IFW",)
WIDE_SUFFIX = "_wide"
WIDE_MODEL_BENCH = "model" + WIDE_SUFFIX
IF_MODES = ("default", "wide")
IF_CORNERS = ("tt", "fast")
WIDE_IIP3_AIM_DBM = 3.0
WIDE_IIP3_AIM_CORNERS = ("tt", "fast")
WIDE_BOTH_GAIN_AIM_DB = 2.0
WIDE_BANDWIDTH_AIM_MHZ = 250.0
WIDE_SINK_EXTRA_MA = 0.75

# the behavioural view: its source, its include of one card a corner and the printed figures of its testbench
VIEW_MODULE = "fenmix_view"
VIEW_SOURCE = ROOT / "view" / "fenmix_view.va"
VIEW_LIB = ROOT / "view" / "fenmix_view.lib"
VIEW_LOG = "command.log"
VIEW_SIDES = ("view", "macro")
VIEW_STEP_BENCH = "view_twotone"
VIEW_STEP_FIGURE = "im3_step_db"
PRINTED_UNITS = {"db": "dB", "dbm": "dBm", "mv": "mV"}
VIEW_PARAMETERS = {
    "rf_gdc": ("uS", 1e6, "RF pin's shunt conductance to its DC level"),
    "rf_vdc": ("V", 1.0, "RF pin's DC level"),
    "rf_rs": ("ohm", 1.0, "RF pin's series resistance"),
    "rf_cs": ("fF", 1e15, "RF pin's series capacitance"),
    "lo_gdc": ("uS", 1e6, "direct LO pin's shunt conductance to its DC level"),
    "lo_vdc": ("V", 1.0, "direct LO pin's DC level"),
    "lo_rs": ("ohm", 1.0, "direct LO pin's series resistance"),
    "lo_cs": ("fF", 1e15, "direct LO pin's series capacitance"),
    "lob_gdc": ("mS", 1e3, "buffered LO pin's shunt conductance to its DC level, mostly the termination"),
    "lob_vdc": ("V", 1.0, "buffered LO pin's DC level"),
    "lob_rs": ("ohm", 1.0, "buffered LO pin's series resistance"),
    "lob_cs": ("fF", 1e15, "buffered LO pin's series capacitance"),
    "gm": ("mS", 1e3, "transconductance, the model's y1 at 1.900 GHz"),
    "isat": ("mA", 1e3, "saturation current of the transconductor's tanh, direct LO and default IF"),
    "isat_lobuf": ("mA", 1e3, "saturation current with LOBUF high"),
    "isat_wide": ("mA", 1e3, "saturation current with IFW high"),
    "vk_lo": ("mV", 1e3, "knee of the direct LO's tanh, on LOP less LON"),
    "vk_lob": ("mV", 1e3, "knee of the limiter's tanh, on LOBP less LOBN"),
    "tau_lob": ("ps", 1e12, "time constant of the limited LO's pole, its 10 to 90% edge over ln 9"),
    "kc": ("", 1.0, "conversion scale of the direct LO, set to the extracted macro's gain"),
    "kc_lobuf": ("", 1.0, "conversion scale of the limited LO, set to the extracted macro's buffered gain"),
    "rl": ("ohm", 1.0, "differential load resistance, default IF"),
    "cl": ("fF", 1e15, "differential load capacitance, default IF"),
    "rl_wide": ("ohm", 1.0, "differential load resistance, wide IF"),
    "cl_wide": ("fF", 1e15, "differential load capacitance, wide IF"),
    "a_if": ("V/V", 1.0, "follower gain, default IF, from the model's buffer"),
    "a_if_wide": ("V/V", 1.0, "follower gain, wide IF, set to the extracted macro's wide gain"),
    "tau_if": ("ps", 1e12, "time constant of the follower's pole, default IF"),
    "tau_if_wide": ("ps", 1e12, "time constant of the follower's pole, wide IF"),
    "ro": ("ohm", 1.0, "follower output resistance at each IF pin, default IF"),
    "ro_wide": ("ohm", 1.0, "follower output resistance at each IF pin, wide IF"),
    "v_if": ("V", 1.0, "IF level while enabled, default IF"),
    "v_if_wide": ("V", 1.0, "IF level while enabled, wide IF"),
    "v_swing": ("V", 1.0, "soft limit of each IF pin's swing, 0.9 of the least room between an IF level and a rail"),
    "r_off": ("ohm", 1.0, "IF pin's resistance to VSS with EN low"),
    "idd": ("mA", 1e3, "supply current, direct LO and default IF"),
    "idd_lobuf": ("mA", 1e3, "supply current with LOBUF high"),
    "idd_wide": ("mA", 1e3, "supply current with IFW high"),
    "idd_off": ("nA", 1e9, "supply current with EN low"),
    "i_tail": ("mA", 1e3, "tail current, out of DEGP and DEGN together and back in at TAIL"),
    "v_tail": ("V", 1.0, "TAIL's level at the tail current"),
    "i_ref": ("uA", 1e6, "reference current into IREF"),
    "v_ref": ("V", 1.0, "IREF's level at the reference current"),
    "g_ref_off": ("pS", 1e12, "IREF's conductance to VSS with EN low"),
    "v_logic": ("mV", 1e3, "width of the control pins' tanh around half the supply"),
}
VIEW_PINS = [
    (("VDD",), "Draws the supply current of the mode (idd, idd_lobuf or idd_wide) while EN is high, the tail's "
               "share of it through DEGP and DEGN, and idd_off with EN low. The control pins switch at half of VDD."),
    (("VSS",), "Return of every branch and the reference of every level."),
    (("RFP", "RFN"), "Each pin has a shunt conductance rf_gdc to its DC level rf_vdc beside rf_rs in series with "
                     "rf_cs to VSS, drawn from the pin testbench at 1.900 GHz in differential drive. RFP less RFN "
                     "drives the transconductor, a tanh of gm and the mode's saturation current."),
    (("LOP", "LON"), "Each pin has lo_gdc to lo_vdc beside lo_rs in series with lo_cs, drawn at 1.800 GHz in "
                     "differential drive. While LOBUF is low, a tanh of LOP less LON with the knee vk_lo "
                     "commutates the drain current."),
    (("IREF",), "A resistance of v_ref / i_ref to VSS while EN is high, so that the 10 uA reference holds it at "
                "v_ref, and g_ref_off with EN low."),
    (("EN",), "Smooth level, a tanh of width v_logic around half the supply, with 1 nS to VSS. Low turns off the "
              "transconductor, the tail and the followers."),
    (("IFP", "IFN"), "Each pin is a Thevenin source from VDD behind ro (ro_wide with IFW high) at the mode's IF "
                     "level (v_if or v_if_wide) plus or minus half the differential IF, which is softly limited to "
                     "v_swing a side. With EN low each pin goes to VSS through r_off."),
    (("DEGP", "DEGN"), "Each sources half the tail current, i_tail / 2, from VDD while enabled, out through its "
                       "coil to TAIL, with 1 nS to VSS."),
    (("TAIL",), "Takes the tail current back to VSS through v_tail / i_tail, so that it sits at v_tail."),
    (("LOBP", "LOBN"), "Each pin has lob_gdc to lob_vdc beside lob_rs in series with lob_cs, drawn at 1.800 GHz "
                       "in differential drive. While LOBUF is high, the limiter, a tanh of LOBP less LOBN with the "
                       "knee vk_lob through one pole of tau_lob, commutates the drain current."),
    (("LOBUF",), "Smooth level as EN, with 1 nS to VSS. High selects the limited LO and the buffered mode's "
                 "saturation current, conversion scale and supply current."),
    (("IFW",), "Smooth level as EN, with 1 nS to VSS. High selects the wide IF's load, follower gain and pole, "
               "output resistance, IF level, saturation current and supply current."),
]

# a sweep's bandwidth past the end of a model line
BEYOND = "beyond "

SPREAD_SUMMARY = ("median of the samples", "median of the model's draws", "samples less model")
SPREAD_SYSTEMATIC = "systematic, as extracted less without the RF-to-LO couplings"
FIGURE_SIZE = (6.4, 3.6)
DPI = 90


@dataclass
class Row:
    """One row of the specification, as a configuration holds it."""

    name: str
    config: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: tuple = CORNERS

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}"
        return f"at most {self.maximum:g} {self.unit}"

    def margin(self, value):
        bounds = [value - self.minimum] if self.minimum is not None else []
        bounds += [self.maximum - value] if self.maximum is not None else []
        return min(bounds)


@dataclass
class Inputs:
    signoff: Path
    sweeps: Path
    config: Path
    lef: Path
    subcircuit: Path
    view_lib: Path = VIEW_LIB
    view_source: Path = VIEW_SOURCE

    def mixer(self, *parts):
        return self.signoff.joinpath("fenmix", *parts)


def progress(message):
    print(f"datasheet: {message}", flush=True)


# configuration and sign-off results


def read_toml(path):
    return records.read_parsed(path, tomllib.loads, tomllib.TOMLDecodeError, "TOML")


def included_rows(config_dir, path, settings):
    """Return the rows of every limits file that one configuration includes, in its order."""
    # the view judges itself against the macro, so its limits are its own and it includes no locked file
    if Path(path).stem == VIEW and "include" not in settings:
        return []
    include = settings.get("include")
    names = [include] if isinstance(include, str) else include
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise RecordError(f"{path}: include is neither a path nor a list of paths")
    entries = []
    for name in names:
        entries += read_toml(Path(config_dir).parent / name).get("spec", [])
    return entries


def read_rows(config_dir):
    """Return every row of the configurations, in their own order."""
    rows = []
    for name in CONFIGS:
        path = Path(config_dir) / f"{name}.toml"
        settings = read_toml(path)
        for entry in included_rows(config_dir, path, settings) + settings.get("spec", []):
            rows.append(Row(entry["name"], name, entry["figure"], entry.get("unit", ""), entry.get("about", entry["name"]),
                            entry.get("min"), entry.get("max"), entry.get("stretch", False),
                            tuple(entry.get("corners", CORNERS))))
    return rows


def read_status(report_path):
    """Return {row: status} of the spec check of one report.json."""
    report = records.read_json(report_path)
    spec = records.item(report, report_path, "checks", "spec")
    status = {}
    for entry in records.item(spec, report_path, "items"):
        word = {"pass": "met", "fail": "missed", "error": "not measured"}.get(entry.get("status"))
        if word is None:
            raise RecordError(f"{report_path}: spec item {entry.get('name')} has the status {entry.get('status')!r}")
        status[entry["name"]] = word + " (open)" * ("pending" in entry)
    for note in records.item(spec, report_path, "notes"):
        match = re.match(r"stretch row (\w+), ([^:]+):", note)
        if match:
            status[match[1]] = match[2].replace(" on the schematic", "") + " (stretch)"
    return report, status


def corner_values(row, values, path):
    """Return {corner: worst value} of one row from the lines of a values.csv."""
    found = {}
    for name, where, value, unit, _ in values:
        if name != row.name:
            continue
        corner = re.split(r"[ ,]", where)[0]
        if unit != row.unit:
            raise RecordError(f"{path}: row {row.name} at {where} is in {unit}, not {row.unit}")
        if corner not in found or row.margin(value) < row.margin(found[corner]):
            found[corner] = value
    missing = [corner for corner in row.corners if corner not in found]
    if missing:
        raise RecordError(f"{path}: no figure of row {row.name} at {', '.join(missing)}")
    return found


def formatted(value, unit):
    decimals = DECIMALS.get(unit, 3)
    sign = "+" if unit == "dBm" and value > 0 else ""
    return f"{sign}{value:.{decimals}f} {unit}".strip()


def run_of(config):
    return f"signoff run signoff/{config}.toml"


def source_of(row):
    if row.config != "fenmix":
        return f"extracted, {run_of(row.config)}"
    if row.bench == "model":
        kind = "estimate from block .noise densities, model" if row.name == "noise_figure" else "model"
        return f"{kind}, {MIXER}"
    if row.bench in (LOBUF_MODEL_BENCH, WIDE_MODEL_BENCH):
        return f"model, {MIXER}"
    return f"extracted, {MIXER}"


def of_view(row):
    """Say whether a row judges the behavioural view."""
    return row.config == VIEW


def wide(row):
    """Say whether a row belongs to the wide-IF mode."""
    return not of_view(row) and row.bench.endswith(WIDE_SUFFIX)


def buffered(row):
    """Say whether a row belongs to the buffered LO mode."""
    return not of_view(row) and row.bench.endswith(LOBUF_SUFFIX)


def row_named(rows, name, config="fenmix"):
    for row in rows:
        if row.name == name and row.config == config:
            return row
    raise RecordError(f"signoff/{config}.toml: no row {name}")


def read_runs(inputs):
    """Return {configuration: (values path, values, status, report)} and the verdicts of every sign-off run."""
    tables = {}
    verdicts = {}
    for name in CONFIGS:
        folder = inputs.signoff / name
        values_path = folder / "spec" / "values.csv"
        report, status = read_status(folder / "report.json")
        verdicts[name] = records.item(report, folder / "report.json", "verdict")
        tables[name] = (values_path, records.read_values(values_path), status, report)
    return tables, verdicts


def results_table(inputs, tables, rows, mode):
    """Return the markdown table of one mode's rows over the corners."""
    if not rows:
        raise RecordError(f"{inputs.config}: no row of the {mode}")
    lines = ["| Row | Limit | tt | slow | fast | Status | Source |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        values_path, values, status, _ = tables[row.config]
        if row.name not in status:
            raise RecordError(f"{inputs.signoff / row.config / 'report.json'}: no spec item for row {row.name}")
        found = corner_values(row, values, values_path)
        cells = [formatted(found[corner], row.unit) if corner in row.corners else "not judged" for corner in CORNERS]
        about = (row.about[0].upper() + row.about[1:]).replace("|", "\\|")
        name = row.name if row.config == "fenmix" else f"{row.config}.{row.name}"
        lines.append(f"| {about} ({name}) | {row.limit} | " + " | ".join(cells) + f" | {status[row.name]} | {source_of(row)} |")
    return "\n".join(lines)


def layout_figures(inputs):
    """Return {cell: (area in um2, wiring capacitance in fF)} from the own sign-off report of each leaf and the macro."""
    found = {}
    for config, cell in [(leaf, leaf) for leaf in LEAVES] + [("fenmix_macro", MACRO)]:
        path = inputs.signoff / config / "report.json"
        report = records.read_json(path)
        found[cell] = (records.figure(report, path, "figures", f"{cell}.area_um2"),
                       records.figure(report, path, "figures", f"{cell}.wiring_fF"))
    return found


def read_models(inputs):
    """Return {corner: model record}, the whole record at tt and the figures and noise shares elsewhere."""
    models = {}
    for corner in CORNERS:
        path = inputs.mixer("spec", "model", corner, "model.json")
        model = records.read_model(path, corner)
        for name in MODEL_FIGURES:
            records.figure(model, path, "figures", name)
        noise_shares(model, path)
        models[corner] = (path, model)
    path, model = models["tt"]
    pins = records.series(model, path, "sweep", "pin_dbm")
    for name in ("gain_db", "iip3_dbm"):
        records.series(model, path, "sweep", name, length=len(pins))
    records.figure(model, path, "sweep", "p1db_dbm")
    frequencies = records.series(model, path, "spectrum", "frequency_hz")
    records.series(model, path, "spectrum", "amplitude_v", length=len(frequencies))
    records.figure(model, path, "spectrum", "pin_dbm")
    records.series(model, path, "draws", "iip2_dbm", length=DRAWS)
    return models


def noise_shares(model, path):
    """Return {group: share} of a model record's noise figure, refusing a garbled table."""
    shares = records.item(model, path, "noise", "shares")
    if not isinstance(shares, dict) or not shares:
        raise RecordError(f"{path}: noise.shares is not a table of shares")
    for name in shares:
        records.figure(model, path, "noise", "shares", name)
    records.figure(model, path, "noise", "nf_ssb_db")
    return shares


def read_mode_model(inputs):
    """Return the path and the model record of the buffered mode at tt from its model testbench."""
    path = inputs.mixer("spec", LOBUF_MODEL_BENCH, "tt", "model.json")
    model = records.read_model(path, "tt")
    for name in MODE_FIGURES:
        records.figure(model, path, "figures", name)
    noise_shares(model, path)
    return path, model


def logged_figures(inputs, bench, log_name, name):
    """Return {corner: figure} that one testbench of the mixer printed into a log of each corner's run."""
    found = {}
    for corner in CORNERS:
        log = inputs.mixer("spec", bench, corner, log_name)
        if not log.is_file():
            raise RecordError(f"{log}: missing")
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text(errors="replace"))
        if not match:
            raise RecordError(f"{log}: no {name} line")
        found[corner] = records.number(match[-1], f"{log}: {name}")
    return found


def transistor_spectrum(inputs):
    record = tones.read_record(inputs.mixer("spec", "twotone", "tt", "twotone_base.dat"))
    return *tones.spectrum(record.vif, record.step), tones.measure(record)


# macro LEF and ports


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    shapes: list = field(default_factory=list)


class LefReader:
    """Statements of one LEF file, read token by token."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RecordError(f"{self.path}: missing")
        text = re.sub(r"#[^\n]*", "", self.path.read_text(errors="replace"))
        self.tokens = re.findall(r'"[^"]*"|\S+', text)
        self.position = 0

    def at_end(self):
        return self.position >= len(self.tokens)

    def next(self, where):
        if self.at_end():
            raise RecordError(f"{self.path}: ends inside {where}")
        self.position += 1
        return self.tokens[self.position - 1]

    def statement(self, where):
        words = []
        while (token := self.next(where)) != ";":
            words.append(token)
        return words

    def numbers(self, words, where):
        return [records.number(word, f"{self.path}: {where}") for word in words]

    def end(self, name, where):
        token = self.next(where)
        if token != name:
            raise RecordError(f"{self.path}: {where} ends with END {token}, not END {name}")


def read_port(reader, pin):
    where = f"a PORT of pin {pin.name}"
    layer = None
    while (keyword := reader.next(where)) != "END":
        words = reader.statement(where)
        if keyword == "LAYER" and words:
            layer = words[0]
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                raise RecordError(f"{reader.path}: {keyword} before any LAYER in {where}")
            if words[:1] == ["MASK"]:
                words = words[2:]
            numbers = reader.numbers(words, f"{keyword} of pin {pin.name}")
            if keyword == "RECT" and len(numbers) == 4:
                left, bottom, right, top = numbers
                points = [(left, bottom), (right, bottom), (right, top), (left, top)]
            elif keyword == "POLYGON" and len(numbers) >= 6 and len(numbers) % 2 == 0:
                points = list(zip(numbers[::2], numbers[1::2]))
            else:
                raise RecordError(f"{reader.path}: {keyword} of pin {pin.name} has {len(numbers)} coordinates")
            pin.shapes.append((layer, points))
        elif keyword != "CLASS":
            raise RecordError(f"{reader.path}: {keyword} in {where} is not read")


def read_pin(reader):
    pin = Pin(reader.next("PIN"))
    where = f"pin {pin.name}"
    while (keyword := reader.next(where)) != "END":
        if keyword == "PORT":
            read_port(reader, pin)
            continue
        words = reader.statement(where)
        if keyword == "DIRECTION" and words:
            pin.direction = " ".join(words)
        elif keyword == "USE" and words:
            pin.use = " ".join(words)
    reader.end(pin.name, where)
    for name, value in (("DIRECTION", pin.direction), ("USE", pin.use)):
        if value is None:
            raise RecordError(f"{reader.path}: pin {pin.name} has no {name}")
    if not pin.shapes:
        raise RecordError(f"{reader.path}: pin {pin.name} has no shape")
    return pin


def read_lef(path, cell=MACRO):
    """Return (width, height, {name: Pin}) of one MACRO of a LEF."""
    reader = LefReader(path)
    starts = [index for index in range(len(reader.tokens) - 1) if reader.tokens[index:index + 2] == ["MACRO", cell]]
    if not starts:
        raise RecordError(f"{reader.path}: no MACRO {cell}")
    reader.position = starts[0] + 2
    where = f"MACRO {cell}"
    size = None
    pins = {}
    while (keyword := reader.next(where)) != "END":
        if keyword == "PIN":
            pin = read_pin(reader)
            if pin.name in pins:
                raise RecordError(f"{reader.path}: pin {pin.name} is given twice")
            pins[pin.name] = pin
            continue
        if keyword == "OBS":
            while reader.next("OBS") != "END":
                reader.statement("OBS")
            continue
        words = reader.statement(where)
        if keyword == "SIZE":
            if len(words) != 3 or words[1] != "BY":
                raise RecordError(f"{reader.path}: SIZE {' '.join(words)} is not WIDTH BY HEIGHT")
            size = reader.numbers(words[::2], "SIZE")
            if min(size) <= 0:
                raise RecordError(f"{reader.path}: SIZE {' '.join(words)} is not positive")

        # the outline is taken from 0 0 to SIZE, so a shifted origin is refused rather than misread
        elif keyword == "ORIGIN" and reader.numbers(words, "ORIGIN") != [0.0, 0.0]:
            raise RecordError(f"{reader.path}: ORIGIN {' '.join(words)} is not 0 0")
    reader.end(cell, where)
    if size is None:
        raise RecordError(f"{reader.path}: MACRO {cell} has no SIZE")
    if not pins:
        raise RecordError(f"{reader.path}: MACRO {cell} has no PIN")
    return size[0], size[1], pins


def edge_widths(shapes, width, height):
    """Return (side, layer, length) of every stretch of the outline that the shapes touch."""
    lines = {"left": (0, 0.0, height), "right": (0, width, height), "bottom": (1, 0.0, width), "top": (1, height, width)}
    spans = {}
    for layer, points in shapes:
        for start, end in zip(points, points[1:] + points[:1]):
            for side, (axis, position, length) in lines.items():
                if max(abs(start[axis] - position), abs(end[axis] - position)) > EDGE_TOLERANCE_UM:
                    continue
                low, high = sorted((start[1 - axis], end[1 - axis]))
                low, high = max(low, 0.0), min(high, length)
                if high - low > EDGE_TOLERANCE_UM:
                    spans.setdefault((side, layer), []).append((low, high))

    # merge the overlapping stretches of each side and layer
    found = []
    for side, layer in sorted(spans, key=lambda key: (SIDES.index(key[0]), key[1])):
        total, reach = 0.0, -1.0
        for low, high in sorted(spans[(side, layer)]):
            total += max(0.0, high - max(low, reach))
            reach = max(reach, high)
        found.append((side, layer, total))
    return found


def subcircuit_ports(path, cell=MACRO):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise RecordError(f"{path}: no .subckt {cell}")


def macro_pins(inputs):
    """Return (width, height, rows) of the macro, a row a port in the subcircuit's order."""
    width, height, pins = read_lef(inputs.lef)
    ports = subcircuit_ports(inputs.subcircuit)
    for name in pins:
        if name not in ports:
            raise RecordError(f"{inputs.lef}: pin {name} is no port of {MACRO} in {inputs.subcircuit}")
    rows = []
    for name in ports:
        if name not in pins:
            raise RecordError(f"{inputs.lef}: no PIN {name}, a port of {MACRO} in {inputs.subcircuit}")
        if name not in PIN_DESCRIPTIONS:
            raise RecordError(f"{inputs.subcircuit}: port {name} has no description in the generator")
        edges = edge_widths(pins[name].shapes, width, height)
        if not edges:
            raise RecordError(f"{inputs.lef}: pin {name} has no shape on the macro's edge")
        rows.append((pins[name], edges))
    return width, height, rows


def pin_lines(rows):
    lines = ["| Pin | Direction | Use | Side | Metal | Width along the edge (um) | Description |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for pin, edges in rows:
        sides = list(dict.fromkeys(side for side, _, _ in edges))
        layers = list(dict.fromkeys(layer for _, layer, _ in edges))
        if len(edges) == 1:
            widths = f"{edges[0][2]:.3f}"
        else:
            widths = ", ".join(f"{length:.3f} ({side}{', ' + layer if len(layers) > 1 else ''})"
                               for side, layer, length in edges)
        lines.append(f"| {pin.name} | {pin.direction} | {pin.use} | {', '.join(sides)} | {', '.join(layers)} | "
                     f"{widths} | {PIN_DESCRIPTIONS[pin.name]} |")
    return lines


# sweeps


def sweep(inputs, name, columns):
    path = inputs.sweeps / f"{name}.csv"
    comments, rows = records.read_sweep(path, columns)
    return path, records.run_of_sweep(comments), rows


def sweep_kind(target):
    return "schematic" if target.endswith(records.ON_SCHEMATIC) else "extracted"


def points_of(target):
    return "extracted mixer" if sweep_kind(target) == "extracted" else "macro as its schematic"


def good(rows, status="status"):
    return [row for row in rows if row[status] == "ok"]


def failures(rows, describe, status="status"):
    return [f"{describe(row)}: {row[status].removeprefix('failed: ')}" for row in rows if row[status] != "ok"]


def values(rows, path, name):
    return [records.sweep_figure(row, path, name) for row in rows]


# curves


def finish(*panels, xlabel, **legend):
    """Label each panel's x axis, grid it and give it its legend."""
    for axes in panels:
        axes.set_xlabel(xlabel)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, **legend)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {path.name}")


def plot_input_power(out, models, power):
    model_path, model = models["tt"]
    path, target, rows = power
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    pins = model["sweep"]["pin_dbm"]
    axes.plot(pins, model["sweep"]["gain_db"], color="tab:blue", label="gain, model")
    axes.plot(pins, model["sweep"]["iip3_dbm"], color="tab:red", label="IIP3, model")
    measured = good(rows)
    axes.plot(values(measured, path, "pin_dbm"), values(measured, path, "gain_db"), "o", color="tab:blue",
              label=f"gain, extracted, {target}")
    axes.plot(values(measured, path, "pin_dbm"), values(measured, path, "iip3_dbm"), "s", color="tab:red",
              label=f"IIP3, extracted, {target}")
    axes.set(ylabel="dB, dBm", title="Gain and IIP3 against input power at tt")
    finish(axes, xlabel="Input power a tone (dBm)")
    save(figure, out / "datasheet_input_power.png")


def plot_spectrum(out, models, transistors):
    _, model = models["tt"]
    frequencies, amplitudes, _ = transistors
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    shown = frequencies < 500e6
    measured_dbv = 20 * np.log10(np.maximum(amplitudes[shown], 1e-12))

    # draw each FFT bin as a stem from the bottom of the axes, because the bins are discrete tones;
    # the small filled heads stay visible inside the model's open circles
    bottom = float(np.min(measured_dbv)) - 10
    stems = axes.stem(frequencies[shown] / 1e6, measured_dbv, linefmt="0.55", markerfmt="D", basefmt=" ",
                      bottom=bottom, label=f"extracted, {MIXER}")
    stems.stemlines.set_linewidth(0.8)
    stems.markerline.set_color("0.25")
    stems.markerline.set_markersize(2.5)

    # drop the model's products below the transistors' numerical floor, which no record resolves
    model_frequencies = np.array(model["spectrum"]["frequency_hz"])
    model_amplitudes = np.array(model["spectrum"]["amplitude_v"])
    kept = (model_frequencies < 500e6) & (model_amplitudes > 10 ** (bottom / 20))
    axes.plot(model_frequencies[kept] / 1e6, 20 * np.log10(model_amplitudes[kept]), "o", color="tab:blue",
              ms=4, mfc="none", label="model")
    axes.set_ylim(bottom=bottom)
    axes.set(ylabel="Differential IF (dBV peak)", title="Two-tone output spectrum at tt, -25 dBm a tone")
    finish(axes, xlabel="IF frequency (MHz)")
    save(figure, out / "datasheet_spectrum.png")


def plot_lo_drive(out, lo):
    path, target, rows = lo
    figure, (gain_axes, iip3_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner, color in (("tt", "tab:blue"), ("slow", "tab:red")):
        measured = [row for row in good(rows) if row["corner"] == corner]
        steps = values(measured, path, "lo_step_db")
        gain_axes.plot(steps, values(measured, path, "gain_db"), "o-", color=color, label=corner)
        iip3_axes.plot(steps, values(measured, path, "iip3_dbm"), "s-", color=color, label=corner)
    gain_axes.set_ylabel("Gain (dB)")
    iip3_axes.set_ylabel("IIP3 (dBm)")
    finish(gain_axes, iip3_axes, xlabel="LO source amplitude against 0.4 V (dB)")
    figure.suptitle(f"Gain and IIP3 against LO drive, extracted, {target}", fontsize=10)
    save(figure, out / "datasheet_lo_drive.png")


def plot_temperature(out, temperature):
    path, target, rows = temperature
    figure, (gain_axes, iip3_axes, headroom_axes) = plt.subplots(1, 3, figsize=(8.4, 3.4))
    for corner, color in (("tt", "tab:blue"), ("slow", "tab:red"), ("fast", "tab:green")):
        mine = [row for row in rows if row["corner"] == corner]
        twotone = good(mine, "twotone_status")
        headroom = good(mine, "headroom_status")
        gain_axes.plot(values(twotone, path, "temp_c"), values(twotone, path, "gain_db"), "o-", color=color, label=corner)
        iip3_axes.plot(values(twotone, path, "temp_c"), values(twotone, path, "iip3_dbm"), "s-", color=color, label=corner)
        headroom_axes.plot(values(headroom, path, "temp_c"), values(headroom, path, "sat_margin_mv"), "^-", color=color,
                           label=corner)
    gain_axes.set_ylabel("Gain (dB)")
    iip3_axes.set_ylabel("IIP3 (dBm)")
    headroom_axes.set_ylabel("Least Vds - Vdsat (mV)")
    headroom_axes.axhline(0, color="k", lw=0.8)
    finish(gain_axes, iip3_axes, headroom_axes, xlabel="Temperature (C)")
    figure.suptitle(f"Gain, IIP3 and headroom against temperature, extracted, {target}", fontsize=10)
    save(figure, out / "datasheet_temperature.png")


def plot_coil(out, coil):
    path, target, rows = coil
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, color in (("slow", "tab:red"), ("fast", "tab:green")):
        measured = [row for row in good(rows) if row["corner"] == corner]
        axes.plot(values(measured, path, "c_coil_ff"), values(measured, path, "gain_db"), "o-", color=color,
                  label=f"gain at {corner}")
    axes.axhline(2.0, color="k", lw=0.8, ls="--", label="conversion_gain limit")
    axes.set_ylabel("Gain (dB)")
    axes.set_title(f"Gain against coil terminal capacitance, extracted, {target}", fontsize=9)
    finish(axes, xlabel="Added capacitance at each coil terminal (fF)")
    save(figure, out / "datasheet_coil_capacitance.png")


def plot_if_common_mode(out, common_mode):
    figure, axes = plt.subplots(figsize=(4.8, 3.2))
    axes.bar(list(common_mode), list(common_mode.values()), color="tab:blue")
    for index, value in enumerate(common_mode.values()):
        axes.text(index, value, f"{value:.3f} V", ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("IF common mode (V)")
    axes.set_title(f"IF common mode while enabled, extracted ({MIXER})", fontsize=9)
    save(figure, out / "datasheet_if_common_mode.png")


def plot_iip2(out, models, spread):
    path, model = models["tt"]
    draws = np.array(model["draws"]["iip2_dbm"])
    spread_path, spread_target, spread_rows = spread
    samples = [records.sweep_figure(row, spread_path, "random_iip2_dbm") for row in good(sample_rows(spread))]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.hist(draws, bins=40, color="tab:blue", label="model draws")
    axes.plot(samples, np.zeros(len(samples)), "v", color="tab:red", ms=7, clip_on=False,
              label=f"extracted, random part of {len(samples)} mismatch samples")
    axes.axvline(IIP2_ROW_DBM, color="k", ls="--", lw=0.8, label="iip2_yield limit, +40 dBm")
    axes.set(xlabel="IIP2 (dBm)", ylabel="Draws", title=f"IIP2 of {DRAWS} model mismatch draws at tt")
    axes.legend(fontsize=7)
    save(figure, out / "datasheet_iip2.png")


def plot_if_response(out, response, modes):
    path, target, _ = response
    kind = sweep_kind(target)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    colours = {"tt": "tab:blue", "fast": "tab:red"}
    styles = {"default": ("-", "o"), "wide": ("--", "s")}
    for mode, (line_style, marker) in styles.items():
        for corner, colour in colours.items():
            mine = [row for row in good(modes[mode]) if row["corner"] == corner]
            line = [row for row in mine if row["source"] == "model" and row["if_mhz"]]
            points = [row for row in mine if row["source"] == "transistors"]
            axes.plot(values(line, path, "if_mhz"), values(line, path, "gain_db"), line_style, color=colour,
                      label=f"{mode}, {corner}, model")
            axes.plot(values(points, path, "if_mhz"), values(points, path, "gain_db"), marker, color=colour,
                      mfc="none" if mode == "wide" else colour, label=f"{mode}, {corner}, {kind}")
    axes.set(ylabel="Conversion gain (dB)", title="Gain against IF in both IF modes, RF at 1.900 GHz, LO moved")
    finish(axes, xlabel="IF frequency (MHz)", ncol=2)
    save(figure, out / "datasheet_if_response.png")


def plot_noise_bars(path, entries, title, **legend):
    """Draw each entry's noise shares as bars side by side, one group a row; entries are (label, model, colour)."""
    names = list(dict.fromkeys(name for _, model, _ in entries for name in model["noise"]["shares"]))
    positions = np.arange(len(names))
    height = 0.8 / len(entries)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, (label, model, colour) in enumerate(entries):
        shares = model["noise"]["shares"]
        offset = (index - (len(entries) - 1) / 2) * height
        axes.barh(positions + offset, [100 * shares.get(name, 0.0) for name in names], height, color=colour,
                  label=f"{label}, NF {model['noise']['nf_ssb_db']:.1f} dB")
    axes.set_yticks(positions, names)
    axes.invert_yaxis()
    axes.set_xlabel("Share of the output noise (%)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, **legend)
    save(figure, path)


def plot_noise(out, models):
    entries = [(corner, models[corner][1], colour) for corner, colour in zip(CORNERS, CORNER_COLOURS)]
    plot_noise_bars(out / "datasheet_noise.png", entries,
                    "Noise contributions at every corner\nmodel estimate from block .noise densities", loc="lower right")


def noise_lines(models):
    """Give each group's share of the output noise at every corner, largest at tt first."""
    shares = {corner: models[corner][1]["noise"]["shares"] for corner in CORNERS}
    names = sorted(dict.fromkeys(name for corner in CORNERS for name in shares[corner]),
                   key=lambda name: -shares["tt"].get(name, 0.0))
    table = ["| Group | " + " | ".join(CORNERS) + " |", "| --- |" + " --- |" * len(CORNERS)]
    for name in names:
        table.append(f"| {name} | " + " | ".join(f"{100 * shares[corner].get(name, 0.0):.1f}%" for corner in CORNERS)
                     + " |")
    figures = " | ".join(f"{models[corner][1]['noise']['nf_ssb_db']:.2f} dB" for corner in CORNERS)
    table.append(f"| noise figure estimate | {figures} |")
    return table


def plot_lo_buffer(out, lo_buffer):
    path, target, rows = lo_buffer
    figure, (gain_axes, iip3_axes, peak_axes) = plt.subplots(1, 3, figsize=(FIGURE_SIZE[0] * 1.35, FIGURE_SIZE[1]))
    for corner, colour in zip(CORNERS, CORNER_COLOURS):
        measured = corner_points(rows, path, corner)
        if not measured:
            continue
        levels = values(measured, path, "lo_dbm")
        gain_axes.plot(levels, values(measured, path, "gain_db"), "o-", color=colour, label=corner)
        iip3_axes.plot(levels, values(measured, path, "iip3_dbm"), "s-", color=colour, label=corner)
        peak_axes.plot(levels, values(measured, path, "lo_peak_v"), "^-", color=colour, label=corner)
    peak_axes.axhspan(LOB_PEAK_BAND_V[0], LOB_PEAK_BAND_V[1], color="tab:green", alpha=0.15, label="row's band")
    gain_axes.set_ylabel("Gain (dB)")
    iip3_axes.set_ylabel("IIP3 (dBm)")
    peak_axes.set_ylabel("Gate LO peak, LOP_G less LON_G (V)")
    finish(gain_axes, iip3_axes, peak_axes, xlabel="LO across the termination (dBm)")
    figure.suptitle(f"Gain, IIP3 and gate LO against the buffered LO, extracted, {target}", fontsize=10)
    save(figure, out / "datasheet_lo_buffer.png")


def plot_noise_lobuf(out, models, mode_model):
    _, direct = models["tt"]
    _, buffered_model = mode_model
    entries = [("direct LO", direct, "tab:blue"), ("buffered LO", buffered_model, "tab:orange")]
    plot_noise_bars(out / "datasheet_noise_lobuf.png", entries,
                    f"Noise contributions at tt in each LO mode\nmodel estimate from block .noise densities, {MIXER}")


def corner_points(rows, path, corner):
    return sorted(good([row for row in rows if row["corner"] == corner]),
                  key=lambda row: records.sweep_figure(row, path, "lo_dbm"))


def lo_buffer_lines(lo_buffer):
    """Give the buffered sweep's figures at each corner, how far the IIP3 moves from its -10 dBm value, and the failed points."""
    path, target, rows = lo_buffer
    table = ["| Corner | IIP3 at -10 dBm | IIP3 move over the sweep | Gain | Gate LO peak | Aim |", "| --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        measured = corner_points(rows, path, corner)
        if len(measured) < 2:
            raise RecordError(f"{path}: fewer than two points at {corner} without a failure")
        levels = values(measured, path, "lo_dbm")
        if LOB_NOMINAL_DBM not in levels:
            raise RecordError(f"{path}: no point at {corner} and {LOB_NOMINAL_DBM:g} dBm without a failure")
        reference = records.sweep_figure(measured[levels.index(LOB_NOMINAL_DBM)], path, "iip3_dbm")
        moves = [iip3 - reference for iip3 in values(measured, path, "iip3_dbm")]
        gains = values(measured, path, "gain_db")
        peaks = values(measured, path, "lo_peak_v")

        # a span that the good points do not cover cannot show the aim met
        if max(abs(move) for move in moves) > LOB_IIP3_AIM_DB:
            verdict = "missed"
        elif levels[0] <= LOB_SPAN_DBM[0] and levels[-1] >= LOB_SPAN_DBM[1]:
            verdict = "met"
        else:
            verdict = "not shown, points missing"
        table.append(f"| {corner} | {reference:+.2f} dBm | {min(moves):+.2f} to {max(moves):+.2f} dB | "
                     f"{min(gains):.2f} to {max(gains):.2f} dB | {min(peaks):.3f} to {max(peaks):.3f} V | {verdict} |")
    return [
        f"The LO source on LOBP and LOBN is stepped from {LOB_SPAN_DBM[0]:g} to {LOB_SPAN_DBM[1]:g} dBm at every corner "
        f"(extracted, {target}). Gain and IIP3 come from the buffered two-tone testbench and the gate LO peak from "
        f"the one-tone testbench at each level. The aim is an IIP3 within {LOB_IIP3_AIM_DB:g} dB of its value at "
        f"{LOB_NOMINAL_DBM:g} dBm over the span.",
        "",
        *table,
        *notes(failures(rows, lambda row: f"{row['corner']}, {row['lo_dbm']} dBm")),
    ]


def iip2_lobuf_row(iip2_lobuf):
    """Return the one row of the buffered IIP2 record, the layout's own IIP2 by difference."""
    path, _, rows = iip2_lobuf
    if len(rows) != 1:
        raise RecordError(f"{path}: holds {len(rows)} rows, not one")
    row = rows[0]
    if row["sample"] != SPREAD_SYSTEMATIC:
        raise RecordError(f"{path}: the row is '{row['sample']}', not '{SPREAD_SYSTEMATIC}'")
    for name in ("iip2_dbm", "im2_uv", "pin_dbm", "im2_floor_margin_db", "lo_at_rf_dbm"):
        records.sweep_figure(row, path, name)
    return row


def buffered_section(inputs, tables, rows, pins, models, mode_model, lo_levels, spread, iip2_lobuf, lo_buffer):
    """Return the lines of the buffered LO mode's section."""
    _, mode = mode_model
    direct = models["tt"][1]
    spread_path, spread_target, _ = spread
    systematic = spread_systematic(spread)
    bound = systematic_bound(systematic, spread_path)
    direct_iip2 = (formatted(records.sweep_figure(systematic, spread_path, 'iip2_dbm'), 'dBm') if bound is None
                   else f"above {bound}, no IM2 clear of the floor")
    iip2_path, iip2_target, _ = iip2_lobuf
    own = iip2_lobuf_row(iip2_lobuf)
    direct_shares = direct["noise"]["shares"]
    mode_shares = mode["noise"]["shares"]
    moved = max(dict.fromkeys([*direct_shares, *mode_shares]),
                key=lambda name: abs(mode_shares.get(name, 0.0) - direct_shares.get(name, 0.0)))
    lines = [
        "## Buffered LO mode",
        "",
        "With LOBUF high the mixer takes its LO from LOBP and LOBN instead of LOP and LON. Each direct LO path "
        "opens as two series switches with their middle node held at VSS, so that a direct LO left running on LOP "
        "and LON does not reach the quad gates. The LO buffer (fenmix_lobuf) is a limiter. It amplifies the small LO "
        "across its on-chip 100 ohm termination in four self-biased LVT inverters until a pre-driver and a driver "
        "switch rail to rail, and drives the quad gates through coupling caps. The gate LO is then set by the supply "
        "and the coupling-cap divider and hardly moves from -16 to -4 dBm on LOBP and LOBN (section LO drive of the "
        "buffer). While LOBUF is low the buffer is switched off, and with EN low every branch is off whatever LOBUF "
        "is.",
        "",
        *pin_lines([(pin, edges) for pin, edges in pins if pin.name in LOBUF_PINS]),
        "",
        "### Buffered operating conditions",
        "",
        "| Condition | Value |",
        "| --- | --- |",
        "| LOBUF | high, at VDD level |",
        f"| Buffered LO | 1.800 GHz sine on LOBP and LOBN, {LOB_NOMINAL_DBM:g} dBm across the on-chip 100 ohm "
        "termination (141.4 mV peak a side from 50 ohm) |",
        "| Direct LO pins | LOP and LON on 50 ohm sources at zero amplitude, or running at up to 0.8 V peak per "
        "side in the rows that say so |",
        "| Supply, temperature, corners, RF tones and IF load | as in the default mode |",
        "",
        "### Buffered results over corners",
        "",
        "Each row is judged with the conditions above in the buffered testbenches of the sign-off run that its "
        "source names.",
        "",
        results_table(inputs, tables, [row for row in rows if buffered(row)], "buffered LO mode"),
        "",
        "### Model figures in each LO mode",
        "",
        f"Both columns come from the model at tt in `{MIXER}`, the buffered one from its own model testbench "
        f"(build/signoff/fenmix/spec/{LOBUF_MODEL_BENCH}/tt/model.json) and the direct one from the model testbench "
        "(build/signoff/fenmix/spec/model/tt/model.json). The one-tone gain is the testbench's own run of the "
        "extracted macro in the same mode.",
        "",
        "| Figure | Buffered LO | Direct LO |",
        "| --- | --- | --- |",
        *[f"| {MODEL_LABELS[name][0]} | {formatted(mode['figures'][name], MODEL_LABELS[name][1])} | "
          f"{formatted(direct['figures'][name], MODEL_LABELS[name][1])} |" for name in MODE_FIGURES],
        "",
        "### IIP2 and LO at the RF pins",
        "",
        "Each mode's own IIP2 without mismatch is read at tt from the difference of two runs, the macro as extracted "
        "and the same with every RF-to-LO coupling capacitor removed.",
        "",
        "| Figure | Buffered LO | Direct LO |",
        "| --- | --- | --- |",
        f"| IIP2 without mismatch, by difference | {formatted(records.sweep_figure(own, iip2_path, 'iip2_dbm'), 'dBm')} "
        f"(extracted, {iip2_target}) | {direct_iip2} (extracted, {spread_target}) |",
        f"| Tone at the pins | {formatted(records.sweep_figure(own, iip2_path, 'pin_dbm'), 'dBm')} | "
        f"{formatted(records.sweep_figure(systematic, spread_path, 'pin_dbm'), 'dBm')} |",
        f"| Margin of that IM2 above the floor of the difference | "
        f"{records.sweep_figure(own, iip2_path, 'im2_floor_margin_db'):.1f} dB | "
        f"{records.sweep_figure(systematic, spread_path, 'im2_floor_margin_db'):.1f} dB |",
        f"| LO at the RF pins, differential | {formatted(records.sweep_figure(own, iip2_path, 'lo_at_rf_dbm'), 'dBm')} "
        f"(extracted, {iip2_target}) | {formatted(lo_levels['tt'], 'dBm')} (extracted, {MIXER}, two-tone testbench) |",
        "",
        f"The buffered IIP2 is judged against the aim that {iip2_target} records ({own['aim']}). The LO at the RF "
        "pins is the differential RF-pin voltage at exactly 1.800 GHz as power across 100 ohm.",
        "",
        "### LO drive of the buffer",
        "",
        "![Gain, IIP3 and gate LO against the buffered LO](datasheet_lo_buffer.png)",
        "",
        *lo_buffer_lines(lo_buffer),
        "",
        "### Noise contributions in each LO mode",
        "",
        "![Noise contributions in each LO mode](datasheet_noise_lobuf.png)",
        "",
        f"The shares are those of the model's noise figure estimate from block .noise densities at tt in each mode "
        f"({MIXER}, the same two records as the model figures above). The {moved} share moves most, from "
        f"{100 * direct_shares.get(moved, 0.0):.1f}% with the direct LO to {100 * mode_shares.get(moved, 0.0):.1f}% "
        "with the buffered LO.",
        "",
    ]
    return lines


def wide_rows(wide_mode):
    """Return {(corner, LO): row} of the wide sweep, refusing a missing or repeated row."""
    path, _, rows = wide_mode
    found = {}
    for row in rows:
        key = (row["corner"], row["lo"])
        if key in found:
            raise RecordError(f"{path}: two rows at {key[0]} with the {key[1]} LO")
        found[key] = row
    for key in [(corner, "direct") for corner in CORNERS] + [("tt", "buffered")]:
        if key not in found:
            raise RecordError(f"{path}: no row at {key[0]} with the {key[1]} LO")
    return found


def wide_mode_lines(wide_mode, status):
    """Give the wide sweep's IIP3 at every corner and its gain with both options set, against their aims."""
    path, target, _ = wide_mode
    found = wide_rows(wide_mode)
    table = ["| Corner | LO | Gain | IIP3 | Aim | Aim met |", "| --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        row = found[(corner, "direct")]
        aim = f"IIP3 at least {WIDE_IIP3_AIM_DBM:+g} dBm"
        if corner not in WIDE_IIP3_AIM_CORNERS:
            aim += ", row wide_iip3"
        if row["status"] != "ok":
            table.append(f"| {corner} | direct | failed | failed | {aim} | not shown, failed |")
            continue
        gain = records.sweep_figure(row, path, "gain_db")
        iip3 = records.sweep_figure(row, path, "iip3_dbm")
        if corner in WIDE_IIP3_AIM_CORNERS:
            verdict = "met" if iip3 >= WIDE_IIP3_AIM_DBM else "missed"
        else:
            verdict = status["wide_iip3"]
        table.append(f"| {corner} | direct | {formatted(gain, 'dB')} | {formatted(iip3, 'dBm')} | {aim} | {verdict} |")
    row = found[("tt", "buffered")]
    aim = f"gain at least {WIDE_BOTH_GAIN_AIM_DB:g} dB"
    if row["status"] != "ok":
        table.append(f"| tt | buffered, LOBUF high | failed | not measured | {aim} | not shown, failed |")
    else:
        gain = records.sweep_figure(row, path, "gain_db")
        verdict = "met" if gain >= WIDE_BOTH_GAIN_AIM_DB else "missed"
        table.append(f"| tt | buffered, LOBUF high | {formatted(gain, 'dB')} | not measured | {aim} | {verdict} |")
    return [
        f"The wide two-tone testbench is run at every corner ({sweep_kind(target)}, {target}), although sign-off "
        "judges the IIP3 at slow only, where the verdict is that of the row wide_iip3. The same sweep runs the "
        f"one-tone testbench at tt with LOBUF high too, the buffered LO at {LOB_NOMINAL_DBM:g} dBm across the "
        "termination and the direct LO at zero amplitude, so that both options are set at once.",
        "",
        *table,
        *notes(failures(found.values(), lambda row: f"{row['corner']} with the {row['lo']} LO")),
    ]


def supply_lines(tables, rows):
    """Give the supply current of the default and the wide mode, enabled at tt and disabled at fast."""
    values_path, values, _, _ = tables["fenmix"]
    found = {name: corner_values(row_named(rows, name), values, values_path)
             for name in ("supply_enabled", "wide_supply", "supply_disabled", "wide_supply_disabled")}
    enabled = found["supply_enabled"]["tt"]
    widened = found["wide_supply"]["tt"]
    return [
        "Each mode's figures come from its own supply testbench, with the direct LO running and LOBUF low while "
        f"enabled (extracted, {MIXER}).",
        "",
        "| Figure | Default IF, IFW low | Wide IF, IFW high |",
        "| --- | --- | --- |",
        f"| Enabled supply current at tt | {formatted(enabled, 'mA')} (supply_enabled) | "
        f"{formatted(widened, 'mA')} (wide_supply) |",
        f"| Disabled supply current at fast | {formatted(found['supply_disabled']['fast'], 'uA')} (supply_disabled) | "
        f"{formatted(found['wide_supply_disabled']['fast'], 'uA')} (wide_supply_disabled, LOBUF high and both LOs "
        "running) |",
        "",
        f"IFW adds {widened - enabled:.2f} mA at tt, where the two followers' sinks are designed to carry "
        f"{2 * WIDE_SINK_EXTRA_MA:.2f} mA more.",
    ]


def wide_section(inputs, tables, rows, pins, response, modes, wide_mode):
    """Return the lines of the wide-IF mode's section."""
    path, target, _ = response
    status = tables["fenmix"][2]
    lines = [
        "## Wide-IF mode",
        "",
        "With IFW high an nfet in series with each 0.21 pF output filter cap of the load opens, and the sink of each "
        f"IF follower carries {WIDE_SINK_EXTRA_MA:g} mA more ({1 + WIDE_SINK_EXTRA_MA:g} mA a follower). The IF then "
        "stays flat to a wider band, and the mixer keeps its gain and IIP3 at a 300 MHz IF. While IFW is low the "
        "mixer runs in the default mode. You can set IFW with LOBUF high too, for the buffered LO and the wide IF at "
        "once. With EN low every branch is off whatever IFW and LOBUF are.",
        "",
        *pin_lines([(pin, edges) for pin, edges in pins if pin.name in WIDE_PINS]),
        "",
        "### Wide operating conditions",
        "",
        "| Condition | Value |",
        "| --- | --- |",
        "| IFW | high, at VDD level |",
        "| LO | 1.600 GHz sine on LOP and LON, 0.4 V peak per side from 50 ohm, with LOBUF low |",
        "| RF tones | 1.900 and 1.920 GHz, -25 dBm each across 100 ohm at the pins, which land at IFs of 300 and "
        "320 MHz |",
        "| Droop and side rows | one tone at 1.900 GHz with the LO at 1.800 and then 1.650 GHz, for IFs of 100 and "
        "250 MHz |",
        f"| Disabled row | EN low with IFW and LOBUF high, the direct LO running and the buffered LO at "
        f"{LOB_NOMINAL_DBM:g} dBm |",
        "| Supply, temperature, corners and IF load | as in the default mode |",
        "",
        "### Wide results over corners",
        "",
        "Each row is judged with the conditions above in the wide testbenches of the sign-off run that its source "
        "names. The model row compares the model with the transistors at a 300 MHz IF "
        f"(build/signoff/fenmix/spec/{WIDE_MODEL_BENCH}/tt/model.json).",
        "",
        results_table(inputs, tables, [row for row in rows if wide(row)], "wide-IF mode"),
        "",
        "### IF response in both modes",
        "",
        "![Gain against IF in both IF modes](datasheet_if_response.png)",
        "",
        "The RF tone stays at 1.900 GHz, -25 dBm at the pins, and the LO moves to set the IF. The lines are the "
        "model's small-signal gain at tt and fast, solid for the default mode and dashed for the wide one. The "
        f"points are the {points_of(target)}, one tone a point ({target}). Each bandwidth is where the model's gain "
        f"falls 1 or 3 dB below its 100 MHz value. The aim is a 1 dB bandwidth of at least "
        f"{WIDE_BANDWIDTH_AIM_MHZ:g} MHz in the wide mode at tt and fast.",
        "",
        *bandwidth_lines(path, modes),
        "",
        *if_point_lines(path, modes, sweep_kind(target)),
        *notes(failures(modes["wide"], lambda row: f"wide mode, {row['source']} at {row['corner']}, "
                                                  f"{row['if_mhz'] or 'line'} MHz")),
        "",
        "### IIP3 and gain at a 300 MHz IF",
        "",
        *wide_mode_lines(wide_mode, status),
        "",
        "### Supply current in both IF modes",
        "",
        *supply_lines(tables, rows),
        "",
    ]
    return lines


def if_modes(response):
    """Return {mode: rows} of the IF response, refusing an unknown mode, a missing one or one without a model line."""
    path, _, rows = response
    found = {mode: [] for mode in IF_MODES}
    for number, row in enumerate(rows, start=1):
        if row["mode"] not in found:
            raise RecordError(f"{path}: row {number} has the mode '{row['mode']}', not {' or '.join(IF_MODES)}")
        found[row["mode"]].append(row)
    for mode, mine in found.items():
        if not mine:
            raise RecordError(f"{path}: no row of the {mode} mode")
        for corner in IF_CORNERS:
            if not [row for row in good(mine) if row["corner"] == corner and row["source"] == "model" and row["if_mhz"]]:
                raise RecordError(f"{path}: no model line of the {mode} mode at {corner}")
    return found


def bandwidth(path, row, name):
    """Return one bandwidth cell of the IF response as written, and its least value in MHz."""
    text = row[name]
    return text, records.number(text.removeprefix(BEYOND), f"{path}: {name}")


def bandwidth_lines(path, modes):
    """Return the table of each mode's model bandwidths, with the wide mode's aim."""
    lines = ["| Mode | Corner | 1 dB bandwidth (MHz) | 3 dB bandwidth (MHz) | Aim met |", "| --- | --- | --- | --- | --- |"]
    for mode in IF_MODES:
        for corner in IF_CORNERS:
            found = [row for row in modes[mode] if row["corner"] == corner and row["source"] == "model"
                     and not row["if_mhz"]]
            if not found:
                raise RecordError(f"{path}: no bandwidths of the {mode} mode at {corner}")
            row = found[0]
            if row["status"] != "ok":
                verdict = "not shown, failed" if mode == "wide" else "no aim"
                lines.append(f"| {mode} | {corner} | failed | failed | {verdict} |")
                continue
            one, least = bandwidth(path, row, "if_1db_mhz")
            three, _ = bandwidth(path, row, "if_3db_mhz")
            if mode != "wide":
                verdict = "no aim"
            elif least >= WIDE_BANDWIDTH_AIM_MHZ:
                verdict = "met"
            else:
                verdict = "not shown, line too short" if one.startswith(BEYOND) else "missed"
            lines.append(f"| {mode} | {corner} | {one} | {three} | {verdict} |")
    return lines


def if_point_lines(path, modes, kind):
    """Return the transistor points of both modes side by side, with the model's gain at each."""
    points = {}
    for mode in IF_MODES:
        for row in modes[mode]:
            if row["source"] == "transistors":
                key = (row["corner"], records.number(row["if_mhz"], f"{path}: if_mhz"))
                points.setdefault(key, {})[mode] = row
    lines = [f"| Corner | IF (MHz) | Default, {kind} (dB) | Default, model (dB) | Wide, {kind} (dB) | Wide, model (dB) |",
             "| --- | --- | --- | --- | --- | --- |"]
    order = {corner: index for index, corner in enumerate(CORNERS)}
    for corner, frequency in sorted(points, key=lambda key: (order.get(key[0], len(order)), key[1])):
        cells = []
        for mode in IF_MODES:
            row = points[(corner, frequency)].get(mode)
            if row is None:
                cells += ["not recorded", "not recorded"]
            else:
                cells += [row["gain_db"] if row["status"] == "ok" else "failed", row["model_gain_db"] or "none"]
        lines.append(f"| {corner} | {frequency:g} | " + " | ".join(cells) + " |")
    return lines


# behavioural view


def read_view_source(path, ports):
    """Return the pins and {parameter: default} of the view's Verilog-A module, refusing pins other than the
    macro's."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    module = re.search(rf"\bmodule\s+{VIEW_MODULE}\s*\(([^)]*)\)", text)
    if not module:
        raise RecordError(f"{path}: no module {VIEW_MODULE}")
    pins = [pin.strip() for pin in module[1].split(",")]
    if pins != list(ports):
        raise RecordError(f"{path}: {VIEW_MODULE} has the pins {' '.join(pins)}, the macro {' '.join(ports)}")
    described = [pin for names, _ in VIEW_PINS for pin in names]
    if described != pins:
        raise RecordError(f"{path}: the generator describes the view's pins {' '.join(described)}, not these")
    defaults = {}
    for name, value in re.findall(r"\bparameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", text):
        if name not in VIEW_PARAMETERS:
            raise RecordError(f"{path}: parameter {name} has no meaning in the generator")
        defaults[name] = records.number(value, f"{path}: parameter {name}")
    if not defaults:
        raise RecordError(f"{path}: declares no parameter")
    return pins, defaults


def card_lines(path):
    """Return the run that the include's header names and its statements as [line number, text], each
    continuation joined to its card."""
    run = None
    statements = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if line.startswith("*"):
            comment = line[1:].strip()
            if comment.startswith("Runs:"):
                run = comment.removeprefix("Runs:").strip()
            continue
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise RecordError(f"{path}:{number}: a continuation line before any card")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    if not run:
        raise RecordError(f"{path}: the header names no run (* Runs: ...)")
    return run, statements


def read_view_cards(path, defaults, source):
    """Return the run that the include names and {corner: {parameter: value}}, one card a corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    run, statements = card_lines(path)
    cards = {}
    for number, statement in statements:
        match = re.fullmatch(r"\.model\s+(\S+)\s+(\S+)\s*\((.*)\)", statement, re.IGNORECASE)
        if not match:
            raise RecordError(f"{path}:{number}: '{statement[:40]}' is not a .model card in parentheses")
        name, module, body = match.groups()
        corner = name.removeprefix(f"{VIEW_MODULE}_")
        if module != VIEW_MODULE or corner not in CORNERS or name != f"{VIEW_MODULE}_{corner}":
            raise RecordError(f"{path}:{number}: .model {name} {module} is no card {VIEW_MODULE}_CORNER {VIEW_MODULE} "
                              f"of {', '.join(CORNERS)}")
        if corner in cards:
            raise RecordError(f"{path}:{number}: a second card {name}")
        parameters = {}
        for word in re.sub(r"\s*=\s*", "=", body).split():
            parameter, equals, value = word.partition("=")
            if not equals or not parameter:
                raise RecordError(f"{path}: card {name}: '{word}' is not NAME=VALUE")
            if parameter not in defaults:
                raise RecordError(f"{path}: card {name} sets {parameter}, which {source} does not declare")
            if parameter in parameters:
                raise RecordError(f"{path}: card {name} sets {parameter} twice")
            parameters[parameter] = records.number(value, f"{path}: card {name}, {parameter}")
        cards[corner] = parameters
    for corner in CORNERS:
        if corner not in cards:
            raise RecordError(f"{path}: no card {VIEW_MODULE}_{corner}")
    for corner in CORNERS:
        if set(cards[corner]) != set(cards["tt"]):
            odd = sorted(set(cards[corner]) ^ set(cards["tt"]))
            raise RecordError(f"{path}: the cards of tt and {corner} differ in {', '.join(odd)}")
    return run, cards


def printed_figure(log, name):
    """Return the last figure of name that a command testbench printed into its log."""
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
    if not found:
        raise RecordError(f"{log}: no {name} line")
    return records.number(found[-1], f"{log}: {name}")


def view_step_ps(log):
    """Return the view's maximum step in ps that the view testbench reported in its log."""
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    found = re.findall(r"(?m)^view: part \w+ at \w+: the view \w+ at a (\S+) ps maximum step$",
                       log.read_text(errors="replace"))
    if not found:
        raise RecordError(f"{log}: no line of the view's maximum step")
    return records.number(found[-1], f"{log}: the view's maximum step")


def view_names(row):
    """Return the printed stem of a view row's figures and the name of their difference, which is None where the
    row judges the view's own figure."""
    name = row.figure.partition(".")[2]
    stem, difference, _ = name.rpartition("_difference_")
    if difference and stem:
        return stem, name
    stem, unit = name.removeprefix("view_").rpartition("_")[::2]
    if name.startswith("view_") and stem and unit in PRINTED_UNITS:
        return stem, None
    raise RecordError(f"signoff/{VIEW}.toml: row {row.name} reads {row.figure}, neither a difference nor a figure "
                      "of the view")


def printed_sides(log, stem):
    """Return the view's and the macro's figure of one stem and their unit, as the view testbench printed them."""
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    text = log.read_text(errors="replace")
    for suffix, unit in PRINTED_UNITS.items():
        if re.search(rf"(?m)^view_{stem}_{suffix}\s*=", text):
            return *(printed_figure(log, f"{side}_{stem}_{suffix}") for side in VIEW_SIDES), unit
    raise RecordError(f"{log}: no view_{stem} line in {', '.join(PRINTED_UNITS.values())}")


def view_formatted(value, unit, signed=False):
    # the disabled outputs lie far under any fixed number of decimals
    if unit == "mV":
        return f"{value:{'+' if signed else ''}.3g} {unit}"
    return f"{value:{'+' if signed or unit == 'dBm' else ''}.3f} {unit}"


def view_comparison(inputs, tables, rows):
    """Return the lines of the view's rows, a line a corner, from the printed figures checked against values.csv."""
    values_path, values, status, _ = tables[VIEW]
    if not rows:
        raise RecordError(f"{inputs.config / (VIEW + '.toml')}: no row of the view")
    lines = ["| Row | Corner | View | Extracted macro | View less macro | Limit | Status |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        if row.name not in status:
            raise RecordError(f"{inputs.signoff / VIEW / 'report.json'}: no spec item for row {row.name}")
        found = corner_values(row, values, values_path)
        stem, difference_name = view_names(row)
        about = (row.about[0].upper() + row.about[1:]).replace("|", "\\|")
        for corner in row.corners:
            log = inputs.signoff / VIEW / "spec" / row.bench / corner / VIEW_LOG
            view, macro, unit = printed_sides(log, stem)
            difference = printed_figure(log, difference_name) if difference_name else view - macro
            judged = difference if difference_name else view

            # a log and a values.csv of two different runs would not agree
            if not math.isclose(judged, found[corner], rel_tol=1e-4, abs_tol=1e-9):
                raise RecordError(f"{log}: printed {difference_name or row.figure.partition('.')[2]} = {judged:g}, "
                                  f"but {values_path} holds {found[corner]:g} for row {row.name} at {corner}")
            lines.append(f"| {about} ({row.name}) | {corner} | {view_formatted(view, unit)} | "
                         f"{view_formatted(macro, unit)} | {view_formatted(difference, row.unit, signed=True)} | "
                         f"{row.limit} | {status[row.name]} |")
    return lines


def read_view(inputs, tables, rows, models):
    """Return everything that the view's section shows, after checking it."""
    pins, defaults = read_view_source(inputs.view_source, subcircuit_ports(inputs.subcircuit))
    run, cards = read_view_cards(inputs.view_lib, defaults, inputs.view_source.name)
    own = [row for row in rows if of_view(row)]
    comparison = view_comparison(inputs, tables, own)
    log = inputs.signoff / VIEW / "spec" / VIEW_STEP_BENCH / "tt" / VIEW_LOG
    im3_steps = {side: printed_figure(log, f"{side}_{VIEW_STEP_FIGURE}") for side in VIEW_SIDES}
    time_steps = {}
    for row in own:
        if row.bench not in time_steps:
            time_steps[row.bench] = view_step_ps(inputs.signoff / VIEW / "spec" / row.bench / row.corners[0] / VIEW_LOG)

    # the RF response that the view leaves out, from the model's transconductor at tt
    path, model = models["tt"]
    y1, y1_f2 = (complex(*records.series(model, path, "record", "transconductor", name, length=2))
                 for name in ("y1", "y1_f2"))
    if y1 == 0:
        raise RecordError(f"{path}: record.transconductor.y1 is zero")
    rf_droop = 20 * math.log10(abs(y1_f2) / abs(y1))
    return {"pins": pins, "defaults": defaults, "run": run, "cards": cards, "comparison": comparison, "im3_steps": im3_steps,
            "time_steps": time_steps, "rf_droop": rf_droop, "verdict": tables[VIEW][3]["verdict"]}


def view_pin_lines():
    lines = ["| Pin | What the view does |", "| --- | --- |"]
    lines += [f"| {', '.join(names)} | {behaviour} |" for names, behaviour in VIEW_PINS]
    return lines


def view_parameter_lines(cards):
    lines = ["| Parameter | Unit | Meaning | tt | slow | fast |", "| --- | --- | --- | --- | --- | --- |"]
    for name in cards["tt"]:
        unit, scale, meaning = VIEW_PARAMETERS[name]
        cells = " | ".join(f"{cards[corner][name] * scale:.4g}" for corner in CORNERS)
        lines.append(f"| {name} | {unit} | {meaning} | {cells} |")
    return lines


def default_sentence(cards, defaults, source):
    """Name the parameters that the cards leave at the module's defaults, if any."""
    left = [name for name in defaults if name not in cards["tt"]]
    if not left:
        return []
    shown = [f"{name} ({VIEW_PARAMETERS[name][2]}) at {defaults[name] * VIEW_PARAMETERS[name][1]:g} "
             f"{VIEW_PARAMETERS[name][0]}".rstrip() for name in left]
    listed = shown[0] if len(shown) == 1 else ", ".join(shown[:-1]) + f" and {shown[-1]}"
    return ["", f"The cards leave {listed}, the {'default' if len(left) == 1 else 'defaults'} of {source}."]


def typical(view, name):
    """Return a parameter of the tt card, or the module's default where the card leaves it out."""
    value = view["cards"]["tt"].get(name, view["defaults"].get(name))
    if value is None:
        raise RecordError(f"view/fenmix_view.va: no parameter {name}")
    return value


def view_section(inputs, view):
    """Return the lines of the behavioural view's section."""
    run = run_of(VIEW)
    gain_step = view["time_steps"].get("view_gain")
    twotone_step = view["time_steps"].get(VIEW_STEP_BENCH)
    if gain_step is None or twotone_step is None:
        raise RecordError(f"signoff/{VIEW}.toml: no row of view_gain or {VIEW_STEP_BENCH}")
    modelled = [
        ("Conversion gain of each mode", "kc, kc_lobuf and a_if_wide set the direct, buffered and wide gains to "
         "the extracted macro's one-tone gain of each mode's model testbench"),
        ("Effective cubic of each mode", "a tanh of the transconductor whose saturation current (isat, isat_lobuf, "
         "isat_wide) is fitted so that its cubic gives the model's whole IM3 at -25 dBm on the worse side, with the "
         "quad's and the load's IM3 in it"),
        ("Commutation by the direct LO", "a tanh of LOP less LON, its knee vk_lo fitted to the extracted macro's gain "
         "against the LO level, 2 dB under, at and 2 dB over 0.4 V"),
        ("Commutation by the buffered LO", f"the limited LO, a tanh of LOBP less LOBN with a "
         f"{typical(view, 'vk_lob') * 1e3:g} mV knee (vk_lob) through one pole set by the buffered gate LO's "
         "edge (tau_lob), so that the gain hardly moves from -16 to -4 dBm"),
        ("IF response of each IF mode", "a load pole (rl and cl, or rl_wide and cl_wide) and a follower pole (tau_if "
         "or tau_if_wide), fitted in shape to the model's IF response of the mode"),
        ("IF outputs", "the followers' output resistance (ro, ro_wide) and the IF levels (v_if, v_if_wide) of the pin "
         "testbench"),
        ("Supply current", "idd, idd_lobuf and idd_wide of each mode's supply testbench"),
        ("Disabled state", "idd_off from VDD, and IFP and IFN pulled to VSS through r_off"),
        ("Large signals", "the tanh of the transconductor and a soft limit of each IF pin's swing (v_swing), so that "
         "the view compresses smoothly beyond the range that the rows below judge"),
    ]
    left_out = [
        ("Noise", "The view holds no noise source. The model's noise figure estimate from block .noise densities "
         "(section Model) stands in for it, because ngspice has no periodic noise analysis that could give the "
         "macro's own."),
        ("IM2, IF offset, LO feedthrough and mismatch", "Every path of the view is exactly balanced. These figures "
         "come from mismatch and the layout's couplings, and the rows and the model draws of sections Results over "
         "corners and IIP2 over mismatch give them."),
        ("LO at the RF pins", "The input pins are passive networks of their own, so no LO reaches the RF pins. "
         "Section LO at the RF pins gives the macro's."),
        ("RF response of the transconductor", f"The view's gm is flat, while the model's y1 at tt falls "
         f"{-view['rf_droop']:.2f} dB from 1.900 to 1.920 GHz ({MIXER}). The view therefore reads about that much "
         "high at 1.920 GHz, where the view_gain row compares it."),
        ("Wake-up time", "EN is a smooth level without delay, so the view wakes at once. The wakeup rows give the "
         "macro's."),
        ("DC level of LOP and LON", "The view commutates on LOP less LON alone, so it still converts with a DC "
         "level on the LO pins that stops the macro."),
        ("LO pins' impedance with the LO running", "The pin testbench's AC analysis runs at the switches' balanced "
         "point, so the LO pins keep the small-signal impedance of that point at every LO level."),
        ("Supply and temperature other than each card's corner", "Each card holds the figures of its own corner. The view's "
         "gain, IIP3, levels and currents move neither with VDD, which sets only the control pins' threshold, nor "
         "with the deck's temperature."),
        ("LOBUF and IFW high together", "The view composes this mode from the parameters of the two modes without "
         "a fit of its own, because no run of make view-parameters sets both."),
    ]
    steps = view["im3_steps"]
    return [
        "## Behavioural view",
        "",
        "The behavioural view is a Verilog-A model of the macro for simulating your whole receiver in ngspice. "
        f"Its module {VIEW_MODULE} (view/fenmix_view.va) has the macro's {len(view['pins'])} pins in the order of "
        "the fenmix subcircuit. OpenVAF compiles it into build/view/fenmix_view.osdi (`make build/view/fenmix_view.osdi`), and "
        "view/fenmix_view.lib holds one `.model` card for each corner. To use it:",
        "",
        "1. Load the compiled view in your deck's control block with `pre_osdi build/view/fenmix_view.osdi`, or with "
        "ngspice's `osdi` command in an interactive session.",
        "2. Include the cards with `.include view/fenmix_view.lib`.",
        "3. Place one instance whose name begins with N, as every OSDI device's must, with the pins in that order and "
        f"the card of your corner ({', '.join(f'{VIEW_MODULE}_{corner}' for corner in CORNERS)}):",
        "",
        "```",
        f"nmixer {' '.join(pin.lower() for pin in view['pins'])} {VIEW_MODULE}_tt",
        "```",
        "",
        "4. Connect the coils, the 10 uA reference into IREF and the supply of your corner, and drive EN, LOBUF and "
        "IFW at VDD level.",
        f"5. Set the transient's maximum step to {gain_step:g} ps or less, or {twotone_step:g} ps for a two-tone "
        "IM3, as the judged runs below do.",
        "",
        "view/example.sp is a whole deck at tt (one tone at 1.900 GHz and -25 dBm, the LO at 1.800 GHz, the coils and "
        "the IF load), which you run from the project's root with `ngspice -b view/example.sp`.",
        "",
        "The view's figures hold with the coils of the testbench fixture, 8.25 nH of Q 10 from DEGP and DEGN to "
        "TAIL. The view does not respond to other coils, because its tail current leaves DEGP and DEGN as a fixed "
        "current and its gain and IIP3 were fitted with the fixture's coils in place. Its figures also hold for an "
        "IF load up to what the followers' output resistance drives. IFP and IFN are Thevenin sources behind that "
        "resistance, so the gain falls with a heavier load as the macro's does, but nothing limits the current that "
        "they deliver.",
        "",
        "### Pins of the view",
        "",
        *view_pin_lines(),
        "",
        "### What the view models",
        "",
        "| Behaviour | How the view holds it |",
        "| --- | --- |",
        *[f"| {behaviour} | {how} |" for behaviour, how in modelled],
        "",
        "The view leaves these out:",
        "",
        "| Behaviour | Why |",
        "| --- | --- |",
        *[f"| {behaviour} | {why} |" for behaviour, why in left_out],
        "",
        "### Parameters of each corner",
        "",
        f"The cards are generated by view/parameters.py from the runs of {view['run']}, as the header of "
        "view/fenmix_view.lib says. Those runs are the extracted macro's pin, supply and gain testbenches and the "
        "model testbench of each mode, at every corner. Make the file again with `make view-parameters` rather than "
        "editing it.",
        "",
        *view_parameter_lines(view["cards"]),
        *default_sentence(view["cards"], view["defaults"], "view/fenmix_view.va"),
        "",
        "### View against the transistors",
        "",
        f"`{run}` runs the project's gain, supply, two-tone and wide gain testbenches once with the view in "
        "place of the macro and once with the extracted macro, at the same stimulus, and judges the view's figure "
        f"less the macro's (the view against the whole extracted macro, verdict {view['verdict']}). The view ran at a maximum step "
        f"of {gain_step:g} ps in the gain testbenches and {twotone_step:g} ps in the two-tone, the macro at its "
        "testbenches' own. The view_if_off row judges the view's own disabled output, so its limit holds for the "
        "view's column.",
        "",
        *view["comparison"],
        "",
        "The two-tone testbench also steps both tones by 3 dB to -22 dBm and checks that the IM3 rises by "
        f"{tones.IM3_STEP_DB:g} +/- {tones.IM3_STEP_WINDOW_DB:g} dB, the 3:1 slope. It rose by {steps['view']:.2f} dB "
        f"on the view and {steps['macro']:.2f} dB on the extracted macro at tt ({run}).",
        "",
    ]


# document


def document(inputs, rows):
    """Return the datasheet text, and the curves to plot, after every input has been read."""
    tables, verdicts = read_runs(inputs)
    default_rows = [row for row in rows if not of_view(row) and not buffered(row) and not wide(row)]
    table = results_table(inputs, tables, default_rows, "default mode")
    drawn = layout_figures(inputs)
    macro_area, macro_wiring = drawn.pop(MACRO)
    macro_width, macro_height, pins = macro_pins(inputs)
    models = read_models(inputs)
    mode_model = read_mode_model(inputs)
    view = read_view(inputs, tables, rows, models)
    common_mode = logged_figures(inputs, "supply", "run.log", "if_cm_v")
    lo_levels = logged_figures(inputs, "twotone", "post.log", "lo_at_rf_dbm")
    transistors = transistor_spectrum(inputs)
    lo = sweep(inputs, "lo_drive", ("corner", "lo_step_db", "a_lo_v", "gain_db", "iip3_dbm", "status"))
    temperature = sweep(inputs, "temperature", ("corner", "vdd_v", "temp_c", "gain_db", "iip3_dbm", "twotone_status",
                                                "sat_margin_mv", "tightest_device", "headroom_status"))
    power = sweep(inputs, "input_power", ("pin_nominal_dbm", "pin_dbm", "gain_db", "iip3_dbm", "floor_margin_db", "status"))
    coil = sweep(inputs, "coil_capacitance", ("corner", "c_coil_ff", "gain_db", "iip3_dbm", "status"))
    degeneration = sweep(inputs, "degeneration_resistance", ("corner", "added_ohm", "gain_db", "iip3_dbm", "status"))
    iip2 = sweep(inputs, "iip2_check", ("transistor_iip2_dbm", "pin_dbm", "model_iip2_step_dbm"))
    tolerance = sweep(inputs, "tolerance", ("run", "reltol", "max_step_s", "im3_low_dbv", "im3_high_dbv",
                                            "im3_move_db", "iip3_dbm", "status"))
    response = sweep(inputs, "if_response", ("mode", "corner", "source", "if_mhz", "gain_db", "model_gain_db",
                                             "if_1db_mhz", "if_3db_mhz", "status"))
    modes = if_modes(response)
    wide_mode = sweep(inputs, "wide_mode", ("corner", "lo", "gain_db", "iip3_dbm", "status"))
    spread = sweep(inputs, "iip2_spread", ("sample", "iip2_dbm", "pin_dbm", "im2_floor_margin_db", "model_iip2_dbm",
                                           "model_minus_transistors_db", "lo_feedthrough_mv", "feedthrough_rank_pct",
                                           "random_iip2_dbm", "random_floor_margin_db", "random_rank_pct",
                                           "status", "medians"))
    lo_buffer = sweep(inputs, "lo_buffer", ("corner", "lo_dbm", "a_lob_v", "gain_db", "iip3_dbm", "pin_dbm",
                                            "floor_margin_db", "lo_peak_v", "lo_edge_ps", "status"))
    iip2_lobuf = sweep(inputs, "iip2_lobuf", ("sample", "iip2_dbm", "im2_uv", "pin_dbm", "im2_floor_margin_db",
                                              "lo_at_rf_dbm", "aim"))

    text = [
        "# Fenmix mixer datasheet",
        "",
        "This datasheet is generated by `make datasheet` (scripts/datasheet.py). It is written from the last "
        f"`signoff run` of every configuration in signoff/ (build/signoff/NAME: spec/values.csv, report.json and the "
        "run folders under spec/) and from the recorded sweeps in doc/sweeps. Edit the generator, not this file.",
        "",
        "The sign-off verdicts of those runs were "
        + ", ".join(f"{verdicts[name]} ({name}.toml)" for name in CONFIGS)
        + ". Every figure says whether it comes from the model, the schematic or the extracted layout, and which run "
        "made it. \"Extracted\" means that the whole macro is extracted as one layout (C only). Every transistor "
        "figure of fenmix.toml, fenmix_macro.toml and fenmix_view.toml is judged that way, with the two degeneration "
        "coils, their routes and the coil terminal capacitance in the testbench fixture outside the macro. A leaf's "
        "own row (fenmix_bias.conversion_gain_extracted and the like) is judged with that leaf alone extracted.",
        "",
        "## Design",
        "",
        "Fenmix is a double-balanced Gilbert-cell down-conversion mixer for a 1.9 GHz receive path, built in SKY130 "
        "at 1.8 V. An nfet_01v8_lvt differential pair converts the RF voltage to current. Each source of the pair is "
        "degenerated by a res_high_po resistor in series with an 8.25 nH coil of Q 10 outside the macro, which raises "
        "the IIP3 at RF without a DC drop or thermal noise. A quad of nfet_01v8_lvt switches commutates the current "
        "with the 1.800 GHz LO into res_high_po loads, and two pfet_01v8_lvt current sources, each degenerated by a "
        "res_high_po resistor, inject about a third of each side's DC current at the outputs, so the loads can be larger "
        "for the same drop. Two body-tied nfet_01v8 source "
        "followers drive the 100 MHz IF. A mirror of the 10 uA reference biases every branch, and a replica stack sets "
        "the RF and LO common modes. While EN is low every branch is off and the IF outputs are held at VSS. "
        "With LOBUF high an LO buffer on the macro lets the mixer run from a small LO instead (section Buffered LO "
        "mode). With IFW high the IF stays flat to a wider band, so that you can run the mixer at an IF of up to "
        "300 MHz (section Wide-IF mode). A behavioural Verilog-A view of the macro lets you simulate your whole "
        "receiver (section Behavioural view).",
        "",
        "## Pins",
        "",
        *pin_lines(pins),
        "",
        "The direction, use, side, metal and width of each pin are read from the macro's LEF, which `make lef` writes "
        "with Magic from the macro's GDS (build/lef/fenmix.lef). The width is the length of the pin's shape along "
        "the edge of the macro, and a supply strap that runs into a corner is given on both of its sides.",
        "",
        "You can place the macro in xschem with xschem/fenmix.sym, whose pins follow the port order of the fenmix subcircuit.",
        "",
        "![fenmix symbol](fenmix_symbol.png)",
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "| --- | --- |",
        "| Supply | 1.62 to 1.98 V |",
        "| Temperature | -40 to 85 C |",
        "| Corners | tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), "
        "fast (ff, 1.98 V, 85 C, resistors and capacitors low) |",
        "| RF tones | 1.900 and 1.920 GHz, -25 dBm each across 100 ohm at the pins |",
        "| LOBUF | low, for the direct LO on LOP and LON |",
        "| IFW | low, for the 100 MHz IF |",
        "| LO | 1.800 GHz sine, 0.4 V peak per side from 50 ohm |",
        "| Buffered LO pins | LOBP and LOBN on 50 ohm sources at zero amplitude, or running at up to -4 dBm "
        "across the termination |",
        "| IF load | 2 pF per side and 1 kohm across |",
        "| Coil terminal capacitance | under 100 fF per side from your floorplan |",
        "",
        "## Results over corners",
        "",
        "The rows below are those of the default mode, with the direct LO. "
        "Gain and IIP3 are referred to the differential RF voltage at the pins, with power across 100 ohm, and the "
        "worse of the two tones is given. A cell reads \"not judged\" where the specification holds the row at other "
        "corners only. The offset row is |mean| + 3 sigma of 30 mismatch samples of the extracted macro. The wakeup row "
        "is timed from EN rising with VDD settled.",
        "",
        table,
        "",
        "### LO at the RF pins",
        "",
        "The LO reaches the RF pins through the same RF-to-LO couplings of the macro that give the mixer its systematic "
        "IM2, and travels from there towards the LNA. The figure is the differential RF-pin voltage at exactly "
        "1.800 GHz in the two-tone testbench's base record, as power across 100 ohm "
        f"(extracted, {MIXER}).",
        "",
        "| Figure | tt | slow | fast |",
        "| --- | --- | --- | --- |",
        "| LO at the RF pins, differential | " + " | ".join(formatted(lo_levels[corner], "dBm") for corner in CORNERS)
        + " |",
        "",
    ]

    text += buffered_section(inputs, tables, rows, pins, models, mode_model, lo_levels, spread, iip2_lobuf, lo_buffer)
    text += wide_section(inputs, tables, rows, pins, response, modes, wide_mode)
    text += view_section(inputs, view)

    # model
    text += [
        "## Model",
        "",
        "The model's block decks take the schematic leaves at each corner with the wiring capacitance of the whole "
        "macro's extraction, lumped by net, and the numpy and scipy model predicts the mixer from them. The model "
        f"testbench compares its gain with one run of the extracted macro. Every figure below is from the model bench of `{MIXER}` "
        "(build/signoff/fenmix/spec/model/CORNER/model.json). The noise figure is an estimate from block .noise "
        "densities, because ngspice has no periodic noise analysis.",
        "",
        "| Figure | tt | slow | fast |",
        "| --- | --- | --- | --- |",
    ]
    for name in MODEL_FIGURES:
        about, unit = MODEL_LABELS[name]
        cells = [formatted(models[corner][1]["figures"][name], unit) for corner in CORNERS]
        text.append(f"| {about} | " + " | ".join(cells) + " |")
    iip2_path, iip2_target, iip2_rows = iip2
    check = iip2_rows[0]
    text += [
        "",
        f"The IIP2 coefficients are checked against a whole-mixer two-tone at tt "
        f"({records.sweep_figure(check, iip2_path, 'pin_dbm'):.1f} dBm a tone) with the same 2 mV threshold step on "
        f"every finger of quad switch M1 (extracted, {iip2_target}): "
        f"{float(check['transistor_iip2_dbm']):+.2f} dBm on the transistors against "
        f"{float(check['model_iip2_step_dbm']):+.2f} dBm from the model, with the whole macro extracted. The step's IM2 "
        f"at the IF is the small residual of two terms that nearly cancel, the quad's own IM2 and the IM2 that the "
        f"step's output offset turns differential in the load, so the model cannot place it closely"
        + (", and it reads the lower IIP2, the conservative side." if float(check["model_iip2_step_dbm"])
           < float(check["transistor_iip2_dbm"]) else "."),
        "",
    ]

    # layout and the degeneration path
    degeneration_path, degeneration_target, degeneration_rows = degeneration
    by_point = {(row["corner"], records.sweep_figure(row, degeneration_path, "added_ohm")): row
                for row in good(degeneration_rows)}
    for key in (("fast", 0.0), ("fast", 2.8), ("slow", 0.0), ("slow", 2.8)):
        if key not in by_point:
            raise RecordError(f"{degeneration_path}: no good row at {key[0]} with {key[1]:g} ohm added")
    gain_move = (records.sweep_figure(by_point[("fast", 2.8)], degeneration_path, "gain_db")
                 - records.sweep_figure(by_point[("fast", 0.0)], degeneration_path, "gain_db"))
    iip3_move = (records.sweep_figure(by_point[("slow", 2.8)], degeneration_path, "iip3_dbm")
                 - records.sweep_figure(by_point[("slow", 0.0)], degeneration_path, "iip3_dbm"))
    text += [
        "## Layout",
        "",
        "The macro is drawn by layout/fenmix.tcl, which places the drawn leaves and straps them. Its DRC, LVS, "
        "C-only extraction and LEF are judged in its own configuration of kind analog, fenmix_macro.toml.",
        "",
        "| Figure | Value | Source |",
        "| --- | --- | --- |",
        f"| Macro size, width x height | {macro_width:.2f} x {macro_height:.2f} um | SIZE of the LEF from `make lef` |",
        f"| Macro area | {macro_area:,.0f} um2 | extracted, {run_of('fenmix_macro')} |",
        f"| Macro wiring capacitance | {macro_wiring:.0f} fF | extracted, {run_of('fenmix_macro')} |",
        "",
        "![fenmix layout](fenmix_layout.png)",
        "",
        "Every leaf is drawn by a Magic script of its own (layout/NAME.tcl) from the kit's device generators, and "
        "passes DRC and LVS in its own configuration of kind analog.",
        "",
        "| Leaf | Contents | Area (um2) | Wiring capacitance (fF) | Source |",
        "| --- | --- | --- | --- | --- |",
        *[f"| {leaf} | {LEAF_ROLES[leaf]} | {area:,.0f} | {wiring:.0f} | extracted, {run_of(leaf)} |"
          for leaf, (area, wiring) in drawn.items()],
        f"| all leaves | | {sum(area for area, _ in drawn.values()):,.0f} | | |",
        "",
        *[f"![{leaf} layout]({leaf}_layout.png)" for leaf in LEAVES],
        "",
        "| Figure | Value | Source |",
        "| --- | --- | --- |",
        f"| Gain at fast with 2.8 ohm more in each degeneration path | {gain_move:+.2f} dB | "
        f"extracted, {degeneration_target} |",
        f"| IIP3 at slow with 2.8 ohm more in each degeneration path | {iip3_move:+.2f} dB | "
        f"extracted, {degeneration_target} |",
        "",
        "The extraction is capacitance only, so the series resistance of the drawn degeneration path (about 2.8 ohm "
        "with contacts, against 21 ohm of Rs) is not in any extracted figure above. The last two lines give its "
        "effect. The wiring figure of fenmix_cm counts the metal4 over metal3 under each MIM top plate as wiring "
        "beside the MIM device, about 45 fF a unit.",
        "",
    ]

    # curves
    power_path, power_target, power_rows = power
    lo_path, lo_target, lo_rows = lo
    temperature_path, temperature_target, temperature_rows = temperature
    coil_path, coil_target, coil_rows = coil
    tolerance_path, tolerance_target, tolerance_rows = tolerance
    runs = {row["run"]: row for row in tolerance_rows}
    for name in ("nominal", "halved", "move"):
        if name not in runs or runs[name]["status"] != "ok":
            raise RecordError(f"{tolerance_path}: no {name} row without a failure")
    iip3_move = (records.sweep_figure(runs["halved"], tolerance_path, "iip3_dbm")
                 - records.sweep_figure(runs["nominal"], tolerance_path, "iip3_dbm"))
    text += [
        "## Curves",
        "",
        "The transistor points of these curves come from the make targets that each caption names, recorded in "
        "doc/sweeps on the circuit of the sign-off runs above.",
        "",
        "### Gain and IIP3 against input power",
        "",
        "![Gain and IIP3 against input power](datasheet_input_power.png)",
        "",
        f"The lines are the model sweep at tt ({MIXER}, P1dB {models['tt'][1]['sweep']['p1db_dbm']:+.1f} dBm). "
        f"The points are the extracted mixer at tt, one two-tone record a point without the 3 dB step check "
        f"({power_target}).",
        *notes(failures(power_rows, lambda row: f"{row['pin_nominal_dbm']} dBm")),
        "",
        "### Output spectrum",
        "",
        "![Two-tone output spectrum](datasheet_spectrum.png)",
        "",
        f"The line is the differential IF of the extracted mixer at tt ({MIXER}, the two-tone testbench's base "
        f"record, IIP3 {transistors[2].iip3_dbm:+.2f} dBm). The points are the model's output tones at "
        f"{models['tt'][1]['spectrum']['pin_dbm']:.0f} dBm a tone.",
        "",
        "### IF response",
        "",
        "![Gain against IF frequency](datasheet_if_response.png)",
        "",
        f"The RF tone stays at 1.900 GHz, -25 dBm at the pins, and the LO moves to set the IF. The lines are the "
        f"model's small-signal gain at tt and fast ({response[1]}), in which the load and the buffer carry the IF "
        f"response. The points are the {points_of(response[1])}, one tone a point with a 50 ns record ({response[1]}). "
        "The solid lines and filled points are the default mode's, which the table and sentences below give, and "
        "the dashed lines and open points the wide mode's (section Wide-IF mode).",
        "",
        f"| Corner | IF (MHz) | Gain, {sweep_kind(response[1])} (dB) | Gain, model (dB) |",
        "| --- | --- | --- | --- |",
        *[f"| {row['corner']} | {row['if_mhz']} | {row['gain_db']} | {row['model_gain_db']} |"
          for row in good(modes["default"]) if row["source"] == "transistors"],
        "",
        *if_corner_lines(response[0], modes["default"]),
        *notes(failures(modes["default"],
                        lambda row: f"{row['source']} at {row['corner']}, {row['if_mhz'] or 'line'} MHz")),
        "",
        "### LO drive",
        "",
        "![Gain and IIP3 against LO drive](datasheet_lo_drive.png)",
        "",
        f"The LO source amplitude is stepped from -4 to +4 dB around 0.4 V peak per side (extracted, {lo_target}). "
        + span_sentence(lo_path, good(lo_rows), "lo_step_db", "dB of LO drive"),
        *notes(failures(lo_rows, lambda row: f"{row['corner']}, {row['lo_step_db']} dB")),
        "",
        "### Temperature",
        "",
        "![Gain, IIP3 and headroom against temperature](datasheet_temperature.png)",
        "",
        f"Each process corner keeps its own supply (tt 1.8 V, slow 1.62 V, fast 1.98 V) while the temperature is "
        f"stepped (extracted, {temperature_target}). The headroom is the least Vds - Vdsat of every device that "
        "must stay saturated over one 50 ns beat of the two-tone.",
        "",
        "| Corner | Temperature (C) | Gain (dB) | IIP3 (dBm) | Least Vds - Vdsat (mV) | Tightest device |",
        "| --- | --- | --- | --- | --- | --- |",
        *temperature_lines(temperature_path, temperature_rows),
        *notes(failures(temperature_rows, lambda row: f"two-tone at {row['corner']}, {row['temp_c']} C", "twotone_status")
               + failures(temperature_rows, lambda row: f"headroom at {row['corner']}, {row['temp_c']} C",
                          "headroom_status")),
        "",
        "### Coil terminal capacitance",
        "",
        "![Gain against coil terminal capacitance](datasheet_coil_capacitance.png)",
        "",
        "The capacitance is added in the testbench fixture from each of DEGP and DEGN to VSS, beside the fixture's "
        "20 fF routes to the coils (extracted, "
        f"{coil_target}). It resonates with the coil and raises the degeneration at 1.9 GHz. "
        + span_sentence(coil_path, good(coil_rows), "c_coil_ff", "fF per side"),
        "",
        "| Corner | Added capacitance per side (fF) | Gain (dB) | IIP3 (dBm) |",
        "| --- | --- | --- | --- |",
        *[f"| {row['corner']} | {row['c_coil_ff']} | {row['gain_db']} | {row['iip3_dbm']} |" for row in good(coil_rows)],
        *notes(failures(coil_rows, lambda row: f"{row['corner']}, {row['c_coil_ff']} fF")),
        "",
        "### IF common mode",
        "",
        "![IF common mode over the corners](datasheet_if_common_mode.png)",
        "",
        f"The mean of IFP and IFN while enabled, from the supply testbench (extracted, {MIXER}): "
        + ", ".join(f"{value:.3f} V at {corner}" for corner, value in common_mode.items()) + ".",
        "",
        "### IIP2 over mismatch",
        "",
        "![IIP2 histogram of the model draws](datasheet_iip2.png)",
        "",
        f"The histogram holds the IIP2 of {DRAWS} mismatch draws of the model at tt ({MIXER}). The marks on its "
        f"axis are the random parts of the extracted macro's fixed-seed mismatch samples at tt, "
        f"two tones of -15 dBm ({spread[1]}).",
        "",
        *spread_lines(spread),
        "",
        "### Noise contributions",
        "",
        "![Noise contributions](datasheet_noise.png)",
        "",
        f"The shares are those of the model's noise figure estimate from block .noise densities at each corner "
        f"({MIXER}). The image groups are the source's own noise and the transconductor's noise at 1.700 GHz, "
        "which the mixer folds onto the same IF, because nothing in front of the pair filters the image.",
        "",
        *noise_lines(models),
        "",
        "## Accuracy",
        "",
        f"With reltol and the maximum step of the two-tone testbench halved, the IM3 at tt moves by "
        f"{records.sweep_figure(runs['move'], tolerance_path, 'im3_move_db'):.2f} dB and the IIP3 by "
        f"{iip3_move:+.2f} dB (extracted, {tolerance_target}). Read every transistor IIP3 in this datasheet as "
        "carrying about that much integration error.",
        "",
    ]
    curves = {
        "input_power": lambda out: plot_input_power(out, models, power),
        "spectrum": lambda out: plot_spectrum(out, models, transistors),
        "lo_drive": lambda out: plot_lo_drive(out, lo),
        "temperature": lambda out: plot_temperature(out, temperature),
        "coil": lambda out: plot_coil(out, coil),
        "if_common_mode": lambda out: plot_if_common_mode(out, common_mode),
        "iip2": lambda out: plot_iip2(out, models, spread),
        "if_response": lambda out: plot_if_response(out, response, modes),
        "noise": lambda out: plot_noise(out, models),
        "lo_buffer": lambda out: plot_lo_buffer(out, lo_buffer),
        "noise_lobuf": lambda out: plot_noise_lobuf(out, models, mode_model),
    }
    for path, rows_of in ((power_path, power_rows), (lo_path, lo_rows), (coil_path, coil_rows)):
        if not good(rows_of):
            raise RecordError(f"{path}: no point without a failure")
    return "\n".join(text), curves


def if_corner_lines(path, rows):
    """Say where the model's gain falls 1 dB and 3 dB below its 100 MHz value at each corner."""
    lines = []
    for row in good(rows):
        if row["source"] == "model" and not row["if_mhz"]:
            lines.append(band_sentence(path, row))
    if not lines:
        raise RecordError(f"{path}: no model corner frequencies")
    return [" ".join(lines)]


def band_sentence(path, row):
    """Say where one corner's model line falls 1 and 3 dB, or that it ends first."""
    one, _ = bandwidth(path, row, "if_1db_mhz")
    three, _ = bandwidth(path, row, "if_3db_mhz")
    start = f"At {row['corner']} the model's gain"
    if one.startswith(BEYOND):
        return f"{start} stays within 1 dB of its 100 MHz value up to {one.removeprefix(BEYOND)} MHz, the end of its line."
    if three.startswith(BEYOND):
        return (f"{start} is 1 dB below its 100 MHz value at {one} MHz and stays within 3 dB of it up to "
                f"{three.removeprefix(BEYOND)} MHz, the end of its line.")
    return f"{start} is 1 dB below its 100 MHz value at {one} MHz and 3 dB below at {three} MHz."


def sample_rows(spread):
    """Return the rows of the mismatch samples, refusing a record without any."""
    path, _, rows = spread
    samples = [row for row in rows if row["sample"] not in SPREAD_SUMMARY and row["sample"] != SPREAD_SYSTEMATIC]
    if not samples:
        raise RecordError(f"{path}: no sample rows")
    return samples


def spread_systematic(spread):
    """Return the row of the layout's own IIP2 without mismatch, refusing a missing one."""
    path, _, rows = spread
    summary = {row["sample"]: row for row in rows}
    if SPREAD_SYSTEMATIC not in summary:
        raise RecordError(f"{path}: no row '{SPREAD_SYSTEMATIC}'")
    systematic = summary[SPREAD_SYSTEMATIC]
    if systematic["status"] not in records.READ:
        raise RecordError(f"{path}: the systematic row {systematic['status']}")
    return systematic


def systematic_bound(systematic, path):
    """Return the lower bound of a systematic row whose difference held no IM2 clear of its floor, or None."""
    if systematic["status"] == "ok":
        return None
    return f"{records.sweep_figure(systematic, path, 'iip2_above_dbm'):+.1f} dBm"


def spread_lines(spread):
    """Return the layout's own IIP2 and the table of the mismatch samples beside the model's draws."""
    path, target, rows = spread
    summary = {row["sample"]: row for row in rows}
    for name in SPREAD_SUMMARY:
        if name not in summary:
            raise RecordError(f"{path}: no row '{name}'")
    systematic = spread_systematic(spread)
    bound = systematic_bound(systematic, path)
    if bound is None:
        own = (f"{records.sweep_figure(systematic, path, 'iip2_dbm'):+.2f} dBm, "
               f"{records.sweep_figure(systematic, path, 'im2_floor_margin_db'):.1f} dB above the floor of that "
               f"difference. The model's core deck reads "
               f"{records.sweep_figure(systematic, path, 'model_iip2_dbm'):+.2f} dBm "
               f"({systematic['model_minus_transistors_db']} dB, {systematic['medians']}).")
    else:
        own = (f"above {bound}, because that difference holds no IM2 clear of its floor (its IM2 bin lies "
               f"{records.sweep_figure(systematic, path, 'im2_floor_margin_db'):.1f} dB above the floor, and an IM2 "
               f"10 dB above it would have been read). The model's core deck reads "
               f"{records.sweep_figure(systematic, path, 'model_iip2_dbm'):+.2f} dBm, under that bound.")
    lines = [f"The layout's own IIP2, without mismatch, is read from the difference of two runs that share their "
             f"integration error, the macro as extracted and the same with every RF-to-LO coupling capacitor "
             f"removed ({target}): {own}",
             "",
             "Each sample's random part is the sample less the run without mismatch, because each record alone lies "
             "near its own floor.",
             "",
             "| Sample | Random IIP2 (dBm) | Its floor margin (dB) | Share of the model's random draws below (%) "
             "| LO at the IF (mV) | Share of model draws below (%) |",
             "| --- | --- | --- | --- | --- | --- |"]
    every = sample_rows(spread)
    samples = good(every)
    lines += [f"| {row['sample']} | {row['random_iip2_dbm']} | {row['random_floor_margin_db']} | "
              f"{row['random_rank_pct']} | {row['lo_feedthrough_mv']} | {row['feedthrough_rank_pct']} |"
              for row in samples]
    lines += notes(failures(every, lambda row: f"sample {row['sample']}"))
    gap = summary["samples less model"]
    samples_median = summary["median of the samples"]
    model_median = summary["median of the model's draws"]
    ratio = gap["lo_feedthrough_mv"].removeprefix("x ")
    lines += ["", f"The samples' median random IIP2 is {samples_median['random_iip2_dbm']} dBm against "
              f"{model_median['random_iip2_dbm']} dBm for the model's random draws, and their median LO feedthrough "
              f"is {ratio} times the model's. A median of {len(samples)} samples spreads too widely to "
              f"judge the model, so these figures are for information only."]
    return lines


def span_sentence(path, rows, column, unit):
    """Say how far gain and IIP3 move at each corner between the ends of a sweep."""
    parts = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = sorted((row for row in rows if row["corner"] == corner), key=lambda row: float(row[column]))
        if len(mine) < 2:
            continue
        first, last = mine[0], mine[-1]
        gain = records.sweep_figure(last, path, "gain_db") - records.sweep_figure(first, path, "gain_db")
        iip3 = records.sweep_figure(last, path, "iip3_dbm") - records.sweep_figure(first, path, "iip3_dbm")
        parts.append(f"at {corner} the gain moves by {gain:+.2f} dB and the IIP3 by {iip3:+.2f} dB "
                     f"from {first[column]} to {last[column]} {unit}")
    if not parts:
        raise RecordError(f"{path}: no corner with two points without a failure")
    text = "; ".join(parts)
    return text[0].upper() + text[1:] + "."


def notes(lines):
    if not lines:
        return []
    return ["", "These points failed and are not plotted: " + "; ".join(lines) + "."]


def temperature_lines(path, rows):
    lines = []
    for row in rows:
        cells = [row[name] if row[status] == "ok" else "failed" for name, status in (
            ("gain_db", "twotone_status"), ("iip3_dbm", "twotone_status"), ("sat_margin_mv", "headroom_status"),
            ("tightest_device", "headroom_status"))]
        lines.append(f"| {row['corner']} | {row['temp_c']} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the sign-off outputs of every configuration")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "doc" / "sweeps")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef" / "fenmix.lef", help="the macro's LEF")
    parser.add_argument("--subcircuit", type=Path, default=ROOT / "spice" / "fenmix.spice",
                        help="netlist that holds the macro's .subckt line")
    parser.add_argument("--view-lib", type=Path, default=VIEW_LIB, help="the behavioural view's cards of every corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.md and its curves")
    args = parser.parse_args()
    inputs = Inputs(args.signoff, args.sweeps, args.config, args.lef, args.subcircuit, args.view_lib)

    # read every input before anything is written
    try:
        progress(f"reading {args.signoff}, {args.sweeps}, {args.lef} and {args.view_lib}")
        text, curves = document(inputs, read_rows(args.config))
    except (RecordError, tones.TwoToneError) as error:
        print(f"datasheet: failed, {error}", file=sys.stderr)
        return 1

    # write the curves and the text
    args.out.mkdir(parents=True, exist_ok=True)
    for draw in curves.values():
        draw(args.out)
    (args.out / "datasheet.md").write_text(text)
    progress(f"wrote {args.out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
