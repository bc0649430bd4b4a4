"""Saturation headroom over one two-tone beat."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix import records, spice
from fenmix.netlist import DUT, ROOT, Device, Flattener, kit_mosfets, read_subcircuits, upper_levels

ENABLE_NETS = ("en", "enb", "lobuf", "ifw")
SUPPLY_NETS = ("vdd", "vss", "0")

# Each mode drives the macro with its own stimulus and turns some blocks off. In the buffered mode
# the LO buffer's later stages limit and its pre-driver and drivers switch rail to rail, so of its
# devices only those of the first self-biased stage, whose gates sit on the buffer's inputs, must
# stay saturated.
MODES = {
    "direct": {
        "stimulus": {"a_lo": "0.4"},
        "off_blocks": ("xlobuf",),
        "analog_gates": {},
    },
    "lobuf": {
        "stimulus": {"a_lo": "0", "a_lob": "141.4m", "lobuf_from": "{vdd}", "lobuf_to": "{vdd}"},
        "off_blocks": (),
        "analog_gates": {"xlobuf": ("inp", "inn")},
    },
}
# 20 ns of settling and a 4 ps step give the least margin of 40 ns and 2 ps within 0.1 mV at slow
# (design notes, section CPU time)
SETTLE_S = 20e-9
BEAT_S = 50e-9
STEP_S = 4e-12
ON_SHARE = 0.1
RECORD = "headroom.dat"
DECK = "headroom.sp"
QUANTITIES = ("vds", "vdsat", "id")


class HeadroomError(Exception):
    pass


@dataclass
class Margin:
    device: Device
    margin_mv: float
    time_s: float


def control_nets(devices, enable_nets, passive_nets, ports):
    """Return the enable nets and every net that the enable gates form from them.

    A net is formed from the enables when every device whose channel touches it has its gate on
    an enable or a net already formed, and no resistor or capacitor of the kit touches it. The
    macro's ports and supplies are never formed nets.
    """
    control = set(enable_nets)
    channels = {}
    for device in devices:
        for net in (device.drain, device.source):
            channels.setdefault(net, []).append(device)
    fixed = set(SUPPLY_NETS) | set(ports) | set(passive_nets)
    grown = True
    while grown:
        grown = False
        for net, touching in channels.items():
            if net in control or net in fixed or net.rsplit(".", 1)[-1] in SUPPLY_NETS:
                continue
            if all(device.gate in control for device in touching):
                control.add(net)
                grown = True
    return control


def block_of(device, blocks):
    """Return the block of the top level that holds a device, by its path or its nets, or None."""
    for block in blocks:
        inner = (f"{DUT}.{block}.", f"{DUT}.{block}_")
        if device.name.startswith(inner[0]):
            return block
        if any(net.startswith(inner) for net in (device.drain, device.gate, device.source)):
            return block
    return None


def classify(devices, enable_nets, passive_nets=(), ports=(), mode="direct"):
    """Split the devices into those judged and those left out, each with its reason."""
    settings = MODES[mode]
    control = control_nets(devices, enable_nets, passive_nets, ports)
    analog = settings["analog_gates"]
    judged, left_out = [], []
    for device in devices:
        block = block_of(device, (*settings["off_blocks"], *analog))
        if device.gate in enable_nets:
            left_out.append((device, f"power-down switch, gate on {device.gate}"))
        elif device.gate in control:
            left_out.append((device, f"mode switch, gate on {device.gate}, which the enable gates form"))
        elif device.drain == device.source:
            left_out.append((device, f"drain and source both on {device.drain}, carries no current"))
        elif block in settings["off_blocks"]:
            left_out.append((device, f"in {block}, which the {mode} mode turns off"))
        elif block in analog and device.gate.rsplit(".", 1)[-1].removeprefix(f"{block}_") not in analog[block]:
            left_out.append((device, f"switching inverter of {block}, gate on {device.gate}"))
        else:
            judged.append(device)
    return judged, left_out


def find_devices(netlist, header, upper_levels, mode="direct"):
    """Return the judged and left-out devices of the simulated netlist."""
    try:
        flat = Flattener(*read_subcircuits([netlist, *upper_levels]), kit_mosfets(header))
    except spice.SpiceError as error:
        raise HeadroomError(str(error)) from None
    if not flat.devices:
        raise HeadroomError(f"no MOSFET found below {DUT}")
    enable_nets = {flat.resolve(DUT, flat.dut_nets, net) for net in ENABLE_NETS}
    return classify(flat.devices, enable_nets, flat.passive_nets, flat.ports, mode)


def vectors(device):
    return [f"{device.probe}[{quantity}]" for quantity in QUANTITIES]


def write_deck(run_dir, header, netlist, levels, devices, mode="direct"):
    probes = [vector for device in devices for vector in vectors(device)]
    stimulus = "\n".join(f".param {name}={value}" for name, value in MODES[mode]["stimulus"].items())
    includes = "\n".join(f".include {path}" for path in [header, netlist, *levels])
    saves = "\n".join(f"save {probe}" for probe in probes)
    text = f"""Fenmix headroom over one beat
{includes}

vdd vdd 0 {{vdd}}

* two tones at -25 dBm each with the LO of the {mode} mode running
.param a_rf1=12.75m a_rf2=12.75m
{stimulus}
.param en_from={{vdd}} en_to={{vdd}} t_en=0

* KLU gives the default solver's figures to the printed digit in less time
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{saves}
tran {STEP_S:g} {SETTLE_S + BEAT_S:g} {SETTLE_S:g} {STEP_S:g}
wrdata {RECORD} {" ".join(probes)}

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    deck = Path(run_dir) / DECK
    deck.write_text(text)
    return deck


def read_record(path, devices):
    """Return the time and each vector of an ngspice wrdata record, refusing any gap."""
    expected = [vector.lower() for device in devices for vector in vectors(device)]
    time, columns = records.read_wrdata(path, expected, error=HeadroomError)

    # hold the record to one whole beat at the bench's step
    steps = np.diff(time)
    # ngspice stores its first point one step after the start
    tolerance = 1.01 * STEP_S
    if time[0] > SETTLE_S + tolerance or time[-1] < SETTLE_S + BEAT_S - 1e-3 * STEP_S:
        raise HeadroomError(f"{path}: record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                            f"not the beat from {SETTLE_S * 1e9:g} to {(SETTLE_S + BEAT_S) * 1e9:g} ns")
    if steps.max() > tolerance:
        raise HeadroomError(f"{path}: a step of {steps.max() * 1e12:.2f} ps, over {STEP_S * 1e12:g} ps")
    return time, columns


def margin(device, time, columns):
    """Least Vds - Vdsat while the device carries more than a tenth of its own peak current."""
    vds, vdsat, current = (np.abs(columns[vector.lower()]) for vector in vectors(device))
    peak = current.max()
    if not peak > 0:
        raise HeadroomError(f"{device.name}: carries no current in the beat, so it cannot be judged")
    conducting = current > ON_SHARE * peak
    headroom = np.where(conducting, vds - vdsat, np.inf)
    index = int(np.argmin(headroom))
    return Margin(device, 1e3 * headroom[index], time[index])


def measure(devices, record):
    """Return the margin of every device from one record."""
    time, columns = read_record(record, devices)
    return [margin(device, time, columns) for device in devices]


def worst(margins):
    return min(margins, key=lambda entry: entry.margin_mv)


def check_log(path):
    """Refuse a run whose log holds an ngspice error, because a missing vector still exits with 0."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if "error" in line.lower():
            raise HeadroomError(f"ngspice: {line.strip()}")


def main(arguments=None):
    log = sys.stderr
    arguments = sys.argv[1:] if arguments is None else arguments
    mode = arguments[arguments.index("--mode") + 1] if "--mode" in arguments[:-1] else "direct"
    if mode not in MODES:
        print(f"headroom: failed, no mode {mode}, only {', '.join(MODES)}", file=log)
        return 1
    try:
        netlist, header = spice.environment("SIGNOFF_NETLIST"), spice.environment("SIGNOFF_HEADER")
        run_dir = spice.environment("SIGNOFF_DIR")

        # find every MOSFET below the DUT
        levels = upper_levels(netlist)
        judged, left_out = find_devices(netlist, header, levels, mode)
        print(f"headroom: {mode} mode, {len(judged)} devices judged, {len(left_out)} left out; upper levels "
              f"{', '.join(str(path.relative_to(ROOT)) for path in levels)}", file=log, flush=True)
        for device, reason in left_out:
            print(f"headroom: left out {device.name} ({device.model}), {reason}", file=log)

        # simulate one whole beat after settling
        deck = write_deck(run_dir, header, netlist, levels, judged, mode)
        print(f"headroom: simulating {SETTLE_S * 1e9:g} to {(SETTLE_S + BEAT_S) * 1e9:g} ns "
              f"at a {STEP_S * 1e12:g} ps step", file=log, flush=True)
        spice.run(deck, Path(run_dir) / "headroom.log")
        check_log(Path(run_dir) / "headroom.log")

        # judge every device over the beat
        margins = measure(judged, Path(run_dir) / RECORD)
    except (HeadroomError, spice.SpiceError) as error:
        print(f"headroom: failed, {error}", file=log)
        return 1

    for entry in margins:
        print(f"headroom: {entry.device.name} margin {entry.margin_mv:.1f} mV at {entry.time_s * 1e9:.3f} ns",
              file=log)
    least = worst(margins)
    print(f"headroom: worst {least.device.name} ({least.device.model}) at {least.time_s * 1e9:.3f} ns", file=log)
    print(f"sat_margin_mv = {least.margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
