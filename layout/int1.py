# ----------------------------------------------------------------------------
# int1.py  Layout of the first integrator from the kit's PCells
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

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

PORTS = """vdda vssa ve1 ve5 ve5r y1p y1n sump sumn ibias1 ph1 ph1b ph2 ph2b
ph1d ph1db ph2d ph2db pre preb run runb kb4 kb3 kb2 kb1 kb0 kbb4 kbb3 kbb2
kbb1 kbb0 guard guardb pol polb chop chopb cds cdsb clr clrn idle idleb tvcm
tsum rf rfb""".split()

WIRE = 0.26          # Metal2 stubs and spines, Metal3 tracks
TRACK = 0.6          # track and spine pitch
COLUMN = 0.6         # least distance between two stubs of a row
TAP_EVERY = 12.0     # latch-up, N+ and P+ within 20 um of a tap

# Nets whose wiring loads the summing nodes or the outputs take the tracks
# and spines nearest the devices, one free track apart and the P side apart
# from the N side, so that their runs stay short and no differential
# coupling loads the loop.
QUIET = {"topp", "topn", "sump", "sumn", "gp", "gn", "y1p", "y1n", "intp", "intn",
         "lsp", "lsn", "outp", "outn"}


def slots(nets):
    """Track index of each net, quiet ones first and one free slot apart."""
    index, found, last = 0, {}, None
    for net in sorted(nets, key=lambda net: (net not in QUIET, net in QUIET and net[-1], net)):
        if net in QUIET and index and (last not in QUIET or last[-1] != net[-1]):
            index += 1
        found[net] = index
        index += 2 if net in QUIET else 1
        last = net
    return found, index


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def via1(x, y):
    # 0.33 tall to meet the Metal1 area on a 0.3 um drain
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.185)
    square("Via1", x, y, 0.095)
    square("Metal2", x, y, 0.145)


# ----------------------------------------------------------------------------
# Netlist, written out flat
# ----------------------------------------------------------------------------
# A MOS is (kind, w, l, drain, gate, source); its bulk is the row's.
# A capacitor is ("cap", w, l, top, bottom); a resistor ("res", l, a, b, segments).

nmos_ota, pmos_ota, nmos_switch, pmos_switch = [], [], [], []


def tg(a, b, en, enb, w=0.3):
    nmos_switch.append(("n", w, 0.13, a, en, b))
    pmos_switch.append(("p", 2 * w, 0.13, a, enb, b))


def sel(bottom, rail, park, on, onb):
    tg(bottom, rail, on, onb)
    pmos_switch.append(("p", 0.6, 0.13, bottom, on, park))


# OTA and bias, NMOS; the pair and the cascodes are halved and placed ABBA
pair = [("n", 4, 15, "d1p", "gp", "tail"), ("n", 4, 15, "d1n", "gn", "tail")]
cascode = [("n", 4, 15, "outp", "vbcn", "d1p"), ("n", 4, 15, "outn", "vbcn", "d1n")]
tail = [("n", 1, 2, "tail", "cmfb", "vssa")] * 6
nmos_ota += tail[:3] + [pair[0], pair[1], pair[1], pair[0]]
nmos_ota += [cascode[0], cascode[1], cascode[1], cascode[0]] + tail[3:]
nmos_ota += [("n", 1, 2, "vbn", "vbn", "vssa"), ("n", 1, 2, "vbcp", "vbn", "vssa"),
             ("n", 0.5, 20, "vcm", "vcm", "vssa")]

# OTA and bias, PMOS; loads interleaved
load_p = ("p", 4, 10, "d3p", "ibias1", "vdda")
load_n = ("p", 4, 10, "d3n", "ibias1", "vdda")
pmos_ota += [("p", 4, 10, "vbn", "ibias1", "vdda"), ("p", 4, 10, "vcmo", "ibias1", "vdda")]
pmos_ota += [load_p, load_n, ("p", 4, 2, "outp", "vbcp", "d3p"), load_p, load_n]
pmos_ota += [("p", 4, 2, "outn", "vbcp", "d3n"), load_p, load_n]
pmos_ota += [("p", 4, 10, "vcmo", "ibias1", "vdda"), ("p", 1, 20, "vbcp", "vbcp", "vdda")]

# top plates
nmos_switch += [("n", 1, 0.13, "topp", "tsum", "sump"), ("n", 1, 0.13, "topn", "tsum", "sumn"),
                ("n", 1, 0.13, "topp", "tvcm", "vcm"), ("n", 1, 0.13, "topn", "tvcm", "vcm")]

# choppers
tg("sump", "gp", "chopb", "chop", 0.5)
tg("sumn", "gn", "chopb", "chop", 0.5)
tg("sump", "gn", "chop", "chopb", 0.5)
tg("sumn", "gp", "chop", "chopb", 0.5)
tg("outp", "y1p", "chopb", "chop", 0.5)
tg("outn", "y1n", "chopb", "chop", 0.5)
tg("outp", "y1n", "chop", "chopb", 0.5)
tg("outn", "y1p", "chop", "chopb", 0.5)

# common-mode feedback and idle preset
for a, b, on, onb in [("csap", "y1p", "ph1", "ph1b"), ("csan", "y1n", "ph1", "ph1b"),
                      ("csbp", "cmfb", "ph1", "ph1b"), ("csbn", "cmfb", "ph1", "ph1b"),
                      ("csap", "vcmo", "ph2", "ph2b"), ("csan", "vcmo", "ph2", "ph2b"),
                      ("csbp", "vbn", "ph2", "ph2b"), ("csbn", "vbn", "ph2", "ph2b"),
                      ("y1p", "vcmo", "idle", "idleb"), ("y1n", "vcmo", "idle", "idleb"),
                      ("cmfb", "vbn", "idle", "idleb")]:
    tg(a, b, on, onb)

# integrator, offset storage and clear
tg("intp", "y1p", "cdsb", "cds", 0.5)
tg("intn", "y1n", "cdsb", "cds", 0.5)
for a, b, on, onb in [("lsp", "sump", "cds", "cdsb"), ("lsn", "sumn", "cds", "cdsb"),
                      ("lsp", "vcm", "rf", "rfb"), ("lsn", "vcm", "rf", "rfb"),
                      ("intp", "intn", "cds", "cdsb")]:
    tg(a, b, on, onb)
tg("sump", "vcm", "clr", "clrn", 0.5)
tg("sumn", "vcm", "clr", "clrn", 0.5)
tg("y1p", "y1n", "clr", "clrn", 0.5)

# reference lines
tg("linehi", "ve5r", "pre", "preb", 1)
tg("linehi", "ve5", "run", "runb", 1)
tg("line1", "ve1", "polb", "pol", 1)
tg("line1", "linehi", "pol", "polb", 1)
tg("line5", "linehi", "polb", "pol", 1)
tg("line5", "ve1", "pol", "polb", 1)
tg("cline1", "ve1", "polb", "pol")
tg("cline2", "ve1", "pol", "polb")
nmos_switch += [("n", 0.3, 0.13, "cline1", "pol", "vssa"), ("n", 0.3, 0.13, "cline2", "polb", "vssa")]

# rails and Cs bottom plates
tg("railp", "line1", "ph1d", "ph1db", 1)
tg("railp", "line5", "ph2d", "ph2db", 1)
tg("railn", "line5", "ph1d", "ph1db", 1)
tg("railn", "line1", "ph2d", "ph2db", 1)
tg("bsp", "cline1", "ph1d", "ph1db")
tg("bsp", "cline2", "ph2d", "ph2db")
tg("bsn", "cline2", "ph1d", "ph1db")
tg("bsn", "cline1", "ph2d", "ph2db")

# group selects
for bit in range(5):
    sel(f"bkp{bit}", "railp", "line1", f"kb{bit}", f"kbb{bit}")
    sel(f"bkn{bit}", "railn", "line5", f"kb{bit}", f"kbb{bit}")
sel("bgp", "railn", "line5", "guard", "guardb")
sel("bgn", "railp", "line1", "guard", "guardb")

# bias resistors, bias capacitors and reference decoupling
passives = [("res", 62.5, "vcmo", "vbcn", 2), ("res", 72.5, "vbcn", "vcm", 4),
            ("cap", 6, 6, "vcm", "vssa"), ("cap", 6, 6, "vcmo", "vssa"),
            ("cap", 40, 40, "ve1", "vssa"), ("cap", 40, 40, "ve5", "vssa")]

# Cint1, Cl and the CMFB capacitors
integrator = [("cap", 6, 6, "sump", "intp")] * 4 + [("cap", 6, 6, "sumn", "intn")] * 4
integrator += [("cap", 12, 12, "lsp", "y1p"), ("cap", 12, 12, "lsn", "y1n"),
               ("cap", 4, 4, "y1p", "cmfb"), ("cap", 4, 4, "y1n", "cmfb"),
               ("cap", 2, 2, "csap", "csbp"), ("cap", 2, 2, "csan", "csbn")]


# ----------------------------------------------------------------------------
# Sampling array, common centroid
# ----------------------------------------------------------------------------
# 8 rows by 9 columns inside a ring of dummies. The binary groups fill point-
# and mirror-symmetric quads, P on one diagonal and N on the other, so every
# group of either side has its centroid at the centre. Cs, the unit group and
# the guard pair up down the centre column. The corner quad holds dummies.
ROWS, COLUMNS = 8, 9
DUMMY = ("cap", 6, 6, "vssa", "vssa")
grid = [[DUMMY] * COLUMNS for _ in range(ROWS)]


def unit(side, group):
    bottom = {"cs": "bs" + side, "guard": "bg" + side}.get(group, "bk" + side + group[1:])
    return ("cap", 6, 2.975 if group == "guard" else 6, "top" + side, bottom)


quads = [(r, c) for r in range(ROWS // 2) for c in range(COLUMNS // 2)]
order = [None, "k3", "k4", "k2",
         "k3", "k4", "k1", "k4",
         "k4", "k2", "k4", "k3",
         "k4", "k3", "k4", "k4"]
for (r, c), group in zip(quads, order):
    if group:
        grid[r][c] = grid[ROWS - 1 - r][COLUMNS - 1 - c] = unit("p", group)
        grid[r][COLUMNS - 1 - c] = grid[ROWS - 1 - r][c] = unit("n", group)
centre = COLUMNS // 2
for (r, group) in [(1, "guard"), (2, "k0"), (3, "cs")]:
    grid[r][centre] = unit("p", group)
    grid[ROWS - 1 - r][centre] = unit("n", group)
array = [[DUMMY] * (COLUMNS + 2)]
array += [[DUMMY] + row + [DUMMY] for row in grid]
array += [[DUMMY] * (COLUMNS + 2)]


# ----------------------------------------------------------------------------
# Device drawing
# ----------------------------------------------------------------------------
# Each returns its pins as (net, x, y) at the top of the Metal2 pad, and the
# x at which the next device may start.

def draw_mos(device, x, y):
    kind, w, l, drain, gate, source = device
    pcell("nmos" if kind == "n" else "pmos", {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    left, right = x + 0.15, x + l + 0.53
    via1(left, y + 0.145)
    via1(right, y + 0.145)
    pins = [(source, left, y + 0.29), (drain, right, y + 0.29)]

    # gate contact below the channel, jogged right of the drain when short
    centre = x + 0.34 + l / 2
    column = centre if l >= 1 else right + COLUMN
    box("GatPoly", centre - 0.15, y - 0.525, centre + 0.15, y - 0.18)
    square("Cont", centre, y - 0.375, 0.08)
    box("Metal1", centre - 0.15, y - 0.55, max(centre, column) + 0.15, y - 0.2)
    square("Via1", column, y - 0.375, 0.095)
    square("Metal2", column, y - 0.375, 0.145)
    pins.append((gate, column, y - 0.23))
    return pins, max(right, column) + COLUMN - 0.15


def draw_tap(kind, net, x, y):
    if kind == "n":
        pcell("ntap1", {"w": "1u", "l": "0.78u"}, x + 0.5, y)
        column, after = x + 1.0, x + 2.1
    else:
        pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x + 0.4, y)
        column, after = x + 0.79, x + 1.7
    via1(column, y + 0.39)
    return [(net, column, y + 0.535)], after


def draw_res(device, x, y):
    _, l, a, b, segments = device
    pitch = 1.5
    for index in range(segments):
        pcell("rhigh", {"w": "0.5u", "l": f"{l}u", "b": 0}, x + index * pitch, y)
    for index in range(segments - 1):
        level = y + l + 0.15 if index % 2 == 0 else y - 0.41
        box("Metal1", x + index * pitch + 0.02, level, x + (index + 1) * pitch + 0.48, level + 0.26)
    first, last = x + 0.25, x + (segments - 1) * pitch + 0.25
    via1(first, y - 0.28)
    via1(last, y - 0.28)
    return [(a, first, y - 0.135), (b, last, y - 0.135)], last + 1.5


def stack(x, y, lowest):
    # Metal5 (or TopMetal1 from "TopVia1") down to a Metal2 pad
    if lowest == "TopVia1":
        square("TopVia1", x, y, 0.21)
        square("Metal5", x, y, 0.4)
    for cut, metal in [("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2")]:
        square(cut, x, y, 0.095)
        square(metal, x, y, 0.2)


def draw_cap(device, x, y):
    _, w, l, top_net, bottom_net = device
    pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)

    # bottom plate tab at the left, top plate tab down the middle
    bottom_x, top_x = x - 0.35, x + w / 2
    box("Metal5", bottom_x - 0.25, y - 1.4, bottom_x + 0.25, y - 0.6)
    stack(bottom_x, y - 1.1, "Via4")
    box("TopMetal1", top_x - 0.84, y - 1.95, top_x + 0.84, y + l - 0.3)
    stack(top_x, y - 1.25, "TopVia1")
    return [(bottom_net, bottom_x, y - 0.9), (top_net, top_x, y - 1.05)], x + w + 2.2


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
# Every pin drops a Metal2 stub into the Metal3 channel below its row, where
# each net has one track. Nets that leave a channel, and the ports, run up a
# Metal2 spine on the left.
rows = []          # (channel top, pins)
cursor = 0.0


def nets_of(item):
    if item[0] in ("n", "p"):
        return {item[3], item[4], item[5]}
    if item[0] == "cap":
        return {item[3], item[4]}
    return {item[2], item[3]}


def place_row(items, well=None, tap_net=None, clearance=1.0):
    """Place one row above its channel."""
    global cursor
    nets = set().union(*(nets_of(item) for item in items))
    if tap_net:
        nets.add(tap_net)
    channel_top = cursor + TRACK * slots(nets)[1] + 0.6
    y = channel_top + clearance
    x, pins, last_tap, height = 0.0, [], None, 0.0
    for item in items:
        if tap_net and (last_tap is None or x - last_tap > TAP_EVERY):
            found, x = draw_tap("n" if well else "p", tap_net, x, y)
            pins += found
            last_tap = x
        if item[0] in ("n", "p"):
            found, x = draw_mos(item, x, y)
            height = max(height, item[1])
        elif item[0] == "cap":
            found, x = draw_cap(item, x + 0.6, y)
            height = max(height, item[2] + 0.6)
        else:
            found, x = draw_res(item, x, y)
            height = max(height, item[1] + 0.45)
        pins += found
    if tap_net:
        found, x = draw_tap("n" if well else "p", tap_net, x, y)
        pins += found
    if well:
        box("NWell", -0.5, y - 0.8, x + 0.2, y + height + 0.8)
    rows.append((channel_top, pins))
    cursor = y + height + 1.4


# array at the bottom, so that the summing nodes run through few rows
for line in array:
    place_row(line, clearance=2.0)
place_row(integrator, clearance=2.0)
place_row(nmos_switch, tap_net="vssa")
place_row(pmos_switch, well="vdda", tap_net="vdda")
place_row(nmos_ota, tap_net="vssa")
place_row(pmos_ota, well="vdda", tap_net="vdda")
place_row(passives, clearance=2.0)


# ----------------------------------------------------------------------------
# Tracks, stubs and spines
# ----------------------------------------------------------------------------
channels = {}
for channel_top, pins in rows:
    for net, _, _ in pins:
        channels.setdefault(net, set()).add(channel_top)
spined = sorted(net for net in channels if len(channels[net]) > 1 or net in PORTS)
spine_x = {net: -1.5 - TRACK * index for net, index in slots(spined)[0].items()}
spine_span = {}

for channel_top, pins in rows:
    for net, index in slots({net for net, _, _ in pins})[0].items():
        track_y = channel_top - 0.3 - TRACK * index
        xs = [x for name, x, _ in pins if name == net]
        if net in spine_x:
            xs.append(spine_x[net])
            low, high = spine_span.get(net, (track_y, track_y))
            spine_span[net] = (min(low, track_y), max(high, track_y))
            square("Via2", spine_x[net], track_y, 0.095)
        box("Metal3", min(xs) - 0.15, track_y - WIRE / 2, max(xs) + 0.15, track_y + WIRE / 2)
        for name, x, pad_top in pins:
            if name == net:
                box("Metal2", x - WIRE / 2, track_y - 0.15, x + WIRE / 2, pad_top)
                square("Via2", x, track_y, 0.095)

for net, (low, high) in spine_span.items():
    x = spine_x[net]
    box("Metal2", x - WIRE / 2, low - 0.15, x + WIRE / 2, max(high + 0.15, low + 0.6))

# port labels on the spines
for net in PORTS:
    x = spine_x[net]
    low, high = spine_span[net]
    box("Metal2.pin", x - WIRE / 2, high - 0.15, x + WIRE / 2, high + 0.15)
    top.shapes(layer["Metal2.pin"]).insert(db.DText(net, db.DTrans(x, high)))

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int1.gds")
