"""Cases and record writers shared by the model's block tests."""
import cmath
import math
from pathlib import Path

import numpy as np

import fenmix.netlist
from fenmix import decks, model


CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "blocks_cells.spice"
SCHEMATICS = CASES / "blocks_schematics"
SCHEMATIC_MACRO = CASES / "blocks_schematic_macro.spice"
STEP = 50e-12
RELATIVE = 1e-6

# the tone plan of the wide IF mode
WIDE = model.Plan(1.6e9)


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def passband(time_s, tones, dc=0.0):
    """Return dc plus the real signal of some phasors {frequency: complex}."""
    signal = np.full_like(time_s, dc)
    for frequency, value in tones.items():
        signal += np.real(value * np.exp(2j * np.pi * frequency * time_s))
    return signal


def write_record(path, start, columns, step=STEP, span=decks.RECORD_S, scale="time"):
    """Write a record in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    count = round(span / step)
    time_s = start + step * np.arange(count + 1)
    values = {name: build(time_s) for name, build in columns.items()}
    np.savetxt(path, np.column_stack([time_s, *values.values()]), fmt="%.12e", header=" ".join([scale, *values]),
               comments="")
    return path


def write_sweep(path, frequencies, columns):
    """Write an AC record of complex columns as name_re and name_im."""
    names = [f"{name}_{part}" for name in columns for part in ("re", "im")]
    values = [np.array([response(frequency) for frequency in frequencies], dtype=complex)
              for response in columns.values()]
    np.savetxt(path, np.column_stack([frequencies, *(part for value in values for part in (value.real, value.imag))]),
               fmt="%.12e", header=" ".join(["frequency", *names]), comments="")
    return path


def write_dc_sweep(path, scale, columns, scale_name="v-sweep"):
    """Write a DC sweep record in the layout of wrdata with wr_vecnames and wr_singlescale."""
    np.savetxt(path, np.column_stack([scale, *columns.values()]), fmt="% .8e", header=" ".join([scale_name, *columns]),
               comments="")
    return path


def kit_header(folder):
    """Write a corner header that includes the small model file of the tests."""
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'headroom_models.spice'}\n.temp 27\n")
    return header


def close(value, expected, relative=RELATIVE):
    return abs(value - expected) <= relative * abs(expected)


def macro_wiring(netlist=CELLS):
    return fenmix.netlist.macro_wiring(netlist, schematic_dir=SCHEMATICS)
