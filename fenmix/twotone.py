"""Two-tone post script."""

import argparse
import re
import sys
from pathlib import Path

from fenmix import records, spice, tones

BASE_RECORD = "twotone_base.dat"
STEP_RECORD = "twotone_step.dat"
IIP2_STEP_RECORD = "iip2_step.dat"
IIP2_PLAIN_RECORD = "iip2_plain.dat"
LOG = "run.log"
LO_PLAN = re.compile(r"^twotone: LO at (\S+) Hz\s*$")
RECORD_FIGURES = ("gain_db", "iip3_dbm", "pin_dbm", "pin1_dbm", "pin2_dbm", "floor_margin_db", "lo_at_rf_dbm")
progress = spice.reporter("twotone")


def lo_plan(path):
    """Return the LO in Hz that the deck printed into its log."""
    [(lo_hz,)] = records.echoed(path, LO_PLAN, "LO", count=1)
    records.down_converted(path, tones.F1, lo_hz)
    return lo_hz


def extract(path, lo_hz=tones.LO):
    record = tones.read_record(path)
    progress(
        f"read {path.name}, {record.periods} periods at {record.step * 1e12:.2f} ps, LO {lo_hz / 1e9:.3f} GHz"
    )
    result = tones.measure(record, lo_hz)
    progress(
        f"{path.name}: gain {result.gain_db:.2f} dB, IIP3 {result.iip3_dbm:.2f} dBm, "
        f"IM3 {result.floor_margin_db:.1f} dB above the floor, LO at the RF pins {result.lo_at_rf_dbm:.2f} dBm"
    )
    return result


def figures(folder):
    """Return the printed figures of the base and step records in folder, by name."""
    folder = Path(folder)
    base = extract(folder / BASE_RECORD)
    step = extract(folder / STEP_RECORD)
    im3_step = tones.check_im3_step(base, step)
    return record_figures(base) | {"im3_step_db": im3_step, "iip3_step_dbm": step.iip3_dbm}


def base_figures(folder, lo_hz=tones.LO):
    """Return the printed figures of the base record alone, for a point without the 3 dB step."""
    return record_figures(extract(Path(folder) / BASE_RECORD, lo_hz))


def record_figures(result):
    """Return the figures that one record gives by itself."""
    return {name: getattr(result, name) for name in RECORD_FIGURES}


def second_order_figures(folder):
    """Return the IIP2, the LO feedthrough at the IF and the LO at the RF pins of one mismatch sample."""
    record = tones.read_record(Path(folder) / BASE_RECORD)
    second = tones.measure_im2(record)
    feedthrough = tones.tone_amplitude(record, tones.LO)
    progress(
        f"{BASE_RECORD}: IM2 {second.im2 * 1e6:.3g} uV, {second.floor_margin_db:.1f} dB above the floor, "
        f"IIP2 {second.iip2_dbm:.2f} dBm, LO at the IF {feedthrough * 1e3:.4g} mV, "
        f"LO at the RF pins {second.lo_at_rf_dbm:.2f} dBm"
    )
    return {
        "iip2_dbm": second.iip2_dbm,
        "pin_dbm": second.pin_dbm,
        "im2_floor_margin_db": second.floor_margin_db,
        "lo_feedthrough_mv": feedthrough * 1e3,
        "lo_at_rf_dbm": second.lo_at_rf_dbm,
    }


def iip2_figures(folder):
    """Return the IIP2 that the threshold step adds, read from the step record less the plain one."""
    folder = Path(folder)
    stepped = tones.read_record(folder / IIP2_STEP_RECORD)
    plain = tones.read_record(folder / IIP2_PLAIN_RECORD)
    added = tones.measure_im2(stepped, reference=plain)
    whole = tones.measure_im2(stepped, check_floor=False)
    residual = tones.measure_im2(plain, check_floor=False)
    progress(
        f"{IIP2_STEP_RECORD} less {IIP2_PLAIN_RECORD}: IM2 {added.im2 * 1e6:.3g} uV, "
        f"{added.floor_margin_db:.1f} dB above the floor of the difference, IIP2 {added.iip2_dbm:.2f} dBm; "
        f"IM2 {whole.im2 * 1e6:.3g} uV with the step and {residual.im2 * 1e6:.3g} uV without it"
    )
    return {
        "iip2_dbm": added.iip2_dbm,
        "pin_dbm": added.pin_dbm,
        "im2_uv": added.im2 * 1e6,
        "im2_floor_margin_db": added.floor_margin_db,
        "im2_step_uv": whole.im2 * 1e6,
        "im2_plain_uv": residual.im2 * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base-only", action="store_true", help="read the base record alone, with no step check")
    parser.add_argument("--second-order", action="store_true",
                        help="read the IIP2 and the LO feedthrough of the base record alone")
    parser.add_argument("--tone-plan", action="store_true",
                        help="take the LO from the deck's log instead of the 1.800 GHz default")
    args = parser.parse_args(argv)

    def chosen(folder):
        if args.second_order:
            return second_order_figures(folder)
        if args.base_only:
            return base_figures(folder, lo_plan(folder / LOG) if args.tone_plan else tones.LO)
        return figures(folder)

    # a bad LO line of the deck's log is refused as a bad record is
    return spice.post("twotone", chosen, (tones.TwoToneError, spice.SpiceError))


if __name__ == "__main__":
    sys.exit(main())
