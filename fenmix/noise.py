"""Noise decks of the mixer model."""
import re
from pathlib import Path

import numpy as np

from fenmix import records, spice
from fenmix.decks import MODEL, compose, parameter_lines, plan_lines
from fenmix.mismatch import SpreadError, read_sweep
from fenmix.model import DEFAULT_PLAN, OUTPUT_GROUPS, TRANSCONDUCTOR_GROUPS
from fenmix.netlist import joined_cards, nodes_of, subcircuit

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
progress = spice.reporter("noise")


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
        model = [name, *nodes_of(tokens)][-1].lower()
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


# Decks

def resistor_deck(run_dir, header):
    return compose("noise_resistor.sp", run_dir, (header,))


def core_deck(run_dir, header, netlist, wiring, parameters=(), plan=DEFAULT_PLAN):
    """Write the core block's noise run with the LO at rest. parameters are .param lines that the core deck takes
    over its own, and plan sets its image and its IF."""
    return compose("noise_core.sp", run_dir, (header, netlist, wiring_file(wiring), MODEL / "core.sp"),
                   [*plan_lines(plan), *parameters])


def load_deck(run_dir, header, netlist, wiring, i_side, parameters=(), plan=DEFAULT_PLAN):
    """Write the load block's noise run at the side current of the core."""
    if not i_side > 0:
        raise SpreadError("the operating point holds no side current for the load block")
    return compose("noise_load.sp", run_dir, (header, netlist, wiring_file(wiring), MODEL / "load.sp"),
                   [*parameter_lines({"i_side": i_side, "f_if": plan.if1}), *parameters])


def noise_densities(run_dir, netlist, plan=DEFAULT_PLAN):
    """Return the noise section of the block record from the noise runs in run_dir.

    The kit's resistor noise is checked against 4kTR at the corner's temperature first.
    """
    run_dir = Path(run_dir)
    resistor, core, load = (run_dir / f"noise_{name}" for name in ("resistor", "core", "load"))
    resistor_ratio(resistor / "noise_resistor_op.dat", resistor / "noise_resistor.dat",
                   float(spice.environment("SIGNOFF_TEMP")))

    # KLU gives wrong .noise densities, so only the default solver is accepted
    logs = [core / "noise_core.log", load / "noise_load.log"]
    if any(re.search(r"\bKLU\b", log.read_text(errors="replace")) for log in logs):
        raise SpreadError("a noise deck ran with the KLU solver, whose .noise densities are wrong")
    section = noise_section(core / "noise_drain.dat", core / "noise_quad.dat", load / "noise_output.dat",
                            device_groups(netlist, "fenmix_gm", TRANSCONDUCTOR_MODELS),
                            device_groups(netlist, "fenmix_load", LOAD_MODELS, LOAD_DEVICES), plan)
    progress(f"drain at 1.9 GHz: {section['drain_total_rf']:.4g} A^2/Hz, of it {section['drain_source_rf']:.4g} "
             f"from the source")
    return section
