import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# KIT PCELLS
# The IHP PCell library imports pya, which the klayout module provides as klayout.db. It writes its
# preprocessed sources into the temporary folder under fixed names, so every run takes a folder of its
# own, to avoid one run reading a file that another is rewriting.
sys.modules["pya"] = db
tempfile.tempdir = tempfile.mkdtemp(prefix="hopslice-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
DOC = ROOT / "doc"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "pSD": (14, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
VIA = 0.19
WIRE = 0.20                 # routed wires at the minimum width of Metal2 to Metal5, for the least capacitance
PAD = (0.26, 0.56)          # via pads, for the 0.144 um2 minimum area of Metal2 to Metal5
COLUMN = 0.50               # stub pitch along a row


def um(value):
    """Database units on the kit's 5 nm drawing grid."""
    return 5 * int(round(value * 200))


def snap(value):
    """A centre on the 5 nm grid, so that a via's edges land on it too."""
    return round(value * 200) / 200


class Canvas:
    """One top cell with kit PCells placed in it and wires drawn on the kit's layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.wires = []     # (layer, box, net) for the overlap check

    def layer(self, name):
        number, purpose = LAYER[name]
        return self.layout.layer(number, purpose)

    def box(self, name, x0, y0, x1, y1, net=None):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.top.shapes(self.layer(name)).insert(box)
        if net is not None:
            self.wires.append((name, box, net))
        return box

    def pcell(self, kind, x, y, **parameters):
        cell = self.layout.create_cell(kind, "SG13_dev", {key: value for key, value in parameters.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return cell

    def shapes_of(self, cell, name, x, y):
        found = []
        iterator = cell.begin_shapes_rec(self.layer(name))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.bbox().transformed(iterator.trans())
                found.append((box.left / 1000 + x, box.bottom / 1000 + y, box.right / 1000 + x, box.top / 1000 + y))
            iterator.next()
        return sorted(set(found))

    # VIAS AND WIRES
    def via(self, lower, upper, x, y, net, horizontal=()):
        """Via stack from metal `lower` to metal `upper` (1 to 5) centred at x, y. Each pad is long
        enough for the metal's minimum area, along the wire that leaves it (vertical unless named)."""
        x, y = snap(x), snap(y)
        for level in range(lower, upper + 1):
            if level == 1:
                half_x = half_y = 0.16
            elif level in horizontal:
                half_x, half_y = PAD[1] / 2, PAD[0] / 2
            else:
                half_x, half_y = PAD[0] / 2, PAD[1] / 2
            self.box(METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y, net)
        for level in range(lower, upper):
            self.box(VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def wire(self, level, x0, y0, x1, y1, net, width=WIRE):
        """A straight wire on metal `level` between two centre points on one axis."""
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire of {net} is not straight")
        half = width / 2
        self.box(METALS[level - 1], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)

    def pin(self, net, x, y, level):
        """A port: a Metal1 pin box with its label, stacked up to the wire on `level`."""
        self.via(1, level, x, y, net, horizontal=(2, 3, 4))
        self.box("Metal1.pin", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.top.shapes(self.layer("Metal1.text")).insert(db.Text(net, db.Trans(um(x), um(y))))

    # CHECKS AND OUTPUT
    def check(self):
        """Different nets on one metal must not touch or come closer than the metal's spacing."""
        spacing = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
        for name in METALS:
            shapes = [(box, net) for layer, box, net in self.wires if layer == name]
            gap = um(spacing[name])
            for index, (box, net) in enumerate(shapes):
                grown = box.enlarged(gap - 1, gap - 1)
                for other, other_net in shapes[index + 1:]:
                    if other_net != net and grown.overlaps(other):
                        raise RuntimeError(f"{self.name}: {net} and {other_net} meet on {name} at {box} and {other}")

    def write(self):
        self.check()
        GDS.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(GDS / f"{self.name}.gds"))


class Mos:
    """A MOS PCell with its gate fingers joined by a poly bar above and its source and drain strips
    joined by Metal2 bars below. Strips alternate source, drain, source from the left."""

    base = 2

    def __init__(self, canvas, kind, name, x, y, w, l, ng, width=None):
        self.canvas, self.name = canvas, name
        self.cell = canvas.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        strips = [box for box in canvas.shapes_of(self.cell, "Metal1", x, y)]
        strips = sorted({(round(box[0], 3), round(box[2], 3)) for box in strips})
        fingers = sorted({(round(box[0], 3), round(box[2], 3)) for box in canvas.shapes_of(self.cell, "GatPoly", x, y)})
        active = canvas.shapes_of(self.cell, "Activ", x, y)
        self.bottom = min(box[1] for box in active)
        self.top = max(box[3] for box in active)
        self.left = min(box[0] for box in active)
        self.right = max(box[2] for box in active)
        centres = [(left + right) / 2 for left, right in strips]
        gates = [(left + right) / 2 for left, right in fingers]
        if len(centres) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{name}: PCell drew {len(centres)} strips and {len(gates)} fingers for ng={ng}")
        self.width = max(width or 0.0, self.right - self.left)
        self.x0 = self.left
        self.x1 = self.left + self.width
        self.net = {}
        self.bars = {}

        # GATE BAR
        top = self.top
        poly_left = min(left for left, _ in fingers)
        poly_right = max(right for _, right in fingers)
        canvas.box("GatPoly", min(poly_left, gates[0] - 0.15), top + 0.14, max(poly_right, gates[-1] + 0.15), top + 0.58)
        for gate in gates:
            canvas.box("Cont", gate - 0.08, top + 0.28, gate + 0.08, top + 0.44)
            canvas.box("Via1", gate - VIA / 2, top + 0.265, gate + VIA / 2, top + 0.455)
        canvas.box("Metal1", gates[0] - 0.16, top + 0.21, gates[-1] + 0.16, top + 0.51)
        self.bars["G"] = (top + 0.36, gates)

        # SOURCE AND DRAIN BARS
        # The drain bar runs over the fingers, which keeps the switching node free of strip extensions,
        # and the source bar lies below the device.
        middle = snap((self.bottom + self.top) / 2)
        for parity, terminal, level in ((0, "S", self.bottom - 0.475), (1, "D", middle)):
            pads = centres[parity::2]
            for centre in pads:
                canvas.box("Metal1", centre - 0.08, min(self.bottom, level), centre + 0.08, max(self.bottom, level))
                canvas.box("Metal1", centre - 0.15, level - 0.16, centre + 0.15, level + 0.16)
                canvas.box("Via1", centre - VIA / 2, level - VIA / 2, centre + VIA / 2, level + VIA / 2)
            self.bars[terminal] = (level, pads)

    def connect(self, **nets):
        """Name the nets of G, S and D, and draw the three Metal2 bars across the device's slot."""
        for terminal, net in nets.items():
            level, points = self.bars[terminal]
            self.net[terminal] = net
            self.canvas.box("Metal2", min(self.x0, points[0] - 0.15), level - 0.13,
                            max(self.x1, points[-1] + 0.15), level + 0.13, net)
        return self


class Tap:
    """A substrate or well tap whose Metal1 is stacked up to its stub."""

    base = 1

    def __init__(self, canvas, kind, x, y, net, level, length=1.0):
        canvas.pcell(kind, x, y, w=f"{length:g}u", l="1u")
        self.x0, self.x1 = x - 0.4, x + length + 0.4
        self.y0, self.y1 = y, y + 1.0
        self.net = {"T": net}
        self.bars = {"T": (y + 0.5, [x + 0.5])}
        self.columns = {"T": x + 0.5}
        self.level = level


class Resistor:
    """An rppd bar standing upright, with its Metal1 heads A at the top and B at the bottom."""

    base = 1

    def __init__(self, canvas, name, x, y, w, l, nets, level):
        self.name = name
        cell = canvas.pcell("rppd", x, y, w=f"{w:g}u", l=f"{l:g}u", b=0)
        heads = sorted(canvas.shapes_of(cell, "Metal1", x, y), key=lambda box: box[1])
        if len(heads) != 2:
            raise RuntimeError(f"{name}: rppd drew {len(heads)} heads")
        self.x0, self.x1 = x - 0.2, x + w + 0.2
        self.bars = {"B": ((heads[0][1] + heads[0][3]) / 2, [x + w / 2]), "A": ((heads[1][1] + heads[1][3]) / 2, [x + w / 2])}
        self.columns = {"A": x + w / 2, "B": x + w / 2}
        self.net = dict(nets)
        self.level = level
        self.top = heads[1][3]


def slot(l, ng):
    """Width of a MOS PCell's active, at the kit's finger pitch of l + 0.38 um, or of a three-column slot."""
    return max(ng * (l + 0.38) + 0.3, 3 * COLUMN)


def place_row(canvas, kind, devices, y, x=0.0, gap=0.6, level=3, grid=None, phase=0.0, mirror=False, axis=None):
    """Devices left to right from x, each in a slot wide enough for three stub columns. With a grid,
    every stub of the row sits at phase + 0.25 um on that pitch, so two rows of the same stub metal
    on phases half a pitch apart never meet."""
    placed = []
    if axis is not None:
        x = snap(axis - (sum(slot(l, ng) for _, _, l, ng, _ in devices) + gap * (len(devices) - 1)) / 2)
    for name, w, l, ng, nets in devices:
        if grid:
            x = -(-round(x, 3) // grid) * grid
        device = Mos(canvas, kind, name, x, y, w, l, ng, width=(3 * grid + 0.5) if grid else 3 * COLUMN)
        device.connect(**nets)
        device.level = level
        if grid:
            count = int((device.x1 - device.x0 - phase - 0.25) // grid) + 1
            points = [device.x0 + phase + 0.25 + index * grid for index in range(count)]
        else:
            points = [device.x0 + COLUMN / 2, (device.x0 + device.x1) / 2, device.x1 - COLUMN / 2]
        device.columns = {"G": points[0], "S": points[len(points) // 2], "D": points[-1]}
        # In a mirrored row the right half takes its gate on the right, so the row is symmetric.
        if mirror and 2 * len(placed) >= len(devices):
            device.columns["G"], device.columns["D"] = device.columns["D"], device.columns["G"]
        placed.append(device)
        x = device.x1 + gap
    return placed


def route(canvas, net, trunk, terminals, span=()):
    """Join terminals, each (part, terminal), to a Metal4 trunk at height `trunk` by straight stubs on
    the part's stub metal (3 or 5). A stub that lands within a pad of another one on the same metal
    jogs over to that via instead of placing its own."""
    xs, vias = [], {}
    for part, terminal in terminals:
        x = part.columns[terminal]
        y = part.bars[terminal][0]
        level = part.level
        canvas.via(part.base, level, x, y, net, horizontal=(2,))
        # A short stub takes the pads' width, to avoid a notch between its two pads.
        canvas.wire(level, x, y, x, trunk, net, PAD[0] if abs(y - trunk) < PAD[1] + 0.25 else WIRE)
        near = [other for other in vias.get(level, []) if abs(other - x) < 0.6]
        if near:
            canvas.box(METALS[level - 1], min(x, near[0]) - PAD[0] / 2, trunk - PAD[1] / 2,
                       max(x, near[0]) + PAD[0] / 2, trunk + PAD[1] / 2, net)
        else:
            canvas.via(min(level, 4), max(level, 4), x, trunk, net, horizontal=(4,))
            vias.setdefault(level, []).append(x)
        xs.append(x)
    # The trunk is as wide as its via pads, to avoid notches between pads that land close together.
    left, right = min(xs + list(span)), max(xs + list(span))
    canvas.wire(4, left, trunk, right, trunk, net, PAD[0])
    return left, right


def join_nets(canvas, parts, trunks, pins=(), pin_x=-1.5, right_pins=(), pairs=(), axis=None):
    """Route every net over its Metal4 trunk, and label the ports on a column left of every part, or
    right of every part for those in right_pins. The two nets of each differential pair get trunks of
    the same span, so that their wiring loads match.
    A net given several trunk heights takes each terminal to the nearest trunk, and the trunks are
    tied by a Metal5 riser further left."""
    named = {net for part in parts for net in part.net.values()}
    missing = named - set(trunks)
    if missing:
        raise RuntimeError(f"{canvas.name}: nets without a trunk: {sorted(missing)}")
    riser = pin_x - 0.3
    east = 2 * axis - pin_x if axis is not None else max(part.x1 for part in parts) + 1.5
    columns = {}
    for part in parts:
        for terminal, name in part.net.items():
            columns.setdefault(name, []).append(part.columns[terminal])
    spans = {}
    for first, second in pairs:
        both = columns[first] + columns[second]
        spans[first] = spans[second] = (min(both), max(both))
    for net, heights in trunks.items():
        heights = heights if isinstance(heights, (list, tuple)) else [heights]
        terminals = [(part, terminal) for part in parts for terminal, name in part.net.items() if name == net]
        if not terminals:
            raise RuntimeError(f"{canvas.name}: no terminal on {net}")
        for height in heights:
            nearest = [(part, terminal) for part, terminal in terminals
                       if min(heights, key=lambda trunk: abs(trunk - part.bars[terminal][0])) == height]
            if not nearest:
                raise RuntimeError(f"{canvas.name}: the trunk of {net} at {height} serves no terminal")
            left, right = route(canvas, net, height, nearest, spans.get(net, ()))
            if net in right_pins:
                canvas.wire(4, left, height, east, height, net, PAD[0])
            start = pin_x if net in pins else right
            if len(heights) > 1:
                start = riser - 0.6
                canvas.via(4, 5, start, height, net, horizontal=(4,))
            canvas.wire(4, start, height, right, height, net, PAD[0])
        if len(heights) > 1:
            riser -= 0.6
            canvas.wire(5, riser, min(heights), riser, max(heights), net)
        if net in pins:
            canvas.pin(net, pin_x, heights[0], 4)
        if net in right_pins:
            canvas.pin(net, east, heights[0], 4)


def well(canvas, devices, taps):
    """One NWell over a PMOS row and its taps, and one pSD over the row's devices, so that the
    implants of neighbouring devices never leave a gap under the minimum space."""
    left = min(device.left for device in devices)
    right = max(device.right for device in devices)
    bottom = min(device.bottom for device in devices)
    top = max(device.top for device in devices)
    canvas.box("pSD", left - 0.18, bottom - 0.3, right + 0.18, top + 0.3)
    left = min(left, *[tap.x0 for tap in taps])
    right = max(right, *[tap.x1 for tap in taps])
    bottom = min(bottom, *[tap.y0 for tap in taps])
    top = max(top, *[tap.y1 for tap in taps])
    canvas.box("NWell", left - 0.4, bottom - 0.4, right + 0.4, top + 0.4)


# HS_SRLATCH
SRLATCH = {                                  # w (um), l (um), ng of each schematic device
    "set_n": (1.5, 0.13, 1), "set_p": (4.0, 0.13, 2), "setb_n": (5.4, 0.13, 3), "setb_p": (0.7, 0.13, 1),
    "dout_up": (10.0, 0.13, 5), "dout_dn": (3.5, 0.13, 2), "keep_n": (0.3, 0.13, 1), "keep_p": (0.3, 0.13, 1),
}


def hs_srlatch():
    canvas = Canvas("hs_srlatch")

    # The set path sits on the left and the reset path on the right, mirrored about the keepers, so
    # that SN and RN, set and reset, and setb and resetb each share a trunk height. Both rows and the
    # pins are centred on one axis. Rows that started at the left edge had centres 1 um apart, and with
    # pins placed from the edges SN carried 6 % more wiring than RN.
    axis = 9.5
    heights, cursor = channel(0.0, ["VSS"])
    trunks = dict(heights)
    nmos = place_row(canvas, "nmos", level=3, y=cursor + BELOW, mirror=True, axis=axis, devices=[
        ("set_n", *part_of(SRLATCH, "set_n", 1, dict(G="SN", S="VSS", D="set"))),
        ("setb_n", *part_of(SRLATCH, "setb_n", 1, dict(G="set", S="VSS", D="setb"))),
        ("doutb_dn", *part_of(SRLATCH, "dout_dn", 1, dict(G="set", S="VSS", D="DOUTB"))),
        ("keep_n", *part_of(SRLATCH, "keep_n", 1, dict(G="DOUTB", S="VSS", D="DOUT"))),
        ("keepb_n", *part_of(SRLATCH, "keep_n", 1, dict(G="DOUT", S="VSS", D="DOUTB"))),
        ("dout_dn", *part_of(SRLATCH, "dout_dn", 1, dict(G="reset", S="VSS", D="DOUT"))),
        ("resetb_n", *part_of(SRLATCH, "setb_n", 1, dict(G="reset", S="VSS", D="resetb"))),
        ("reset_n", *part_of(SRLATCH, "set_n", 1, dict(G="RN", S="VSS", D="reset"))),
    ])
    cursor = max(part.top for part in nmos) + ABOVE
    heights, cursor = channel(cursor, ["DOUT", "SN", "set", "setb", "DOUTB"])
    trunks.update(heights)
    trunks["RN"], trunks["reset"], trunks["resetb"] = trunks["SN"], trunks["set"], trunks["setb"]
    pmos = place_row(canvas, "pmos", level=5, y=cursor + BELOW, mirror=True, axis=axis, devices=[
        ("set_p", *part_of(SRLATCH, "set_p", 1, dict(G="SN", S="VDD", D="set"))),
        ("setb_p", *part_of(SRLATCH, "setb_p", 1, dict(G="set", S="VDD", D="setb"))),
        ("dout_up", *part_of(SRLATCH, "dout_up", 1, dict(G="setb", S="VDD", D="DOUT"))),
        ("keep_p", *part_of(SRLATCH, "keep_p", 1, dict(G="DOUTB", S="VDD", D="DOUT"))),
        ("keepb_p", *part_of(SRLATCH, "keep_p", 1, dict(G="DOUT", S="VDD", D="DOUTB"))),
        ("doutb_up", *part_of(SRLATCH, "dout_up", 1, dict(G="resetb", S="VDD", D="DOUTB"))),
        ("resetb_p", *part_of(SRLATCH, "setb_p", 1, dict(G="reset", S="VDD", D="resetb"))),
        ("reset_p", *part_of(SRLATCH, "set_p", 1, dict(G="RN", S="VDD", D="reset"))),
    ])
    cursor = max(part.top for part in pmos) + ABOVE
    start = min(part.x0 for part in nmos + pmos)
    ptaps = [Tap(canvas, "ptap1", x, nmos[0].bottom, "VSS", 3) for x in (start - 3.4, 2 * axis - start + 2.4)]
    ntaps = [Tap(canvas, "ntap1", x, pmos[0].bottom, "VDD", 5) for x in (start - 3.4, 2 * axis - start + 2.4)]
    well(canvas, pmos, ntaps)
    heights, cursor = channel(cursor + 0.5, ["VDD"])
    trunks.update(heights)
    pin_x = start - 1.5
    join_nets(canvas, nmos + pmos + ptaps + ntaps, trunks, pins=["VDD", "VSS", "SN", "DOUT", "DOUTB"],
              right_pins=["RN"], pairs=[("DOUT", "DOUTB")], pin_x=pin_x, axis=axis)

    # DOUT runs beside SN on its way to the pins, so both outputs go on to the mirror of the pin column,
    # with a copy of their pin stacks there, and pass RN alike.
    for net in ("DOUT", "DOUTB"):
        canvas.wire(4, axis, trunks[net], 2 * axis - pin_x, trunks[net], net, PAD[0])
        canvas.via(1, 4, 2 * axis - pin_x, trunks[net], net, horizontal=(2, 3, 4))
    canvas.write()
    return canvas


# HS_PREAMP
BELOW = 0.475 + PAD[1] / 2 + 0.25    # from a row's origin down to the clear space under its lowest pad
ABOVE = 0.36 + PAD[1] + 0.21 - 0.13   # from a row's active top up to a channel whose pads clear the gate pads


def channel(cursor, nets):
    """Metal4 trunk heights for nets stacked up from cursor, and the cursor above them."""
    heights = {net: cursor + 0.13 + index * 0.5 for index, net in enumerate(nets)}
    return heights, cursor + 0.13 + (len(nets) - 1) * 0.5 + 0.13 + 0.25


PREAMP = {                                   # w (um), l (um), ng of each schematic device
    "M1": (57.0, 0.2, 20), "M2": (27.0, 0.2, 10), "MF": (10.0, 0.2, 10),
    "T1": (840.0, 1.0, 140), "T2": (420.0, 1.0, 70), "TF": (144.0, 1.0, 24),
    "BX": (110.0, 0.2, 44), "BY": (35.0, 0.2, 14),
    "R1": (1.0, 5.07), "R2": (0.5, 4.03), "CX": (10.0, 0.13, 4), "CY": (10.0, 0.13, 4),
}
TAIL_FINGERS = {"T1": 20, "T2": 14, "TF": 12}  # fingers a tail piece


def part_of(table, name, share, nets):
    """A piece of a schematic device holding `share` of its fingers."""
    w, l, ng = table[name]
    return (w * share, l, int(round(ng * share)), nets)


def dummy_of(table, name):
    """A dummy finger of a schematic device, tied to VSS."""
    w, l, ng = table[name]
    return (w / ng, l, 1, dict(G="VSS", S="VSS", D="VSS"))


def hs_preamp():
    canvas = Canvas("hs_preamp")
    grid, left = 1.0, -3.0
    trunks, lanes = {}, []

    # GROUND
    lanes.append(0.0)
    heights, cursor = channel(1.25, ["VSS"])
    trunks.update(heights)

    # TAILS
    pieces = []
    for name, drain in (("T1", "S1"), ("T2", "S2"), ("TF", "SF")):
        w, l, ng = PREAMP[name]
        fingers = TAIL_FINGERS[name]
        pieces += [(f"{name}_{index}", w / ng * fingers, l, fingers, dict(G="VBN", S="VSS", D=drain))
                   for index in range(ng // fingers)]
    tails = []
    for phase, chunk in ((0.0, pieces[:4]), (0.5, pieces[4:8]), (1.0, pieces[8:])):
        tails += place_row(canvas, "nmos", chunk, y=cursor + BELOW, level=3, grid=1.5, phase=phase)
        cursor = tails[-1].top + ABOVE
    lanes.append(cursor)
    heights, cursor = channel(cursor + 1.25, ["VBN", "S1", "S2", "SF"])
    trunks.update(heights)

    # INPUT, SECOND AND FEEDBACK PAIRS
    # Each pair is a cross-quad of halves, and M1 has a dummy finger at each end of both rows.
    device = {
        "M1P": part_of(PREAMP, "M1", 0.5, dict(G="INP", S="S1", D="XP")), "M1N": part_of(PREAMP, "M1", 0.5, dict(G="INN", S="S1", D="XN")),
        "M2P": part_of(PREAMP, "M2", 0.5, dict(G="XP", S="S2", D="OUTP")), "M2N": part_of(PREAMP, "M2", 0.5, dict(G="XN", S="S2", D="OUTN")),
        "MFP": part_of(PREAMP, "MF", 0.5, dict(G="FBP", S="SF", D="XN")), "MFN": part_of(PREAMP, "MF", 0.5, dict(G="FBN", S="SF", D="XP")),
        "D1": dummy_of(PREAMP, "M1"),
    }
    pairs = []
    device.update(CX=part_of(PREAMP, "CX", 0.5, dict(G="VDD", S="XN", D="XP")), CY=part_of(PREAMP, "CY", 0.5, dict(G="VDD", S="OUTN", D="OUTP")))
    for index, (first, second) in enumerate((("P", "N"), ("N", "P"))):
        names = ["D1", f"M1{first}", f"M1{second}", "D1", f"M2{first}", f"M2{second}", f"MF{first}", f"MF{second}", "CX", "CY"]
        entries = [(f"{name}_{index}{position}", *device[name]) for position, name in enumerate(names)]
        pairs.append(place_row(canvas, "nmos", entries, y=cursor + BELOW, level=5, grid=grid, phase=0.5 * index))
        cursor = max(part.top for part in pairs[-1]) + ABOVE
    lanes.append(cursor)

    # X AND Y
    # The trunks of each signal phase lie together and the two phases sit 1.5 um apart, so the
    # differential coupling between them, which counts twice, stays small.
    heights, cursor = channel(cursor + 1.25, ["INP", "FBP", "OUTP", "XN"])
    trunks.update(heights)
    heights, cursor = channel(cursor + 1.0, ["XP", "OUTN", "FBN", "INN"])
    trunks.update(heights)

    # BLEEDERS
    bleed = []
    for index, (first, second) in enumerate((("P", "N"), ("N", "P"))):
        bleed += place_row(canvas, "pmos", [
            (f"BX{first}_{index}", *part_of(PREAMP, "BX", 0.5, dict(G="VBP", S="VDD", D=f"X{first}"))),
            (f"BX{second}_{index}", *part_of(PREAMP, "BX", 0.5, dict(G="VBP", S="VDD", D=f"X{second}"))),
            (f"BY{first}_{index}", *part_of(PREAMP, "BY", 0.5, dict(G="VBP", S="VDD", D=f"OUT{first}"))),
            (f"BY{second}_{index}", *part_of(PREAMP, "BY", 0.5, dict(G="VBP", S="VDD", D=f"OUT{second}"))),
        ], y=cursor + BELOW, level=3, grid=grid, phase=0.5 * index)
        cursor = max(part.top for part in bleed) + ABOVE
    wells = [Tap(canvas, "ntap1", left, cursor, "VDD", 3, length=max(part.x1 for part in bleed) - left)]
    well(canvas, bleed, wells)

    # LOADS
    # R1 and R2 of both sides interleave between two dummy bars, so each pair is centred on one axis.
    x = max(part.x1 for part in bleed) + 3.0
    loads = []
    for name, size, nets in (("RD_0", "R2", dict(A="VDD", B="VDD")), ("R2P", "R2", dict(A="VDD", B="OUTP")),
                             ("R1P", "R1", dict(A="VDD", B="XP")), ("R1N", "R1", dict(A="VDD", B="XN")),
                             ("R2N", "R2", dict(A="VDD", B="OUTN")), ("RD_1", "R2", dict(A="VDD", B="VDD"))):
        width, length = PREAMP[size]
        loads.append(Resistor(canvas, name, x, bleed[0].bottom, width, length, nets, level=3))
        x += width + 1.0
    cursor = max(cursor + 1.25, max(load.top for load in loads) + 0.5)
    heights, cursor = channel(cursor, ["VBP", "VDD"])
    trunks.update(heights)

    # Substrate ties run the whole width of their lanes, so no device is more than 20 um from one.
    width = max(part.x1 for part in tails + pairs[0] + loads) + 1.0
    taps = [Tap(canvas, "ptap1", left, lane, "VSS", 3, length=width - left) for lane in lanes]

    parts = tails + pairs[0] + pairs[1] + bleed + loads + taps + wells
    join_nets(canvas, parts, trunks, pins=["VDD", "VSS", "INP", "INN", "VBN", "VBP", "XP", "XN", "OUTP", "OUTN", "FBP", "FBN"],
              pairs=[("INP", "INN"), ("XP", "XN"), ("OUTP", "OUTN"), ("FBP", "FBN")])
    canvas.write()
    return canvas

# HS_LATCH
LATCH = {                                    # w (um), l (um), ng of each schematic device
    "tail": (44.0, 0.13, 22), "input": (27.2, 0.13, 16), "ncross": (3.0, 0.13, 2),
    "pcross": (0.8, 0.13, 1), "pre": (4.0, 0.13, 2), "pre_drain": (3.0, 0.13, 2),
}


def hs_latch():
    canvas = Canvas("hs_latch")
    trunks, parts = {}, []
    axis = 7.0

    # GROUND AND TAIL
    heights, cursor = channel(0.0, ["VSS"])
    trunks.update(heights)
    tail = place_row(canvas, "nmos", [
        ("tail_a", *part_of(LATCH, "tail", 0.5, dict(G="CK", S="VSS", D="tail"))),
        ("tail_b", *part_of(LATCH, "tail", 0.5, dict(G="CK", S="VSS", D="tail"))),
    ], y=cursor + BELOW, level=3, mirror=True, axis=axis)
    cursor = max(part.top for part in tail) + ABOVE
    heights, cursor = channel(cursor, ["CK", "tail"])
    trunks.update({"tail": heights["tail"]})
    clock = [heights["CK"]]

    # INPUT PAIR
    # Quarters of each device in ABAB and BABA rows with a dummy finger at each end, so both devices
    # share one centroid, and the two rows take their stubs on different metals. Each row is the mirror
    # image of the other with A and B exchanged, so each device has one outer quarter on each stub
    # metal. In ABBA and BAAB rows drain_p had both outer quarters of the Metal5 row and 0.4 fF more load.
    piece = {"A": part_of(LATCH, "input", 0.25, dict(G="INP", S="tail", D="drain_p")),
             "B": part_of(LATCH, "input", 0.25, dict(G="INN", S="tail", D="drain_n")),
             "D": dummy_of(LATCH, "input")}
    pairs = []
    for index, (order, level) in enumerate((("DABABD", 5), ("DBABAD", 3))):
        entries = [(f"in_{index}{position}", *piece[kind]) for position, kind in enumerate(order)]
        pairs.append(place_row(canvas, "nmos", entries, y=cursor + BELOW, level=level, mirror=True, axis=axis))
        cursor = max(part.top for part in pairs[-1]) + ABOVE
        if index == 0:
            # VSS runs between the inputs, so both have it for a neighbour. Beside INP alone it added 2.7 fF to YP.
            heights, cursor = channel(cursor, ["INP", "VSS", "INN"])
            trunks.update({"INP": heights["INP"], "INN": heights["INN"]})
            trunks["VSS"] = [trunks["VSS"], heights["VSS"]]
    # drain_n takes the lower trunk. Each drain's coupling to the other side's input then matches within
    # 0.04 fF, where the other order left 0.18 fF between them.
    heights, cursor = channel(cursor, ["drain_n", "drain_p"])
    trunks.update(heights)

    # CROSS-COUPLED NMOS
    cross = place_row(canvas, "nmos", [
        ("ncross_s", *part_of(LATCH, "ncross", 1, dict(G="RN", S="drain_p", D="SN"))),
        ("ncross_r", *part_of(LATCH, "ncross", 1, dict(G="SN", S="drain_n", D="RN"))),
    ], y=cursor + BELOW, level=5, mirror=True, axis=axis)
    cursor = max(part.top for part in cross) + ABOVE
    # SN and RN mirror each other about the axis, and the CK trunk between them shields each from the
    # other while its edges kick both alike. Two more CK wires close the channel below and above.
    # Without them SN, the lower of the pair, took 0.1 fF more from the drain nets than RN, which moved
    # the offset by about 0.7 mV toward INP.
    heights, cursor = channel(cursor, ["shield_low", "SN", "CK", "RN", "shield_high"])
    trunks.update({"SN": heights["SN"], "RN": heights["RN"]})
    clock.append(heights["CK"])
    shields = [heights["shield_low"], heights["shield_high"]]

    # PRECHARGE AND CROSS-COUPLED PMOS
    top = place_row(canvas, "pmos", [
        ("pre_dp", *part_of(LATCH, "pre_drain", 1, dict(G="CK", S="VDD", D="drain_p"))),
        ("pre_sn", *part_of(LATCH, "pre", 1, dict(G="CK", S="VDD", D="SN"))),
        ("pcross_s", *part_of(LATCH, "pcross", 1, dict(G="RN", S="VDD", D="SN"))),
        ("pcross_r", *part_of(LATCH, "pcross", 1, dict(G="SN", S="VDD", D="RN"))),
        ("pre_rn", *part_of(LATCH, "pre", 1, dict(G="CK", S="VDD", D="RN"))),
        ("pre_dn", *part_of(LATCH, "pre_drain", 1, dict(G="CK", S="VDD", D="drain_n"))),
    ], y=cursor + BELOW, level=3, mirror=True, axis=axis)
    cursor = max(part.top for part in top) + ABOVE
    width = max(part.x1 for part in pairs[0] + top + tail + cross)
    start = min(part.x0 for part in pairs[0] + top + tail + cross)
    wells = [Tap(canvas, "ntap1", x, top[0].bottom, "VDD", 3) for x in (start - 3.0, 2 * axis - start + 2.0)]
    well(canvas, top, wells)
    heights, cursor = channel(cursor + 0.5, ["VDD"])
    trunks.update(heights)
    trunks["CK"] = clock

    # TAPS
    taps = [Tap(canvas, "ptap1", x, row[0].bottom, "VSS", 3) for row in (tail, *pairs, cross) for x in (start - 3.0, 2 * axis - start + 2.0)]

    parts = tail + pairs[0] + pairs[1] + cross + top + taps + wells
    join_nets(canvas, parts, trunks, pins=["VDD", "VSS", "CK", "INP", "SN"], right_pins=["INN", "RN"],
              pin_x=start - 1.5, axis=axis)

    # CK WIRES ABOUT SN AND RN
    # The CK trunk between SN and RN runs left to its riser beside the way of SN to its pin, so it goes on
    # as far to the right, past the way of RN. The two shields span the same width from the riser.
    height = clock[1]
    riser = min(box.left for layer, box, net in canvas.wires
                if net == "CK" and layer == "Metal4" and box.bottom < um(height) < box.top) / 1000 + PAD[0] / 2
    canvas.wire(4, axis, height, 2 * axis - riser, height, "CK", PAD[0])
    for shield in shields:
        canvas.via(4, 5, riser, shield, "CK", horizontal=(4,))
        canvas.wire(4, riser, shield, 2 * axis - riser, shield, "CK", PAD[0])
    canvas.wire(5, riser, height, riser, max(shields), "CK")
    canvas.write()
    return canvas


CELLS = {"hs_latch": hs_latch, "hs_preamp": hs_preamp, "hs_srlatch": hs_srlatch}


# HS_TGATE
TGATE = {                                    # w (um), l (um), ng of each schematic device
    "series": (72.0, 0.13, 24), "shunt": (2.0, 0.13, 1),
    "trim_n": (1.0, 0.13, 1), "trim_p": (2.0, 0.13, 1), "gate_n": (4.0, 0.13, 1), "gate_p": (8.0, 0.13, 1),
}


def hs_tgate():
    canvas = Canvas("hs_tgate")
    axis = 0.0

    # SERIES AND SHUNT GATES
    # The two sides mirror each other about the axis, and each pair of signal nets shares one trunk
    # height, so GP and GN see the same wiring. GP takes the inner strips of the series gate, the
    # fewer of the two, to keep its junction small.
    heights, cursor = channel(0.0, ["VCM", "INP", "OUTP"])
    trunks = dict(heights)
    trunks["INN"], trunks["OUTN"] = trunks["INP"], trunks["OUTP"]
    gates = place_row(canvas, "pmos", level=3, y=cursor + BELOW, mirror=True, axis=axis, devices=[
        ("shunt_p", *part_of(TGATE, "shunt", 1, dict(G="trim_bar", S="VCM", D="OUTP"))),
        ("series_p", *part_of(TGATE, "series", 1, dict(G="series_gate", S="INP", D="OUTP"))),
        ("series_n", *part_of(TGATE, "series", 1, dict(G="series_gate", S="INN", D="OUTN"))),
        ("shunt_n", *part_of(TGATE, "shunt", 1, dict(G="trim_bar", S="VCM", D="OUTN"))),
    ])
    cursor = max(part.top for part in gates) + ABOVE

    # MODE DRIVERS
    # The inverters sit above the gates' own drive trunks, as far from GP and GN as the cell allows.
    heights, cursor = channel(cursor, ["series_gate", "trim_bar", "VDD", "TRIM_EN"])
    trunks.update(heights)
    drivers_p = place_row(canvas, "pmos", level=5, y=cursor + BELOW, axis=axis, devices=[
        ("trim_p", *part_of(TGATE, "trim_p", 1, dict(G="TRIM_EN", S="VDD", D="trim_bar"))),
        ("gate_p", *part_of(TGATE, "gate_p", 1, dict(G="trim_bar", S="VDD", D="series_gate"))),
    ])
    cursor = max(part.top for part in drivers_p) + ABOVE
    heights, cursor = channel(cursor + 0.5, ["VSS"])
    trunks.update(heights)
    drivers_n = place_row(canvas, "nmos", level=3, y=cursor + BELOW, axis=axis, devices=[
        ("trim_n", *part_of(TGATE, "trim_n", 1, dict(G="TRIM_EN", S="VSS", D="trim_bar"))),
        ("gate_n", *part_of(TGATE, "gate_n", 1, dict(G="trim_bar", S="VSS", D="series_gate"))),
    ])

    # TAPS
    start = min(part.x0 for part in gates)
    ntaps = [Tap(canvas, "ntap1", x, gates[0].bottom, "VDD", 3) for x in (start - 3.0, 2 * axis - start + 2.0)]
    ptaps = [Tap(canvas, "ptap1", x, drivers_n[0].bottom, "VSS", 3) for x in (start - 3.0, 2 * axis - start + 2.0)]
    well(canvas, gates + drivers_p, ntaps)

    parts = gates + drivers_p + drivers_n + ntaps + ptaps
    join_nets(canvas, parts, trunks, pins=["VDD", "VSS", "TRIM_EN", "VCM", "INP", "OUTP"], right_pins=["INN", "OUTN"],
              pin_x=start - 1.5, axis=axis)
    canvas.write()
    return canvas



# HS_BIAS
BIAS = {                                     # w (um), l (um), ng of each schematic device
    "reference": (60.0, 1.0, 10), "vcm_sink": (18.0, 1.0, 3), "dac_tail": (18.0, 1.0, 3),
    "bleed_tail": (30.0, 1.0, 5), "cascode_sink": (6.0, 1.0, 1),
    "reference_cascode": (17.1, 0.2, 6), "vcm_cascode": (2.85, 0.2, 1), "dac_cascode": (5.7, 0.2, 2),
    "bleed_cascode": (5.7, 0.2, 2), "dac_switch": (0.6, 0.13, 2), "dac_unit": (14.4, 4.35, 8),
    "dac_diode": (10.0, 2.0, 2), "dac_out": (8.5, 2.0, 2),
    "bleed_lower": (7.5, 0.2, 3), "bleed_upper": (20.0, 0.2, 8), "cascode_diode": (4.0, 0.2, 2),
    "RBN": (0.5, 3.5), "RVCM": (0.5, 19.0), "RPB": (0.5, 60.0),
    "CBN": 25.0, "CVCM": 10.0, "CBD": 20.0, "CBP": 20.0,
}

# Tail fingers in two rows: the reference (R) and the copies for the VCM sink (V), the DAC reference
# (T), the bleeder bias (B) and the PMOS cascode bias (P), one finger each, between dummies.
TAIL_ROWS = ("RBVRTRTRVBR", "RBRVPTRBRBR")
TAIL_PIECES = {"R": ("reference", "IREF", "reference_drain"), "V": ("vcm_sink", "VBN", "vcm_tail"),
               "T": ("dac_tail", "VBN", "dac_copy"), "B": ("bleed_tail", "VBN", "bleed_tail"),
               "P": ("cascode_sink", "VBN", "pmos_cascode")}


LAYER.update(TopVia1=(125, 0), TopMetal1=(126, 0))


class Capacitor:
    """A cap_cmim whose bottom plate (Metal5) and top plate (TopMetal1, brought out by a strap to a
    TopVia1 on a Metal5 island) each drop to a Metal4 trunk at the left of the capacitor. Both
    vias are drawn here, so route() adds no pad of its own below the trunk."""

    base = 5
    level = 4

    def __init__(self, canvas, name, x, y, size, top_net, bottom_net, top_trunk, bottom_trunk):
        self.name = name
        canvas.pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
        for trunk in (top_trunk, bottom_trunk):
            if not y + 1.0 <= trunk <= y + size - 1.0:
                raise RuntimeError(f"{name}: trunk at {trunk} misses the capacitor from {y} to {y + size}")
        canvas.wires.append(("Metal5", db.Box(um(x - 0.6), um(y - 0.6), um(x + size + 0.6), um(y + size + 0.6)), bottom_net))

        # The bottom plate's via sits in the plate's margin outside the MIM.
        bottom = snap(x - 0.3)
        canvas.via(4, 5, bottom, bottom_trunk, bottom_net, horizontal=(4,))

        # TOP PLATE STRAP
        top = snap(x - 1.17)
        canvas.box("TopMetal1", top - 0.63, top_trunk - 0.82, x + 1.0, top_trunk + 0.82)
        canvas.box("TopVia1", top - 0.21, top_trunk - 0.21, top + 0.21, top_trunk + 0.21)
        canvas.box("Metal5", top - 0.31, top_trunk - 0.31, top + 0.31, top_trunk + 0.31, top_net)
        canvas.via(4, 5, top, top_trunk, top_net, horizontal=(4,))

        self.x0, self.x1 = x - 1.8, x + size + 0.6
        self.net = {"T": top_net, "B": bottom_net}
        self.columns = {"T": top, "B": bottom}
        self.bars = {"T": (top_trunk, [top]), "B": (bottom_trunk, [bottom])}


def hs_bias():
    canvas = Canvas("hs_bias")
    start = 0.0
    rows, trunks = [], {}

    def add(heights):
        for net, height in heights.items():
            trunks.setdefault(net, []).append(height)

    def tail_piece(key, index, position):
        name, gate, drain = TAIL_PIECES[key]
        return (f"{name}_{index}{position}", *part_of(BIAS, name, 1 / BIAS[name][2], dict(G=gate, S="VSS", D=drain)))

    # DAC UNIT COPY
    heights, cursor = channel(0.0, ["VSS"])
    add(heights)
    units = place_row(canvas, "nmos", [
        ("dac_unit", *part_of(BIAS, "dac_unit", 1, dict(G="VBD", S="VSS", D="unit_drain"))),
        ("dac_switch", *part_of(BIAS, "dac_switch", 1, dict(G="VDD", S="unit_drain", D="VBD"))),
    ], y=cursor + BELOW, x=start, level=3)
    rows.append(units)
    cursor = max(part.top for part in units) + ABOVE
    heights, cursor = channel(cursor, ["unit_drain", "VBD", "VDD", "VSS"])
    add(heights)

    # REFERENCE AND TAIL COPIES
    tails = ["IREF", "VBN", "reference_drain", "vcm_tail", "dac_copy", "bleed_tail", "pmos_cascode"]
    for index, (order, level) in enumerate(zip(TAIL_ROWS, (5, 3))):
        entries = [(f"tail_dummy_{index}0", *dummy_of(BIAS, "reference"))]
        entries += [tail_piece(key, index, position) for position, key in enumerate(order, 1)]
        entries += [(f"tail_dummy_{index}9", *dummy_of(BIAS, "reference"))]
        row = place_row(canvas, "nmos", entries, y=cursor + BELOW, x=start, level=level)
        rows.append(row)
        cursor = max(part.top for part in row) + ABOVE
        heights, cursor = channel(cursor, ["VSS"] + tails)
        add(heights)

    # NMOS CASCODES
    cascodes = place_row(canvas, "nmos", [
        ("reference_cascode", *part_of(BIAS, "reference_cascode", 1, dict(G="VCM", S="reference_drain", D="IREF"))),
        ("vcm_cascode", *part_of(BIAS, "vcm_cascode", 1, dict(G="VCM", S="vcm_tail", D="VCM"))),
        ("dac_cascode", *part_of(BIAS, "dac_cascode", 1, dict(G="VCM", S="dac_copy", D="dac_mirror"))),
        ("bleed_cascode", *part_of(BIAS, "bleed_cascode", 1, dict(G="VCM", S="bleed_tail", D="VBP"))),
    ], y=cursor + BELOW, x=start, level=5)
    rows.append(cascodes)
    cursor = max(part.top for part in cascodes) + ABOVE
    heights, cursor = channel(cursor, ["VCM", "dac_mirror", "VBP", "VDD", "VSS"])
    add(heights)

    # DAC REFERENCE MIRROR
    # The diode and the output interleave finger by finger.
    mirror = place_row(canvas, "pmos", [
        ("dac_diode_0", *part_of(BIAS, "dac_diode", 0.5, dict(G="dac_mirror", S="VDD", D="dac_mirror"))),
        ("dac_out_0", *part_of(BIAS, "dac_out", 0.5, dict(G="dac_mirror", S="VDD", D="VBD"))),
        ("dac_out_1", *part_of(BIAS, "dac_out", 0.5, dict(G="dac_mirror", S="VDD", D="VBD"))),
        ("dac_diode_1", *part_of(BIAS, "dac_diode", 0.5, dict(G="dac_mirror", S="VDD", D="dac_mirror"))),
    ], y=cursor + BELOW, x=start, level=3)
    rows.append(mirror)
    cursor = max(part.top for part in mirror) + ABOVE
    heights, cursor = channel(cursor, ["dac_mirror", "VBD", "VDD", "VBP", "bleed_drain", "pmos_cascode", "pmos_top"])
    add(heights)

    # PMOS CASCODE
    cascode = place_row(canvas, "pmos", [
        ("bleed_lower", *part_of(BIAS, "bleed_lower", 1, dict(G="VBP", S="VDD", D="bleed_drain"))),
        ("bleed_upper", *part_of(BIAS, "bleed_upper", 1, dict(G="pmos_cascode", S="bleed_drain", D="VBP"))),
        ("cascode_diode", *part_of(BIAS, "cascode_diode", 1, dict(G="pmos_cascode", S="pmos_top", D="pmos_cascode"))),
    ], y=cursor + BELOW, x=start, level=5)
    rows.append(cascode)
    cursor = max(part.top for part in cascode) + ABOVE
    heights, cursor = channel(cursor, ["VBP", "pmos_cascode", "VDD"])
    add(heights)
    devices = [part for row in rows for part in row]
    width = max(part.x1 for part in devices)

    # TAPS
    # The PMOS rows share one well, so their ties line up clear of the well's pSD.
    ends = [(row, (start - 3.0, max(part.x1 for part in row) + 2.0)) for row in rows[:4]]
    ends += [(row, (start - 3.0, max(part.x1 for part in mirror + cascode) + 2.0)) for row in rows[4:]]
    ptaps = [Tap(canvas, "ptap1", x, row[0].bottom, "VSS", 3) for row, places in ends[:4] for x in places]
    ntaps = [Tap(canvas, "ntap1", x, row[0].bottom, "VDD", 3) for row, places in ends[4:] for x in places]
    # The tail rows are too wide for ties at their ends alone, so a tie runs the whole width between them.
    ptaps.append(Tap(canvas, "ptap1", start - 0.25, max(part.top for part in rows[1]) + 1.2, "VSS", 3, length=width - start + 0.25))
    well(canvas, mirror + cascode, ntaps)

    # RESISTORS
    # Each bar stands where its heads meet their trunks. RPB is one bar the height of the cell,
    # because a bar split in series adds the resistance of its extra heads to the VBP reference.
    x = width + 5.5
    resistors = []
    for name, bottom, nets in (("RPB", -0.2, dict(A="VDD", B="pmos_top")), ("RVCM", 33.6, dict(A="VDD", B="VCM")),
                               ("RBN", 18.3, dict(A="IREF", B="VBN"))):
        w, l = BIAS[name]
        resistors.append(Resistor(canvas, name, x, bottom, w, l, nets, level=3))
        x += w + 1.5

    # CAPACITORS
    # The capacitors lie over the rows whose stubs keep off Metal5 (the DAC unit copy, the upper tail
    # row and the resistors) and over the free space beside the narrow rows. Each plate drops to a
    # trunk of its own net that crosses the capacitor, so the straps stay short.
    def height(net, low, high):
        found = [h for h in trunks[net] if low + 1.0 <= h <= high - 1.0]
        if not found:
            raise RuntimeError(f"hs_bias: no trunk of {net} between {low} and {high}")
        return found[0]

    capacitors = []
    for name, x, y, top, bottom in (("CBN", 31.0, 3.5, "VBN", "VSS"), ("CBP", 16.0, 33.0, "VBP", "VDD"),
                                    ("CBD", 40.0, 33.0, "VBD", "VSS"), ("CVCM", 64.0, 32.0, "VCM", "VDD")):
        size = BIAS[name]
        capacitors.append(Capacitor(canvas, name, x, y, size, top, bottom, height(top, y, y + size), height(bottom, y, y + size)))

    parts = devices + ptaps + ntaps + resistors + capacitors
    join_nets(canvas, parts, served(trunks, parts), pins=["VDD", "VSS", "IREF", "VBN", "VBP", "VCM", "VBD"], pin_x=start - 1.5)
    canvas.write()
    return canvas


def served(trunks, parts):
    """The trunk heights that some terminal takes as its nearest."""
    kept = {}
    for net, heights in trunks.items():
        heights = heights if isinstance(heights, (list, tuple)) else [heights]
        for part in parts:
            for terminal, name in part.net.items():
                if name == net:
                    bar = part.bars[terminal][0]
                    kept.setdefault(net, set()).add(min(heights, key=lambda trunk: abs(trunk - bar)))
    return {net: sorted(heights) for net, heights in kept.items()}


CELLS.update(hs_tgate=hs_tgate, hs_bias=hs_bias)



# HS_DAC
DAC = {                                      # w (um), l (um), ng of each schematic device
    "unit": (1.8, 4.35, 1), "inverter_n": (0.3, 0.13, 1), "inverter_p": (0.6, 0.13, 1),
    "switch0": (0.3, 0.13, 1), "switch1": (0.3, 0.13, 1), "switch2": (0.3, 0.13, 1),
    "switch3": (0.6, 0.13, 2), "switch4": (1.2, 0.13, 4), "switch5": (2.4, 0.13, 8), "switch_half": (0.3, 0.13, 1),
}

# Bit of each unit in the 8 x 8 array, bottom row first ("h" is the half-step unit). Bit 5 takes the
# checkerboard, and every bit is point-symmetric about the centre but bit 0 and the half step,
# which sit beside it, each the mirror image of the other.
DAC_ARRAY = [
    "54545454",
    "45454545",
    "53535353",
    "25150525",
    "525h5152",
    "35353535",
    "54545454",
    "45454545",
]


def tie(canvas, parts, trunks, risers=None, pins=None):
    """Route every net to its Metal4 trunks, each terminal to the nearest, and tie the trunks of a net
    by a Metal5 riser at the x given in risers. pins puts a port at (x, height) on one of its trunks."""
    risers, pins = risers or {}, pins or {}
    for net, heights in trunks.items():
        terminals = [(part, terminal) for part in parts for terminal, name in part.net.items() if name == net]
        if not terminals:
            raise RuntimeError(f"{canvas.name}: no terminal on {net}")
        if len(heights) > 1 and net not in risers:
            raise RuntimeError(f"{canvas.name}: {net} has {len(heights)} trunks and no riser")
        for height in heights:
            nearest = [(part, terminal) for part, terminal in terminals
                       if min(heights, key=lambda trunk: abs(trunk - part.bars[terminal][0])) == height]
            span = [risers[net]] if net in risers else []
            if net in pins and abs(pins[net][1] - height) < 1e-6:
                span.append(pins[net][0])
            if not nearest and not span:
                raise RuntimeError(f"{canvas.name}: the trunk of {net} at {height} serves no terminal")
            if nearest:
                route(canvas, net, height, nearest, span)
            else:
                canvas.wire(4, min(span), height, max(span), height, net, PAD[0])
            if net in risers:
                canvas.via(4, 5, risers[net], height, net, horizontal=(4,))
        if len(heights) > 1:
            canvas.wire(5, risers[net], min(heights), risers[net], max(heights), net)
        if net in pins:
            canvas.pin(net, *pins[net], 4)


def hs_dac():
    canvas = Canvas("hs_dac")
    left, gap = -1.0, 2.4
    bits = [str(bit) for bit in range(6)] + ["h"]
    cell = {bit: f"cell{bit}" if bit != "h" else "cell_half" for bit in bits}
    trunks, pins, risers = {}, {}, {}

    def add(heights):
        for net, height in heights.items():
            trunks.setdefault(net, []).append(height)

    # SWITCH DRIVERS AND SWITCH PAIRS
    # One group a bit, left to right: the PMOS of both inverters, their NMOS, then the switch pair.
    # The groups share trunk heights, each net spanning its own group only, and each group's three
    # nets are tied by risers in the space to its left.
    cursor = 1.25
    heights, cursor = channel(cursor, ["VDD"])
    add(heights)
    row_p = cursor + BELOW
    groups = []
    x = gap
    for bit in bits:
        code = "HALF" if bit == "h" else f"D{bit}"
        inverted = "steer_dump" if bit == "h" else f"steer_n{bit}"
        buffered = "steer_half" if bit == "h" else f"steer_p{bit}"
        switch = DAC["switch_half" if bit == "h" else f"switch{bit}"]
        groups.append(dict(bit=bit, x=x, code=code, inverted=inverted, buffered=buffered, switch=switch))
        width = max(2 * slot(switch[1], switch[2]) + 0.6, 2 * 3 * COLUMN + 0.6)
        x += width + gap
    wells = [Tap(canvas, "ntap1", left, 0.0, "VDD", 3, length=x - gap - left)]
    pmos, nmos, switches = [], [], []
    for group in groups:
        p = DAC["inverter_p"]
        bit, code, inverted, buffered = group["bit"], group["code"], group["inverted"], group["buffered"]
        pmos += place_row(canvas, "pmos", [
            (f"inv_p{bit}", *p, dict(G=code, S="VDD", D=inverted)),
            (f"buf_p{bit}", *p, dict(G=inverted, S="VDD", D=buffered)),
        ], y=row_p, x=group["x"], level=3)
    heights, cursor = channel(max(part.top for part in pmos) + ABOVE, ["code", "inverted", "buffered", "VSS"])
    local = {name: [heights[name]] for name in ("code", "inverted", "buffered")}
    add({"VSS": heights["VSS"]})
    row_n = cursor + BELOW
    for group in groups:
        n = DAC["inverter_n"]
        bit, code, inverted, buffered = group["bit"], group["code"], group["inverted"], group["buffered"]
        nmos += place_row(canvas, "nmos", [
            (f"inv_n{bit}", *n, dict(G=code, S="VSS", D=inverted)),
            (f"buf_n{bit}", *n, dict(G=inverted, S="VSS", D=buffered)),
        ], y=row_n, x=group["x"], level=5)
    cells = [cell[bit] for bit in bits]
    heights, cursor = channel(max(part.top for part in nmos) + ABOVE, ["code", "inverted", "buffered"] + cells + ["VDD"])
    for name in ("code", "inverted", "buffered"):
        local[name].append(heights[name])
    add({name: heights[name] for name in cells + ["VDD"]})
    row_s = cursor + BELOW
    for group in groups:
        bit, inverted, buffered = group["bit"], group["inverted"], group["buffered"]
        if bit == "h":
            pair = [("switch_half", *group["switch"], dict(G=buffered, S=cell[bit], D="XN")),
                    ("switch_dump", *group["switch"], dict(G=inverted, S=cell[bit], D="VDD"))]
        else:
            pair = [(f"switch_p{bit}", *group["switch"], dict(G=buffered, S=cell[bit], D="XP")),
                    (f"switch_n{bit}", *group["switch"], dict(G=inverted, S=cell[bit], D="XN"))]
        switches += place_row(canvas, "nmos", pair, y=row_s, x=group["x"], level=3)
    # XP and XN lie 2 um apart with a VSS trunk 1.5 um beyond each, so both see the same small load
    # and the coupling between them, which counts twice, stays small.
    heights, cursor = channel(max(part.top for part in switches) + ABOVE, ["inverted", "buffered", "VSS", "free", "free",
                              "XP", "free", "free", "free", "XN", "free", "free", "VSS_top"])
    for name in ("inverted", "buffered"):
        local[name].append(heights[name])
    add({name: heights[name] for name in ("XP", "XN", "VSS")})
    add({"VSS": heights["VSS_top"]})
    shield = heights["VSS"]
    for group in groups:
        for offset, name in ((1.8, "code"), (1.2, "inverted"), (0.6, "buffered")):
            trunks[group[name]] = local[name]
            risers[group[name]] = group["x"] - offset
        pins[group["code"]] = (group["x"] - 1.8, local["code"][0])
    width = max(part.x1 for part in switches)
    well(canvas, pmos, wells)

    # UNIT ARRAY
    # Eight rows of eight units inside a ring of dummy units. Rows are paired about a channel that
    # takes the drains of both, and the rows take their stubs on Metal5 and Metal3 in turn.
    unit = DAC["unit"]
    dummy = (*unit, dict(G="VSS", S="VSS", D="VSS"))
    lanes = [cursor + 0.25]
    cursor += 1.5
    rows = []
    layout = [None] + DAC_ARRAY + [None]
    for index, bits_of_row in enumerate(layout):
        if bits_of_row is None:
            entries = [(f"dummy_{index}_{column}", *dummy) for column in range(10)]
        else:
            entries = ([(f"dummy_{index}_0", *dummy)]
                       + [(f"unit{bit}_{index}_{column}", *unit, dict(G="VBN", S="VSS", D=cell[bit]))
                          for column, bit in enumerate(bits_of_row, 1)]
                       + [(f"dummy_{index}_9", *dummy)])
        rows.append(place_row(canvas, "nmos", entries, y=cursor + BELOW, x=0.0, level=5 if index % 2 == 0 else 3))
        cursor = max(part.top for part in rows[-1]) + ABOVE
        if index in (0, 9):
            nets = ["VSS"]
        elif index % 2 == 1:
            drains = sorted({cell[bit] for bit in layout[index] + layout[index + 1]}, key=cells.index)
            nets = ["VBN"] + drains + ["VSS"]
        else:
            nets = ["VBN", "VSS"]
        heights, cursor = channel(cursor, nets)
        add(heights)
        if index == 4:
            lanes.append(cursor + 0.25)
            cursor += 1.5
    lanes.append(cursor + 0.25)
    width = max(width, max(part.x1 for part in rows[0])) + 1.0
    taps = [Tap(canvas, "ptap1", left, lane, "VSS", 3, length=width - left) for lane in lanes]

    # PORTS AND RISERS
    pin_x = left - 0.5
    for index, net in enumerate(["VSS", "VBN", "VDD"] + cells):
        risers[net] = pin_x - 0.6 * (index + 1)
    for net in ("VDD", "VSS", "VBN"):
        pins[net] = (pin_x, trunks[net][0])

    # XP and XN take trunks of the same span, with their ports at its left end.
    ends = [part.columns["D"] for part in switches if part.net["D"] in ("XP", "XN")]
    parts = pmos + nmos + switches + [part for row in rows for part in row] + taps + wells
    tie(canvas, parts, {net: heights for net, heights in trunks.items() if net not in ("XP", "XN")}, risers, pins)
    for net in ("XP", "XN"):
        terminals = [(part, "D") for part in switches if part.net["D"] == net]
        route(canvas, net, trunks[net][0], terminals, (min(ends), max(ends)))
        canvas.pin(net, min(ends), trunks[net][0], 4)
    canvas.wire(4, risers["VSS"], shield, max(part.x1 for part in switches), shield, "VSS", PAD[0])
    canvas.write()
    return canvas


CELLS["hs_dac"] = hs_dac


# HOPSLICE
# In the channels Metal4 runs across and Metal3 along, so two nets meet only where one of them changes
# metal. Metal5 takes the few lines that cross both.
LAYER.update(TopVia2=(133, 0), TopMetal2=(134, 0))
UPPER = {6: "TopMetal1", 7: "TopMetal2"}
LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
STRAP = 2.0                 # supply straps on TopMetal1 and TopMetal2
TRACK = 0.8                 # pitch of the routing tracks in the channels


class Block:
    """A drawn cell placed in the top cell, with its ports where the placement takes them."""

    def __init__(self, canvas, drawn, rotation=0, mirror=False):
        self.name = drawn.name
        self.turn = db.Trans(rotation, mirror, 0, 0)
        self.cell = canvas.layout.create_cell(drawn.name)
        self.cell.copy_tree(drawn.top)
        self.outline = drawn.top.bbox().transformed(self.turn)
        self.local = {}
        layer = drawn.layer("Metal1.text")
        for shape in drawn.top.shapes(layer).each():
            if shape.is_text():
                point = self.turn * db.Point(shape.text.x, shape.text.y)
                self.local[shape.text.string] = (point.x / 1000, point.y / 1000)
        self.canvas = canvas

    def width(self):
        return self.outline.width() / 1000

    def height(self):
        return self.outline.height() / 1000

    def middle(self, first, second):
        return (self.local[first][1] + self.local[second][1]) / 2

    def place(self, left, bottom=None, axis=None, pair=None):
        """Put the outline's left edge at `left`, and either its bottom at `bottom` or the middle of the
        two ports of `pair` on `axis`."""
        dx = um(left) - self.outline.left
        if bottom is not None:
            dy = um(bottom) - self.outline.bottom
        else:
            dy = um(axis - self.middle(*pair))
        self.canvas.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(self.turn.rot, self.turn.is_mirror(), dx, dy)))
        self.ports = {name: (snap(x + dx / 1000), snap(y + dy / 1000)) for name, (x, y) in self.local.items()}
        self.x0, self.y0 = (self.outline.left + dx) / 1000, (self.outline.bottom + dy) / 1000
        self.x1, self.y1 = (self.outline.right + dx) / 1000, (self.outline.top + dy) / 1000
        return self


class Macro(Canvas):
    """The top cell: placed blocks, routes between their ports, pins on the boundary and the LEF."""

    def __init__(self, name):
        super().__init__(name)
        self.blocks = []
        self.escapes = []       # wires allowed inside a block: from a port out across its edge
        self.pins = []          # (net, layer, box) on the boundary, for the LEF

    def add(self, drawn, rotation=0, mirror=False):
        block = Block(self, drawn, rotation, mirror)
        self.blocks.append(block)
        return block

    def tower(self, net, x, y, lower, upper, horizontal=()):
        """Via stack from metal `lower` to `upper`, where 6 and 7 are TopMetal1 and TopMetal2."""
        if lower <= 5:
            self.via(lower, min(upper, 5), x, y, net, horizontal)
        if upper >= 6:
            if lower <= 5:
                self.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
                self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95, net)
        if upper >= 7:
            self.box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            self.box("TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0, net)

    def line(self, level, x0, y0, x1, y1, net, width=WIRE):
        if level <= 5:
            self.wire(level, x0, y0, x1, y1, net, width)
        else:
            half = width / 2
            self.box(UPPER[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)

    def path(self, net, points, levels, width=WIRE):
        """A wire through the points, segment i on metal levels[i], with a via stack at every change."""
        if len(levels) != len(points) - 1:
            raise ValueError(f"{net}: {len(points)} points need {len(points) - 1} levels")
        for level, (x0, y0), (x1, y1) in zip(levels, points, points[1:]):
            self.line(level, x0, y0, x1, y1, net, width if level <= 5 else max(width, STRAP))
        for index in range(1, len(points) - 1):
            before, after = levels[index - 1], levels[index]
            if before != after:
                horizontal = tuple(level for level, (a, b) in ((before, (points[index - 1], points[index])),
                                                               (after, (points[index], points[index + 1])))
                                   if a[1] == b[1] and level <= 5)
                self.tower(net, *points[index], min(before, after), max(before, after), horizontal)

    def escape(self, block, port, net, to, across=False, level=4):
        """A wire from a block's port straight out of the block to x (across) or y, on Metal4 unless
        the port's own trunk is on another metal."""
        x, y = block.ports[port]
        end = (to, y) if across else (x, to)
        start = len(self.wires)
        self.wire(level, x, y, *end, net)
        self.escapes += [(block, box) for _, box, _ in self.wires[start:]]
        return end

    def port(self, net, x, y, level, side):
        """A pin of the macro: a labelled Metal1 pin stacked up to `level`, with a stub of that metal to
        the boundary on `side`, which the LEF names."""
        if level <= 5:
            self.via(1, level, x, y, net, horizontal=(2, 3, 4))
            self.box("Metal1.pin", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        else:
            self.tower(net, x, y, 1, level)
            self.box("Metal1.pin", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.top.shapes(self.layer("Metal1.text")).insert(db.Text(net, db.Trans(um(x), um(y))))
        half = WIRE / 2 if level <= 5 else STRAP / 2
        edge = {"left": (0.0, y - half, x, y + half), "right": (x, y - half, self.right, y + half),
                "bottom": (x - half, 0.0, x + half, y), "top": (x - half, y, x + half, self.height)}[side]
        name = METALS[level - 1] if level <= 5 else UPPER[level]
        self.box(name, *edge, net)
        self.pins.append((net, name, edge))

    def check(self):
        """Spacing between different nets of the top cell's own wiring, and no wire of it inside a
        block but the escapes from the block's ports."""
        super().check()
        spacing = {"TopMetal1": 1.64, "TopMetal2": 2.0}
        for name, gap in spacing.items():
            shapes = [(box, net) for layer, box, net in self.wires if layer == name]
            for index, (box, net) in enumerate(shapes):
                grown = box.enlarged(um(gap) - 1, um(gap) - 1)
                for other, other_net in shapes[index + 1:]:
                    if other_net != net and grown.overlaps(other):
                        raise RuntimeError(f"{self.name}: {net} and {other_net} meet on {name} at {box} and {other}")
        allowed = {(id(block), box) for block, box in self.escapes}
        for layer, box, net in self.wires:
            if layer not in METALS:
                continue
            for block in self.blocks:
                inside = db.Box(um(block.x0), um(block.y0), um(block.x1), um(block.y1))
                at_port = any(box.contains(db.Point(um(x), um(y))) for x, y in block.ports.values())
                if inside.overlaps(box) and not at_port and (id(block), box) not in allowed:
                    raise RuntimeError(f"{self.name}: {net} on {layer} at {box} runs over {block.name}")

    def lef(self):
        """The abstract: the size, each pin on its own metal, and every other piece of metal under an
        obstruction on its layer."""
        lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {self.name}", "  CLASS BLOCK ;", f"  FOREIGN {self.name} 0 0 ;", "  ORIGIN 0 0 ;",
                 f"  SIZE {self.right:.3f} BY {self.height:.3f} ;"]
        kinds = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "DOUT": ("OUTPUT", "SIGNAL"), "DOUTB": ("OUTPUT", "SIGNAL"),
                 "INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "IREF": ("INPUT", "ANALOG")}
        for net in dict.fromkeys(net for net, _, _ in self.pins):
            direction, use = kinds.get(net, ("INPUT", "SIGNAL"))
            lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
            for name, box in [(name, box) for pin, name, box in self.pins if pin == net]:
                lines += [f"      LAYER {name} ;", "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box)]
            lines += ["    END", f"  END {net}"]
        lines.append("  OBS")
        for name in LEF_LAYERS:
            covered = db.Region(self.top.begin_shapes_rec(self.layer(name)))
            for net, layer, box in self.pins:
                if layer == name:
                    covered -= db.Region(db.Box(um(box[0]), um(box[1]), um(box[2]), um(box[3])))
            covered.merge()
            if covered.is_empty():
                continue
            lines.append(f"    LAYER {name} ;")
            for polygon in covered.each():
                for piece in polygon.decompose_trapezoids():
                    box = piece.bbox()
                    lines.append(f"      RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f} ;")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        path = ROOT / "build" / "lef" / f"{self.name}.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines))
        return path


def hopslice():
    macro = Macro("hopslice")
    drawn = {name: CELLS[name]() for name in ("hs_tgate", "hs_preamp", "hs_dac", "hs_bias", "hs_latch", "hs_srlatch")}
    side, bottom_band = 10.6, 4.2

    # Tracks of the channel beside the preamplifier's ports. XP and XN lie three tracks from the VSS
    # shields beside them, so the shields load them little.
    names = ["VSS_xn", "", "", "XN", "", "", "VSS_x", "", "", "XP", "", "", "VSS_xp", "VBN", "Y", "VBP", "VBD", "VDD_preamp",
             "VSS_preamp", "VDD_dac", "VSS_dac"]

    # FLOORPLAN
    # The preamplifier's ports all lie on one edge, so it is turned to face the latch, and GP and GN
    # reach it over the cell.
    gate = macro.add(drawn["hs_tgate"], rotation=3)
    preamp = macro.add(drawn["hs_preamp"], rotation=2)
    latch = macro.add(drawn["hs_latch"], rotation=3)
    sr = macro.add(drawn["hs_srlatch"], rotation=3)
    bias = macro.add(drawn["hs_bias"])
    dac = macro.add(drawn["hs_dac"], rotation=2, mirror=True)

    bias.place(side, bottom=bottom_band)
    channel = side + gate.width() + 3.0 + preamp.width()
    dac.place(channel - dac.width(), bottom=bottom_band)
    if dac.x0 < bias.x1 + 1.0:
        raise RuntimeError(f"hopslice: hs_dac ({dac.x0:.2f}) overlaps hs_bias ({bias.x1:.2f})")
    shelf = snap(dac.y1 + 1.2)      # lowest bias line between the bottom row and the top row
    axis = snap(shelf + 6 * TRACK + 0.35 + 20.4)
    gate.place(side, axis=axis, pair=("OUTP", "OUTN"))
    preamp.place(gate.x1 + 3.0, axis=axis, pair=("INP", "INN"))
    latch.place(channel + (len(names) + 1) * TRACK + 0.6, axis=axis, pair=("INP", "INN"))
    sr.place(latch.x1 + 3.0, axis=axis, pair=("SN", "RN"))
    macro.right = snap(sr.x1 + 9.0)
    macro.height = snap(preamp.y1 + 0.8)
    top_vdd, top_vss = macro.height - 5.8, macro.height - 2.0
    low_vss, low_vdd = 2.0, snap(bottom_band + 1.6)

    column = {name: snap(channel + TRACK * (index + 1)) for index, name in enumerate(names) if name}
    lane = {net: snap(1.6 + TRACK * index) for index, net in enumerate(
        ["TRIM_EN", "VCM_shield_a", "VCM", "VCM_shield_b", "IREF", "VSS", "VBP", "VBN", "VBD", "VDD_bias", "VSS_bias"])}

    # SUPPLY STRAPS
    for net, height in (("VDD", top_vdd), ("VSS", top_vss), ("VSS", low_vss), ("VDD", low_vdd)):
        macro.box("TopMetal1", 0.0, height - STRAP / 2, macro.right, height + STRAP / 2, net)
    for net, x, heights in (("VDD", macro.right - 6.0, (low_vdd, top_vdd)), ("VSS", macro.right - 2.0, (low_vss, top_vss))):
        macro.line(7, x, low_vss - 1.0, x, top_vss + 1.0, net, STRAP)
        for height in heights:
            macro.box("TopVia2", x - 0.45, height - 0.45, x + 0.45, height + 0.45)

    def drop(net, x, y, height, level=4):
        """From the end of a wire on `level` at (x, y) to a strap: a Metal3 riser stacked up to its
        TopMetal1, or a stack alone where the strap lies over the end."""
        if abs(y - height) <= 0.35:
            macro.tower(net, x, y, level, 6)
            return
        if level != 3:
            macro.via(3, level, x, y, net, horizontal=(4,))
        macro.wire(3, x, y, x, height, net)
        macro.tower(net, x, height, 3, 6)

    # INPUTS AND TRIM GATES
    over = gate.y1 + 0.75
    under = gate.y0 - 0.75
    end = macro.escape(gate, "INP", "INP", over + 0.6)
    macro.path("INP", [end, (0.35, end[1])], [3])
    macro.tower("INP", *end, 3, 4)
    macro.port("INP", 0.35, end[1], 3, "left")
    end = macro.escape(gate, "INN", "INN", under - 0.6)
    macro.path("INN", [end, (0.35, end[1])], [3])
    macro.tower("INN", *end, 3, 4)
    macro.port("INN", 0.35, end[1], 3, "left")
    # They cross 24 um apart, because the two are driven in opposite phase and 2.5 um apart the
    # coupling between them came to 9 fF. Nearer the axis GN passed over more of the preamplifier's VDD
    # and VBP wiring than GP did.
    for net, port, height, sign in (("GP", "OUTP", over, 1), ("GN", "OUTN", under, -1)):
        end = macro.escape(gate, port, net, height)
        macro.tower(net, *end, 4, 7)
        x, y = preamp.ports["INP" if net == "GP" else "INN"]
        cross = axis + sign * 12.0
        macro.path(net, [end, (end[0], cross), (x, cross), (x, y)], [7, 7, 7])
        macro.tower(net, x, y, 4, 7, horizontal=(4,))

    end = macro.escape(gate, "TRIM_EN", "TRIM_EN", over + 1.2)
    macro.path("TRIM_EN", [end, (lane["TRIM_EN"], end[1]), (lane["TRIM_EN"], 0.35)], [3, 5])
    macro.tower("TRIM_EN", *end, 3, 4)
    macro.port("TRIM_EN", lane["TRIM_EN"], 0.35, 5, "bottom")
    end = macro.escape(gate, "VDD", "VDD", top_vdd)
    macro.tower("VDD", *end, 4, 6)
    end = macro.escape(gate, "VSS", "VSS", top_vss)
    macro.tower("VSS", *end, 4, 6)

    # BIAS LINES BETWEEN VSS SHIELDS
    shelf_lines = ["VSS", "VBD", "VSS", "VBP", "VSS", "VBN", "VSS"]
    height = {net: shelf + TRACK * index for index, net in enumerate(shelf_lines) if net != "VSS"}
    shields = [shelf + TRACK * index for index, net in enumerate(shelf_lines) if net == "VSS"]
    for net in ("VBD", "VBP", "VBN"):
        end = macro.escape(bias, net, net, lane[net], across=True)
        target = column[net]
        macro.via(3, 4, *end, net, horizontal=(4,))
        macro.path(net, [end, (lane[net], height[net]), (target, height[net])], [3, 4])
    for level in shields:
        macro.path("VSS", [(lane["VSS"], level), (column["VBD"] + 0.6, level)], [4])
        macro.via(3, 4, lane["VSS"], level, "VSS", horizontal=(4,))
    drop("VSS", lane["VSS"], shields[-1], low_vss, level=3)
    end = macro.escape(bias, "VCM", "VCM", lane["VCM"], across=True)
    macro.tower("VCM", *end, 4, 5)
    vcm_top = gate.y1 + 0.75 - 0.2
    gate_vcm = macro.escape(gate, "VCM", "VCM", vcm_top)
    macro.path("VCM", [end, (lane["VCM"], vcm_top), gate_vcm], [5, 3])
    macro.tower("VCM", *gate_vcm, 3, 4)
    for name in ("VCM_shield_a", "VCM_shield_b"):
        macro.path("VSS", [(lane[name], low_vss), (lane[name], vcm_top - TRACK)], [5])
        macro.tower("VSS", lane[name], low_vss, 5, 6)
    end = macro.escape(bias, "IREF", "IREF", lane["IREF"], across=True)
    macro.path("IREF", [end, (lane["IREF"], 0.35)], [3])
    macro.via(3, 4, *end, "IREF", horizontal=(4,))
    macro.port("IREF", lane["IREF"], 0.35, 3, "bottom")
    for port, net, strap in (("VDD", "VDD", low_vdd), ("VSS", "VSS", low_vss)):
        end = macro.escape(bias, port, net, lane[f"{port}_bias"], across=True)
        drop(net, *end, strap)

    # PREAMPLIFIER
    for gate_port, output in (("FBP", "OUTP"), ("FBN", "OUTN")):
        macro.wire(3, *preamp.ports[gate_port], *preamp.ports[output], "YP" if output == "OUTP" else "YN")
    # VSS lines between XP and XN and beside them keep the two from coupling along the channel and
    # give each the same neighbours.
    for name in ("VSS_xn", "VSS_x", "VSS_xp"):
        drop("VSS", column[name], preamp.ports["XN"][1] + 0.5, low_vss, level=3)

    # X AND Y BALANCE
    # The preamplifier and the DAC load XN by 2 fF more than XP, and YN by 1 fF more than YP. Short VSS
    # lines beside XP's column and beside YP's route make up the difference. Their lengths were set from
    # the extracted macro, where the pairs then agree within 0.3 %.
    balance_x, balance_low = column["XP"] + TRACK, 30.0
    macro.path("VSS", [(balance_x, balance_low + 31.0), (balance_x, balance_low), (column["VSS_xp"], balance_low)], [3, 4])
    macro.via(3, 4, column["VSS_xp"], balance_low, "VSS", horizontal=(4,))
    balance_y = preamp.ports["OUTP"][1] + 1.0 + TRACK
    macro.wire(3, column["VSS_xp"], preamp.ports["XN"][1] + 0.5, column["VSS_xp"], balance_y, "VSS")
    macro.path("VSS", [(column["VSS_xp"] - 10.0, balance_y), (column["VSS_xp"], balance_y)], [4])
    macro.via(3, 4, column["VSS_xp"], balance_y, "VSS", horizontal=(4,))
    for net, port in (("XN", "XN"), ("XP", "XP")):
        end = macro.escape(preamp, port, net, column[net], across=True)
        target = dac.ports[port]
        macro.path(net, [end, (end[0], target[1])], [3])
        macro.via(3, 4, *end, net, horizontal=(4,))
        bottom = macro.escape(dac, port, net, column[net], across=True)
        macro.via(3, 4, *bottom, net, horizontal=(4,))
    for net in ("VBN", "VBP"):
        end = macro.escape(preamp, net, net, column[net], across=True)
        macro.path(net, [(column[net], height[net]), end], [3])
        macro.via(3, 4, *end, net, horizontal=(4,))
        macro.via(3, 4, column[net], height[net], net, horizontal=(4,))
    end = macro.escape(dac, "VBN", "VBD", column["VBD"], across=True)
    macro.path("VBD", [(column["VBD"], height["VBD"]), end], [3])
    macro.via(3, 4, *end, "VBD", horizontal=(4,))
    macro.via(3, 4, column["VBD"], height["VBD"], "VBD", horizontal=(4,))
    # The preamplifier's VDD port sits below the YN route, so it drops to the bottom strap.
    for net, strap in (("VDD", low_vdd), ("VSS", top_vss)):
        end = macro.escape(preamp, net, net, column[f"{net}_preamp"], across=True)
        drop(net, *end, strap)
    for net, strap in (("VDD", low_vdd), ("VSS", low_vss)):
        end = macro.escape(dac, net, net, column[f"{net}_dac"], across=True)
        drop(net, *end, strap)

    # DECISION
    # Past the preamplifier's edge YP and YN step 1 um out from the axis, away from the X routes that
    # leave between them. Beside YN the longer XP route coupled 0.8 fF more than XN did beside YP.
    for net, port, latch_port, sign in (("YP", "OUTP", "INP", 1), ("YN", "OUTN", "INN", -1)):
        end = macro.escape(preamp, port, net, preamp.x1 + 0.4, across=True)
        side = end[1] + sign * 1.0
        turn = axis + sign * 12.2
        entry = macro.escape(latch, latch_port, net, turn, level=2)
        macro.path(net, [end, (end[0], side), (column["Y"], side), (column["Y"], turn), entry], [4, 4, 4, 3])
        macro.tower(net, *entry, 2, 3)
    # VSS line from the latch's riser along YP, the rest of YP's balance
    riser = latch.ports["VSS"][0]
    macro.path("VSS", [(riser + 8.0, axis + 12.2 + TRACK), (column["Y"] + 0.6, axis + 12.2 + TRACK)], [3])
    macro.via(3, 4, riser, axis + 12.2 + TRACK, "VSS", horizontal=(3,))
    # SN and RN leave the latch on Metal3, and YP and YN on Metal2. On Metal4 SN's wire ran beside the
    # CK trunk that reaches the latch's riser, which RN has no twin of, and it shifted the offset. They
    # reach the SR latch on Metal3 too, two metals from DOUT's riser. RN's wire turns 1 um further out,
    # which makes up for the CK trunk and the latch's own wiring beside SN.
    for net, sign, extra in (("SN", 1, 0.0), ("RN", -1, 1.0)):
        turn = axis + sign * (14.2 + extra)
        start = macro.escape(latch, net, net, turn, level=3)
        entry = macro.escape(sr, net, net, turn, level=3)
        macro.path(net, [start, entry], [3])
    # The latch's VDD and the SR latch's VSS rise across SN's wire to the upper straps. Their mirror
    # images drop across RN's wire to the lower straps, so that RN sees the same crossings.
    for net, block, strap in (("VDD", latch, low_vdd), ("VSS", sr, low_vss)):
        x = block.ports[net][0]
        macro.path(net, [(x, min(block.y0, 2 * axis - block.y1) - 0.2), (x, strap)], [4])
        macro.tower(net, x, strap, 4, 6)
    # DOUT's port lies next to SN's, so it leaves the SR latch on Metal5, away from SN's wire. Their
    # coupling shifted the input offset by millivolts. Each output also runs from the SR latch's mirrored
    # pin stack past RN, a dead-ended copy of its route, so that RN meets DOUT and DOUTB as SN does.
    for net, height_out in (("DOUT", axis + 16.1), ("DOUTB", axis + 16.9)):
        macro.tower(net, *sr.ports[net], 4, 5)
        end = macro.escape(sr, net, net, height_out, level=5)
        macro.path(net, [end, (macro.right - 0.35, height_out)], [3])
        macro.tower(net, *end, 3, 5)
        macro.port(net, macro.right - 0.35, height_out, 3, "right")

        x, y = sr.ports[net]
        y, low = 2 * axis - y, 2 * axis - height_out
        start = len(macro.wires)
        macro.tower(net, x, y, 4, 5)
        macro.wire(5, x, y, x, low, net)
        macro.escapes += [(sr, box) for _, box, _ in macro.wires[start:]]
        macro.path(net, [(x, low), (macro.right - 0.35, low)], [3])
        macro.tower(net, x, low, 3, 5)
    end = macro.escape(latch, "CK", "CK", macro.height - 0.35)
    macro.port("CK", end[0], end[1], 4, "top")
    for block in (latch, sr):
        for net, strap in (("VDD", top_vdd), ("VSS", top_vss)):
            end = macro.escape(block, net, net, strap)
            macro.tower(net, *end, 4, 6)

    # TRIM CODE
    for net in ("D0", "D1", "D2", "D3", "D4", "D5", "HALF"):
        x, y = macro.escape(dac, net, net, 0.35, level=5)
        macro.port(net, x, y, 5, "bottom")

    # SUPPLY PINS
    # The label's stack keeps the TopVia1 enclosure from the strap's end.
    for net, height in (("VSS", low_vss), ("VDD", low_vdd)):
        macro.tower(net, 0.65, height, 1, 5)
        macro.box("Metal5", 0.34, height - 0.31, 0.96, height + 0.31, net)
        macro.box("TopVia1", 0.44, height - 0.21, 0.86, height + 0.21)
        macro.box("Metal1.pin", 0.55, height - 0.1, 0.75, height + 0.1)
        macro.top.shapes(macro.layer("Metal1.text")).insert(db.Text(net, db.Trans(um(0.65), um(height))))
        macro.pins.append((net, "TopMetal1", (0.0, height - STRAP / 2, STRAP, height + STRAP / 2)))

    macro.write()
    outline = macro.top.bbox()
    if outline.left < 0 or outline.bottom < 0 or outline.right > um(macro.right) or outline.top > um(macro.height):
        raise RuntimeError(f"hopslice: the layout {outline} leaves the boundary {macro.right} x {macro.height}")
    print(f"hopslice: {macro.right:.2f} x {macro.height:.2f} um, {macro.right * macro.height:.0f} um2, axis at {axis:.2f} um")
    print(f"wrote {macro.lef()}")
    return macro


CELLS["hopslice"] = hopslice


def picture(name):
    """A small PNG of a drawn cell for the documents, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS / f"{name}.gds"), True)
    view.load_layer_props(str(KIT.parent / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    path = DOC / f"layout_{name}.png"
    view.save_image(str(path), 640, 480)
    return path


def main(arguments):
    pictures = "--png" in arguments
    for name in [word for word in arguments if word != "--png"] or CELLS:
        CELLS[name]()
        print(f"wrote {GDS / (name + '.gds')}")
        if pictures:
            print(f"wrote {picture(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
