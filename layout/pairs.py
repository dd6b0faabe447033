import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1.0}

# Nets of each drawn cell as the top level joins them
TOP = {
    "hs_preamp": {"OUTP": "YP", "FBP": "YP", "OUTN": "YN", "FBN": "YN", "INP": "GP", "INN": "GN"},
    "hs_latch": {"INP": "YP", "INN": "YN"},
    "hs_srlatch": {},
}
TWIN = {"XP": "XN", "YP": "YN", "GP": "GN", "SN": "RN", "drain_p": "drain_n", "set": "reset", "setb": "resetb"}
TWIN.update({second: first for first, second in list(TWIN.items())})

PAIRS = [
    ("drain_p", "drain_n", ["hs_latch"]),
    ("SN", "RN", ["hs_latch"]),
    ("SN", "RN", ["hs_srlatch"]),
    ("SN", "RN", ["hs_latch", "hs_srlatch"]),
    ("XP", "XN", ["hs_preamp"]),
    ("YP", "YN", ["hs_preamp"]),
    ("YP", "YN", ["hs_latch"]),
    ("YP", "YN", ["hs_preamp", "hs_latch"]),
]


def capacitors(path, rename):
    """{(net, net): farad} of an extracted netlist, with the nets renamed as the top level joins them."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make layout writes it")
    found = defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        value = re.fullmatch(r"([0-9.eE+-]+)([afp]?)", words[3]) if len(words) > 3 else None
        if not value:
            raise ValueError(f"{path}:{number}: not a capacitor line: {line}")
        first, second = (rename.get(net, net) for net in words[1:3])
        if first != second:
            found[tuple(sorted((first, second)))] += float(value.group(1)) * UNITS[value.group(2)]
    return found


def side(tables, net, twin):
    """(capacitance of net to everything but its twin, coupling to the twin, {other net: capacitance})."""
    own, coupling, parts = 0.0, 0.0, defaultdict(float)
    for table in tables:
        for (first, second), value in table.items():
            if net not in (first, second):
                continue
            other = second if first == net else first
            if other == twin:
                coupling += value
            else:
                own += value
                parts[other] += value
    return own, coupling, parts


def report(folder, cells, first, second):
    tables = [capacitors(folder / f"{cell}_merged.spice", TOP[cell]) for cell in cells]
    left, coupling, left_parts = side(tables, first, second)
    right, _, right_parts = side(tables, second, first)
    if not left or not right:
        raise ValueError(f"no capacitance at {first} or {second} in {', '.join(cells)}")
    print(f"{first}/{second} in {' and '.join(cells)}: {left * 1e15:.3f} fF and {right * 1e15:.3f} fF, "
          f"difference {(left - right) * 1e15:+.3f} fF ({(left - right) / ((left + right) / 2) * 100:+.2f} %), "
          f"coupling between them {coupling * 1e15:.3f} fF")
    for other in sorted(set(left_parts) | {TWIN.get(net, net) for net in right_parts}):
        here, there = left_parts.get(other, 0.0), right_parts.get(TWIN.get(other, other), 0.0)
        if abs(here - there) > 0.02e-15:
            print(f"    {first}-{other} {here * 1e15:.3f} fF, {second}-{TWIN.get(other, other)} {there * 1e15:.3f} fF")


def main(arguments):
    folder = Path(arguments[0]) if arguments else ROOT / "build" / "extracted"
    for first, second, cells in PAIRS:
        report(folder, cells, first, second)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
