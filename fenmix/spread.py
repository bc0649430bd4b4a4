"""Mismatch and noise decks of the mixer model."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from fenmix import blocks, headroom, records, spice
from fenmix.netlist import joined_cards, subcircuit
from fenmix.model import DEFAULT_PLAN
from fenmix.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

# Mismatch decks
INSTANCES = 60
SEED = 11
PAIR_STEP_V = 0.01
STEP_AGREEMENT = 0.2
SWITCH_STEP_V = 0.005
LEAST_SAMPLES = 30

# Noise decks
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_TEMP = "16.85"
RF = 1.900e9
RESISTOR_TOLERANCE = 0.05
RESISTOR_CURRENT = 100e-6
SUM_TOLERANCE = 1e-3

# Devices of the core block outside the cells
SOURCE_RESISTORS = ("rrfp", "rrfn")
COIL_RESISTORS = ("rdegp", "rdegn")
BIAS_INSTANCES = ("xbias", "xcm")
TRANSCONDUCTOR_MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "pair",
    "sky130_fd_pr__res_high_po": "degeneration",
    "sky130_fd_pr__nfet_01v8": "tail",
}
# the filter switches and their inverter count with the loads
LOAD_MODELS = {
    "sky130_fd_pr__res_high_po": "load",
    "sky130_fd_pr__pfet_01v8_lvt": "injectors",
    "sky130_fd_pr__cap_mim_m3_1": None,
    "sky130_fd_pr__nfet_01v8": "load",
    "sky130_fd_pr__pfet_01v8": "load",
}
# the injectors' source resistors are res_high_po like the loads, but their noise is the injectors'
LOAD_DEVICES = {"xri1": "injectors", "xri2": "injectors"}
TRANSCONDUCTOR_GROUPS = ("pair", "degeneration", "tail", "coils", "bias")
OUTPUT_GROUPS = ("load", "injectors", "buffer")


class SpreadError(SpiceError):
    """A mismatch or noise figure that cannot be trusted."""


def progress(message):
    print(f"spread: {message}", file=sys.stderr, flush=True)


# Decks and records


def compose(deck, run_dir, includes, parameters=()):
    """Write a run copy of a model deck with its includes after the title and its parameters
    before the control block, so that they win over the deck's own defaults."""
    lines = (MODEL / deck).read_text().splitlines()
    body = lines[1:]
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise SpreadError(f"{deck} has no control block")
    text = [lines[0], *(f".include {Path(path).resolve()}" for path in includes), *body[:control],
            *parameters, *body[control:]]
    path = Path(run_dir) / deck
    path.write_text("\n".join(text) + "\n")
    return path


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
    try:
        _, columns = records.read_wrdata(path, names, sweep=True, rows=rows)
    except spice.SpiceError as failure:
        raise SpreadError(str(failure)) from None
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


def operating_point(run_dir, header, netlist, wiring, parameters=()):
    """Return the DC operating point of the core block at rest."""
    spice.run(compose("mismatch_operating.sp", run_dir, (header, netlist, wiring, MODEL / "core.sp"), parameters))
    return operating_from(Path(run_dir) / "mismatch_operating.dat")


def parameter_lines(values):
    return [".param " + " ".join(f"{name}={value:.9e}" for name, value in values.items())]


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

    currents, second_orders, wide = [], [], []
    for unit in range(1, instances + 1):
        positive = columns[unit_column("v", unit, "vp#branch")]
        negative = columns[unit_column("v", unit, "vn#branch")]
        currents.append(relative_difference(positive[2], negative[2]))

        # second difference of each side over one and over two gate steps
        second_orders.append(relative_difference(positive[3] - 2 * positive[2] + positive[1],
                                                 negative[3] - 2 * negative[2] + negative[1]))
        wide.append(relative_difference(positive[4] - 2 * positive[2] + positive[0],
                                        negative[4] - 2 * negative[2] + negative[0]))
    return np.array(currents), np.array(second_orders), np.array(wide)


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

    # offset = -(imbalance at zero drive) / (imbalance slope)
    offsets = []
    for unit in range(1, instances + 1):
        first = columns[unit_column("v", unit, "vp_a#branch")] - columns[unit_column("v", unit, "vn_a#branch")]
        second = columns[unit_column("v", unit, "vn_b#branch")] - columns[unit_column("v", unit, "vp_b#branch")]
        for imbalance in (first, second):
            slope = (imbalance[2] - imbalance[0]) / (steps[2] - steps[0])
            if not slope > 0:
                raise SpreadError(f"{path}: a switch pair of quad unit {unit} does not steer with the LO")
            offsets.append(-imbalance[1] / slope * 1e3)
    return np.array(offsets)


def load_samples(path, instances=INSTANCES):
    """Return R_P / R_N - 1 and I_inj,P / I_inj,N - 1 of every load."""
    names = [unit_column("v", unit, f"{side}#branch") for unit in range(1, instances + 1) for side in ("vp", "vn")]
    columns = read_sweep(path, names, 2)

    # row 0 has the injectors on, row 1 off
    loads, injectors = [], []
    for unit in range(1, instances + 1):
        positive = columns[unit_column("v", unit, "vp#branch")]
        negative = columns[unit_column("v", unit, "vn#branch")]
        resistor_p, resistor_n = positive[1], negative[1]
        injector_p, injector_n = positive[0] - positive[1], negative[0] - negative[1]
        if min(resistor_p, resistor_n, injector_p, injector_n) <= 0:
            raise SpreadError(f"{path}: a resistor or an injector of load unit {unit} carries no current")
        loads.append(resistor_n / resistor_p - 1)
        injectors.append(injector_p / injector_n - 1)
    return np.array(loads), np.array(injectors)


def follower_offsets(path, instances=INSTANCES):
    """Return df = Vgs(P) - Vgs(N) in mV of every buffer, both gates at one level."""
    names = [f"xu{unit}.{side}" for unit in range(1, instances + 1) for side in ("ifp", "ifn")]
    columns = read_sweep(path, names, 1)
    return np.array([(columns[f"xu{unit}.ifn"][0] - columns[f"xu{unit}.ifp"][0]) * 1e3
                     for unit in range(1, instances + 1)])


def mismatch(run_dir, header, netlist, parameters=()):
    """Return the mismatch section of the block record from fixed-seed decks of separate instances.

    parameters are .param lines that the operating point, load and buffer decks take over their own.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    wiring, _ = blocks.write_wiring(run_dir, netlist)
    point = operating_point(run_dir, header, netlist, wiring, parameters)
    progress(f"operating point at rest: {point['id_side'] * 1e3:.4f} mA a side, OUTP at {point['v_out']:.4f} V")
    seeded = mismatch_header(header, run_dir)

    # pair
    values = {name: point[name] for name in ("v_gate", "v_drain", "v_tail", "v_nb_tail")}
    spice.run(compose("mismatch_pair.sp", run_dir, (seeded, netlist),
                      [*blocks.coil_and_route_values(), *parameter_lines(values)]))
    pair_current, pair_y2 = pair_sigmas(*pair_samples(run_dir / "mismatch_pair.dat"))
    progress(f"pair, {INSTANCES} transconductors: current {pair_current:.4%}, second order {pair_y2:.4%}")

    # quad
    values = {"v_lo": point["v_lo"], "v_out": point["v_out"], "i_drain": point["id_side"]}
    spice.run(compose("mismatch_quad.sp", run_dir, (seeded, netlist), parameter_lines(values)))
    switch_offset = sigma(switch_offsets(run_dir / "mismatch_quad.dat"), "switch offset")
    progress(f"quad, {2 * INSTANCES} switch pairs: offset {switch_offset:.4f} mV")

    # load
    values = {"v_out": point["v_out"], "v_pb_load": point["v_pb_load"]}
    spice.run(compose("mismatch_load.sp", run_dir, (seeded, netlist), [*parameter_lines(values), *parameters]))
    loads, injectors = load_samples(run_dir / "mismatch_load.dat")
    load_ratio, injector_ratio = sigma(loads, "load ratio"), sigma(injectors, "injector ratio")
    progress(f"load, {INSTANCES} loads: resistors {load_ratio:.4%}, injectors {injector_ratio:.4%}")

    # buffer
    values = {"v_out": point["v_out"], "v_nb_buf": point["v_nb_buf"]}
    spice.run(compose("mismatch_buffer.sp", run_dir, (seeded, netlist, wiring),
                      [*parameter_lines(values), *parameters]))
    follower_offset = sigma(follower_offsets(run_dir / "mismatch_buffer.dat"), "follower offset")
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


# Noise densities


def device_groups(netlist, cell, models, devices=None):
    """Return {device: group} of one cell of the netlist, by name where devices names it, else by kit model."""
    _, body = subcircuit(netlist, cell)
    groups = {}
    for card in joined_cards(body):
        tokens = card.split()
        name = tokens[0].lower()
        if not name.startswith("x"):
            raise SpreadError(f"{netlist}: {cell} holds {name}, which is not a kit device")
        # a unit of an xschem array such as xri1[9] takes the array's group
        array = name.split("[")[0]
        if devices and array in devices:
            groups[name] = devices[array]
            continue

        # take the model as the last token before the first parameter
        model = [name, *headroom.nodes_of(tokens)][-1].lower()
        if model not in models:
            raise SpreadError(f"{netlist}: {cell} device {name} is a {model}, which no noise group takes")
        groups[name] = models[model]
    return groups


def device_of(column):
    """Return (top instance, device in it) of an onoise column, the device empty at the top level."""
    name = column[len("onoise") + 1:]
    parts = name.split(".")
    if len(parts) == 1:
        return parts[0], ""
    if len(parts) < 3:
        raise SpreadError(f"noise column {column} names no device")
    return parts[1], parts[2]


def generator_of(name, known):
    """Tell whether an onoise column is one generator of a device whose total is also known."""
    for separator in (".", "_"):
        head, found, _ = name.rpartition(separator)
        if found and len(head) > len("onoise") and head in known:
            return True
    return False


def read_noise(path, frequencies):
    """Return {frequency: ({device column: density}, total)} of a noise1 record in V^2/Hz.

    Each device's own total is kept and its generators (drain, flicker, body, gate) are
    dropped, and the totals must add up to the output density.
    """
    scale, columns = records.read_wrdata(path)
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in columns or not names:
        raise SpreadError(f"{path}: no output noise and no device contributions")
    known = set(names)
    totals = [name for name in names if not generator_of(name, known)]
    points = {}
    for frequency in frequencies:
        index = int(np.argmin(np.abs(scale - frequency)))
        if abs(scale[index] - frequency) > 1e-6 * frequency:
            raise SpreadError(f"{path}: no point at {frequency:g} Hz")
        densities = {name: float(columns[name][index]) for name in totals}
        total = float(columns["onoise_spectrum"][index])
        if not total > 0 or abs(sum(densities.values()) - total) > SUM_TOLERANCE * total:
            raise SpreadError(f"{path}: the device densities at {frequency:g} Hz do not add up to the output's")
        points[frequency] = (densities, total)
    return points


def grouped(densities, rule):
    """Return {group: density} and {group: device count} under rule(top, device)."""
    sums, counts = {}, {}
    for column, density in densities.items():
        group = rule(*device_of(column))
        if group:
            sums[group] = sums.get(group, 0.0) + density
            counts[group] = counts.get(group, 0) + 1
    return sums, counts


def require(sums, counts, groups, where):
    for group in groups:
        if counts.get(group, 0) == 0:
            raise SpreadError(f"{where}: no device of the group {group}")
        if not sums[group] > 0:
            raise SpreadError(f"{where}: the group {group} makes no noise")


def check_source_temperature(deck=MODEL / "core.sp"):
    """Refuse a core block whose source resistors are not held at 290 K."""
    cards = joined_cards(Path(deck).read_text().splitlines())
    for name in SOURCE_RESISTORS:
        card = next((card for card in cards if card.split()[0].lower() == name), None)
        if card is None:
            raise SpreadError(f"{deck}: no source resistor {name}")
        if f"temp={SOURCE_TEMP}" not in card.lower().replace(" ", ""):
            raise SpreadError(f"{deck}: {name} is not held at temp={SOURCE_TEMP}")


def resistor_ratio(operating_path, noise_path, temperature):
    """Return the res_high_po unit's .noise density over 4 k T R, refusing one off by more than 5%."""
    volts = read_sweep(operating_path, ["v(a)"], 1)["v(a)"][0]
    resistance = volts / RESISTOR_CURRENT
    _, columns = records.read_wrdata(noise_path, ["onoise_spectrum"])
    density = float(columns["onoise_spectrum"][0])
    expected = 4 * BOLTZMANN * (temperature + KELVIN) * resistance
    progress(f"res_high_po unit of {resistance:.1f} ohm: {density:.4g} V^2/Hz against 4kTR {expected:.4g}")
    if not resistance > 0 or abs(density / expected - 1) > RESISTOR_TOLERANCE:
        raise SpreadError(f"res_high_po makes {density:.4g} V^2/Hz in .noise where 4kTR is {expected:.4g}")
    return density / expected


def wiring_file(capacitance_file):
    path = Path(capacitance_file)
    if path.is_dir():
        path = path / blocks.WIRING
    if not path.is_file():
        raise SpreadError(f"{path}: the block wiring is missing")
    return path


def noise_section(drain_path, quad_path, output_path, transconductor, load, plan=DEFAULT_PLAN):
    """Return the noise section from the three noise1 records.

    transconductor and load map the devices of fenmix_gm and fenmix_load to their groups.
    """
    image, intermediate = plan.image, plan.if1
    drain = read_noise(drain_path, (RF, image))
    quad = read_noise(quad_path, (intermediate,))
    output = read_noise(output_path, (intermediate,))

    def drain_rule(top, device):
        if not device and top in SOURCE_RESISTORS:
            return "source"
        if not device and top in COIL_RESISTORS:
            return "coils"
        if top == "xgm":
            if device not in transconductor:
                raise SpreadError(f"{drain_path}: noise of {device}, which fenmix_gm does not hold")
            return transconductor[device]
        return "bias" if top in BIAS_INSTANCES else None

    def output_rule(top, device):
        if top == "xload":
            if device not in load:
                raise SpreadError(f"{output_path}: noise of {device}, which fenmix_load does not hold")
            return load[device]
        return "buffer" if top == "xbuffer" else None

    # drain at the RF and the image
    bands = {}
    for frequency in (RF, image):
        densities, total = drain[frequency]
        sums, counts = grouped(densities, drain_rule)
        require(sums, counts, ("source", *TRANSCONDUCTOR_GROUPS), f"{drain_path} at {frequency:g} Hz")
        bands[frequency] = (sums, total)

    # quad devices at the quad output, and the IF output's groups
    quad_sums, quad_counts = grouped(quad[intermediate][0], lambda top, device: "quad" if top == "xquad" else None)
    require(quad_sums, quad_counts, ("quad",), f"{quad_path} at {intermediate / 1e6:g} MHz")
    output_sums, output_counts = grouped(output[intermediate][0], output_rule)
    require(output_sums, output_counts, OUTPUT_GROUPS, f"{output_path} at {intermediate / 1e6:g} MHz")

    (rf, rf_total), (at_image, image_total) = bands[RF], bands[image]
    return {
        "drain_source_rf": rf["source"],
        "drain_total_rf": rf_total,
        "drain_source_image": at_image["source"],
        "drain_total_image": image_total,
        "quad_crossover": quad_sums["quad"],
        "output": {group: output_sums[group] for group in OUTPUT_GROUPS},
        "transconductor": {group: rf[group] for group in TRANSCONDUCTOR_GROUPS},
    }


def noise(run_dir, header, netlist, capacitance_file, operating, parameters=(), plan=DEFAULT_PLAN):
    """Return the noise section of the block record from .noise of each block at its operating point.

    parameters are .param lines that the core and load decks take over their own, and plan sets their IF.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    wiring = wiring_file(capacitance_file)
    if not isinstance(operating, dict) or not operating.get("i_side", 0) > 0:
        raise SpreadError("the operating point holds no side current for the load block")
    temperature = float(spice.environment("SIGNOFF_TEMP"))

    # check the kit's resistor noise and the source temperature
    spice.run(compose("noise_resistor.sp", run_dir, (header,)))
    resistor_ratio(run_dir / "noise_resistor_op.dat", run_dir / "noise_resistor.dat", temperature)
    check_source_temperature()

    # run the core block with the LO at rest, then the load block at the side current
    logs = [spice.run(compose("noise_core.sp", run_dir, (header, netlist, wiring, MODEL / "core.sp"),
                              [*blocks.plan_lines(plan), *parameters])),
            spice.run(compose("noise_load.sp", run_dir, (header, netlist, wiring, MODEL / "load.sp"),
                              [*parameter_lines({"i_side": operating["i_side"], "f_if": plan.if1}), *parameters]))]

    # KLU gives wrong .noise densities, so only the default solver is accepted
    if any(re.search(r"\bKLU\b", log) for log in logs):
        raise SpreadError("a noise deck ran with the KLU solver, whose .noise densities are wrong")
    section = noise_section(run_dir / "noise_drain.dat", run_dir / "noise_quad.dat", run_dir / "noise_output.dat",
                            device_groups(netlist, "fenmix_gm", TRANSCONDUCTOR_MODELS),
                            device_groups(netlist, "fenmix_load", LOAD_MODELS, LOAD_DEVICES), plan)
    progress(f"drain at 1.9 GHz: {section['drain_total_rf']:.4g} A^2/Hz, of it {section['drain_source_rf']:.4g} "
             f"from the source")
    return section
