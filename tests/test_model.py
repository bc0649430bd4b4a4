"""Mixer model tests."""

import copy
import json
import math

import numpy as np
import pytest

from fenmix import model
from fenmix.model import Mixer, ModelError, Mismatch
from model_cases import CASES

PIN_DBM = -25.0
TOLERANCE_DB = 0.05

# Linear chain of known gain: 0.01 S, 0.6, -500 ohm and 0.8 give 2.4, 7.604 dB
Y1 = 0.01
C1 = 0.6
Z = -500.0
POLE_HZ = 350e6
A1 = 0.8
A1_LOW = 0.9
Z_LO = complex(-20.0, 80.0)
A1_LO = 0.5


def pair(value):
    value = complex(value)
    return [value.real, value.imag]


def amplitude(power_dbm):
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (power_dbm / 10))


def linear_record():
    """Return a record in which every block is linear and flat and every mismatch sigma is zero."""
    flat = {"20e6": pair(Z), "100e6": pair(Z), "1.8e9": pair(Z)}
    return {
        "corner": "tt",
        "process": "tt",
        "vdd": 1.8,
        "temp": 27,
        "tones": {"f1": 1.9e9, "f2": 1.92e9, "f_lo": 1.8e9, "pin_dbm": PIN_DBM},
        "capacitance": {"dp": 50e-15, "dn": 50e-15},
        "transconductor": {
            "y1": pair(Y1),
            "y1_f2": pair(Y1),
            "y1_image": pair(Y1),
            "y3": pair(0),
            "y2_cm": pair(0),
            "y2_diff": pair(0),
            "id_side": 1e-3,
        },
        "quad": {
            "c1": pair(C1),
            "c3": pair(0),
            "im2_per_mv": pair(0),
            "dc_per_mv": 0.0,
            "im2_cm": pair(0),
            "i_side": 1e-3,
            "crossover_share": 0.25,
        },
        "load": {"z_diff": flat, "z_cm": dict(flat), "z3": pair(0), "im2_per_offset": pair(0), "r_side": 700.0,
                 "i_resistor": 0.6e-3, "i_injector": 0.3e-3},
        "buffer": {
            "a1": pair(A1),
            "a1_f2": pair(A1),
            "a1_im2": pair(A1_LOW),
            "a1_lo": pair(A1_LO),
            "a3": pair(0),
            "a2_per_mv": pair(0),
            "dc_per_mv": -0.9e-3,
            "v_outp": 1.3,
        },
        "systematic": {"im2_if": pair(0), "offset_v": 0.0, "floor_margin_db": 30.0},
        "mismatch": {
            "samples": 60,
            "seed": 7,
            "pair_current": 0.0,
            "pair_y2": 0.0,
            "switch_offset_mv": 0.0,
            "load_ratio": 0.0,
            "injector_ratio": 0.0,
            "follower_offset_mv": 0.0,
        },
        "noise": {
            "drain_source_rf": 1e-23,
            "drain_total_rf": 1e-23,
            "drain_source_image": 1e-23,
            "drain_total_image": 1e-23,
            "quad_crossover": 0.0,
            "output": {"load": 0.0, "injectors": 0.0, "buffer": 0.0},
            "transconductor": {"pair": 0.0, "degeneration": 0.0, "tail": 0.0, "coils": 0.0, "bias": 0.0},
        },
        "if_response": one_pole(POLE_HZ),
    }


def one_pole(pole_hz):
    """Return an IF response record of one real pole, relative to 100 MHz."""
    def response(frequency):
        return 1 / complex(1, frequency / pole_hz)
    return {f"{frequency:g}": pair(response(frequency) / response(100e6)) for frequency in model.IF_RESPONSE}


def cubic_for(iip3_dbm, linear, drive):
    """Return the cubic coefficient that puts a block's IIP3 at iip3_dbm referred to the pins.

    drive is the block's input amplitude per volt at the pins.
    """
    return -linear / (drive * amplitude(iip3_dbm)) ** 2


# gain of a known chain


def test_small_signal_gain_of_a_linear_chain():
    mixer = Mixer(linear_record())
    expected = 20 * math.log10(0.01 * 0.6 * 500 * 0.8)
    print(f"small-signal gain {mixer.small_signal_gain_db():.4f} dB against {expected:.4f} dB")
    assert expected == pytest.approx(7.6042, abs=1e-4)
    assert mixer.small_signal_gain_db() == pytest.approx(expected, abs=1e-9)
    assert mixer.gain_db(PIN_DBM, tones=1) == pytest.approx(expected, abs=1e-9)


def test_if_phasor_keeps_every_phase():
    record = linear_record()
    y1, c1, a1 = 0.01 * np.exp(-0.7j), 0.6 * np.exp(-0.2j), 0.8 * np.exp(-0.3j)
    record["transconductor"]["y1"] = record["transconductor"]["y1_f2"] = pair(y1)
    record["quad"]["c1"] = pair(c1)
    record["buffer"]["a1"] = record["buffer"]["a1_f2"] = pair(a1)
    phasors = Mixer(record).spectrum(PIN_DBM, tones=1)
    expected = y1 * c1 * Z * a1 * amplitude(PIN_DBM)
    print(f"IF phasor {phasors[100e6]:.6f} V against {expected:.6f} V")
    assert abs(phasors[100e6] - expected) < 1e-9 * abs(expected)


def test_second_tone_takes_its_own_gains():
    record = linear_record()
    record["transconductor"]["y1_f2"] = pair(0.5 * Y1)
    record["buffer"]["a1_f2"] = pair(0.5 * A1)
    phasors = Mixer(record).spectrum(PIN_DBM, tones=2)
    first = Y1 * C1 * Z * A1 * amplitude(PIN_DBM)
    assert abs(phasors[100e6] - first) < 1e-9 * abs(first)
    assert abs(phasors[120e6] - first / 4) < 1e-9 * abs(first)


@pytest.mark.parametrize("weaker", ["first", "second"])
def test_worse_tone_gain_is_taken(weaker):
    record = linear_record()
    key = "y1" if weaker == "first" else "y1_f2"
    record["transconductor"][key] = pair(0.5 * Y1)
    mixer = Mixer(record)
    expected = 20 * math.log10(0.01 * 0.6 * 500 * 0.8) + 20 * math.log10(0.5)
    print(f"weaker {weaker} tone: gain {mixer.gain_db(PIN_DBM, tones=2):.4f} dB against {expected:.4f} dB")
    assert mixer.gain_db(PIN_DBM, tones=2) == pytest.approx(expected, abs=1e-6)


def test_one_tone_gain_reads_the_first_tone():
    record = linear_record()
    record["transconductor"]["y1_f2"] = pair(0.5 * Y1)
    assert Mixer(record).gain_db(PIN_DBM, tones=1) == pytest.approx(7.6042, abs=1e-4)


def test_parallel_rc_load_is_held_between_its_points():
    resistance, capacitance = 700.0, 0.75e-12

    def rc(frequency):
        return -resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)

    record = linear_record()
    record["load"]["z_diff"] = {key: pair(rc(float(key))) for key in ("20e6", "100e6", "1.8e9")}
    mixer = Mixer(record)
    for frequency in (80e6, 120e6, 140e6, 500e6):
        value = complex(mixer.load_impedance(frequency))
        print(f"Z_L({frequency / 1e6:.0f} MHz) = {value:.3f} ohm against {rc(frequency):.3f} ohm")
        assert abs(value - rc(frequency)) < 1e-9 * abs(rc(frequency))
    assert complex(mixer.load_impedance(-120e6)) == pytest.approx(np.conj(rc(120e6)))


# intercepts of a known cubic


@pytest.mark.parametrize("block", ["transconductor", "quad", "load", "buffer"])
def test_known_cubic_gives_its_iip3(block):
    record = linear_record()
    if block == "transconductor":
        record["transconductor"]["y3"] = pair(cubic_for(5.0, Y1, 1.0))
    elif block == "quad":
        record["quad"]["c3"] = pair(cubic_for(5.0, C1, Y1))
    elif block == "load":
        record["load"]["z3"] = pair(cubic_for(5.0, Z, Y1 * C1))
    else:
        record["buffer"]["a3"] = pair(cubic_for(5.0, A1, Y1 * C1 * abs(Z)))
    mixer = Mixer(record)
    lower, upper = mixer.iip3_sides_dbm(PIN_DBM)
    print(f"{block} cubic for +5 dBm: IIP3 {lower:.3f} / {upper:.3f} dBm")
    assert lower == pytest.approx(5.0, abs=TOLERANCE_DB)
    assert upper == pytest.approx(5.0, abs=TOLERANCE_DB)
    assert mixer.iip3_dbm(PIN_DBM) == pytest.approx(5.0, abs=TOLERANCE_DB)


def test_doubled_cubic_moves_iip3_by_3_db():
    record = linear_record()
    record["transconductor"]["y3"] = pair(2 * cubic_for(5.0, Y1, 1.0))
    iip3 = Mixer(record).iip3_dbm(PIN_DBM)
    print(f"doubled cubic: IIP3 {iip3:.3f} dBm against +1.99 dBm")
    assert iip3 == pytest.approx(5.0 - 10 * math.log10(2), abs=TOLERANCE_DB)


@pytest.mark.parametrize("weaker", ["lower", "upper"])
def test_worse_iip3_side_is_taken(weaker):
    # the weaker fundamental lowers its own side by 10 log 0.8 = -0.97 dB
    record = linear_record()
    record["transconductor"]["y3"] = pair(cubic_for(5.0, Y1, 1.0))
    key = "y1" if weaker == "lower" else "y1_f2"
    record["transconductor"][key] = pair(0.8 * Y1)
    mixer = Mixer(record)
    lower, upper = mixer.iip3_sides_dbm(PIN_DBM)
    expected = 5.0 + 10 * math.log10(0.8)
    print(f"{weaker} side weaker: IIP3 {lower:.3f} / {upper:.3f} dBm")
    worse, better = (lower, upper) if weaker == "lower" else (upper, lower)
    assert worse == pytest.approx(expected, abs=TOLERANCE_DB)
    assert better == pytest.approx(5.0, abs=TOLERANCE_DB)
    assert mixer.iip3_dbm(PIN_DBM) == pytest.approx(expected, abs=TOLERANCE_DB)


def test_compression_point_of_a_known_cubic():
    # a real cubic compresses by 1 dB at IIP3 + 10 log(1 - 10^(-1/20)) = IIP3 - 9.636 dB
    record = linear_record()
    record["transconductor"]["y3"] = pair(cubic_for(5.0, Y1, 1.0))
    p1db = Mixer(record).p1db_dbm()
    expected = 5.0 + 10 * math.log10(1 - 10 ** (-1 / 20))
    print(f"P1dB {p1db:.3f} dBm against {expected:.3f} dBm")
    assert p1db == pytest.approx(expected, abs=0.01)


def test_linear_chain_has_no_compression_point():
    with pytest.raises(ModelError, match="does not compress"):
        Mixer(linear_record()).p1db_dbm()


def test_sweep_agrees_with_the_single_figures():
    record = linear_record()
    record["transconductor"]["y3"] = pair(cubic_for(5.0, Y1, 1.0))
    mixer = Mixer(record)
    sweep = mixer.sweep([-30.0, -25.0, -20.0])
    print(f"sweep IIP3 {np.round(sweep.iip3_dbm, 3)} dBm, gain {np.round(sweep.gain_db, 3)} dB")
    for index, pin_dbm in enumerate(sweep.pin_dbm):
        assert sweep.gain_db[index] == pytest.approx(mixer.gain_db(pin_dbm, tones=2), abs=1e-9)
        assert sweep.iip3_dbm[index] == pytest.approx(mixer.iip3_dbm(pin_dbm), abs=1e-9)
    assert np.all(np.abs(sweep.iip3_dbm - 5.0) < 0.1)
    assert np.diff(20 * np.log10(sweep.im3_v)) == pytest.approx([15.0, 15.0], abs=0.1)


def test_load_cubic_adds_to_the_quad_cubic_in_phase():
    # two cubics of +8 dBm each that add in phase give 20 log 2 more IM3, +5 - 0.01 dBm
    record = linear_record()
    record["quad"]["c3"] = pair(cubic_for(8.0103, C1, Y1))
    record["load"]["z3"] = pair(cubic_for(8.0103, Z, Y1 * C1))
    iip3 = Mixer(record).iip3_dbm(PIN_DBM)
    print(f"quad and load cubics of +8.01 dBm each: IIP3 {iip3:.3f} dBm against +5.00 dBm")
    assert iip3 == pytest.approx(5.0, abs=TOLERANCE_DB)

    # and cancel in opposite phase, but for the higher orders of the cascade
    record["load"]["z3"] = pair(-cubic_for(8.0103, Z, Y1 * C1))
    assert Mixer(record).iip3_dbm(PIN_DBM) > 25


def test_im3_of_each_block_alone():
    record = linear_record()
    record["quad"]["c3"] = pair(cubic_for(8.0, C1, Y1))
    record["load"]["z3"] = pair(1j * cubic_for(12.0, Z, Y1 * C1))
    shares = Mixer(record).im3_by_block(PIN_DBM)
    print({block: f"{abs(value):.3g}" for block, value in shares.items()})
    assert abs(shares["transconductor"]) < 1e-12 and abs(shares["buffer"]) < 1e-12

    # IM3 over the tone is 2 (PIN - IIP3) for a cubic alone, and the two add as phasors
    assert 20 * math.log10(abs(shares["quad"])) == pytest.approx(2 * (PIN_DBM - 8.0), abs=TOLERANCE_DB)
    assert 20 * math.log10(abs(shares["load"])) == pytest.approx(2 * (PIN_DBM - 12.0), abs=TOLERANCE_DB)
    assert abs(shares["all"] - shares["quad"] - shares["load"]) < 0.01 * abs(shares["all"])


def test_spectrum_holds_the_im3_products_at_their_frequencies():
    record = linear_record()
    record["transconductor"]["y3"] = pair(cubic_for(5.0, Y1, 1.0))
    phasors = Mixer(record).spectrum(PIN_DBM, tones=2)
    im3 = abs(cubic_for(5.0, Y1, 1.0)) * amplitude(PIN_DBM) ** 3 * C1 * abs(Z) * A1
    for frequency in (80e6, 140e6):
        assert abs(phasors[frequency]) == pytest.approx(im3, rel=1e-6)
    assert abs(phasors[60e6]) < 1e-6 * im3


# second order and offsets of known mismatch


def iip2_by_hand(im2_volts, fundamental_gain=Y1 * C1 * abs(Z) * A1):
    return PIN_DBM + 20 * math.log10(fundamental_gain * amplitude(PIN_DBM) / im2_volts)


def test_known_switch_offset_gives_its_iip2():
    record = linear_record()
    record["quad"]["im2_per_mv"] = pair(2e-5)
    mixer = Mixer(record)
    im2 = A1_LOW * abs(Z) * 2e-5 * 2.0 * amplitude(PIN_DBM) ** 2
    expected = iip2_by_hand(im2)
    iip2 = mixer.iip2_dbm(Mismatch(dv1=2.0))
    print(f"2 mV on one switch: IIP2 {iip2:.3f} dBm against {expected:.3f} dBm")
    assert expected == pytest.approx(49.49, abs=0.01)
    assert iip2 == pytest.approx(expected, abs=0.01)
    assert mixer.iip2_dbm(Mismatch(dv2=2.0)) == pytest.approx(expected, abs=0.01)
    assert mixer.iip2_dbm(Mismatch(dv1=4.0)) == pytest.approx(expected - 6.02, abs=0.01)
    assert mixer.iip2_dbm(Mismatch(dv1=2.0, dv2=2.0)) == math.inf


def test_systematic_im2_is_added_to_every_draw():
    record = linear_record()
    record["quad"]["im2_per_mv"] = pair(2e-5)
    record["systematic"]["im2_if"] = pair(complex(0.02, -0.01))
    record["mismatch"]["switch_offset_mv"] = 2.0
    mixer = Mixer(record)
    layout = complex(0.02, -0.01) * amplitude(PIN_DBM) ** 2
    expected = iip2_by_hand(abs(layout))
    print(f"systematic IIP2 {mixer.iip2_dbm(Mismatch()):.3f} dBm against {expected:.3f} dBm")
    assert mixer.iip2_dbm(Mismatch()) == pytest.approx(expected, abs=0.01)
    assert mixer.iip2_dbm(Mismatch(), systematic=False) == math.inf

    # every draw holds the random part plus the systematic phasor
    offsets = mixer.draw_offsets(50, seed=4)
    random = mixer.im2_phasor(offsets, systematic=False)
    assert np.allclose(mixer.im2_phasor(offsets), random + layout, rtol=0, atol=1e-12 * abs(layout))
    draws = mixer.draws(50, seed=4)
    assert np.allclose(draws.iip2_random_dbm, mixer.iip2_dbm(offsets, systematic=False))
    assert np.allclose(draws.iip2_dbm, mixer.iip2_dbm(offsets))
    assert draws.iip2_p50_dbm < draws.iip2_random_p50_dbm


def test_systematic_im2_near_its_floor_is_carried_as_a_bound():
    record = linear_record()
    record["systematic"]["im2_if"] = pair(complex(0.02, -0.01))
    record["systematic"]["floor_margin_db"] = 9.9
    mixer = Mixer(record)
    assert not mixer.systematic_resolved
    assert mixer.iip2_dbm(Mismatch()) == pytest.approx(iip2_by_hand(abs(complex(0.02, -0.01)) * amplitude(PIN_DBM) ** 2),
                                                       abs=0.01)
    record["systematic"]["floor_margin_db"] = 10.0
    assert Mixer(record).systematic_resolved


def test_a_record_without_the_systematic_margin_is_refused():
    record = linear_record()
    del record["systematic"]["floor_margin_db"]
    with pytest.raises(ModelError, match="systematic.floor_margin_db is missing"):
        Mixer(record)


def test_step_iip2_can_leave_out_the_systematic_im2():
    record = linear_record()
    record["quad"]["im2_per_mv"] = pair(2e-5)
    record["systematic"]["im2_if"] = pair(0.05)
    mixer = Mixer(record)
    im2 = A1_LOW * abs(Z) * 2e-5 * 2.0 * amplitude(PIN_DBM) ** 2
    assert mixer.iip2_dbm(Mismatch(dv1=2.0), systematic=False) == pytest.approx(iip2_by_hand(im2), abs=0.01)
    assert mixer.iip2_dbm(Mismatch(dv1=2.0)) != pytest.approx(iip2_by_hand(im2), abs=0.5)


def test_systematic_offset_is_added_to_every_draw():
    record = linear_record()
    record["systematic"]["offset_v"] = -3.5e-3
    record["mismatch"]["load_ratio"] = 0.002
    mixer = Mixer(record)
    assert mixer.if_offset_mv(Mismatch()) == pytest.approx(-3.5, abs=1e-9)
    assert mixer.if_offset_mv(Mismatch(), systematic=False) == 0
    draws = mixer.draws(1000, seed=3)
    assert float(np.mean(draws.offset_mv)) == pytest.approx(-3.5, abs=0.1)


def test_quad_im2_is_odd_in_the_offset_difference():
    record = linear_record()
    record["quad"]["im2_per_mv"] = pair(2e-6)
    mixer = Mixer(record)
    first = mixer.im2_phasor(Mismatch(dv1=2.0))
    second = mixer.im2_phasor(Mismatch(dv2=2.0))
    assert second == pytest.approx(-first)


def test_load_ratio_carries_the_common_mode_im2():
    record = linear_record()
    record["quad"]["im2_cm"] = pair(1e-4)
    record["load"]["z_cm"]["20e6"] = pair(-400.0)
    mixer = Mixer(record)
    im2 = A1_LOW * 0.01 * 400 * 1e-4 * amplitude(PIN_DBM) ** 2
    iip2 = mixer.iip2_dbm(Mismatch(load_ratio=0.01))
    print(f"1% load ratio: IIP2 {iip2:.3f} dBm against {iip2_by_hand(im2):.3f} dBm")
    assert iip2 == pytest.approx(iip2_by_hand(im2), abs=0.01)


@pytest.mark.parametrize("offsets, volts", [
    # -0.01 x 0.6 mA x 700 ohm and 2 mV on M1 steering -2 uA into OUTP, both at OUTP - OUTN
    (Mismatch(load_ratio=0.01), -4.2e-3),
    (Mismatch(dv1=2.0), 1.4e-3),
])
def test_output_offset_turns_the_common_mode_im2_differential(offsets, volts):
    record = linear_record()
    record["quad"]["dc_per_mv"] = -1e-6
    record["load"]["im2_per_offset"] = pair(complex(2.0, -1.0))
    mixer = Mixer(record)
    assert mixer.output_offset_v(offsets) == pytest.approx(volts, rel=1e-9)

    # the IM2 takes the offset through the load's small-signal 500 ohm, not r_side's 700 ohm
    im2 = abs(complex(2.0, -1.0)) * abs(volts) * 500 / 700 * amplitude(PIN_DBM) ** 2
    iip2 = mixer.iip2_dbm(offsets)
    print(f"{offsets}: IIP2 {iip2:.3f} dBm against {iip2_by_hand(im2):.3f} dBm")
    assert iip2 == pytest.approx(iip2_by_hand(im2), abs=0.01)


def test_follower_offset_carries_the_buffer_im2():
    record = linear_record()
    record["buffer"]["a2_per_mv"] = pair(1e-3)
    mixer = Mixer(record)
    output = Y1 * C1 * abs(Z) * amplitude(PIN_DBM)
    im2 = 1e-3 * 2.0 * output**2
    iip2 = mixer.iip2_dbm(Mismatch(df=2.0))
    print(f"2 mV follower offset: IIP2 {iip2:.3f} dBm against {iip2_by_hand(im2):.3f} dBm")
    assert iip2 == pytest.approx(iip2_by_hand(im2), abs=0.01)


def test_pair_im2_needs_a_duty_cycle_error():
    record = linear_record()
    record["transconductor"]["y2_cm"] = pair(1e-3)
    record["quad"]["dc_per_mv"] = -1e-6
    mixer = Mixer(record)
    assert mixer.iip2_dbm(Mismatch(pair_y2=0.1)) == math.inf

    # mean duty-cycle error (dc_per_mv / id_side) (dv1 + dv2) / 2 = -1e-3
    im2 = A1_LOW * abs(Z) * 0.1 * 1e-3 * 1e-3 * amplitude(PIN_DBM) ** 2
    iip2 = mixer.iip2_dbm(Mismatch(pair_y2=0.1, dv1=1.0, dv2=1.0))
    print(f"pair y2 imbalance with 1 mV on both pairs: IIP2 {iip2:.3f} dBm")
    assert iip2 == pytest.approx(iip2_by_hand(im2), abs=0.01)


@pytest.mark.parametrize("weaker", ["first", "second"])
def test_worse_tone_iip2_is_taken(weaker):
    record = linear_record()
    record["quad"]["im2_per_mv"] = pair(2e-6)
    key = "y1" if weaker == "first" else "y1_f2"
    record["transconductor"][key] = pair(0.8 * Y1)
    iip2 = Mixer(record).iip2_dbm(Mismatch(dv1=2.0))
    expected = iip2_by_hand(A1_LOW * abs(Z) * 2e-6 * 2.0 * amplitude(PIN_DBM) ** 2) + 20 * math.log10(0.8)
    print(f"weaker {weaker} tone: IIP2 {iip2:.3f} dBm against {expected:.3f} dBm")
    assert iip2 == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize(
    "offsets, millivolts",
    [
        # a larger P resistor drops more: -0.01 x 0.6 mA x 700 ohm x 0.9
        (Mismatch(load_ratio=0.01), -3.78),
        # a stronger P injector lifts OUTP: +0.01 x 0.3 mA x 700 ohm x 0.9
        (Mismatch(injector_ratio=0.01), 1.89),
        # 2 mV on M1 steers -2 uA into OUTP: -700 ohm x -2 uA x 0.9
        (Mismatch(dv1=2.0), 1.26),
        (Mismatch(dv2=2.0), -1.26),
        # a larger P follower Vgs lowers IFP
        (Mismatch(df=2.0), -1.8),
    ],
)
def test_known_mismatch_gives_its_offset(offsets, millivolts):
    record = linear_record()
    record["quad"]["dc_per_mv"] = -1e-6
    offset = Mixer(record).if_offset_mv(offsets)
    print(f"{offsets}: offset {offset:.4f} mV against {millivolts} mV")
    assert offset == pytest.approx(millivolts, abs=1e-6)


def test_pair_imbalance_gives_its_feedthrough():
    # 1% of 1 mA commutated by 2 x 0.6, through |-20 + 80j| ohm and 0.5
    record = linear_record()
    record["load"]["z_diff"]["1.8e9"] = pair(Z_LO)
    feedthrough = Mixer(record).lo_feedthrough_mv(Mismatch(pair_current=0.01))
    expected = 1e3 * 0.01 * 1e-3 * 1.2 * abs(Z_LO) * 0.5
    print(f"feedthrough {feedthrough:.4f} mV against {expected:.4f} mV")
    assert expected == pytest.approx(0.4948, abs=1e-4)
    assert feedthrough == pytest.approx(expected, rel=1e-9)


def test_spectrum_carries_the_mismatch_products():
    record = linear_record()
    record["quad"]["im2_per_mv"] = pair(2e-6)
    mixer = Mixer(record)
    offsets = Mismatch(dv1=2.0, pair_current=0.01)
    phasors = mixer.spectrum(PIN_DBM, tones=2, offsets=offsets)
    assert abs(phasors[20e6]) == pytest.approx(A1_LOW * abs(Z) * 4e-6 * amplitude(PIN_DBM) ** 2, rel=1e-6)
    assert abs(phasors[1.8e9]) == pytest.approx(mixer.lo_feedthrough_mv(offsets) / 1e3, rel=1e-9)


# mismatch draws


def test_draws_of_the_load_ratio_give_its_spread():
    record = linear_record()
    record["mismatch"]["load_ratio"] = 0.002
    draws = Mixer(record).draws(count=1000, seed=3)
    sigma = 0.002 * 0.6e-3 * 700 * 0.9 * 1e3
    print(f"offset at 3 sigma {draws.offset_3sigma_mv:.3f} mV against {3 * sigma:.3f} mV")
    assert draws.count == 1000
    assert draws.offset_3sigma_mv == pytest.approx(3 * sigma, rel=0.1)
    assert np.all(draws.feedthrough_mv == 0)


def test_draws_of_the_switch_offset_give_a_known_yield():
    # IIP2 reaches +40 dBm where |dv1 - dv2| = 1.645 sqrt(2) sigma, the 90% point
    sigma = 1.5
    limit = 1.645 * math.sqrt(2) * sigma
    record = linear_record()
    fundamental = Y1 * C1 * abs(Z) * A1 * amplitude(PIN_DBM)
    im2 = fundamental * 10 ** ((PIN_DBM - 40.0) / 20)
    record["quad"]["im2_per_mv"] = pair(im2 / (A1_LOW * abs(Z) * limit * amplitude(PIN_DBM) ** 2))
    record["mismatch"]["switch_offset_mv"] = sigma
    draws = Mixer(record).draws(count=1000, seed=5)
    median = 40.0 + 20 * math.log10(1.645 / 0.6745)
    print(
        f"yield {100 * draws.iip2_share:.1f}%, IIP2 at 10% {draws.iip2_p10_dbm:.2f} dBm, "
        f"median {draws.iip2_p50_dbm:.2f} dBm against 90%, +40.00 and {median:+.2f} dBm"
    )
    assert draws.iip2_share == pytest.approx(0.90, abs=0.03)
    assert draws.iip2_p10_dbm == pytest.approx(40.0, abs=0.6)
    assert draws.iip2_p50_dbm == pytest.approx(median, abs=0.6)


def test_draws_repeat_with_their_seed():
    record = json.loads((CASES / "model_record.json").read_text())
    mixer = Mixer(record)
    first, again, other = mixer.draws(200, seed=11), mixer.draws(200, seed=11), mixer.draws(200, seed=12)
    assert np.array_equal(first.iip2_dbm, again.iip2_dbm)
    assert np.array_equal(first.offset_mv, again.offset_mv)
    assert not np.array_equal(first.iip2_dbm, other.iip2_dbm)


# noise figure of a known chain


def noise_record():
    record = linear_record()
    record["noise"]["drain_source_rf"] = 2e-23
    record["noise"]["drain_total_rf"] = 2e-23
    record["noise"]["drain_source_image"] = 2e-23
    record["noise"]["drain_total_image"] = 2e-23
    return record


def source_at_output(record):
    return abs(C1 * Z * A1) ** 2 * record["noise"]["drain_source_rf"]


def test_noiseless_chain_reads_3_db():
    figure = Mixer(noise_record()).noise_figure()
    print(f"noiseless chain: {figure.nf_ssb_db:.4f} dB ({figure.label})")
    assert figure.nf_ssb_db == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figure.shares["source"] == pytest.approx(0.5)
    assert figure.shares["source_image"] == pytest.approx(0.5)
    assert "estimate" in figure.label


def test_image_band_counts_at_its_own_density():
    record = noise_record()
    record["noise"]["drain_source_image"] = record["noise"]["drain_total_image"] = 1e-23
    figure = Mixer(record).noise_figure()
    assert figure.nf_ssb_db == pytest.approx(10 * math.log10(1.5), abs=1e-6)


@pytest.mark.parametrize(
    "group, factor",
    [("load", 4.0), ("injectors", 3.5), ("buffer", 2.5)],
)
def test_known_output_density_reads_its_own_answer(group, factor):
    record = noise_record()
    record["noise"]["output"][group] = (factor - 2) * source_at_output(record)
    figure = Mixer(record).noise_figure()
    print(f"{group} at {factor - 2} times the source: {figure.nf_ssb_db:.4f} dB")
    assert figure.nf_ssb_db == pytest.approx(10 * math.log10(factor), abs=1e-6)
    assert figure.shares[group] == pytest.approx((factor - 2) / factor)


def test_quad_crossover_is_weighted_by_its_share():
    # 0.25 of |Z A1|^2 Q equal to the source's output gives F = 3
    record = noise_record()
    record["noise"]["quad_crossover"] = source_at_output(record) / (0.25 * abs(Z * A1) ** 2)
    figure = Mixer(record).noise_figure()
    print(f"quad crossover: {figure.nf_ssb_db:.4f} dB against 4.7712 dB")
    assert figure.nf_ssb_db == pytest.approx(10 * math.log10(3), abs=1e-6)


def test_transconductor_noise_is_split_by_its_groups():
    record = noise_record()
    record["noise"]["drain_total_rf"] = 4e-23
    record["noise"]["transconductor"].update(pair=3e-24, degeneration=1e-24)
    figure = Mixer(record).noise_figure()
    assert figure.nf_ssb_db == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert figure.shares["pair"] == pytest.approx(0.25)
    assert figure.shares["degeneration"] == pytest.approx(1 / 12)
    assert sum(figure.shares.values()) == pytest.approx(1.0)


def test_drain_total_below_the_source_is_refused():
    record = noise_record()
    record["noise"]["drain_total_rf"] = 1e-23
    with pytest.raises(ModelError, match="below the source"):
        Mixer(record).noise_figure()


# the project's own record


def test_record_of_plausible_numbers():
    mixer = Mixer(json.loads((CASES / "model_record.json").read_text()))
    draws = mixer.draws()
    figure = mixer.noise_figure()
    print(
        f"gain {mixer.gain_db():.2f} dB, IIP3 {mixer.iip3_dbm():+.2f} dBm, P1dB {mixer.p1db_dbm():+.2f} dBm, "
        f"NF {figure.nf_ssb_db:.2f} dB, offset {draws.offset_3sigma_mv:.2f} mV, "
        f"IIP2 yield {100 * draws.iip2_share:.1f}%"
    )
    assert 2.0 < mixer.gain_db() < 6.0
    assert 3.0 < mixer.iip3_dbm() < 9.0
    assert 10.0 < figure.nf_ssb_db < 15.0
    assert 3.0 < draws.offset_3sigma_mv < 12.0


# refused records


def damaged(record, path, *value):
    """Return a copy of a record with the entry at path set to value, or deleted where no value is given."""
    copied = copy.deepcopy(record)
    table = copied
    for key in path[:-1]:
        table = table[key]
    if value:
        table[path[-1]] = value[0]
    else:
        del table[path[-1]]
    return copied


@pytest.mark.parametrize(
    "path",
    [("quad",), ("noise",), ("mismatch",), ("tones",), ("buffer", "a3"), ("load", "z_diff", "1.8e9"),
     ("noise", "output", "injectors"), ("transconductor", "y1_f2")],
)
def test_missing_section_or_key_is_refused(path):
    with pytest.raises(ModelError, match="missing") as caught:
        Mixer(damaged(linear_record(), path))
    print(caught.value)


@pytest.mark.parametrize("value, path", [
    # garbled complex values
    *((value, ("transconductor", "y1")) for value in ("0.01-0.002j", [0.01], [0.01, 0.0, 0.0], [0.01, "0"], [0.01, None],
                                                      [float("nan"), 0.0], 0.01, {"real": 0.01, "imaginary": 0.0},
                                                      [True, 0.0])),
    # values that are not finite numbers
    *((value, ("load", "r_side")) for value in (float("inf"), float("nan"), "1e-3", None, [1e-3, 0.0], True)),
    # values out of their range
    (1.9e9 + 1e6, ("tones", "f1")), (-0.01, ("mismatch", "load_ratio")), (1.5, ("quad", "crossover_share")),
    (-1e-20, ("noise", "output", "buffer")), (0.0, ("noise", "drain_source_rf")), (60.5, ("mismatch", "samples")),
])
def test_garbled_or_out_of_range_value_is_refused(value, path):
    with pytest.raises(ModelError) as caught:
        Mixer(damaged(linear_record(), path, value))
    print(caught.value)


def test_record_that_is_not_a_table_is_refused():
    with pytest.raises(ModelError):
        Mixer([linear_record()])
    with pytest.raises(ModelError):
        Mixer(damaged(linear_record(), ("buffer",), [1, 2]))


def test_three_tones_are_refused():
    with pytest.raises(ModelError, match="one or two"):
        Mixer(linear_record()).spectrum(PIN_DBM, tones=3)


def test_module_keeps_the_tone_plan():
    assert (model.IF1, model.IF2, model.IM3_LOW, model.IM3_HIGH, model.IM2) == (100e6, 120e6, 80e6, 140e6, 20e6)


# IF response


def test_if_response_beyond_its_last_point_gives_no_corner():
    record = linear_record()
    record["if_response"] = one_pole(5e9)
    assert Mixer(record).if_corner_hz(3.0) is None


def test_record_without_if_response_is_refused():
    record = linear_record()
    del record["if_response"]
    with pytest.raises(ModelError, match="if_response is missing"):
        Mixer(record)


# tone plan of the wide IF mode

WIDE_LO = 1.6e9


def wide_record(pole_hz=POLE_HZ):
    """Return the linear record at the 1.600 GHz LO, its load a single pole and its IF response relative to 300 MHz."""
    record = linear_record()
    record["tones"]["f_lo"] = WIDE_LO

    def load(frequency):
        return Z / complex(1, frequency / pole_hz)

    points = {"20e6": 20e6, "300e6": 300e6, "1.6e9": 1.6e9}
    record["load"]["z_diff"] = {key: pair(load(frequency)) for key, frequency in points.items()}
    record["load"]["z_cm"] = {key: pair(Z) for key in points}
    record["if_response"] = {f"{frequency:g}": pair(load(frequency) / load(300e6)) for frequency in model.IF_RESPONSE}
    return record


def test_wide_plan_moves_every_if_tone():
    plan = model.Plan(WIDE_LO).check()
    print(f"wide plan: IF {plan.if_tones}, image {plan.image:g} Hz, load points {plan.load_keys}")
    assert plan.if_tones == (300e6, 320e6, 280e6, 340e6)
    assert plan.image == 1.3e9
    assert plan.load_keys == ("20e6", "300e6", "1.6e9")
    assert model.DEFAULT_PLAN.load_keys == model.LOAD_KEYS
    assert model.DEFAULT_PLAN.if_tones == (model.IF1, model.IF2, model.IM3_LOW, model.IM3_HIGH)


@pytest.mark.parametrize("lo, fault", [(1.61e9, "off the 20 MHz grid"), (1.84e9, "outside"), (0.9e9, "outside")])
def test_lo_that_the_decks_cannot_take_is_refused(lo, fault):
    record = linear_record()
    record["tones"]["f_lo"] = lo
    with pytest.raises(ModelError, match=fault):
        Mixer(record)


def test_record_at_another_lo_needs_the_load_at_its_own_points():
    record = linear_record()
    record["tones"]["f_lo"] = WIDE_LO
    with pytest.raises(ModelError, match="load.z_diff.300e6 is missing"):
        Mixer(record)


def test_wide_gain_is_that_of_the_load_at_300_mhz():
    mixer = Mixer(wide_record())
    expected = 20 * math.log10(abs(Y1 * C1 * A1 * Z / complex(1, 300e6 / POLE_HZ)))
    print(f"wide gain {mixer.gain_db(PIN_DBM, tones=1):.4f} dB against {expected:.4f} dB")
    assert mixer.small_signal_gain_db() == pytest.approx(expected, abs=1e-9)
    assert mixer.gain_db(PIN_DBM, tones=1) == pytest.approx(expected, abs=1e-6)


def test_wide_feedthrough_lies_at_its_own_lo():
    mixer = Mixer(wide_record())
    offsets = Mismatch(pair_current=0.01)
    expected = 1e3 * 2 * C1 * 0.01 * 1e-3 * A1_LO * abs(Z / complex(1, 1.6e9 / POLE_HZ))
    assert mixer.lo_feedthrough_mv(offsets) == pytest.approx(expected, rel=1e-9)
    assert abs(mixer.spectrum(PIN_DBM, tones=1, offsets=offsets)[WIDE_LO]) == pytest.approx(expected / 1e3, rel=1e-9)


# the default mode's response and the wide mode's, each of one pole, are both judged against 100 MHz
@pytest.mark.parametrize("record, intermediate", [(linear_record, 100e6), (wide_record, 300e6)])
def test_if_response_of_one_pole_has_its_corners(record, intermediate):
    mixer = Mixer(record())
    assert mixer.if_response_db()[intermediate] == pytest.approx(mixer.small_signal_gain_db(), abs=1e-9)
    for drop_db in (1.0, 3.0):
        # a single pole falls by drop_db below its 100 MHz value where 1 + (f/p)^2 grows by 10^(drop/10)
        expected = POLE_HZ * math.sqrt(10 ** (drop_db / 10) * (1 + (100e6 / POLE_HZ) ** 2) - 1)
        corner = mixer.if_corner_hz(drop_db)
        print(f"{intermediate / 1e6:g} MHz IF, {drop_db:g} dB corner {corner / 1e6:.1f} MHz "
              f"against {expected / 1e6:.1f} MHz")
        assert corner == pytest.approx(expected, rel=0.02)
