"""Mismatch decks of the mixer model."""
import math
import re
from pathlib import Path

import numpy as np

from fenmix import records, spice
from fenmix.decks import MODEL, coil_and_route_values, compose, parameter_lines
from fenmix.spice import SpiceError

INSTANCES = 60
SEED = 11
PAIR_STEP_V = 0.01
STEP_AGREEMENT = 0.2
SWITCH_STEP_V = 0.005
LEAST_SAMPLES = 30
progress = spice.reporter("mismatch")


class SpreadError(SpiceError):
    """A mismatch or noise figure that cannot be trusted."""


def mismatch_header(header, run_dir, seed=SEED):
    """Write a copy of the corner header with mismatch on and a fixed seed."""
    text = Path(header).read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
    option = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
    for pattern, name in ((switch, "MC_MM_SWITCH"), (option, "seed")):
        if len(pattern.findall(text)) != 1:
            raise SpreadError(f"{header}: expected one {name} line, found {len(pattern.findall(text))}")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = option.sub(f".option seed={seed}", text)
    path = Path(run_dir) / "header_mismatch.spice"
    path.write_text("* corner header with mismatch on and a fixed seed, for the mismatch decks alone\n" + text)
    return path


def read_sweep(path, names, rows):
    """Return {name: column} of a DC sweep record written by wrdata, refusing a short or garbled one."""
    _, columns = records.read_wrdata(path, names, sweep=True, rows=rows, error=SpreadError)
    return {name: columns[name.lower()] for name in names}


def sigma(samples, name):
    """Return the sample sigma of an instance-to-instance difference."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < LEAST_SAMPLES:
        raise SpreadError(f"{name}: {len(samples)} samples, at least {LEAST_SAMPLES} are needed")
    value = float(np.std(samples, ddof=1))
    if not math.isfinite(value) or value <= 1e-9 * float(np.max(np.abs(samples))):
        raise SpreadError(f"{name}: sigma is {value}, so the instances did not draw their own mismatch")
    return value


def unit_column(prefix, unit, name):
    return f"{prefix}.xu{unit}.{name}"


def unit_rows(columns, name, instances):
    """Return the column of one source of every instance, a row an instance."""
    return np.array([columns[unit_column("v", unit, name)] for unit in range(1, instances + 1)])


# Operating point

OPERATING_COLUMNS = ("v(rfp_g)", "v(rfn_g)", "v(lop_g)", "v(lon_g)", "v(dp)", "v(dn)", "v(tail)", "v(nb_tail)",
                     "v(outp)", "v(outn)", "v(pb_load)", "v(nb_buf)", "vdrain_p#branch", "vdrain_n#branch",
                     "vquad_p#branch", "vquad_n#branch")


def operating_from(path):
    """Return the operating point of the mismatch decks from the core block's record at rest."""
    columns = {name: float(value[0]) for name, value in read_sweep(path, OPERATING_COLUMNS, 1).items()}

    def mean(first, second):
        return (columns[first] + columns[second]) / 2

    point = {
        "v_gate": mean("v(rfp_g)", "v(rfn_g)"),
        "v_lo": mean("v(lop_g)", "v(lon_g)"),
        "v_drain": mean("v(dp)", "v(dn)"),
        "v_tail": columns["v(tail)"],
        "v_nb_tail": columns["v(nb_tail)"],
        "v_out": mean("v(outp)", "v(outn)"),
        "v_pb_load": columns["v(pb_load)"],
        "v_nb_buf": columns["v(nb_buf)"],
        "id_side": mean("vdrain_p#branch", "vdrain_n#branch"),
        "i_side": mean("vquad_p#branch", "vquad_n#branch"),
    }
    if not point["id_side"] > 0 or not point["i_side"] > 0:
        raise SpreadError(f"{path}: the core block at rest carries {point['id_side']:.3g} A a side, it is not biased")
    return point


# Mismatch samples


def relative_difference(first, second):
    return (first - second) / ((first + second) / 2)


def pair_samples(path, instances=INSTANCES):
    """Return the current and second-order imbalance of every transconductor, and the latter over 20 mV."""
    names = ["v-sweep"] + [unit_column("v", unit, f"{side}#branch") for unit in range(1, instances + 1)
                           for side in ("vp", "vn")]
    columns = read_sweep(path, names, 5)
    if not np.allclose(columns["v-sweep"], PAIR_STEP_V * np.arange(-2, 3), atol=1e-9):
        raise SpreadError(f"{path}: gate steps {columns['v-sweep']} are not 10 mV from -20 to +20 mV")

    positive, negative = (unit_rows(columns, f"{side}#branch", instances) for side in ("vp", "vn"))

    # second difference of each side over one and over two gate steps
    return (relative_difference(positive[:, 2], negative[:, 2]),
            relative_difference(positive[:, 3] - 2 * positive[:, 2] + positive[:, 1],
                                negative[:, 3] - 2 * negative[:, 2] + negative[:, 1]),
            relative_difference(positive[:, 4] - 2 * positive[:, 2] + positive[:, 0],
                                negative[:, 4] - 2 * negative[:, 2] + negative[:, 0]))


def pair_sigmas(currents, second_orders, wide):
    """Return the relative sigmas of the pair's current and second-order imbalance."""
    second_order, wide_order = sigma(second_orders, "pair second order"), sigma(wide, "pair second order")

    # the second difference must not hang on the step, or it reads the solver's floor
    if abs(wide_order / second_order - 1) > STEP_AGREEMENT:
        raise SpreadError(f"the pair's second order reads {second_order:.4%} over 10 mV and {wide_order:.4%} over 20 mV")
    return sigma(currents, "pair current"), second_order


def switch_offsets(path, instances=INSTANCES):
    """Return each switch pair's offset in mV, the LOP_G switch's threshold minus the LON_G one's."""
    names = ["v-sweep"] + [unit_column("v", unit, f"{source}#branch") for unit in range(1, instances + 1)
                           for source in ("vp_a", "vn_a", "vp_b", "vn_b")]
    columns = read_sweep(path, names, 3)
    steps = columns["v-sweep"]
    if not np.allclose(steps, [-SWITCH_STEP_V, 0, SWITCH_STEP_V], atol=1e-9):
        raise SpreadError(f"{path}: LO steps {steps} are not -5, 0 and +5 mV")

    # offset = -(imbalance at zero drive) / (imbalance slope), each unit's two pairs in turn
    rows = {source: unit_rows(columns, f"{source}#branch", instances) for source in ("vp_a", "vn_a", "vp_b", "vn_b")}
    imbalance = np.stack([rows["vp_a"] - rows["vn_a"], rows["vn_b"] - rows["vp_b"]], axis=1).reshape(-1, 3)
    slope = (imbalance[:, 2] - imbalance[:, 0]) / (steps[2] - steps[0])
    if not np.all(slope > 0):
        unit = int(np.argmin(slope > 0)) // 2 + 1
        raise SpreadError(f"{path}: a switch pair of quad unit {unit} does not steer with the LO")
    return -imbalance[:, 1] / slope * 1e3


def load_samples(path, instances=INSTANCES):
    """Return R_P / R_N - 1 and I_inj,P / I_inj,N - 1 of every load."""
    names = [unit_column("v", unit, f"{side}#branch") for unit in range(1, instances + 1) for side in ("vp", "vn")]
    columns = read_sweep(path, names, 2)

    # row 0 has the injectors on, row 1 off
    positive, negative = (unit_rows(columns, f"{side}#branch", instances) for side in ("vp", "vn"))
    resistor_p, resistor_n = positive[:, 1], negative[:, 1]
    injector_p, injector_n = positive[:, 0] - positive[:, 1], negative[:, 0] - negative[:, 1]
    dead = np.flatnonzero(np.minimum.reduce([resistor_p, resistor_n, injector_p, injector_n]) <= 0)
    if dead.size:
        raise SpreadError(f"{path}: a resistor or an injector of load unit {dead[0] + 1} carries no current")
    return resistor_n / resistor_p - 1, injector_p / injector_n - 1


def follower_offsets(path, instances=INSTANCES):
    """Return df = Vgs(P) - Vgs(N) in mV of every buffer, both gates at one level."""
    names = [f"xu{unit}.{side}" for unit in range(1, instances + 1) for side in ("ifp", "ifn")]
    columns = read_sweep(path, names, 1)
    return np.array([(columns[f"xu{unit}.ifn"][0] - columns[f"xu{unit}.ifp"][0]) * 1e3
                     for unit in range(1, instances + 1)])


# Decks, the operating point first and the four blocks at it

def operating_deck(run_dir, header, netlist, wiring, parameters=()):
    return compose("mismatch_operating.sp", run_dir, (header, netlist, wiring, MODEL / "core.sp"), parameters)


def read_operating(run_dir):
    """Return the operating point of the mismatch decks from their operating-point run."""
    point = operating_from(Path(run_dir) / "mismatch_operating.dat")
    progress(f"operating point at rest: {point['id_side'] * 1e3:.4f} mA a side, OUTP at {point['v_out']:.4f} V")
    return point


def pair_deck(run_dir, seeded, netlist, point):
    values = {name: point[name] for name in ("v_gate", "v_drain", "v_tail", "v_nb_tail")}
    return compose("mismatch_pair.sp", run_dir, (seeded, netlist), [*coil_and_route_values(), *parameter_lines(values)])


def quad_deck(run_dir, seeded, netlist, point):
    values = {"v_lo": point["v_lo"], "v_out": point["v_out"], "i_drain": point["id_side"]}
    return compose("mismatch_quad.sp", run_dir, (seeded, netlist), parameter_lines(values))


def load_deck(run_dir, seeded, netlist, point, parameters=()):
    values = {"v_out": point["v_out"], "v_pb_load": point["v_pb_load"]}
    return compose("mismatch_load.sp", run_dir, (seeded, netlist), [*parameter_lines(values), *parameters])


def buffer_deck(run_dir, seeded, netlist, wiring, point, parameters=()):
    values = {"v_out": point["v_out"], "v_nb_buf": point["v_nb_buf"]}
    return compose("mismatch_buffer.sp", run_dir, (seeded, netlist, wiring), [*parameter_lines(values), *parameters])


def mismatch_section(run_dir):
    """Return the mismatch section of the block record from the fixed-seed runs of the four blocks in run_dir,
    each of separate instances."""
    def record(block):
        return Path(run_dir) / f"mismatch_{block}" / f"mismatch_{block}.dat"

    pair_current, pair_y2 = pair_sigmas(*pair_samples(record("pair")))
    progress(f"pair, {INSTANCES} transconductors: current {pair_current:.4%}, second order {pair_y2:.4%}")
    switch_offset = sigma(switch_offsets(record("quad")), "switch offset")
    progress(f"quad, {2 * INSTANCES} switch pairs: offset {switch_offset:.4f} mV")
    loads, injectors = load_samples(record("load"))
    load_ratio, injector_ratio = sigma(loads, "load ratio"), sigma(injectors, "injector ratio")
    progress(f"load, {INSTANCES} loads: resistors {load_ratio:.4%}, injectors {injector_ratio:.4%}")
    follower_offset = sigma(follower_offsets(record("buffer")), "follower offset")
    progress(f"buffer, {INSTANCES} buffers: follower offset {follower_offset:.4f} mV")
    return {
        "samples": INSTANCES,
        "seed": SEED,
        "pair_current": pair_current,
        "pair_y2": pair_y2,
        "switch_offset_mv": switch_offset,
        "load_ratio": load_ratio,
        "injector_ratio": injector_ratio,
        "follower_offset_mv": follower_offset,
    }
