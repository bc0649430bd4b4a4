"""Two-tone record extraction."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fenmix import records, spice
from fenmix.records import PERIOD

# Tone plan
F1 = 1.900e9
F2 = 1.920e9
LO = 1.800e9
IF1 = F1 - LO
IF2 = F2 - LO
IM3_LOW = 2 * F1 - F2 - LO
IM3_HIGH = 2 * F2 - F1 - LO
IM2 = F2 - F1

# Limits
SOURCE_OHMS = 100.0
FLOOR_BELOW = 500e6
FLOOR_MARGIN_DB = 10.0
IM3_STEP_DB = 9.0
IM3_STEP_WINDOW_DB = 1.0

COLUMNS = ("time", "vif", "vrf")

# ngspice prints eight significant digits unless numdgt is raised, so a 10 ps
# step read back near 150 ns carries about 1e-4 of rounding. Allow ten times that.
STEP_TOLERANCE = 1e-3


class TwoToneError(Exception):
    """A record whose figures cannot be trusted."""

    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")
        self.path = Path(path)
        self.fault = fault


class RecordError(TwoToneError):
    """A record file that is missing, garbled, or not a uniform whole-period waveform."""


class MeasurementError(TwoToneError):
    """A record that reads cleanly but fails a check on its tones."""


@dataclass
class Record:
    """One waveform record, closing end point dropped."""

    path: Path
    step: float
    periods: int
    vif: np.ndarray
    vrf: np.ndarray

    def at(self, amplitudes, frequency):
        """Return the bin of one of the record's spectra that holds a frequency of the 20 MHz grid."""
        return float(amplitudes[bin_index(len(self.vif), self.step, frequency)])

    def empty_bins(self):
        """Return the indices of the empty IF bins: below 500 MHz and off the 20 MHz grid."""
        if self.periods < 2:
            raise RecordError(self.path, f"spans one {PERIOD * 1e9:.0f} ns period, the floor needs at least two")
        frequencies = np.fft.rfftfreq(len(self.vif), self.step)
        index = np.arange(len(frequencies))
        return np.flatnonzero((index % self.periods != 0) & (frequencies < FLOOR_BELOW))


@dataclass
class Tones:
    """The RF and IF tones of one record and the LO at its RF pins (V peak)."""

    path: Path
    rf1: float
    rf2: float
    if1: float
    if2: float
    lo_at_rf: float

    @property
    def pin1_dbm(self):
        return dbm(self.rf1)

    @property
    def pin2_dbm(self):
        return dbm(self.rf2)

    @property
    def pin_dbm(self):
        return min(self.pin1_dbm, self.pin2_dbm)

    @property
    def lo_at_rf_dbm(self):
        return dbm(self.lo_at_rf)

    def refuse_missing(self, lo_hz, products=()):
        """Refuse a record that lacks one of its tones, of some (name, amplitude, frequency) products or the LO."""
        for name, value, frequency in (("RF", self.rf1, F1), ("RF", self.rf2, F2), ("IF", self.if1, F1 - lo_hz),
                                       ("IF", self.if2, F2 - lo_hz), *products, ("RF-pin LO", self.lo_at_rf, lo_hz)):
            if value <= 0:
                raise MeasurementError(self.path, f"holds no {name} tone at {frequency / 1e6:.0f} MHz")


def tone_bins(record, rf, intermediate, lo_hz):
    """Return the Tones fields of a record from its RF and IF spectra at an LO."""
    return {"path": record.path, "rf1": record.at(rf, F1), "rf2": record.at(rf, F2),
            "if1": record.at(intermediate, F1 - lo_hz), "if2": record.at(intermediate, F2 - lo_hz),
            "lo_at_rf": record.at(rf, lo_hz)}


@dataclass
class TwoTone(Tones):
    """The tones of one record with its IM3 products and the figures built on them."""

    im3_low: float
    im3_high: float
    floor: float
    floor_frequency: float

    @property
    def gain_low_db(self):
        return db(self.if1 / self.rf1)

    @property
    def gain_high_db(self):
        return db(self.if2 / self.rf2)

    @property
    def gain_db(self):
        return min(self.gain_low_db, self.gain_high_db)

    @property
    def iip3_low_dbm(self):
        return self.pin1_dbm + db(self.if1 / self.im3_low) / 2

    @property
    def iip3_high_dbm(self):
        return self.pin2_dbm + db(self.if2 / self.im3_high) / 2

    @property
    def iip3_dbm(self):
        return min(self.iip3_low_dbm, self.iip3_high_dbm)

    @property
    def floor_margin_db(self):
        return math.inf if self.floor == 0 else db(min(self.im3_low, self.im3_high) / self.floor)


def db(ratio):
    """Return an amplitude ratio in dB."""
    return 20 * math.log10(ratio)


def dbm(amplitude):
    """Return the power in dBm of a differential peak amplitude across 100 ohm."""
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHMS) / 1e-3)


def read_record(path):
    """Read one wrdata record (time vif vrf) and return it as a Record."""
    path = Path(path)
    try:
        time, columns = records.read_wrdata(path, COLUMNS, min_rows=3, exact=True, uniform=True)
    except spice.SpiceError as error:
        raise RecordError(path, str(error).removeprefix(f"{path}: ")) from None
    vif, vrf = columns["vif"], columns["vrf"]

    # check the span and the step against the tones
    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    periods = round(span / PERIOD)
    if periods < 1 or abs(span - periods * PERIOD) > STEP_TOLERANCE * step:
        raise RecordError(
            path, f"spans {span * 1e9:.4f} ns, not a whole number of {PERIOD * 1e9:.0f} ns periods"
        )
    if 2 * F2 * step >= 1:
        raise RecordError(path, f"step of {step * 1e12:.1f} ps is too coarse for {F2 / 1e9:.3f} GHz")

    # drop the closing point, which repeats the first in phase
    return Record(path, step, periods, vif[:-1], vrf[:-1])


def spectrum(samples, step):
    """Return (frequencies, peak amplitudes) of a whole-period record, rectangular window."""
    count = len(samples)
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / count
    amplitudes[0] /= 2
    if count % 2 == 0:
        amplitudes[-1] /= 2
    return np.fft.rfftfreq(count, step), amplitudes


def bin_index(count, step, frequency):
    """Return the FFT bin that holds frequency exactly."""
    position = frequency * count * step
    index = round(position)
    if abs(position - index) > 1e-6 or not 0 <= index <= count // 2:
        raise ValueError(f"{frequency / 1e6:.3f} MHz falls on no bin of this record")
    return index


def tone_amplitude(record, frequency):
    """Return the peak amplitude of the IF record at one frequency of the 20 MHz grid."""
    return record.at(spectrum(record.vif, record.step)[1], frequency)


def measure(record, lo_hz=LO):
    """Return the TwoTone of a Record at an LO, refusing IM3 within 10 dB of the floor."""
    im3_low_hz, im3_high_hz = 2 * F1 - F2 - lo_hz, 2 * F2 - F1 - lo_hz
    empty = record.empty_bins()
    _, rf = spectrum(record.vrf, record.step)
    frequencies, intermediate = spectrum(record.vif, record.step)

    # read the tone bins
    loudest = empty[np.argmax(intermediate[empty])]
    tones = TwoTone(**tone_bins(record, rf, intermediate, lo_hz), im3_low=record.at(intermediate, im3_low_hz),
                    im3_high=record.at(intermediate, im3_high_hz), floor=float(intermediate[loudest]),
                    floor_frequency=float(frequencies[loudest]))

    # refuse a missing tone
    tones.refuse_missing(lo_hz, (("IM3", tones.im3_low, im3_low_hz), ("IM3", tones.im3_high, im3_high_hz)))

    # refuse IM3 near the floor
    if tones.floor_margin_db < FLOOR_MARGIN_DB:
        raise MeasurementError(
            record.path,
            f"IM3 is only {tones.floor_margin_db:.1f} dB above the floor of the empty IF bins "
            f"({tones.floor * 1e6:.3g} uV at {tones.floor_frequency / 1e6:.0f} MHz), "
            f"at least {FLOOR_MARGIN_DB:.0f} dB is needed",
        )
    return tones


@dataclass
class SecondOrder(Tones):
    """The tones of one record with the IM2 product at f2 - f1."""

    im2: float
    floor: float

    @property
    def iip2_low_dbm(self):
        return self.pin1_dbm + db(self.if1 / self.im2)

    @property
    def iip2_high_dbm(self):
        return self.pin2_dbm + db(self.if2 / self.im2)

    @property
    def iip2_dbm(self):
        return min(self.iip2_low_dbm, self.iip2_high_dbm)

    @property
    def floor_margin_db(self):
        return math.inf if self.floor == 0 else db(self.im2 / self.floor)


def measure_im2(record, reference=None, check_floor=True):
    """Return the SecondOrder of a Record, refusing IM2 within 10 dB of the floor unless told not to.

    With a reference record of the same circuit without the mismatch under test, the IM2 and the
    floor are read from the difference of the two IF records, so only what the mismatch adds is kept.
    """
    empty = record.empty_bins()
    count = len(record.vif)
    vif = record.vif
    if reference is not None:
        if len(reference.vif) != count or abs(reference.step - record.step) > STEP_TOLERANCE * record.step:
            raise RecordError(reference.path, f"does not match {record.path.name} in length and step")
        vif = record.vif - reference.vif
    _, rf = spectrum(record.vrf, record.step)
    _, intermediate = spectrum(record.vif, record.step)
    _, second = spectrum(vif, record.step)
    result = SecondOrder(**tone_bins(record, rf, intermediate, LO), im2=record.at(second, IM2),
                         floor=float(second[empty].max()))

    # refuse a missing tone or an IM2 near the floor
    result.refuse_missing(LO)
    if check_floor and result.floor_margin_db < FLOOR_MARGIN_DB:
        against = f" against {reference.path.name}" if reference is not None else ""
        raise MeasurementError(
            record.path,
            f"IM2{against} at {IM2 / 1e6:.0f} MHz is only {result.floor_margin_db:.1f} dB above the floor of the "
            f"empty IF bins ({result.floor * 1e6:.3g} uV), at least {FLOOR_MARGIN_DB:.0f} dB is needed",
        )
    return result


def im3_step_db(base, step):
    """Return the IM3 rise in dB from the base to the step run, as (lower, upper)."""
    return db(step.im3_low / base.im3_low), db(step.im3_high / base.im3_high)


def check_im3_step(base, step):
    """Return the IM3 rise farther from 9 dB, refusing either side outside 9 +/- 1 dB."""
    rises = im3_step_db(base, step)
    sides = (("lower", IM3_LOW), ("upper", IM3_HIGH))
    for (side, frequency), rise in zip(sides, rises):
        if abs(rise - IM3_STEP_DB) > IM3_STEP_WINDOW_DB:
            raise MeasurementError(
                step.path,
                f"{side} IM3 ({frequency / 1e6:.0f} MHz) rises {rise:.2f} dB over {base.path.name}, "
                f"outside {IM3_STEP_DB:.0f} +/- {IM3_STEP_WINDOW_DB:.0f} dB for the 3 dB step",
            )
    return max(rises, key=lambda rise: abs(rise - IM3_STEP_DB))
