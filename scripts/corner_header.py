#!/usr/bin/env python3
"""Corner header for block characterisation decks."""
import argparse
import os
import sys
import tomllib

LIMITS = os.path.join(os.path.dirname(__file__), "..", "signoff", "fenmix.limits.toml")

PROCESS_PARAMETERS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP = {None: "typical", "high": "high", "low": "low"}


def corner(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"corner_header: no corner named {name} in {LIMITS}")


def header(entry, pdk_root):
    combined = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    process = PROCESS_PARAMETERS[entry["process"]]
    res, cap = entry.get("res"), entry.get("cap")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* {entry['name']}: {process}, {entry['vdd']} V, {entry['temp']} C",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{LEVELS[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{LEVELS[cap]}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{model}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()
    sys.stdout.write(header(corner(args.corner), args.pdk_root))


if __name__ == "__main__":
    main()
