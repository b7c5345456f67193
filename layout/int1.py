# ----------------------------------------------------------------------------
# int1.py  Floorplan of the first integrator from the kit's PCells
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE layout/int1.py OUT.gds.
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1")
half = layout.create_cell("int1_half")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

PITCH = 0.5          # channel line pitch, Metal3
RUN_PITCH = 0.9      # long Metal4 runs, spaced for less coupling
LINE = 0.24
STUB = 0.2           # Metal2 and Metal4 stubs
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half_size):
    box(cell, name, x - half_size, y - half_size, x + half_size, y + half_size)


def pcell(cell, name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))


def stack(cell, x, y, low, high):
    """Vias from Metal`low` up to Metal`high`, each pad 0.29 wide and 0.5 long."""
    for level in range(low, high):
        square(cell, CUTS[level - 1], x, y, 0.095)
    for level in range(low + 1, high + 1):
        box(cell, METALS[level - 1], x - 0.145, y - 0.145, x + 0.145, y + 0.355)


def pin_pad(cell, x, y, up):
    """Metal2 pad for a stub up, or a pad stack to Metal4 for a stub down."""
    square(cell, "Via1", x, y, 0.095)
    if up:
        square(cell, "Metal2", x, y, 0.145)
    else:
        box(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.355)
        stack(cell, x, y, 2, 4)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A MOS is (kind, w, l, drain, gate, source). `up` turns its pins to the
# channel above it; otherwise they face the channel below. Pins are
# (net, x, y) on Metal2 (below a channel) or Metal4 (above it).

def mos(cell, device, x, y, up):
    kind, w, l, drain, gate, source = device
    pcell(cell, "nmos" if kind == "n" else "pmos", {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    sign = 1 if up else -1
    edge = y + w if up else y
    left, right = x + 0.15, x + l + 0.53
    level = edge - sign * 0.145
    pins = []
    for net, column in [(source, left), (drain, right)]:
        box(cell, "Metal1", column - 0.145, level - sign * 0.185, column + 0.145, edge)
        pin_pad(cell, column, level, up)
        pins.append((net, column, level))

    # gate contact beyond the channel end, jogged right of the drain when short
    centre = x + 0.34 + l / 2
    column = centre if l >= 1 else right + 0.6
    gate_y = edge + sign * 0.375
    box(cell, "GatPoly", centre - 0.15, edge + sign * 0.18, centre + 0.15, edge + sign * 0.525)
    square(cell, "Cont", centre, gate_y, 0.08)
    box(cell, "Metal1", centre - 0.15, edge + sign * 0.2, max(centre, column) + 0.15, edge + sign * 0.55)
    pin_pad(cell, column, gate_y, up)
    pins.append((gate, column, gate_y))
    return pins, max(right + 0.6, column + 0.45)


def tap(cell, kind, net, x, y, up):
    """Substrate (p) or well (n) tap; its pin faces the channel."""
    if kind == "p":
        pcell(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x, y)
        column, after = x + 0.39, x + 1.2
    else:
        pcell(cell, "ntap1", {"w": "1u", "l": "0.78u"}, x + 0.24, y)
        column, after = x + 0.74, x + 1.7
    pin_pad(cell, column, y + 0.39, up)
    return [(net, column, y + 0.39)], after


def cap(cell, device, x, y):
    """MIM above a channel: bottom plate down its left edge, top plate mid."""
    _, w, l, top_net, bottom_net = device
    pcell(cell, "cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    bottom_x, top_x = x - 0.3, x + w / 2
    square(cell, "Via4", bottom_x, y + 0.3, 0.095)
    box(cell, "Metal4", bottom_x - 0.145, y - 0.2, bottom_x + 0.145, y + 0.45)
    box(cell, "Metal5", top_x - 0.31, y - 1.47, top_x + 0.31, y - 0.85)
    square(cell, "TopVia1", top_x, y - 1.16, 0.21)
    box(cell, "TopMetal1", top_x - 0.82, y - 1.79, top_x + 0.82, y + l - 0.3)
    square(cell, "Via4", top_x, y - 1.16, 0.095)
    box(cell, "Metal4", top_x - 0.145, y - 1.31, top_x + 0.145, y - 0.81)
    return [(bottom_net, bottom_x, y + 0.3), (top_net, top_x, y - 1.16)], x + w + 1.8


def resistor(cell, device, x, y):
    """rhigh in upright segments joined alternately at top and bottom."""
    _, l, a, b, segments = device
    pitch = 1.5
    for index in range(segments):
        pcell(cell, "rhigh", {"w": "0.5u", "l": f"{l}u", "b": 0}, x + index * pitch, y)
    for index in range(segments - 1):
        level = y + l + 0.15 if index % 2 == 0 else y - 0.41
        box(cell, "Metal1", x + index * pitch + 0.02, level, x + (index + 1) * pitch + 0.48, level + 0.26)
    first, last = x + 0.25, x + (segments - 1) * pitch + 0.25
    pins = []
    for net, column in [(a, first), (b, last)]:
        box(cell, "Metal1", column - 0.145, y - 0.43, column + 0.145, y - 0.13)
        pin_pad(cell, column, y - 0.28, False)
        pins.append((net, column, y - 0.28))
    return pins, last + 1.5


# ----------------------------------------------------------------------------
# Banks
# ----------------------------------------------------------------------------
# A bank is a row of NMOS (pins up) under a channel of Metal3 lines and a row
# of PMOS, capacitors or resistors (pins down) over it. The designer lists
# the lines in order from the NMOS side; each pin drops a straight stub to
# its line, Metal2 from below and Metal4 from above.

class Bank:
    def __init__(self, cell, x, y, lines, low_height=1.0, pitch=PITCH):
        self.cell = cell
        self.low_y = y
        self.line_y = {net: y + low_height + 0.9 + pitch * index for index, net in enumerate(lines)}
        self.high_y = y + low_height + 0.9 + pitch * len(lines) + 0.75
        self.low_x = self.high_x = x
        self.pins = []
        self.well = None
        self.reach = {net: [] for net in lines}

    def low(self, item, gap=0.3):
        self.low_x += gap
        if item[0] == "ptap":
            found, self.low_x = tap(self.cell, "p", item[1], self.low_x, self.low_y, True)
        else:
            found, self.low_x = mos(self.cell, item, self.low_x, self.low_y, True)
        self.pins += [(net, x, y, True) for net, x, y in found]

    def high(self, item, gap=0.3):
        self.high_x += gap
        if item[0] == "ntap":
            start = self.high_x
            found, self.high_x = tap(self.cell, "n", item[1], self.high_x, self.high_y, False)
            low, high, top_y = self.well or (start, 0, self.high_y + 0.78)
            self.well = (low, self.high_x, top_y)
        elif item[0] == "cap":
            found, self.high_x = cap(self.cell, item, self.high_x + 0.6, self.high_y + 2.1)
        elif item[0] == "res":
            found, self.high_x = resistor(self.cell, item, self.high_x, self.high_y + 0.3)
        else:
            start = self.high_x
            found, self.high_x = mos(self.cell, item, self.high_x, self.high_y, False)
            low, high, top_y = self.well or (start, 0, 0)
            self.well = (low, self.high_x, max(top_y, self.high_y + item[1]))
        self.pins += [(net, x, y, False) for net, x, y in found]

    def tgate(self, a, b, en, enb, w=0.3):
        x = max(self.low_x, self.high_x)
        self.low_x = self.high_x = x
        self.low(("n", w, 0.13, a, en, b))
        self.high(("p", 2 * w, 0.13, a, enb, b))

    def taps(self):
        """A substrate tap under the channel and a well tap over it."""
        self.low(("ptap", "vssa"))
        self.high(("ntap", "vdda"))

    def align(self):
        self.low_x = self.high_x = max(self.low_x, self.high_x)

    def tie(self, net, x, cell=None, sign=1):
        """A via from a run at x onto the line of net (sign -1: the mirror's)."""
        square(cell or self.cell, "Via3", x, sign * self.line_y[net], 0.095)
        self.reach[net].append(x)

    def finish(self):
        """Stubs, each line from its first to its last tie, and the PMOS well."""
        for net, x, y, up in self.pins:
            line = self.line_y[net]
            if up:
                box(self.cell, "Metal2", x - 0.13, y - 0.145, x + 0.13, line + 0.145)
            else:
                box(self.cell, "Metal4", x - STUB / 2, line - 0.145, x + STUB / 2, y + 0.145)
                square(self.cell, "Via3", x, line, 0.095)
                continue
            square(self.cell, "Via2", x, line, 0.095)
        for net, y in self.line_y.items():
            if net.startswith("-"):
                continue
            ends = self.reach[net] + [x for name, x, _, _ in self.pins if name == net]
            assert ends, f"line {net} has no pin or tie"
            box(self.cell, "Metal3", min(ends) - 0.3, y - LINE / 2, max(ends) + 0.3, y + LINE / 2)
        if self.well:
            low, high, top_y = self.well
            box(self.cell, "NWell", low - 0.5, self.high_y - 1.1, high + 0.2, top_y + 0.8)


def link(cell, x, y1, y2, vias=(True, True)):
    """Metal4 run joining lines at x, with a via on each end line."""
    box(cell, "Metal4", x - STUB / 2, min(y1, y2) - 0.145, x + STUB / 2, max(y1, y2) + 0.145)
    for y, via in zip((y1, y2), vias):
        if via:
            square(cell, "Via3", x, y, 0.095)


# ----------------------------------------------------------------------------
# Sampling array, upper half
# ----------------------------------------------------------------------------
# The P array fills three rows of eleven above the axis and the N array is
# its mirror below, so both sides see the same wiring. In each side every
# group pairs point-symmetrically about Cs in the middle, with k0 and the
# guard in the middle column. Each column's units share one TopMetal1 strap
# down to the top-plate bus on the axis, so that every unit sees the strap
# cross its bottom plate twice; the guard, a half unit at the head of its
# column, sees it once. Bottom plates drop into Metal2 tracks in the column
# gap to their right and run up to the group lines above the dummy ring.
PX, PY, BASE = 8.8, 8.2, 4.1
ARRAY = ["k4 k4 k3 k4 k4 k0 k2 k4 k3 k4 k3",
         "k4 k3 k4 k2 k1 cs k1 k2 k4 k3 k4",
         "k3 k4 k3 k4 k2 g  k4 k4 k3 k4 k4"]
GROUPS = ["cs", "k0", "k1", "k2", "k3", "k4", "g"]
TRACK_X = [6.9, 7.45, 8.0]            # in a column gap, from the unit side
GUARD_L = 2.96


def unit_y(row):
    return BASE + row * PY


def segment(cell, name, x1, y1, x2, y2, width):
    """Straight wire of `width` between two points on one axis."""
    half_width = width / 2
    box(cell, name, min(x1, x2) - half_width * (y1 != y2), min(y1, y2) - half_width * (x1 != x2),
        max(x1, x2) + half_width * (y1 != y2), max(y1, y2) + half_width * (x1 != x2))


def draw_dummy(cell, column, row, outward):
    """Ring unit, both plates on vssa through a via outside the ring."""
    x, y = column * PX, unit_y(row)
    pcell(cell, "cmim", {"w": "6u", "l": "6u"}, x, y)
    dx, dy = outward
    cx, cy = x + 3 + dx * 3.9, y + 3 + dy * 3.9
    segment(cell, "Metal5", x + 3 + dx * 3, y + 3 + dy * 3, cx + dx * 0.31, cy + dy * 0.31, 0.8)
    square(cell, "TopVia1", cx, cy, 0.21)
    segment(cell, "TopMetal1", x + 3, y + 3, cx + dx * 0.63, cy + dy * 0.63, 1.64)


def draw_half_array(cell, bank):
    columns = len(ARRAY[0].split())
    for row, names in enumerate(ARRAY):
        for column, group in enumerate(names.split()):
            x, y = column * PX, unit_y(row)
            if group == "g":
                pcell(cell, "cmim", {"w": "6u", "l": f"{GUARD_L}u"}, x, y + 1.52)
                pad_y = y + 4.5
            else:
                pcell(cell, "cmim", {"w": "6u", "l": "6u"}, x, y)
                pad_y = y + 5.6

            # bottom plate to its track
            track = x + TRACK_X[2 - row]
            square(cell, "Via4", x + 6.3, pad_y, 0.095)
            box(cell, "Metal4", x + 6.155, pad_y - 0.25, x + 6.445, pad_y + 0.25)
            square(cell, "Via3", x + 6.3, pad_y, 0.095)
            box(cell, "Metal3", x + 6.155, pad_y - 0.1, track + 0.145, pad_y + 0.1)
            square(cell, "Via2", track, pad_y, 0.095)
            line = bank.line_y[group]
            box(cell, "Metal2", track - 0.1, pad_y - 0.145, track + 0.1, line + 0.145)
            square(cell, "Via2", track, line, 0.095)
            bank.reach[group].append(track)

    # top-plate straps and bus
    for column, group in enumerate(ARRAY[2].split()):
        x = column * PX
        head = unit_y(2) + (3.0 if group == "g" else 6.9)
        box(cell, "TopMetal1", x + 2.0, 1.0, x + 4.0, head)

    ring = unit_y(3)

    # dummy ring, its bottom plates joined in Metal5
    for column in range(-1, columns + 1):
        draw_dummy(cell, column, 3, (0, 1))
        if column < columns:
            box(cell, "Metal5", column * PX + 6.6, ring + 1, (column + 1) * PX - 0.6, ring + 5)
    for column, side in [(-1, -1), (columns, 1)]:
        for row in range(3):
            draw_dummy(cell, column, row, (side, 0))
            box(cell, "Metal5", column * PX + 1, unit_y(row) + 6.6, column * PX + 5, unit_y(row + 1) - 0.6)

    # Metal5 shields either side of the top-plate bus
    box(cell, "Metal5", -6.0, 0, columns * PX + 1.0, 0.3)
    box(cell, "Metal5", -6.0, 2.85, columns * PX + 1.0, 3.25)
    box(cell, "Metal5", columns * PX + 1, 0, columns * PX + 5, BASE)
    return columns * PX


# ----------------------------------------------------------------------------
# Group switches along the array's upper edge
# ----------------------------------------------------------------------------
# The switches sit at the end next to the runs, their NMOS clear of the
# column gaps where the array's tracks rise to their group lines. railp,
# line1 and cline1 belong to this side and railn, line5 and cline2 to the
# other, so in the mirror below the names trade places.
#
# The Cs switches sit right above Cs, their NMOS right of its column gap
# and their PMOS left of it, in a well of their own in the NMOS row. The
# bottom plate swings by V_BE, and every femtofarad of its wire draws
# charge from ve1 at the start of ph2 that no k unit returns, which
# reaches the summing node late. The cline lines are held within a step,
# so the distance goes on them.
GROUP_LINES = ["cs", "vssa", "cline1", "cline2", "k4", "k0", "k3", "k1", "k2", "g", "railp", "railn",
               "line1", "line5", "kb0", "kbb0", "kb1", "kbb1", "kb2", "kbb2", "kb3", "kbb3", "kb4", "kbb4",
               "guard", "guardb", "ph1d", "ph1db", "ph2d", "ph2db", "vdda"]
CS_NMOS_X = 5 * PX + TRACK_X[2] + 0.8
CS_PMOS_X = 4 * PX + TRACK_X[2] + 0.8
SLOTS = [(f"k{bit}", "railp", f"kb{bit}", f"kbb{bit}", "line1") for bit in range(5)]
SLOTS += [("g", "railn", "guard", "guardb", "line5")]


def draw_cs_pmos(cell, bank, x, y):
    """Well tap and the two Cs PMOS, pins up like the NMOS row."""
    found, after = tap(cell, "n", "vdda", x + 0.3, y, True)
    for device in [("p", 0.6, 0.13, "cs", "ph1db", "cline1"), ("p", 0.6, 0.13, "cs", "ph2db", "cline2")]:
        pins, after = mos(cell, device, after + 0.3, y, True)
        found += pins
    assert after < 5 * PX + TRACK_X[0] - 0.5
    box(cell, "NWell", x, y - 0.8, after + 0.2, y + 0.6 + 1.1)
    bank.pins += [(net, pin_x, pin_y, True) for net, pin_x, pin_y in found]


def draw_group_switches(cell, y):
    """NMOS two to a column clear of the gaps, PMOS packed, all next to the runs."""
    bank = Bank(cell, 0, y, GROUP_LINES, low_height=1.0)
    bank.low_x = CS_NMOS_X
    bank.low(("n", 0.3, 0.13, "cs", "ph1d", "cline1"))
    bank.low(("n", 0.3, 0.13, "cs", "ph2d", "cline2"))
    bank.low(("ptap", "vssa"))
    assert bank.low_x < 6 * PX + TRACK_X[0] - 0.5
    draw_cs_pmos(cell, bank, CS_PMOS_X, y)

    for index, (bottom, rail, on, off, park) in enumerate(SLOTS):
        column = 8 + index // 2
        if index % 2 == 0:
            bank.low_x = column * PX
        bank.low(("n", 0.3, 0.13, bottom, on, rail))
        if index % 2 == 1:
            bank.low(("ptap", "vssa"))
    bank.high_x = 64.6
    for index, (bottom, rail, on, off, park) in enumerate(SLOTS):
        if index % 2 == 0:
            bank.high(("ntap", "vdda"))
        bank.high(("p", 0.6, 0.13, bottom, off, rail))
        bank.high(("p", 0.6, 0.13, bottom, on, park))
    return bank


# ----------------------------------------------------------------------------
# First-integrator switches and capacitors of one side
# ----------------------------------------------------------------------------
# Top-plate switches sit where the top-plate bus leaves the array, with the
# clear, offset-storage and CMFB switches of the same side beside them, and
# Cint1, Cl and the CMFB capacitors over them.
SIDE_LINES = ["vssa", "topp", "sump", "vcm", "csap", "-1", "lsp", "y1p", "intp", "-2", "csbp", "cmfb",
              "vcmo", "vbn", "-4", "tsum", "tvcm", "clr", "clrn", "cds", "cdsb", "rf", "rfb", "ph1", "ph1b",
              "ph2", "ph2b", "idle", "idleb", "-3", "intn", "y1n", "vdda"]
CAP_LINES = ["csap", "csbp", "-1", "lsp", "y1p", "-2", "cmfb", "-3", "intp", "-4", "sump"]


def draw_side(cell, x, y):
    """Top-plate, clear, offset-storage and CMFB switches of the side."""
    bank = Bank(cell, x, y, SIDE_LINES, low_height=1.0)
    bank.low(("n", 1, 0.13, "topp", "tsum", "sump"))
    bank.low(("n", 1, 0.13, "topp", "tvcm", "vcm"))
    bank.low(("ptap", "vssa"))
    bank.align()
    for a, b, on, off, w in [("sump", "vcm", "clr", "clrn", 0.5), ("lsp", "sump", "cds", "cdsb", 0.3),
                             ("lsp", "vcm", "rf", "rfb", 0.3), ("intp", "y1p", "cdsb", "cds", 0.5),
                             ("csap", "y1p", "ph1", "ph1b", 0.3), ("csap", "vcmo", "ph2", "ph2b", 0.3),
                             ("csbp", "cmfb", "ph1", "ph1b", 0.3), ("csbp", "vbn", "ph2", "ph2b", 0.3),
                             ("y1p", "vcmo", "idle", "idleb", 0.3), ("y1p", "y1n", "clr", "clrn", 0.3),
                             ("intp", "intn", "cds", "cdsb", 0.3), ("cmfb", "vbn", "idle", "idleb", 0.3)]:
        bank.tgate(a, b, on, off, w)
        if a in ("lsp", "csap", "y1p"):
            bank.taps()

    return bank


def draw_caps(cell, x, y):
    """Cl, the CMFB capacitors and Cint1 in one row over the side switches."""
    bank = Bank(cell, x, y, CAP_LINES, low_height=0.0)
    for device in [("cap", 2, 2, "csap", "csbp"), ("cap", 4, 4, "y1p", "cmfb"),
                   ("cap", 24, 6, "lsp", "y1p")] + [("cap", 6, 6, "sump", "intp")] * 4:
        bank.high(device)
    return bank


# ----------------------------------------------------------------------------
# Reference lines
# ----------------------------------------------------------------------------
LINE_LINES = ["vssa", "railp", "railn", "line1", "line5", "cline1", "cline2", "linehi",
              "ve1", "ve5", "ve5r", "ph1d", "ph1db", "ph2d", "ph2db", "pre", "preb", "run", "runb",
              "pol", "polb", "vdda"]


def draw_lines(cell, x, y):
    bank = Bank(cell, x, y, LINE_LINES, low_height=1.0)
    for a, b, on, off, w in [("railp", "line1", "ph1d", "ph1db", 1), ("railp", "line5", "ph2d", "ph2db", 1),
                             ("railn", "line5", "ph1d", "ph1db", 1), ("railn", "line1", "ph2d", "ph2db", 1),
                             ("linehi", "ve5r", "pre", "preb", 1), ("linehi", "ve5", "run", "runb", 1),
                             ("line1", "ve1", "polb", "pol", 1), ("line1", "linehi", "pol", "polb", 1),
                             ("line5", "linehi", "polb", "pol", 1), ("line5", "ve1", "pol", "polb", 1),
                             ("cline1", "ve1", "polb", "pol", 0.3), ("cline2", "ve1", "pol", "polb", 0.3)]:
        bank.tgate(a, b, on, off, w)
        if a == "railn" and on == "ph2d":
            bank.taps()
    bank.low(("n", 0.3, 0.13, "cline1", "pol", "vssa"))
    bank.low(("n", 0.3, 0.13, "cline2", "polb", "vssa"))
    bank.taps()
    return bank


# ----------------------------------------------------------------------------
# OTA, choppers and bias of one side
# ----------------------------------------------------------------------------
# Each half holds its side's chopper switches, input-pair and cascode halves,
# loads and PMOS cascode, and half of the tail and bias devices, so that the
# mirror gives P and N the same wiring. A chopper switch that crosses to the
# other side ends on a line of that side's net (gn, outn), which a crossed
# run on the axis joins to the other half's own line. Chopping removes the
# offset that the pair's halves, one side above the axis and one below,
# would take from a gradient.
CHOPPER_LINES = ["vssa", "gn", "-1", "gp", "-2", "chop", "chopb", "sump", "-3", "outn", "-4",
                 "outp", "-5", "y1p", "-6", "cmfb", "-7", "vbn", "-8", "vcm", "-9", "vcmo", "vdda"]
PAIR_LINES = ["vssa", "-1", "tail", "-2", "cmfb", "-3", "gp", "-4", "d1p", "vbn", "-5", "vcm",
              "vbcp", "vcmo", "-6", "ibias1", "-7", "vdda"]
OTA_LINES = ["vssa", "-1", "vbcn", "d1p", "-2", "outp", "-3", "d3p", "-4", "ibias1", "-5", "vbcp",
             "vdda"]


def draw_choppers(cell, x, y):
    bank = Bank(cell, x, y, CHOPPER_LINES, low_height=0.5)
    bank.taps()
    for a, b, on, off in [("sump", "gp", "chopb", "chop"), ("sump", "gn", "chop", "chopb"),
                          ("outp", "y1p", "chopb", "chop"), ("outn", "y1p", "chop", "chopb")]:
        bank.tgate(a, b, on, off, 0.5)
    bank.taps()
    return bank


def draw_pair(cell, x, y):
    """Tail units either side of the pair's halves, a half of each bias device."""
    bank = Bank(cell, x, y, PAIR_LINES, low_height=4.0)
    tail, pair = ("n", 1, 2, "tail", "cmfb", "vssa"), ("n", 4, 15, "d1p", "gp", "tail")
    for device in [("ptap", "vssa"), tail, tail, pair, ("ptap", "vssa"), pair, tail, tail,
                   ("ptap", "vssa"), ("n", 0.5, 2, "vbn", "vbn", "vssa"),
                   ("n", 0.5, 2, "vbcp", "vbn", "vssa"), ("ptap", "vssa")]:
        bank.low(device)
    for device in [("ntap", "vdda"), ("p", 2, 10, "vbn", "ibias1", "vdda"),
                   ("p", 4, 10, "vcmo", "ibias1", "vdda"), ("ntap", "vdda"),
                   ("p", 0.5, 20, "vbcp", "vbcp", "vdda"), ("ntap", "vdda")]:
        bank.high(device)
    return bank


def draw_ota(cell, x, y):
    """NMOS cascode halves under the loads and the PMOS cascode."""
    bank = Bank(cell, x, y, OTA_LINES, low_height=4.0)
    cascode, load = ("n", 4, 15, "outp", "vbcn", "d1p"), ("p", 4, 10, "d3p", "ibias1", "vdda")
    for device in [("ptap", "vssa"), cascode, ("ptap", "vssa"), cascode, ("ptap", "vssa")]:
        bank.low(device)
    for device in [("ntap", "vdda"), load, load, ("p", 4, 2, "outp", "vbcp", "d3p"), ("ntap", "vdda"),
                   load, load, ("ntap", "vdda")]:
        bank.high(device)
    return bank


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Left to right: bias resistors, the OTA and choppers, the side switches with
# Cint1, Cl and the CMFB capacitors over them, the array with its group
# switches, the runs to the lower half, and the reference lines under the
# decoupling capacitors.
SIDE_X, SIDE_Y = -48.0, 12.0
ZONE = SIDE_X - 0.75                  # first run left of the side switches
LINE_X = 122.1
SIDE_RUNS = ["vssa", "vdda", "topp", "cmfb", "vcm", "vcmo", "vbn", "idle", "idleb", "cds", "cdsb",
             "clr", "clrn", "tsum", "tvcm", "rf", "rfb", "ph1", "ph1b", "ph2", "ph2b", "sump", "csap",
             "intp", "csbp", "y1p", "lsp", "y1p<", "intp<", "y1n<", "intn<"]
OWN = {"sump", "intp", "y1p", "lsp", "csap", "csbp", "topp"}
run_x = {net: ZONE - RUN_PITCH * index for index, net in enumerate(SIDE_RUNS)}
CHOPPER_RUNS = {net: run_x["intn<"] - 1.2 - RUN_PITCH * index
                for index, net in enumerate(["gp<", "gn<", "outp<", "outn<", "chop", "chopb"])}
CHOPPER_X = CHOPPER_RUNS["chopb"] - 14.5
CAP_X = -90.0
MIDDLE_RUNS = ["vssa", "vdda", "gp", "outp", "cmfb", "vbn", "vcm", "vcmo", "d1p", "tail", "vbcp",
               "ibias1"]
MIDDLE_OWN = {"gp", "outp", "d1p"}
middle_run_x = {net: CHOPPER_X - 1.5 - RUN_PITCH * index for index, net in enumerate(MIDDLE_RUNS)}
MIDDLE_X = middle_run_x["ibias1"] - 57.0
left_edge = MIDDLE_X - 17.5

# upper half: array, group switches, side switches and capacitors
group_bank = draw_group_switches(half, unit_y(3) + 7.6)
array_right = draw_half_array(half, group_bank)
side_bank = draw_side(half, SIDE_X, SIDE_Y)


# top-plate bus from the array to its run, between grounded Metal5 strips
box(half, "TopMetal1", run_x["topp"] - 0.63, 0.9, array_right - 4.8, 2.54)
box(half, "Metal5", run_x["topp"] - 0.31, 1.59, run_x["topp"] + 0.31, 2.21)
square(half, "TopVia1", run_x["topp"], 1.9, 0.21)
square(half, "Via4", run_x["topp"], 1.9, 0.095)
link(half, run_x["topp"], 1.9, side_bank.line_y["topp"], (False, False))
side_bank.tie("topp", run_x["topp"])
box(half, "Metal5", run_x["vssa"] - 0.25, 0, -6.0, 0.3)
square(half, "Via4", run_x["vssa"], 0.0, 0.095)

# vdda of the left half reaches the group switches over the side switches
group_bank.reach["vdda"].append(run_x["vdda"])

# OTA, choppers and bias of the side, left of the side switches
choppers = draw_choppers(half, CHOPPER_X, 0.7)
pair = draw_pair(half, MIDDLE_X, max(choppers.line_y.values()) - 4.0)
ota = draw_ota(half, MIDDLE_X, pair.high_y + 5.6)
assert max(choppers.line_y.values()) < min(pair.line_y.values()) - 0.4
middle = (choppers, pair, ota)
cap_bank = draw_caps(half, CAP_X, side_bank.high_y + 2.6)
assert max(side_bank.line_y.values()) < min(cap_bank.line_y.values()) - 0.5

# runs of the side: shared nets cross the axis and meet their mirror there
for net in SIDE_RUNS:
    x = run_x[net]
    if net in OWN or net.endswith("<"):
        continue
    banks = [bank for bank in (side_bank, cap_bank, choppers) if net in bank.line_y]
    banks += [group_bank] if net == "vdda" else []
    ends = [bank.line_y[net] for bank in banks]
    box(half, "Metal4", x - STUB / 2, -0.1, x + STUB / 2, max(ends + [8.0]) + 0.145)
    for bank in banks:
        bank.tie(net, x)
for net in ["sump", "intp", "y1p", "lsp", "csap", "csbp"]:
    banks = [bank for bank in (choppers, side_bank, cap_bank) if net in bank.line_y]
    ends = [bank.line_y[net] for bank in banks]
    link(half, run_x[net], min(ends), max(ends), (False, False))
    for bank in banks:
        bank.tie(net, run_x[net])

# the chopper controls cross the axis beside the choppers
for net in ["chop", "chopb"]:
    x = CHOPPER_RUNS[net]
    box(half, "Metal4", x - STUB / 2, -0.1, x + STUB / 2, choppers.line_y[net] + 0.145)
    choppers.tie(net, x)

# runs between the middle banks; shared nets cross the axis
for net, x in middle_run_x.items():
    banks = [bank for bank in middle if net in bank.line_y]
    ends = [bank.line_y[net] for bank in banks] + ([] if net in MIDDLE_OWN else [-0.1])
    link(half, x, min(ends), max(ends), (False, False))
    for bank in banks:
        bank.tie(net, x)

# runs of the group switches to the lower half, beside the array
corridor = {net: array_right + 1.2 + RUN_PITCH * index for index, net in enumerate(
    ["railp", "vssa", "railn", "line1", "line5", "cline1", "cline2", "vdda", "ph1d", "ph1db", "ph2d",
     "ph2db", "kb0", "kbb0", "kb1", "kbb1",
     "kb2", "kbb2", "kb3", "kbb3", "kb4", "kbb4", "guard", "guardb"])}
CROSSED = {"railp": "railn", "railn": "railp", "line1": "line5", "line5": "line1",
           "cline1": "cline2", "cline2": "cline1"}
square(half, "Via4", corridor["vssa"], 1.5, 0.095)
for net, x in corridor.items():
    if net in CROSSED or net not in group_bank.line_y:
        continue
    box(half, "Metal4", x - STUB / 2, -0.1, x + STUB / 2, group_bank.line_y[net] + 0.145)
    group_bank.tie(net, x)

# the two halves
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0, 0)))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M0, 0, 0)))

# crossed runs: a net of the other side in one half meets that side's own
# line in the other half
def cross(bank, net, other, x):
    link(top, x, bank.line_y[net], -bank.line_y[other], (False, False))
    bank.tie(net, x, top)
    bank.tie(other, x, top, -1)


for net, other in CROSSED.items():
    cross(group_bank, net, other, corridor[net])
for net, other in [("y1p", "y1n"), ("y1n", "y1p"), ("intp", "intn"), ("intn", "intp")]:
    cross(side_bank, net, other, run_x[net + "<"])
for net, other in [("gp", "gn"), ("gn", "gp"), ("outp", "outn"), ("outn", "outp")]:
    cross(choppers, net, other, CHOPPER_RUNS[net + "<"])

# bias resistors and the vcm diode left of the OTA, upright across the axis
RES_LINES = ["vssa", "vcm", "vbcn", "vcmo"]
resistors = Bank(top, left_edge + 0.5, -52.5, RES_LINES, low_height=0.5)

# The diode's active runs 20.7 um, so it takes a tap at each end to keep
# every part of it within the 20 um of the kit's latch-up rule LU.b. The
# left tap stands before the bank's start, so that the diode keeps its place
# and the extraction its device order, on which the whole-circuit
# transients' time steps depend.
resistors.low(("ptap", "vssa"), gap=-1.2)
resistors.low(("n", 0.5, 20, "vcm", "vcm", "vssa"))
resistors.low(("ptap", "vssa"))
resistors.high(("res", 62.5, "vcmo", "vbcn", 2))
resistors.high(("res", 72.5, "vbcn", "vcm", 4), gap=1.5)

# runs from the resistors to both halves' bias lines, and the vcm and vcmo
# decoupling over the resistors' upper end
for index, net in enumerate(["vssa", "vcm", "vbcn", "vcmo"]):
    x = MIDDLE_X - 0.75 - RUN_PITCH * index
    bank = ota if net == "vbcn" else pair
    link(top, x, resistors.line_y[net], bank.line_y[net], (False, False))
    resistors.tie(net, x)
    bank.tie(net, x, top)
    bank.tie(net, x, top, -1)
for index, net in enumerate(["vcm", "vcmo"]):
    x = left_edge + 1.5 + index * 8.5
    found, _ = cap(top, ("cap", 6, 6, net, "vssa"), x, 40.0)
    for pin_net, pin_x, pin_y in found:
        link(top, pin_x, pin_y, pair.line_y[pin_net], (False, False))
        pair.tie(pin_net, pin_x, top)

# reference lines on the axis, right of the runs
lines = draw_lines(top, LINE_X, -(1.9 - PITCH * 0.5))
for net in ["vssa", "vdda", "railp", "railn", "line1", "line5", "cline1", "cline2", "ph1d", "ph1db",
            "ph2d", "ph2db"]:
    lines.tie(net, corridor[net])

# decoupling, ve1 above the axis and ve5 below, over the lines
for net, sign in [("ve1", 1), ("ve5", -1)]:
    x, y = lines.high_x - 37.0, 12.0 if sign > 0 else -52.0
    pcell(top, "cmim", {"w": "40u", "l": "40u"}, x, y)
    pad_y = y - 0.6 - 0.56 if sign > 0 else y + 40.6 + 0.56
    column = lines.high_x + (1.0 if sign > 0 else 1.5)
    box(top, "Metal5", column - 0.31, pad_y - 0.31, column + 0.31, pad_y + 0.31)
    square(top, "TopVia1", column, pad_y, 0.21)
    box(top, "TopMetal1", column - 0.82, pad_y - 0.63 * sign, column + 0.82, y + 20)
    square(top, "Via4", column, pad_y, 0.095)
    link(top, column, pad_y, lines.line_y[net], (False, False))
    lines.tie(net, column)
    ground = x + 40.3
    square(top, "Via4", ground, y + 20, 0.095)
    link(top, ground, y + 20, lines.line_y["vssa"], (False, False))
    lines.tie("vssa", ground)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def label(net, x, y, metal="Metal3.pin"):
    box(top, metal, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[metal]).insert(db.DText(net, db.DTrans(x, y)))


for net in ["vdda", "vssa", "tsum", "tvcm", "rf", "rfb", "ph1", "ph1b", "ph2", "ph2b", "idle",
            "idleb", "cds", "cdsb", "clr", "clrn"]:
    label(net, run_x[net], 0, "Metal4.pin")
for net, mirror in [("sump", "sumn"), ("y1p", "y1n")]:
    label(net, run_x[net], side_bank.line_y[net], "Metal4.pin")
    label(mirror, run_x[net], -side_bank.line_y[net], "Metal4.pin")
for net in ["chop", "chopb"]:
    label(net, max(x for name, x, _, _ in choppers.pins if name == net), choppers.line_y[net])
label("ibias1", middle_run_x["ibias1"], pair.line_y["ibias1"], "Metal4.pin")
for net in ["kb0", "kbb0", "kb1", "kbb1", "kb2", "kbb2", "kb3", "kbb3", "kb4", "kbb4", "guard",
            "guardb"]:
    label(net, corridor[net], 0, "Metal4.pin")
for net in ["ve1", "ve5", "ve5r", "pre", "preb", "run", "runb", "pol", "polb", "ph1d", "ph1db",
            "ph2d", "ph2db"]:
    x = max(x for name, x, _, _ in lines.pins if name == net)
    label(net, x, lines.line_y[net])

for bank in (group_bank, side_bank, cap_bank, choppers, ota, pair, resistors, lines):
    bank.finish()

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int1.gds")
