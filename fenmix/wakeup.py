"""Wake-up time from the wake-up testbench records."""
import os
import sys

import numpy as np

from fenmix import records, spice

IF_HZ = 100e6
WINDOW_S = 10e-9
HOP_S = 1e-9
SETTLED_TAIL_S = 100e-9
TOLERANCE_DB = 1.0


class WakeupError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata record with a header line into named columns."""
    try:
        time, columns = records.read_wrdata(path, ["time", *names], exact=True, uniform=True)
    except spice.SpiceError as error:
        raise WakeupError(f"unreadable record, {error}") from None
    return time, [columns[name] for name in names]


def envelope(time, signal):
    """IF amplitude in sliding windows of one IF period, stamped at each window's end."""
    step = time[1] - time[0]
    width = int(round(WINDOW_S / step))
    hop = int(round(HOP_S / step))
    ends, levels = [], []
    for start in range(0, len(time) - width + 1, hop):
        window = slice(start, start + width)
        levels.append(abs(records.phasor(time[window], signal[window], IF_HZ)))
        ends.append(time[start + width - 1] + step)
    return np.array(ends), np.array(levels)


def edge_time(time, enable):
    """Time at which the enable pin crosses half of its final level."""
    half = 0.5 * (enable[0] + enable[-1])
    above = np.nonzero(enable > half)[0]
    if enable[-1] - enable[0] < 0.5 or len(above) == 0:
        raise WakeupError("enable never rises in the wake-up record")
    k = above[0]
    return time[k - 1] + (half - enable[k - 1]) / (enable[k] - enable[k - 1]) * (time[k] - time[k - 1])


def wake_time(step_path, reference_path):
    time, (vif, enable) = read_columns(step_path, ["vif", "ven"])
    ref_time, (ref_vif,) = read_columns(reference_path, ["vif"])

    # IF amplitude over the last 50 ns of the record with EN high from the start
    tail = ref_time >= ref_time[-1] - 50e-9
    final = abs(records.phasor(ref_time[tail][:-1], ref_vif[tail][:-1], IF_HZ))
    if final <= 0:
        raise WakeupError(f"{reference_path}: no IF tone")
    ends, levels = envelope(time, vif)
    error_db = np.abs(20 * np.log10(np.maximum(levels, 1e-30) / final))
    outside = np.nonzero(error_db > TOLERANCE_DB)[0]
    settled = outside[-1] + 1 if len(outside) else 0
    if settled >= len(ends) or ends[settled] > ends[-1] - SETTLED_TAIL_S:
        raise WakeupError(f"{step_path}: IF amplitude is not within 1 dB of final for the last 100 ns")
    settled_from = ends[settled]
    return settled_from - edge_time(time, enable), final


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wake_s, final = wake_time(os.path.join(run_dir, "wakeup_step.dat"), os.path.join(run_dir, "wakeup_ref.dat"))
    except WakeupError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {wake_s * 1e9:.2f}")
    print(f"if_final_mv = {final * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
