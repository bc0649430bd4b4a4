"""Two-tone post script."""

import os
import sys
from pathlib import Path

from fenmix import tones

BASE_RECORD = "twotone_base.dat"
STEP_RECORD = "twotone_step.dat"


def progress(message):
    print(f"twotone: {message}", file=sys.stderr)


def extract(path):
    record = tones.read_record(path)
    progress(
        f"read {path.name}, {record.periods} periods at {record.step * 1e12:.2f} ps"
    )
    result = tones.measure(record)
    progress(
        f"{path.name}: gain {result.gain_db:.2f} dB, IIP3 {result.iip3_dbm:.2f} dBm, "
        f"IM3 {result.floor_margin_db:.1f} dB above the floor"
    )
    return result


def figures(folder):
    """Return the printed figures of the base and step records in folder, by name."""
    folder = Path(folder)
    base = extract(folder / BASE_RECORD)
    step = extract(folder / STEP_RECORD)
    im3_step = tones.check_im3_step(base, step)
    return {
        "gain_db": base.gain_db,
        "iip3_dbm": base.iip3_dbm,
        "pin_dbm": base.pin_dbm,
        "pin1_dbm": base.pin1_dbm,
        "pin2_dbm": base.pin2_dbm,
        "im3_step_db": im3_step,
        "floor_margin_db": base.floor_margin_db,
        "iip3_step_dbm": step.iip3_dbm,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("twotone: SIGNOFF_DIR is not set, it must name the run folder", file=sys.stderr)
        return 2

    try:
        results = figures(folder)
    except tones.TwoToneError as error:
        print(f"twotone: refused, {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
