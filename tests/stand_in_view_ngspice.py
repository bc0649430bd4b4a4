"""Stand-in for ngspice in batch mode, for the tests of the view testbench.

It writes the one-tone record that a deck's wrdata gain.dat asks for, at the deck's last tran_step,
with a gain that tells the view's deck from the macro's, and answers the echo lines of the tone plan
and of if_off_mv. STAND_IN_FAULT makes it crash, print an ngspice error, garble the record, leave out
the if_off_mv line or ignore the step.
"""
import math
import os
import re
import sys
from pathlib import Path

GAIN = {"view": 1.5, "macro": 2.0}
IF_OFF_MV = {"view": 0.25, "macro": 0.5}
RF_HZ, LO_HZ = 1.92e9, 1.8e9
SETTLE_S, RECORD_S = 10e-9, 25e-9

deck = Path(sys.argv[-1])
text = deck.read_text()
fault = os.environ.get("STAND_IN_FAULT", "")
side = "view" if re.search(r"(?m)^\.include \S*/view\.spice$", text) else "macro"
if fault == "crash":
    sys.exit(3)
if fault == "error":
    print("Error: no such vector vif")

# the last tran_step wins, as in ngspice
steps = re.findall(r"(?m)^\.param .*\btran_step=(\d+(?:\.\d*)?(?:e-?\d+)?)(p?)", text)
step = 4e-12 if not steps or fault == "step" else float(steps[-1][0]) * (1e-12 if steps[-1][1] else 1)

for line in text[text.index(".control"):].splitlines():
    words = line.split()
    if words[:2] == ["wrdata", "gain.dat"]:
        count = round(RECORD_S / step)
        rows = ["time vif vrf"]
        for index in range(count + 1):
            time = SETTLE_S + index * step
            rf = 12.75e-3 * math.cos(2 * math.pi * RF_HZ * time)
            intermediate = GAIN[side] * 12.75e-3 * math.cos(2 * math.pi * (RF_HZ - LO_HZ) * time)
            rows.append(f"{time:.10e} {intermediate:.10e} {rf:.10e}")
        record = "\n".join(rows) + "\n"
        Path(deck.parent, "gain.dat").write_text("garbled\n" if fault == "garbled" else record)
    elif line.startswith('echo "gain: tones'):
        print(f"gain: tones at {RF_HZ:g} Hz RF and {LO_HZ:g} Hz LO")
    elif line.startswith('echo "if_off_mv') and fault != "silent":
        print(f"if_off_mv = {IF_OFF_MV[side]}")
    elif words[:1] == ["rusage"]:
        print("Accepted timepoints = 100")
