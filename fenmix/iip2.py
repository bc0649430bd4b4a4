"""Whole-mixer IIP2 with a threshold step on one quad switch."""
import sys
from pathlib import Path

from fenmix import decks, headroom, spice, tones, twotone
from fenmix.netlist import upper_levels

SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH_GATE = "xdut.lop_g"
# the drain node of the pair as the core's own level names it, and as the flat macro names it
SWITCH_ENDS = ({"xdut.xcore.dp", "xdut.outp"}, {"xdut.xcore_dp", "xdut.outp"})
STEP_V = 2e-3
DECK = "iip2.sp"

# At -25 dBm the IM2 that the step adds lies only about 6 dB above the floor of the
# difference of the two records, so the tones are 10 dB higher, where the IIP2 of a
# second-order product is the same.
SOURCE_EMF_V = 40.32e-3


class Iip2Error(Exception):
    pass


def switch_m1(devices):
    """Return every device of quad switch M1 (LOP_G, DP to OUTP): one in the schematic, its fingers when drawn."""
    found = [device for device in devices if device.model == SWITCH_MODEL and device.gate == SWITCH_GATE
             and {device.drain, device.source} in SWITCH_ENDS]
    if not found:
        raise Iip2Error(f"no {SWITCH_MODEL} with its gate on {SWITCH_GATE} between "
                        f"{' or '.join(' and '.join(sorted(ends)) for ends in SWITCH_ENDS)}")
    return found


def write_deck(run_dir, header, netlist, levels, devices):
    includes = "\n".join(f".include {path}" for path in [header, netlist, *levels])
    raise_step, restore = decks.threshold_lines([device.probe for device in devices], STEP_V)
    record = ("linearize v(ifp) v(ifn) v(rfp) v(rfn)\n"
              "let vif = v(ifp) - v(ifn)\n"
              "let vrf = v(rfp) - v(rfn)")
    text = f"""Fenmix IIP2 with a threshold step on quad switch M1
{includes}

vdd vdd 0 {{vdd}}

* two tones 10 dB above the two-tone testbench's, LO running
.param a_rf1={SOURCE_EMF_V:g} a_rf2={SOURCE_EMF_V:g} a_lo=0.4
.param en_from={{vdd}} en_to={{vdd}} t_en=0

* KLU gives the default solver's figures to the printed digit in less time
.options klu

.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
set wr_vecnames

* raise the threshold of every part of switch M1
{raise_step}
tran 2p 160n 60n 2p
{record}
wrdata {twotone.IIP2_STEP_RECORD} vif vrf

* repeat without the step
{restore}
tran 2p 160n 60n 2p
{record}
wrdata {twotone.IIP2_PLAIN_RECORD} vif vrf

* count the accepted time points for the CI budget
{spice.COUNT}
.endc
.end
"""
    deck = Path(run_dir) / DECK
    deck.write_text(text)
    return deck


def main():
    log = sys.stderr
    try:
        netlist = spice.environment("SIGNOFF_NETLIST")
        header = spice.environment("SIGNOFF_HEADER")
        run_dir = Path(spice.environment("SIGNOFF_DIR"))

        # find switch M1 in the simulated netlist
        levels = upper_levels(netlist)
        judged, _ = headroom.find_devices(netlist, header, levels)
        devices = switch_m1(judged)
        print(f"iip2: {STEP_V * 1e3:g} mV on {len(devices)} parts of switch M1: "
              f"{', '.join(device.name for device in devices)}", file=log, flush=True)

        # simulate with and without the step, and read the IM2 that it adds
        spice.run(write_deck(run_dir, header, netlist, levels, devices))
        results = twotone.iip2_figures(run_dir)
    except (Iip2Error, headroom.HeadroomError, spice.SpiceError, tones.TwoToneError) as error:
        print(f"iip2: failed, {error}", file=log)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
