"""Quad oxide bound for the disabled supply run."""
import os
import sys

OXIDE_LIMIT_V = 1.98
RECORD = "oxide.txt"


class OxideError(Exception):
    pass


def read_oxide(path):
    """Return the worst quad gate-drain or gate-source voltage written by the supply testbench."""
    if not os.path.isfile(path):
        raise OxideError(f"{path}: record is missing")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 3 or fields[:2] != ["vox_quad_v", "="]:
        raise OxideError(f"{path}: expected 'vox_quad_v = value', read {' '.join(fields)!r}")
    try:
        return float(fields[2])
    except ValueError:
        raise OxideError(f"{path}: unreadable value {fields[2]!r}") from None


def check(path, limit=OXIDE_LIMIT_V):
    oxide = read_oxide(path)
    if not oxide <= limit:
        raise OxideError(f"{path}: a quad oxide sees {oxide:.3f} V with EN low, above {limit} V")
    return oxide


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), RECORD)
    try:
        oxide = check(path)
    except OxideError as error:
        print(f"oxide: refused, {error}", file=sys.stderr)
        return 1
    print(f"oxide: worst quad oxide voltage {oxide:.3f} V with EN low, within {OXIDE_LIMIT_V} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
