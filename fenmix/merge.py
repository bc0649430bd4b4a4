"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic extracts every finger of a multi-finger transistor as its own device. With
C-only extraction the fingers of one device share all four nets, so they are one
transistor in parallel: ngspice evaluates the merged instance once, with m equal
to the finger count, instead of once a finger. A group is merged only where
model, drain and source (either way round), gate, bulk, w, l and nf all agree.

- m multiplies the instance's current and capacitance (ngspice's subcircuit
  multiplier).
- mult is the kit's mismatch area factor: its models divide every mismatch draw
  by sqrt(l * w * mult), so one instance of m fingers draws the mismatch of their
  mean, as the fingers' own draws average.
- ad, as, pd and ps are the fingers' means, taken with each finger's drain and
  source turned to the group's order, so that the junction areas and perimeters
  sum to the same totals.

Resistors, capacitors and every other line are kept as they are.

    python -m fenmix.merge IN.spice OUT.spice
"""

import sys
from collections import OrderedDict

from fenmix.netlist import joined_lines, nodes_of, spice_number

AREA = ("ad", "as", "pd", "ps")


def _split(line):
    """An X line's name, nets, model and parameters, or None for any other line."""
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    head = nodes_of(words)
    params = [word.split("=", 1) for word in words[len(head) + 1:]]
    if len(head) != 5 or not (head[-1].startswith("sky130_fd_pr__") and "fet_" in head[-1]) or any(len(pair) != 2 for pair in params):
        return None
    return words[0], head[:4], head[4], OrderedDict((key.lower(), value) for key, value in params)


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one instance."""
    lines = joined_lines(lines)
    groups = OrderedDict()
    order = []
    for line in lines:
        parsed = _split(line)
        if parsed is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        if "m" in params or "mult" in params:
            raise ValueError(f"{name}: already multiplied, not merged")
        low, high = sorted((drain, source))
        key = (model, low, high, gate, bulk, params.get("w"), params.get("l"), params.get("nf", "1"))
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        turned = dict(params)
        if drain != low:
            turned["ad"], turned["as"] = params.get("as", "0"), params.get("ad", "0")
            turned["pd"], turned["ps"] = params.get("ps", "0"), params.get("pd", "0")
        groups[key].append((name, turned))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        members = groups[item]
        model, low, high, gate, bulk = item[:5]
        name, first = members[0]
        count = len(members)
        params = OrderedDict()
        for key, value in first.items():
            if key in AREA:
                total = sum(spice_number(p.get(key, "0")) for _, p in members)
                params[key] = f"{total / count:.6g}"
            else:
                params[key] = value
        words = [name, low, gate, high, bulk, model]
        words += [f"{key}={value}" for key, value in params.items()]
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        out.append(" ".join(words) + "\n")
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python -m fenmix.merge IN.spice OUT.spice")
    with open(argv[1]) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    with open(argv[2], "w") as handle:
        handle.writelines(merged)
    before = sum(1 for line in joined_lines(lines) if _split(line))
    after = sum(1 for line in merged if _split(line))
    print(f"merge: {before} transistors as {after} instances")


if __name__ == "__main__":
    main(sys.argv)
