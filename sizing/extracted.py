import re
from pathlib import Path

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1.0}


def wiring(netlist, node, partner):
    """Wiring capacitance at `node` in an extracted netlist, as the differential signal sees it: the
    coupling to `partner`, which swings the other way, counts twice and every other capacitor once."""
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make layout writes it")
    total, found = 0.0, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: a capacitor needs two nodes and a value")
        value = re.fullmatch(r"([0-9.eE+-]+)([afp]?)", words[3])
        if not value:
            raise ValueError(f"{path}:{number}: not a capacitance: {words[3]}")
        farad = float(value.group(1)) * UNITS[value.group(2)]
        nodes = {words[1].lower(), words[2].lower()}
        if node.lower() in nodes:
            found = True
            total += farad * (2 if partner.lower() in nodes else 1)
    if not found:
        raise ValueError(f"{path} has no capacitor at {node}")
    return total
