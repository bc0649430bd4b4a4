"""Differential RF-to-LO coupling of the extracted macro."""
import argparse
import sys
from pathlib import Path

from fenmix.netlist import capacitor_cards, placed_lines, subcircuit, subcircuit_nets
from fenmix.spice import SpiceError

# RF-side swing relative to RFP, nets as the flat macro names them; the degeneration pins and the
# pair's sources swing about half
RF_SWING = {
    "rfp": 1.0, "rfn": -1.0,
    "rfp_g": 1.0, "rfn_g": -1.0,
    "degp": 0.5, "degn": -0.5,
    "xcore_xgm_sp": 0.5, "xcore_xgm_sn": -0.5,
}

# LO-side polarity times the impedance that a coupled current sees, referred to the pin side:
# about 44 ohm on LOP and LON, about 53 ohm on the gates behind the coupling caps. The coupling
# caps' bottom plates sit behind the closed direct LO switches, so they count as the pins; the
# cm block names them lop_plate and lon_plate, the flat macro under the block's instance.
PIN_OHMS = 44.0
GATE_OHMS = 53.0
LO_WEIGHT = {
    "lop": 1.0, "lon": -1.0,
    "lop_plate": 1.0, "lon_plate": -1.0,
    "xcm_lop_plate": 1.0, "xcm_lon_plate": -1.0,
    "lop_g": GATE_OHMS / PIN_OHMS, "lon_g": -GATE_OHMS / PIN_OHMS,
}

# The LO buffer's nets, with the polarity of the LO that each carries against LOP_G. A current into
# LOBP or LOBN sees the 50 ohm source beside the 100 ohm termination, about 25 ohm a side. Each
# stage inverts, six times in all, so the LOBP chain ends on LOP_G; the AC coupling cap into the
# pre-driver keeps the polarity of its stage. The inner nets are counted as if coupled to the
# gates themselves, without the chain's gain, so their weight is an estimate.
LOBUF_PIN_OHMS = 25.0
LOBUF_CHAIN = (("inp", "inn", 1), ("ampp", "ampn", -1), ("ambp", "ambn", 1), ("amcp", "amcn", -1),
               ("amdp", "amdn", 1), ("acp", "acn", 1), ("limp", "limn", -1), ("drvp", "drvn", 1))
LO_WEIGHT |= {"lobp": LOBUF_PIN_OHMS / PIN_OHMS, "lobn": -LOBUF_PIN_OHMS / PIN_OHMS}
for positive, negative, polarity in LOBUF_CHAIN:
    LO_WEIGHT[f"xlobuf_{positive}"] = polarity * GATE_OHMS / PIN_OHMS
    LO_WEIGHT[f"xlobuf_{negative}"] = -polarity * GATE_OHMS / PIN_OHMS
LOBUF_NETS = ("lobp", "lobn", *(f"xlobuf_{net}" for positive, negative, _ in LOBUF_CHAIN for net in (positive, negative)))

# nets that each extraction must hold, so that a renamed or missing net cannot read as no coupling
REQUIRED = {
    "fenmix": ("rfp", "rfn", "rfp_g", "rfn_g", "lop", "lon", "lop_g", "lon_g", "degp", "degn",
               "xcm_lop_plate", "xcm_lon_plate", *LOBUF_NETS),
    "fenmix_cm": ("rfp", "rfn", "rfp_g", "rfn_g", "lop", "lon", "lop_g", "lon_g", "lop_plate", "lon_plate"),
}
BUDGET_F = 0.5e-15


def rf_lo_pair(first, second):
    """Return (rf, lo) when a capacitor joins an RF-side net to an LO-side one, else None."""
    first, second = first.lower(), second.lower()
    if first in RF_SWING and second in LO_WEIGHT:
        return first, second
    if second in RF_SWING and first in LO_WEIGHT:
        return second, first
    return None


def couplings(netlist, cell):
    """Return (name, rf, lo, farads) of every RF-to-LO capacitor of one extracted subcircuit."""
    required = REQUIRED.get(cell, tuple(RF_SWING) + tuple(LO_WEIGHT))
    nets = subcircuit_nets(*subcircuit(netlist, cell))
    missing = [net for net in required if net not in nets]
    if missing:
        raise SpiceError(f"{netlist}: {cell} has no net {', '.join(missing)}")
    found = []
    for name, first, second, farads in capacitor_cards(netlist, cell):
        pair = rf_lo_pair(first, second)
        if pair:
            found.append((name, *pair, farads))
    return found


def per_side(found):
    """Return the summed differential coupling of some couplings, per side and referred to the pin side."""
    return 0.5 * sum(RF_SWING[rf] * LO_WEIGHT[lo] * farads for _, rf, lo, farads in found)


def strip(netlist, cells, out):
    """Write a copy of a netlist without the RF-to-LO capacitors of some cells, and return their names."""
    removed = {cell: {name for name, *_ in couplings(netlist, cell)} for cell in cells}
    lines = Path(netlist).read_text(errors="replace").splitlines()
    kept, dropping = [], False
    for inside, _, line in placed_lines(lines, netlist):
        if line.startswith("+") and dropping:
            continue
        tokens = line.split()
        dropping = bool(tokens) and inside in removed and tokens[0] in removed[inside]
        if not dropping:
            kept.append(line)
    Path(out).write_text("\n".join(kept) + "\n")
    return sorted(name for names in removed.values() for name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("--cell", action="append", required=True, help="extracted subcircuit, repeated")
    arguments = parser.parse_args(argv)
    total = 0.0
    try:
        for cell in arguments.cell:
            found = couplings(arguments.netlist, cell)
            for name, rf, lo, farads in sorted(found, key=lambda item: -item[3]):
                print(f"coupling: {cell} {name} {rf.upper()} to {lo.upper()} {farads * 1e15:.3f} fF")
            side = per_side(found)
            print(f"coupling: {cell} differential {side * 1e15:+.3f} fF per side, referred to the pin side")
            total += side
    except (OSError, SpiceError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling: total {total * 1e15:+.3f} fF per side, budget {BUDGET_F * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
