"""Envelope fits of the block records."""
import math
import sys
from dataclasses import dataclass

import numpy as np

from fenmix.records import margin_db, off_grid_floor
from fenmix.spice import SpiceError
from fenmix.tones import FLOOR_MARGIN_DB, IM2

# Floor bands, off the 20 MHz grid
RF_BAND = (1.7e9, 2.1e9)
IF_BAND = (5e6, 495e6)

# The step also moves the IF tones a little, and that change leaks into the bins beside them,
# so the floor of a step's IM2 change is taken below the 80 MHz product, where the IM2 bin lies.
IM2_BAND = (5e6, 75e6)

# Margins whose term the model carries as a bound when it lies near the floor: the layout's systematic IM2,
# which a balanced layout leaves near the floor of any difference at some corner. Its record keeps the
# margin, and the model marks the term as bounded, not measured (fenmix.model.Mixer.systematic_resolved).
BOUNDED_MARGINS = ("im2_systematic_floor_margin_db",)


def mean_of_sides(low, high):
    return (low + high) / 2


@dataclass
class TwoTone:
    """Input and output phasors of one block in one two-tone run, the two tones first, then their IM3."""

    inputs: tuple
    outputs: tuple
    floor: float

    def sides(self, k_low, k_high):
        """Return this run's k3 from the lower and the upper IM3, with the linear response at each IM3 taken out."""
        x1, x2, x_low, x_high = self.inputs
        _, _, y_low, y_high = self.outputs
        return ((y_low - k_low * x_low) / (x1**2 * x2.conjugate()),
                (y_high - k_high * x_high) / (x2**2 * x1.conjugate()))

    def cubic(self, k1):
        """Return this run's k3, the mean of its two sides' estimates, for a given k1."""
        return mean_of_sides(*self.sides(k1, k1))

    def sigma(self):
        """Return the uncertainty of k3 that the record's floor allows."""
        x1, x2 = self.inputs[:2]
        return self.floor / (abs(x1) ** 2 * abs(x2))


def two_tone(window, source, output, inputs, outputs, band, clean=False):
    """Return the TwoTone of a window, inputs at the four input frequencies, outputs at the four output ones."""
    phasors = [window.tone(source, frequency) for frequency in inputs]
    if clean:
        phasors[2:] = [0j, 0j]
    return TwoTone(tuple(phasors), tuple(window.tone(output, frequency) for frequency in outputs),
                   window.floor(output, *band))


@dataclass
class Cubic:
    """An envelope cubic y = k1 x + k3 |x|^2 x with k1 at both tones and each run's own k3."""

    k1: complex
    k1_second: complex
    k3: complex
    own: list
    margin_db: float


def floor_mean(values, sigmas):
    """Return the mean of the runs' values weighted by the inverse square of their floor-limited uncertainty,
    and the uncertainty of that mean."""
    if min(sigmas) == 0:
        weights = [1.0 if sigma == 0 else 0.0 for sigma in sigmas]
    else:
        weights = [(min(sigmas) / sigma) ** 2 for sigma in sigmas]
    mean = sum(weight * value for weight, value in zip(weights, values)) / sum(weights)
    return mean, min(sigmas) / math.sqrt(sum(weights))


def fit_cubic(runs, iterations=8):
    """Fit the envelope cubic of a block to one or more two-tone runs.

    The runs' k3 are weighted by the inverse square of their floor-limited uncertainty. k1 comes
    from the first run with the cubic's share of each fundamental taken out, so that the
    polynomial returns that run's fundamentals.
    """
    first = runs[0]
    x1, x2 = first.inputs[:2]
    sigmas = [run.sigma() for run in runs]
    k1, k3 = first.outputs[0] / x1, 0j
    for _ in range(iterations):
        own = [run.cubic(k1) for run in runs]
        k3, combined = floor_mean(own, sigmas)
        k1 = first.outputs[0] / x1 - k3 * (abs(x1) ** 2 + 2 * abs(x2) ** 2)
    k1_second = first.outputs[1] / x2 - k3 * (abs(x2) ** 2 + 2 * abs(x1) ** 2)
    return Cubic(k1, k1_second, k3, own, margin_db(abs(k3), combined))


def second_order(window, name, first, second):
    """Return the IM2 phasor of a signal over second conj(first)."""
    return window.tone(name, IM2) / (second * first.conjugate())


def step_margin_db(base, step, name):
    """Return how far the change of the IM2 phasor lies above the floor of the two records' difference."""
    difference = step.columns[name] - base.columns[name]
    change = abs(step.tone(name, IM2) - base.tone(name, IM2))
    return margin_db(change, off_grid_floor(base.time, difference, *IM2_BAND))


def agreement(own):
    """Return the last run's k3 against the first run's, in dB and degrees."""
    ratio = own[-1] / own[0]
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


def check_margins(figures, drawn=True):
    """Refuse a fit whose terms lie within FLOOR_MARGIN_DB of the records' numerical floor, but for a bounded term.

    The schematic macro leaves some IM2 steps near the floor (the buffered mode's quad step 3.3 dB above it at tt),
    so for it every such margin is printed as a note, and the figures built on those terms are readings
    within the floor.
    """
    for name, value in figures.items():
        if name in BOUNDED_MARGINS:
            continue
        if name.endswith("floor_margin_db") and not value >= FLOOR_MARGIN_DB:
            message = f"{name} is {value:.1f} dB, under the {FLOOR_MARGIN_DB:g} dB that a fit needs"
            if drawn:
                raise SpiceError(message)
            print(f"fit: note: {message}; the schematic macro's figures built on it are readings within the floor",
                  file=sys.stderr, flush=True)
