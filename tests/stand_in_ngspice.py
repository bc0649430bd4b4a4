"""Stand-in for ngspice in batch mode, for the tests of the model testbench's pool.

It reads a deck as ngspice 45 does for the few cards that those tests use. A resistor card
without its value is dropped with ngspice's warning, a shell line of the control block runs in a
shell (sleep in this process, so that stopping the run stops the wait), wrdata writes a record
that names the deck, and rusage prints a count of no time points.
"""
import subprocess
import sys
import time
from pathlib import Path

deck = Path(sys.argv[-1])
inside = False
for line in deck.read_text().splitlines()[1:]:
    words = line.split()
    if not words or line.startswith("*"):
        continue
    command = words[0].lower()
    if command in (".control", ".endc"):
        inside = command == ".control"
    elif not inside and command.startswith("r") and len(words) < 4:
        print(f"Warning: '{line}' is not a valid resistor instance line, ignored!", file=sys.stderr)
    elif inside and words[:2] == ["shell", "sleep"]:
        time.sleep(float(words[2]))
    elif inside and command == "shell":
        subprocess.run(line.split(None, 1)[1], shell=True, check=False)
    elif inside and command == "wrdata":
        Path(words[1]).write_text(f"{deck.name}\n")
    elif inside and command == "rusage":
        print("Accepted timepoints = 0")
