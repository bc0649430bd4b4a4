"""Mixer error and noise model."""

import copy
import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from fenmix.tones import F1, F2, FLOOR_MARGIN_DB, IF1, IF2, IM2, IM3_HIGH, IM3_LOW, LO, PERIOD

# LOs that a record may be taken at, on the 20 MHz grid: the block decks sweep the load and the
# buffer from 20 MHz to 1.8 GHz, where the LO and every IF tone must lie
LO_RANGE = (1.0e9, 1.8e9)

# Envelope grid, one 50 ns period. A cascade of three cubics is of degree 27, so
# 128 samples hold every product without aliasing.
SAMPLES = 128

SOURCE_OHMS = 100.0
IIP2_GOAL_DBM = 40.0
LOAD_POINTS = (20e6, 100e6, 1.8e9)
LOAD_KEYS = ("20e6", "100e6", "1.8e9")

# Record layout: the kind of every key the model reads
COMPLEX = "complex"
REAL = "real"
INTEGER = "integer"
TEXT = "text"
LOAD_CURVE = {key: COMPLEX for key in LOAD_KEYS}
IF_RESPONSE = tuple(20e6 * step for step in range(1, 31))
IF_RESPONSE_CURVE = {f"{frequency:g}": COMPLEX for frequency in IF_RESPONSE}
LAYOUT = {
    "corner": TEXT,
    "vdd": REAL,
    "temp": REAL,
    "tones": {"f1": REAL, "f2": REAL, "f_lo": REAL, "pin_dbm": REAL},
    "transconductor": {
        "y1": COMPLEX,
        "y1_f2": COMPLEX,
        "y1_image": COMPLEX,
        "y3": COMPLEX,
        "y2_cm": COMPLEX,
        "y2_diff": COMPLEX,
        "id_side": REAL,
    },
    "quad": {
        "c1": COMPLEX,
        "c3": COMPLEX,
        "im2_per_mv": COMPLEX,
        "dc_per_mv": REAL,
        "im2_cm": COMPLEX,
        "i_side": REAL,
        "crossover_share": REAL,
    },
    "load": {
        "z_diff": LOAD_CURVE,
        "z_cm": LOAD_CURVE,
        "z3": COMPLEX,
        "im2_per_offset": COMPLEX,
        "r_side": REAL,
        "i_resistor": REAL,
        "i_injector": REAL,
    },
    "buffer": {
        "a1": COMPLEX,
        "a1_f2": COMPLEX,
        "a1_im2": COMPLEX,
        "a1_lo": COMPLEX,
        "a3": COMPLEX,
        "a2_per_mv": COMPLEX,
        "dc_per_mv": REAL,
        "v_outp": REAL,
    },
    "systematic": {"im2_if": COMPLEX, "offset_v": REAL, "floor_margin_db": REAL},
    "mismatch": {
        "samples": INTEGER,
        "seed": INTEGER,
        "pair_current": REAL,
        "pair_y2": REAL,
        "switch_offset_mv": REAL,
        "load_ratio": REAL,
        "injector_ratio": REAL,
        "follower_offset_mv": REAL,
    },
    "noise": {
        "drain_source_rf": REAL,
        "drain_total_rf": REAL,
        "drain_source_image": REAL,
        "drain_total_image": REAL,
        "quad_crossover": REAL,
        "output": {"load": REAL, "injectors": REAL, "buffer": REAL},
        "transconductor": {"pair": REAL, "degeneration": REAL, "tail": REAL, "coils": REAL, "bias": REAL},
    },
    "if_response": IF_RESPONSE_CURVE,
}
TRANSCONDUCTOR_GROUPS = ("pair", "degeneration", "tail", "coils", "bias")
OUTPUT_GROUPS = ("load", "injectors", "buffer")
CUBICS = {"transconductor": "y3", "quad": "c3", "load": "z3", "buffer": "a3"}


class ModelError(Exception):
    """A block record that the model cannot use, or a figure that it cannot form."""


@dataclass(frozen=True)
class Plan:
    """The two-tone testbench's RF tones at one LO and the frequencies that the mixer makes of them."""

    lo: float = LO

    @property
    def if1(self):
        return F1 - self.lo

    @property
    def if2(self):
        return F2 - self.lo

    @property
    def im3_low(self):
        return 2 * F1 - F2 - self.lo

    @property
    def im3_high(self):
        return 2 * F2 - F1 - self.lo

    @property
    def image(self):
        return 2 * self.lo - F1

    @property
    def if_tones(self):
        return (self.if1, self.if2, self.im3_low, self.im3_high)

    @property
    def load_points(self):
        return (IM2, self.if1, self.lo)

    @property
    def load_keys(self):
        """Return the record keys of the load's points, such as 20e6 or 1.8e9."""
        return tuple(f"{point / 1e9:g}e9" if point >= 1e9 else f"{point / 1e6:g}e6" for point in self.load_points)

    def check(self):
        """Refuse an LO off the 20 MHz grid or outside LO_RANGE."""
        steps = self.lo * PERIOD
        if not math.isfinite(self.lo) or abs(steps - round(steps)) > 1e-6:
            raise ModelError(f"an LO of {self.lo:.6g} Hz is off the {1e-6 / PERIOD:.0f} MHz grid")
        if not LO_RANGE[0] <= self.lo <= LO_RANGE[1]:
            raise ModelError(f"an LO of {self.lo:.6g} Hz lies outside {LO_RANGE[0]:.6g} to {LO_RANGE[1]:.6g} Hz")
        return self


DEFAULT_PLAN = Plan()


def record_layout(plan=DEFAULT_PLAN):
    """Return the record layout with the load's curve at the points of a tone plan."""
    layout = copy.deepcopy(LAYOUT)
    curve = {key: COMPLEX for key in plan.load_keys}
    layout["load"]["z_diff"] = curve
    layout["load"]["z_cm"] = dict(curve)
    return layout


@dataclass
class Mismatch:
    """One set of mismatch values.

    dv1 and dv2 are the switch-pair offsets Vt(M1) - Vt(M2) and Vt(M4) - Vt(M3) in mV,
    df is Vgs(P follower) - Vgs(N follower) in mV, load_ratio is R_P / R_N - 1,
    injector_ratio is I_inj,P / I_inj,N - 1, pair_current is (Id_P - Id_N) / Id_side and
    pair_y2 the relative imbalance of the pair devices' second-order coefficient.
    Every field may also be an array of draws.
    """

    dv1: float = 0.0
    dv2: float = 0.0
    load_ratio: float = 0.0
    injector_ratio: float = 0.0
    df: float = 0.0
    pair_current: float = 0.0
    pair_y2: float = 0.0


@dataclass
class Cascade:
    """Envelope phasors of one drive, by frequency offset from the carrier (Hz)."""

    offsets: np.ndarray
    pin: np.ndarray
    drain: np.ndarray
    quad: np.ndarray
    output: np.ndarray
    intermediate: np.ndarray

    def at(self, stage, offset):
        index = np.flatnonzero(np.isclose(self.offsets, offset, rtol=0, atol=1.0))
        if len(index) != 1:
            raise ModelError(f"offset {offset / 1e6:.0f} MHz is not on the envelope grid")
        return complex(getattr(self, stage)[index[0]])


@dataclass
class Sweep:
    """Two-tone figures against input power."""

    pin_dbm: np.ndarray
    gain_db: np.ndarray
    iip3_dbm: np.ndarray
    fundamental_v: np.ndarray
    im3_v: np.ndarray

    def as_dict(self):
        return {name: value.tolist() for name, value in vars(self).items()}


@dataclass
class Draws:
    """Figures of the mismatch draws."""

    offset_mv: np.ndarray
    iip2_dbm: np.ndarray
    iip2_random_dbm: np.ndarray
    feedthrough_mv: np.ndarray
    seed: int

    @property
    def count(self):
        return len(self.offset_mv)

    @property
    def iip2_share(self):
        return float(np.mean(self.iip2_dbm >= IIP2_GOAL_DBM))

    @property
    def yield_pct(self):
        return 100 * self.iip2_share

    @property
    def iip2_p10_dbm(self):
        return float(np.percentile(self.iip2_dbm, 10))

    @property
    def iip2_p50_dbm(self):
        return float(np.median(self.iip2_dbm))

    @property
    def iip2_random_p50_dbm(self):
        return float(np.median(self.iip2_random_dbm))

    @property
    def offset_3sigma_mv(self):
        return float(abs(np.mean(self.offset_mv)) + 3 * np.std(self.offset_mv, ddof=1))

    @property
    def feedthrough_p50_mv(self):
        return float(np.median(self.feedthrough_mv))

    def as_dict(self):
        summary = ("yield_pct", "iip2_p10_dbm", "iip2_p50_dbm", "iip2_random_p50_dbm", "offset_3sigma_mv",
                   "feedthrough_p50_mv")
        return {"count": self.count, "seed": self.seed, "iip2_goal_dbm": IIP2_GOAL_DBM,
                **{name: getattr(self, name) for name in summary},
                **{name: getattr(self, name).tolist() for name in ("offset_mv", "iip2_dbm", "iip2_random_dbm",
                                                                   "feedthrough_mv")}}


@dataclass
class NoiseFigure:
    """Single-sideband noise figure against 100 ohm, an estimate from block .noise densities."""

    nf_ssb_db: float
    factor: float
    output_density: float
    shares: dict
    label: str = "estimate from block .noise densities"

    def as_dict(self):
        return dataclasses.asdict(self)


def tone_amplitude(pin_dbm):
    """Return the peak differential pin voltage of one tone of pin_dbm across 100 ohm."""
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def db(ratio):
    return 20 * math.log10(abs(ratio))


def check_record(record, layout=LAYOUT, where="record"):
    """Refuse a record with a missing section or key, or a value of the wrong kind."""
    if not isinstance(record, dict):
        raise ModelError(f"{where} is not a table")
    for key, kind in layout.items():
        name = f"{where}.{key}" if where != "record" else key
        if key not in record:
            raise ModelError(f"{name} is missing")
        value = record[key]
        if isinstance(kind, dict):
            check_record(value, kind, name)
        elif kind == COMPLEX:
            complex_value(value, name)
        elif kind == REAL:
            real_value(value, name)
        elif kind == INTEGER:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ModelError(f"{name} is {value!r}, not an integer")
        elif kind == TEXT:
            if not isinstance(value, str) or not value:
                raise ModelError(f"{name} is {value!r}, not a name")


def real_value(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not finite")
    return float(value)


def complex_value(value, name):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise ModelError(f"{name} is {value!r}, not a pair [real, imaginary]")
    real = real_value(value[0], f"{name}[0]")
    imaginary = real_value(value[1], f"{name}[1]")
    return complex(real, imaginary)


def line_through(x0, y0, x1, y1):
    """Return the straight line through two complex points, as a function of x."""
    slope = (y1 - y0) / (x1 - x0)
    return lambda x: y0 + slope * (np.asarray(x, dtype=float) - x0)


class Mixer:
    """The drawn mixer predicted from its block record."""

    def __init__(self, record):
        # check the tone plan, whose LO sets the load's points
        check_record(record, {"tones": LAYOUT["tones"]})
        tones = record["tones"]
        for key, planned in (("f1", F1), ("f2", F2)):
            if abs(tones[key] - planned) > 1.0:
                raise ModelError(f"tones.{key} is {tones[key]:.6g} Hz, the model is built for {planned:.6g} Hz")
        self.plan = Plan(float(tones["f_lo"])).check()
        check_record(record, record_layout(self.plan))
        self.record = record
        self.corner = record["corner"]

        def complex_of(section, key):
            return complex_value(record[section][key], f"{section}.{key}")

        # transconductor
        self.y1, self.y1_f2, self.y3, self.y2_cm, self.y2_diff = (
            complex_of("transconductor", key) for key in ("y1", "y1_f2", "y3", "y2_cm", "y2_diff"))
        self.id_side = record["transconductor"]["id_side"]

        # quad
        self.c1, self.c3, self.quad_im2_per_mv, self.quad_im2_cm = (
            complex_of("quad", key) for key in ("c1", "c3", "im2_per_mv", "im2_cm"))
        self.quad_dc_per_mv = record["quad"]["dc_per_mv"]
        self.crossover_share = record["quad"]["crossover_share"]

        # load
        load = record["load"]
        plan = self.plan
        self.z_diff, self.z_cm = ({point: complex_value(load[curve][key], f"load.{curve}.{key}")
                                   for point, key in zip(plan.load_points, plan.load_keys)}
                                  for curve in ("z_diff", "z_cm"))
        self.z3, self.im2_per_offset = (complex_of("load", key) for key in ("z3", "im2_per_offset"))
        self.r_side, self.i_resistor, self.i_injector = (load[key] for key in ("r_side", "i_resistor", "i_injector"))

        # buffer
        self.a1, self.a1_f2, self.a1_im2, self.a1_lo, self.a3, self.buffer_im2_per_mv = (
            complex_of("buffer", key) for key in ("a1", "a1_f2", "a1_im2", "a1_lo", "a3", "a2_per_mv"))
        self.buffer_dc_per_mv = record["buffer"]["dc_per_mv"]

        # the drawn cells' own IM2 and offset at the IF, without mismatch
        self.im2_systematic = complex_of("systematic", "im2_if")
        self.offset_systematic = record["systematic"]["offset_v"]

        # Within FLOOR_MARGIN_DB of the floor of its difference the layout's IM2 is a bound: its reading is
        # carried as it is, and the figures say that it is not measured
        self.systematic_margin_db = record["systematic"]["floor_margin_db"]
        self.systematic_resolved = self.systematic_margin_db >= FLOOR_MARGIN_DB

        self.mismatch = record["mismatch"]
        self.noise = record["noise"]

        # refuse values that no circuit gives
        for name, value in (("transconductor.id_side", self.id_side), ("load.r_side", self.r_side)):
            if value <= 0:
                raise ModelError(f"{name} is {value:.4g}, it must be positive")
        if not 0 <= self.crossover_share <= 1:
            raise ModelError(f"quad.crossover_share is {self.crossover_share:.4g}, not a share of the LO period")
        for key in ("pair_current", "pair_y2", "switch_offset_mv", "load_ratio", "injector_ratio",
                    "follower_offset_mv"):
            if self.mismatch[key] < 0:
                raise ModelError(f"mismatch.{key} is {self.mismatch[key]:.4g}, a sigma cannot be negative")
        if self.mismatch["samples"] < 2:
            raise ModelError(f"mismatch.samples is {self.mismatch['samples']}, too few for a sigma")
        densities = [("noise." + key, self.noise[key]) for key in
                     ("drain_source_rf", "drain_total_rf", "drain_source_image", "drain_total_image", "quad_crossover")]
        densities += [(f"noise.output.{key}", self.noise["output"][key]) for key in OUTPUT_GROUPS]
        densities += [(f"noise.transconductor.{key}", self.noise["transconductor"][key]) for key in TRANSCONDUCTOR_GROUPS]
        for name, value in densities:
            if value < 0:
                raise ModelError(f"{name} is {value:.4g}, a noise density cannot be negative")
        if self.noise["drain_source_rf"] <= 0:
            raise ModelError("noise.drain_source_rf is zero, so the source carries no signal noise")

        # fit the linear responses between their points
        # Y1 and A1 are straight lines through the two tones, so the IM3 products at
        # 80 and 140 MHz see A1 extrapolated by one tone spacing.
        self.drain_gain = line_through(F1, self.y1, F2, self.y1_f2)
        self.buffer_gain = line_through(plan.if1, self.a1, plan.if2, self.a1_f2)
        self.load_impedance = self.fit_load(self.z_diff, plan.load_points)

    @staticmethod
    def fit_load(points, frequencies=LOAD_POINTS):
        """Return Z_L(f) from the admittance quadratic in f through the three points at frequencies.

        A parallel R C gives an admittance linear in f, so the quadratic holds it exactly
        and leaves room for the curvature of the drawn load. A real network has
        Z(-f) = conj(Z(f)), which the envelope needs below 0 Hz.
        """
        nodes = np.array(frequencies) / 1e9
        admittances = [1 / points[point] for point in frequencies]

        def impedance(frequency):
            frequency = np.asarray(frequency, dtype=float)
            x = np.abs(frequency) / 1e9
            admittance = 0
            for index, (node, value) in enumerate(zip(nodes, admittances)):
                others = np.delete(nodes, index)
                admittance = admittance + value * np.prod([(x - other) / (node - other) for other in others], axis=0)
            value = 1 / admittance
            return np.where(frequency < 0, np.conj(value), value)

        return impedance

    def small_signal_gain_db(self):
        return db(self.y1 * self.c1 * self.z_diff[self.plan.if1] * self.a1)

    def if_response_db(self):
        """Return {IF: small-signal gain in dB} with the RF held at 1.900 GHz and the LO moved.

        Y1 stays at the RF, and c1 is taken as flat over the LO range, so the IF response
        is that of the load impedance times the buffer gain, relative to the plan's IF.
        """
        curve = self.record["if_response"]
        return {frequency: self.small_signal_gain_db() + db(complex_value(curve[f"{frequency:g}"], "if_response"))
                for frequency in IF_RESPONSE}

    def if_corner_hz(self, drop_db):
        """Return the IF above 100 MHz at which the gain is drop_db below its 100 MHz value, or None past 600 MHz.

        Both IF modes are judged against 100 MHz, the narrow mode's IF, so that their bandwidths compare.
        """
        response = self.if_response_db()
        reference = response[IF1]
        frequencies = [frequency for frequency in IF_RESPONSE if frequency >= IF1]
        for low, high in zip(frequencies, frequencies[1:]):
            below_low, below_high = reference - response[low], reference - response[high]
            if below_low < drop_db <= below_high:
                return low + (high - low) * (drop_db - below_low) / (below_high - below_low)
        return None

    def cascade(self, pin_dbm, tones=2):
        """Return the envelope phasors of every stage for one or two tones of pin_dbm each."""
        if tones not in (1, 2):
            raise ModelError(f"tones is {tones}, the model drives one or two")
        amplitude = tone_amplitude(pin_dbm)
        time = np.arange(SAMPLES) * PERIOD / SAMPLES
        offsets = np.fft.fftfreq(SAMPLES, PERIOD / SAMPLES)

        def spectrum(envelope):
            return np.fft.fft(envelope) / SAMPLES

        def envelope(phasors):
            return np.fft.ifft(phasors) * SAMPLES

        # pins: v(t) = V1 + V2 exp(j 2 pi 20 MHz t)
        pin = np.full(SAMPLES, amplitude, dtype=complex)
        if tones == 2:
            pin = pin + amplitude * np.exp(2j * np.pi * IM2 * time)

        # transconductor: i_d = Y1(f) v + y3 |v|^2 v
        drain = envelope(self.drain_gain(F1 + offsets) * spectrum(pin)) + self.y3 * np.abs(pin) ** 2 * pin

        # quad: i_if = c1 i_d + c3 |i_d|^2 i_d
        quad = self.c1 * drain + self.c3 * np.abs(drain) ** 2 * drain

        # load: v_out = Z_L(f) i_if + z3 |i_if|^2 i_if
        carrier = self.plan.if1
        output = envelope(self.load_impedance(carrier + offsets) * spectrum(quad)) + self.z3 * np.abs(quad) ** 2 * quad

        # buffer: v_if = A1(f) v_out + a3 |v_out|^2 v_out
        intermediate = (envelope(self.buffer_gain(carrier + offsets) * spectrum(output))
                        + self.a3 * np.abs(output) ** 2 * output)

        return Cascade(offsets, spectrum(pin), spectrum(drain), spectrum(quad), spectrum(output),
                       spectrum(intermediate))

    def spectrum(self, pin_dbm, tones=2, offsets=None):
        """Return the IF output phasors (V) by absolute IF frequency (Hz).

        With a set of mismatch values, the IM2 at 20 MHz and the LO feedthrough at
        the LO are added to the envelope's own products.
        """
        stages = self.cascade(pin_dbm, tones)
        phasors = {}
        for offset, value in zip(stages.offsets, stages.intermediate):
            frequency = float(round(self.plan.if1 + offset))

            # fold the envelope below 0 Hz onto the real spectrum
            if frequency < 0:
                frequency, value = -frequency, np.conj(value)
            elif frequency == 0:
                value = complex(value.real, 0.0)
            phasors[frequency] = phasors.get(frequency, 0) + complex(value)

        # add the mismatch products
        if offsets is not None:
            if tones == 2:
                phasors[IM2] += complex(self.im2_phasor(offsets, pin_dbm))
            phasors[self.plan.lo] = phasors.get(self.plan.lo, 0) + complex(self.lo_feedthrough_phasor(offsets))
        return dict(sorted(phasors.items()))

    def gain_db(self, pin_dbm=-25.0, tones=1):
        """Return 20 log of the IF of the 1.900 GHz tone over the pin tone, the worse tone of two."""
        phasors = self.spectrum(pin_dbm, tones)
        amplitude = tone_amplitude(pin_dbm)
        gains = [db(phasors[self.plan.if1] / amplitude)]
        if tones == 2:
            gains.append(db(phasors[self.plan.if2] / amplitude))
        return min(gains)

    def iip3_sides_dbm(self, pin_dbm=-25.0):
        """Return the IIP3 of the lower (80 MHz at the 1.8 GHz LO) and the upper (140 MHz) IM3 side."""
        plan = self.plan
        phasors = self.spectrum(pin_dbm, tones=2)
        lower = pin_dbm + (db(phasors[plan.if1]) - db(phasors[plan.im3_low])) / 2
        upper = pin_dbm + (db(phasors[plan.if2]) - db(phasors[plan.im3_high])) / 2
        return lower, upper

    def iip3_dbm(self, pin_dbm=-25.0):
        return min(self.iip3_sides_dbm(pin_dbm))

    def im3_by_block(self, pin_dbm=-25.0):
        """Return {block: lower IM3 over the lower tone at the IF} with that block's cubic alone, and with all."""
        shares = {}
        for block, name in CUBICS.items():
            alone = copy.copy(self)
            for other in CUBICS.values():
                if other != name:
                    setattr(alone, other, 0j)
            phasors = alone.spectrum(pin_dbm, tones=2)
            shares[block] = complex(phasors[self.plan.im3_low] / phasors[self.plan.if1])
        phasors = self.spectrum(pin_dbm, tones=2)
        shares["all"] = complex(phasors[self.plan.im3_low] / phasors[self.plan.if1])
        return shares

    def p1db_dbm(self, start_dbm=-40.0, stop_dbm=20.0, step_db=0.25):
        """Return the one-tone input power at which the gain has fallen 1 dB below small signal."""
        reference = self.small_signal_gain_db()

        def compression(pin_dbm):
            return self.gain_db(pin_dbm, tones=1) - reference + 1.0

        # find the first crossing, then close in on it
        pins = np.arange(start_dbm, stop_dbm + step_db / 2, step_db)
        previous = compression(pins[0])
        if previous <= 0:
            raise ModelError(f"the gain is already 1 dB compressed at {start_dbm:.1f} dBm")
        for low, high in zip(pins[:-1], pins[1:]):
            current = compression(high)
            if current <= 0:
                return optimize.brentq(compression, low, high, xtol=1e-6)
        raise ModelError(f"the gain does not compress by 1 dB below {stop_dbm:.1f} dBm")

    def sweep(self, pins_dbm):
        """Return the two-tone gain (worse tone) and IIP3 (worse side) at every input power."""
        plan = self.plan
        pins = np.asarray(pins_dbm, dtype=float)
        gains, intercepts, fundamentals, products = [], [], [], []
        for pin_dbm in pins:
            phasors = self.spectrum(pin_dbm, tones=2)
            gains.append(self.gain_db(pin_dbm, tones=2))
            intercepts.append(self.iip3_dbm(pin_dbm))
            fundamentals.append(min(abs(phasors[plan.if1]), abs(phasors[plan.if2])))
            products.append(max(abs(phasors[plan.im3_low]), abs(phasors[plan.im3_high])))
        return Sweep(pins, np.array(gains), np.array(intercepts), np.array(fundamentals), np.array(products))

    def duty_error(self, dv):
        """Return the DC of one switch pair's switching function for an offset dv (mV).

        The DC steering of the quad is I_side (s1 - s2), and each pair's duty-cycle
        error is linear in its own offset, so s = (dc_per_mv / I_side) dv.
        """
        return self.quad_dc_per_mv / self.id_side * np.asarray(dv)

    def im2_phasor(self, offsets, pin_dbm=-25.0, systematic=True):
        """Return the differential IF at 20 MHz (V) for one or many sets of mismatch values.

        The layout's own IM2, which the drawn cells' RF-to-LO couplings give without any mismatch,
        is added to every set unless systematic is false.
        """
        stages = self.cascade(pin_dbm, tones=2)
        product = stages.at("pin", IM2) * np.conj(stages.at("pin", 0.0))

        # quad IM2, odd in dv1 - dv2
        quad = self.quad_im2_per_mv * (np.asarray(offsets.dv1) - offsets.dv2) * product

        # pair differential IM2, reaching 20 MHz only through the mean duty-cycle error
        pair = ((self.y2_diff + np.asarray(offsets.pair_y2) * self.y2_cm) * product
                * (self.duty_error(offsets.dv1) + self.duty_error(offsets.dv2)) / 2)

        # common-mode IM2 through the load ratio
        common = np.asarray(offsets.load_ratio) * self.z_cm[IM2] * self.quad_im2_cm * product

        # follower IM2 of the IF two-tone at OUTP, OUTN
        follower = (self.buffer_im2_per_mv * np.asarray(offsets.df)
                    * stages.at("output", IM2) * np.conj(stages.at("output", 0.0)))

        # The load's common-mode IM2 that the output offset turns differential. im2_per_offset is taken
        # per volt of an offset as simulated, so the offset goes through the load's small-signal
        # resistance (Z_L at 20 MHz), which the injectors' output resistance holds and r_side does not.
        small_signal = abs(self.z_diff[IM2])
        converted = self.im2_per_offset * self.output_offset_v(offsets, small_signal) * product

        # IM2 of the drawn cells' RF-to-LO couplings at the IF
        layout = self.im2_systematic * product if systematic else 0

        return self.a1_im2 * (self.z_diff[IM2] * (quad + pair) + common) + follower + converted + layout

    def iip2_dbm(self, offsets, pin_dbm=-25.0, systematic=True):
        """Return the IIP2 of the worse tone against the IM2 at 20 MHz of the two-tone."""
        phasors = self.spectrum(pin_dbm, tones=2)
        im2 = np.abs(self.im2_phasor(offsets, pin_dbm, systematic))
        weaker = min(abs(phasors[self.plan.if1]), abs(phasors[self.plan.if2]))
        with np.errstate(divide="ignore"):
            iip2 = pin_dbm + 20 * np.log10(weaker / im2)
        return float(iip2) if np.ndim(iip2) == 0 else iip2

    def output_offset_v(self, offsets, resistance=None):
        """Return the differential DC offset at OUTP and OUTN (V) for one or many sets of mismatch values.

        The offset is worked out through the load's resistance a side, r_side unless another is given.
        """
        resistance = self.r_side if resistance is None else resistance

        # load ratio and injector ratio through the load resistance
        loads = (-np.asarray(offsets.load_ratio) * self.i_resistor
                 + np.asarray(offsets.injector_ratio) * self.i_injector) * resistance

        # quad DC steering, and the pair imbalance through the mean duty-cycle error
        steering = self.quad_dc_per_mv * (np.asarray(offsets.dv1) - offsets.dv2)
        pair = (np.asarray(offsets.pair_current) * self.id_side
                * (self.duty_error(offsets.dv1) + self.duty_error(offsets.dv2)) / 2)
        return loads - resistance * (steering + pair)

    def if_offset_mv(self, offsets, systematic=True):
        """Return the differential IF DC offset (mV) for one or many sets of mismatch values.

        The drawn cells' own offset, without mismatch, is added to every set unless systematic is false.
        """
        # buffer at low frequency, and the follower offset
        volts = ((self.a1_im2 * self.output_offset_v(offsets)).real
                 + self.buffer_dc_per_mv * np.asarray(offsets.df))
        if systematic:
            volts = volts + self.offset_systematic
        millivolts = 1e3 * volts
        return float(millivolts) if np.ndim(millivolts) == 0 else millivolts

    def lo_feedthrough_phasor(self, offsets):
        """Return the differential IF at the LO (V), phase against the LO fundamental."""
        # c1 is half the fundamental of the switching function
        drain = np.asarray(offsets.pair_current) * self.id_side
        quad = 2 * abs(self.c1) * drain
        return self.a1_lo * self.z_diff[self.plan.lo] * quad

    def lo_feedthrough_mv(self, offsets):
        """Return the LO-to-IF feedthrough at the LO (mV peak, differential)."""
        millivolts = 1e3 * np.abs(self.lo_feedthrough_phasor(offsets))
        return float(millivolts) if np.ndim(millivolts) == 0 else millivolts

    def draw_offsets(self, count, seed):
        """Return count sets of mismatch values drawn from the record's sigmas."""
        generator = np.random.default_rng(seed)
        normal = generator.standard_normal((7, count))
        sigma = self.mismatch
        return Mismatch(
            dv1=sigma["switch_offset_mv"] * normal[0],
            dv2=sigma["switch_offset_mv"] * normal[1],
            load_ratio=sigma["load_ratio"] * normal[2],
            injector_ratio=sigma["injector_ratio"] * normal[3],
            df=sigma["follower_offset_mv"] * normal[4],
            pair_current=sigma["pair_current"] * normal[5],
            pair_y2=sigma["pair_y2"] * normal[6],
        )

    def draws(self, count=1000, seed=1):
        """Return the IF offset, IIP2 (with and without the layout's own IM2) and feedthrough of count draws."""
        if count < 2:
            raise ModelError(f"{count} draws are too few for a spread")
        offsets = self.draw_offsets(count, seed)
        return Draws(
            offset_mv=np.atleast_1d(self.if_offset_mv(offsets)),
            iip2_dbm=np.atleast_1d(self.iip2_dbm(offsets)),
            iip2_random_dbm=np.atleast_1d(self.iip2_dbm(offsets, systematic=False)),
            feedthrough_mv=np.atleast_1d(self.lo_feedthrough_mv(offsets)),
            seed=seed,
        )

    def noise_figure(self):
        """Return the single-sideband noise figure against 100 ohm and each group's share."""
        noise = self.noise
        conversion = abs(self.c1 * self.z_diff[self.plan.if1] * self.a1) ** 2
        after_quad = abs(self.z_diff[self.plan.if1] * self.a1) ** 2

        # output density at the IF, by group
        source = conversion * noise["drain_source_rf"]
        groups = {
            "source": source,
            "source_image": conversion * noise["drain_source_image"],
            "transconductor_image": conversion * (noise["drain_total_image"] - noise["drain_source_image"]),
            "quad": self.crossover_share * after_quad * noise["quad_crossover"],
        }
        devices_rf = noise["drain_total_rf"] - noise["drain_source_rf"]
        if devices_rf < 0 or groups["transconductor_image"] < 0:
            raise ModelError("noise: the total drain density lies below the source's own")

        # split the transconductor's own RF noise as its device groups do at f1
        split = sum(noise["transconductor"][key] for key in TRANSCONDUCTOR_GROUPS)
        if split == 0 and devices_rf > 0:
            raise ModelError("noise.transconductor holds no group for the drain's own noise")
        for key in TRANSCONDUCTOR_GROUPS:
            share = noise["transconductor"][key] / split if split > 0 else 0.0
            groups[key] = conversion * devices_rf * share
        for key in OUTPUT_GROUPS:
            groups[key] = noise["output"][key]

        total = sum(groups.values())
        factor = total / source
        return NoiseFigure(
            nf_ssb_db=10 * math.log10(factor),
            factor=factor,
            output_density=total,
            shares={key: value / total for key, value in groups.items()},
        )
