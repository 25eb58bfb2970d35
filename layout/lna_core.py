import math
import os
import sys

import klayout.db as db

OUTPUT = os.environ.get("LNA_CORE_GDS", "build/gds/lna_core.gds")

# kit layers
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
# cut layer, cut size, cut pitch, enclosure below and above, for each step up the stack
CUTS = [((19, 0), 0.19, 0.5, 0.05, 0.05), ((29, 0), 0.19, 0.5, 0.05, 0.05),
        ((49, 0), 0.19, 0.5, 0.05, 0.05), ((66, 0), 0.19, 0.5, 0.05, 0.05),
        ((125, 0), 0.42, 0.9, 0.1, 0.42), ((133, 0), 0.9, 2.0, 0.5, 0.5)]
# smallest pad on each metal: minimum area below, minimum width on the two top metals
PAD = {M1: 0.4, M2: 0.4, M3: 0.4, M4: 0.4, M5: 0.62, TM1: 1.9, TM2: 2.0}
TEXT = 25
GRID = 0.005


# sizes, as in spice/: rppd lengths from the resistance with the typical sheet and the model's widening
def length(r, w=0.5e-6, b=0):
    return ((r - 70e-6 / w) * (w + 12e-9) / 260 - (1.081 * (w + 6e-9) + 0.18e-6) * b) / (b + 1)


def side(c):
    return math.sqrt(c / 1.5e-3)


FEEDS = {
    "xfeed_in": dict(n=48, rb=8e3, rdeg=2020, cc=45e-12, rc=27e3, sense=1.6, lead=1.0),
    "xfeed_out": dict(n=54, rb=5e3, rdeg=5400, cc=24e-12, rc=24e3, sense=2.3, lead=1.5),
}
FEED_CF = 5e-12
# the filter arrays stand clear above the compensation arrays
CF_Y = 158
# the feeds' diode stacks under the ground bus, their logic below them
STACK_Y = 296.5
LOGIC_Y = 246.5
LEAK_Y = LOGIC_Y - 8.0
IREF1_Y = 244.0
IREF2_Y = LEAK_Y - 2.0
VCC_Y = 218.5
# the latch MIMs' side
LATCH_MIM = 6.0
ENDS = ("off", "on", "clamp", "bias", "busy")
# control lines under the bypasses, to the headers, discharges and divider cuts
TRACKS = dict(off1=432.6, off2=433.3, head1=434.0, head2=434.7)
RISERS = dict(off1=402.0, off2=403.0, head1=404.0, head2=405.0)

Q1, Q2, Q3, Q4 = (5, 5), 6, 8, 8
CIN, CIS, COUT = 45.1, 7.8, 8.9
CBASE = 16.0
CBYPASS = 58.0
RLOAD1 = (1.0, 0.79)
RLOAD2 = (2.0, 0.83)
RE3 = (5.0, 0.715)
ROUT = (0.5, 3.65)
HEADER = (700.0, 0.45, 70)
DISCHARGE = (2.0, 0.45, 1)
CUT = (40.0, 0.45, 4)
RDAMP = (30.0, 0.54)
RCASCODE = (0.5, 15.4)

# emitter pitch of an npn13G2, and the step from one device's last emitter to the next one's first
PITCH = 1.85
STEP = 7.35

# the kit's autorun prints its own errors and carries on, so stop here if the library is missing
if db.Library.library_by_name("SG13_dev") is None:
    sys.exit("the kit's PCell library SG13_dev did not load: is KLAYOUT_PATH set to the kit?")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
cells = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value * 1e6):.3f}u"


def place(name, x, y, turn=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
        if cells[key] is None:
            sys.exit(f"no PCell {name} in SG13_dev: is KLAYOUT_PATH set to the kit?")
    return top.insert(db.DCellInstArray(cells[key].cell_index(), db.DCplxTrans(1, turn, False, snap(x), snap(y))))


def pins(instance, layer=(8, 2)):
    """Pin boxes of a placed PCell on one layer, lowest first, then leftmost."""
    found = []
    shapes = instance.cell.begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(instance.dcplx_trans * shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda box: (round(box.bottom, 3), box.left))


def npn(x, y, nx):
    instance = place("npn13G2", x, y, Nx=nx)
    base, collector = pins(instance)
    emitter, = pins(instance, (10, 2))
    return collector, base, emitter


def rppd(x, y, w, l, b=0, turn=0):
    instance = place("rppd", x, y, turn, w=um(w * 1e-6), l=um(snap(l) * 1e-6), b=b)
    ends = pins(instance)
    # both ends on one side after an odd number of bends: left one first
    if abs(ends[0].center().y - ends[1].center().y) < 1:
        ends.sort(key=lambda box: box.left)
    return ends


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, width, *points):
    path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
    top.shapes(layout.layer(*layer)).insert(path)


def via(x, y, bottom, upper, w=0.4, h=0.4):
    x, y = snap(x), snap(y)
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        pad = PAD[METALS[level]]
        rect(METALS[level], x - max(w, pad) / 2, y - max(h, pad) / 2, x + max(w, pad) / 2, y + max(h, pad) / 2)
    for level in range(first, last):
        cut, size, pitch, below, above = CUTS[level]
        room_w = min(max(w, PAD[METALS[level]]) - 2 * below, max(w, PAD[METALS[level + 1]]) - 2 * above)
        room_h = min(max(h, PAD[METALS[level]]) - 2 * below, max(h, PAD[METALS[level + 1]]) - 2 * above)
        columns = max(1, int((room_w - size) / pitch) + 1)
        rows = max(1, int((room_h - size) / pitch) + 1)
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * pitch
                cy = y + (j - (rows - 1) / 2) * pitch
                rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], TEXT)).insert(db.DText(text, x, y))


def mims(x, y, size, columns, rows):
    """MIM units sharing one top plate and one bottom plate, as one array."""
    size = snap(size)
    pitch = size + 1.2
    for i in range(columns):
        for j in range(rows):
            place("cmim", x + i * pitch, y + j * pitch, w=um(size * 1e-6), l=um(size * 1e-6))
    x2, y2 = x + (columns - 1) * pitch + size, y + (rows - 1) * pitch + size
    rect(TM1, x - 0.1, y - 0.1, x2 + 0.1, y2 + 0.1)
    rect(M5, x - 0.6, y - 0.6, x2 + 0.6, y2 + 0.6)
    return x2, y2


def center(box):
    return box.center().x, box.center().y


# thick-oxide MOS: the PCell draws the fingers apart, and the joins below are drawn around it
POLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)


def mos(kind, x, y, w, l, ng, bar=0.4, flip=False):
    """An hv MOS (kind "p" or "n"), w and l in um. Drawn upright, its active area's lower left
    corner is at x, y, the gates are joined by a poly bar under the fingers and contacted at its
    left end, the sources run up to a Metal1 bar above and the drains down to one below. Flipped,
    the same is mirrored about y."""
    pitch = 0.38 + l
    finger = snap(w / ng)
    right = x + ng * pitch + 0.3
    sign = -1 if flip else 1

    def box(layer, x1, v1, x2, v2):
        rect(layer, x1, y + sign * v1, x2, y + sign * v2)

    name = "pmosHV" if kind == "p" else "nmosHV"
    key = (name, w, l, ng)
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", dict(w=um(w * 1e-6), l=um(l * 1e-6), ng=str(ng)))
    top.insert(db.DCellInstArray(cells[key].cell_index(), db.DCplxTrans(1, 0, flip, snap(x), snap(y))))
    rows = [x + 0.07 + i * pitch for i in range(ng + 1)]

    # gate bar and its contact left of the first source
    box(POLY, x - 0.62, -0.5, rows[-1] - 0.11, -0.18)
    box(CONT, x - 0.46, -0.42, x - 0.3, -0.26)
    box(M1, x - 0.6, -0.54, x - 0.2, -0.14)

    # sources up, drains down
    source = (finger + 0.4, finger + 0.4 + bar)
    drain = (-0.9 - bar, -0.9)
    for i, left in enumerate(rows):
        if i % 2 == 0:
            box(M1, left, finger - 0.1, left + 0.16, source[1])
        else:
            box(M1, left, drain[0], left + 0.16, 0.1)
    box(M1, rows[0], source[0], rows[-1 if ng % 2 == 0 else -2] + 0.16, source[1])
    box(M1, rows[1], drain[0], rows[-1 if ng % 2 else -2] + 0.16, drain[1])

    # the oxide must cover the gate bar with its margin as well
    margin = 0.62 if kind == "p" else 0.27
    box(TGO, x - 0.96, -0.84, right + margin, finger + (0.62 if kind == "p" else 0.52))

    def level(v):
        return y + sign * v

    return dict(gate=(x - 0.4, level(-0.34)), source=level(sum(source) / 2), drain=level(sum(drain) / 2),
                source_edge=level(source[1]), drain_edge=level(drain[0]), rows=rows, left=x, right=right,
                bottom=y, top=level(finger), finger=finger)


def logic(x, y, devices, pins=(), ends=(), gap=1.2, taps=None):
    """Small hv MOS in two rows with a routing channel between them, from x, y at the lower left.

    devices are (kind, drain, gate, source, w, l, ng), every PMOS body on vcc and every NMOS body
    on vss. The NMOS row lies at the bottom, mirrored, with its sources down to the substrate tie,
    and the PMOS row above the channel with its sources up to the n-well tie. Each net has one
    Metal3 track in the channel. PMOS terminals come down to it on Metal2 and NMOS terminals up
    on Metal4, so that the verticals of the two rows never meet. pins are (net, x, y, bottom, layer) of
    other devices beside the rows, taken to the track on a vertical layer from a stack on
    bottom. ends are
    nets whose tracks run on to the block's right edge, one column apart, or to the columns given.
    taps are columns that a net's track must reach, for wiring drawn outside; the ends start
    right of them."""
    placed = {"p": [], "n": []}
    for kind, drain, gate, source, w, l, ng in devices:
        if drain == ("vcc" if kind == "p" else "vss"):
            drain, source = source, drain
        placed[kind].append(dict(drain=drain, gate=gate, source=source, w=w, l=l, ng=ng, finger=snap(w / ng)))

    # columns first, since the channel's height depends on them
    spans = {}
    right_edge = x
    for kind in "pn":
        cursor = x
        for device in placed[kind]:
            device["left"] = cursor + 0.62
            device["right"] = device["left"] + device["ng"] * (0.38 + device["l"]) + 0.3
            device["columns"] = [(device["gate"], device["left"] - 0.4),
                                 (device["drain"], device["left"] + 0.45 + device["l"] + 0.08)]
            if device["source"] not in ("vcc", "vss"):
                device["columns"].append((device["source"], device["right"] + 0.6))
            for net, column in device["columns"]:
                spans.setdefault(net, []).append(column)
            cursor = device["right"] + gap
        right_edge = max(right_edge, cursor)
    for net, column, *_ in pins:
        spans.setdefault(net, []).append(column)
    for net, column in (taps or {}).items():
        spans.setdefault(net, []).append(column)
        right_edge = max(right_edge, column + 1.5)
    edge = dict(ends) if isinstance(ends, dict) else {net: right_edge + 1.0 * i for i, net in enumerate(ends)}
    for net, column in edge.items():
        spans.setdefault(net, []).append(column)

    # left-edge track assignment
    last = []
    order = {}
    for net in sorted(spans, key=lambda net: min(spans[net])):
        low, high = min(spans[net]), max(spans[net])
        free = [i for i, end in enumerate(last) if end + 1.0 < low]
        if free:
            order[net] = free[0]
            last[free[0]] = high
        else:
            order[net] = len(last)
            last.append(high)

    # NMOS row, mirrored, its sources on one line just over the substrate tie
    base = y + 1.5
    n_top = base
    n_right = x
    for device in placed["n"]:
        drawn = mos("n", device["left"], base + device["finger"] + 0.8, device["w"], device["l"], device["ng"],
                    flip=True)
        device["drawn"] = drawn
        last_source = drawn["rows"][-1 if device["ng"] % 2 == 0 else -2] + 0.16
        if device["source"] == "vss":
            rect(M1, drawn["rows"][0], y + 0.5, last_source, drawn["source"])
        else:
            rect(M1, drawn["rows"][0], drawn["source"] - 0.2, drawn["right"] + 0.8, drawn["source"] + 0.2)
        n_top = max(n_top, drawn["drain_edge"])
        n_right = drawn["right"]
    if placed["n"]:
        place("ptap1", x, y, w=um((n_right - x) * 1e-6), l="1u")
        rect(TGO, x, base + 0.28, n_right + 0.27, n_top - 0.46)

    channel = n_top + 0.8
    tracks = {net: channel + 0.7 * i for net, i in order.items()}
    p_bottom = channel + 0.7 * len(last) + 0.5

    # PMOS row, its sources on one line under the n-well tie
    tallest = max((device["finger"] for device in placed["p"]), default=0)
    p_source = p_bottom + 1.3 + tallest + 0.8
    p_right = x
    for device in placed["p"]:
        drawn = mos("p", device["left"], p_source - 0.8 - device["finger"], device["w"], device["l"], device["ng"])
        device["drawn"] = drawn
        last_source = drawn["rows"][-1 if device["ng"] % 2 == 0 else -2] + 0.16
        if device["source"] == "vcc":
            rect(M1, drawn["rows"][0], drawn["source"], last_source, p_source + 1.0)
        else:
            rect(M1, drawn["rows"][0], drawn["source"] - 0.2, drawn["right"] + 0.8, drawn["source"] + 0.2)
        p_right = drawn["right"]
    if placed["p"]:
        place("ntap1", x, p_source + 0.5, w=um((p_right - x) * 1e-6), l="1u")
        lowest = p_source - 0.8 - tallest
        rect(TGO, x, lowest - 0.84, p_right + 0.62, p_source - 0.18)
        rect(NWELL, x - 0.62, lowest - 0.62, p_right + 0.62, p_source + 1.74)

    # verticals: Metal2 down from the PMOS row, Metal4 up from the NMOS row and the pins
    for kind in "pn":
        for device in placed[kind]:
            drawn = device["drawn"]
            levels = [drawn["gate"][1], drawn["drain"], drawn["source"]]
            for (net, column), level in zip(device["columns"], levels):
                if kind == "p":
                    via(column, level, M1, M2)
                    wire(M2, 0.3, (column, level), (column, tracks[net]))
                    via(column, tracks[net], M2, M3)
                else:
                    via(column, level, M1, M4)
                    wire(M4, 0.3, (column, level), (column, tracks[net]))
                    via(column, tracks[net], M3, M4)
    for net, column, level, bottom, layer in pins:
        via(column, level, *sorted((bottom, layer), key=METALS.index))
        wire(layer, 0.3 if layer == M4 else 0.62, (column, level), (column, tracks[net]))
        via(column, tracks[net], *sorted((M3, layer), key=METALS.index))
    for net, columns in spans.items():
        wire(M3, 0.3, (min(columns), tracks[net]), (max(columns), tracks[net]))

    # pads of one track that nearly meet are joined, so that no notch is left between them
    pads = {}
    for kind in "pn":
        for device in placed[kind]:
            for net, column in device["columns"]:
                pads.setdefault(net, []).append(column)
    for net, column, *_ in pins:
        pads.setdefault(net, []).append(column)
    for net, columns in pads.items():
        columns = sorted(columns)
        for left, right in zip(columns, columns[1:]):
            if right - left < 0.8:
                rect(M3, left, tracks[net] - 0.2, right, tracks[net] + 0.2)

    return dict(tracks=tracks, edge=edge, top=p_source + 1.74, right=max(right_edge, p_right),
                spans={net: (min(columns), max(columns)) for net, columns in spans.items()},
                n_right=n_right, p_source=p_source)


def ntap(x, y, height):
    """An n-well tie 1 um wide, its lower left corner at x, y."""
    place("ntap1", x, y, w="1u", l=um(height * 1e-6))


def ptap(x, y, height):
    place("ptap1", x, y, w="1u", l=um(height * 1e-6))


# floorplan: the rf spine runs left to right at Y, the feeds hang below it over
# their capacitor arrays, and the supply bypasses lie along the top
Y = 320.0
WIDTH = 420.0
BUS = (Y - 18, Y - 14)
TOP = Y - 9.5
XC1 = 58.0
XC3 = XC1 + 93.5


def matched_row(xc, rf):
    """Four replica units, the rf device or its halves, four more units, the rf emitters centred on xc."""
    sizes = [1] * 4 + list(rf) + [1] * 4
    starts, x = [], 0.0
    for nx in sizes:
        starts.append(x)
        x += PITCH * (nx - 1) + STEP
    emitters = [start + PITCH * k for start, nx in zip(starts[4:-4], rf) for k in range(nx)]
    starts = [start + xc - sum(emitters) / len(emitters) for start in starts]
    devices = [npn(start, Y, nx) for start, nx in zip(starts, sizes)]
    return starts[:4] + starts[-4:], devices[4:-4]


def tree(xs, start, levels):
    """Taps from the eight units, then bars that join pairs, each fed at its middle, so that
    every unit has the same path to the root. Returns the root."""
    for x in xs:
        wire(levels[0][1], 0.3, (x, start), (x, levels[0][0]))
    nodes = list(xs)
    previous = None
    for y, layer in levels:
        if previous:
            for x in nodes:
                if previous[1] != layer:
                    via(x, previous[0], previous[1], layer)
                wire(layer, 0.3, (x, previous[0]), (x, y))
        pairs = list(zip(nodes[::2], nodes[1::2]))
        for left, right in pairs:
            wire(layer, 0.3, (left, y), (right, y))
        nodes = [(left + right) / 2 for left, right in pairs]
        previous = y, layer
    return nodes[0], previous[0]


def feed(name, xc, units, line):
    """One bias feed: the replica units' trees, matched rppds under the rf device, the follower beside them.
    line is the height of the feed's reference line, which comes in on Metal3."""
    sizes = FEEDS[name]
    lb, lf = snap(length(sizes["rb"]) * 1e6), snap(length(2e3) * 1e6)
    ln = snap(length(sizes["n"] * (2e3 + sizes["rb"]) * 8 / 9, b=9) * 1e6)
    le = snap(length(sizes["rdeg"] * 8 / 9, 2e-6) * 1e6)

    # rep from the bases, remit from the emitters, both below the row; rcol from the collectors
    # above it, dropping between the second and third unit of each side to a bar below
    rep = tree([x - 0.6 for x in units], Y - 1.2, [(Y - 2.2, M1), (Y - 3.0, M1), (Y - 3.8, M1)])
    remit = tree([x + 0.5 for x in units], Y, [(Y - 4.6, M2), (Y - 5.4, M2), (Y - 6.2, M2)])
    rcol = tree(units, Y + 1.2, [(Y + 2.2, M1), (Y + 3.0, M1), (Y - 7.0, M3)])

    # matched rppds side by side: Rb, Rf, N*(Rf+Rb), Re. A gap of 0.4 um keeps each salicide
    # block off its neighbour's contact head, which would otherwise lengthen the shorter rppd,
    # and one implant and one block over the group leave no notch between unequal lengths.
    x0 = xc + 0.5
    rb = rppd(x0, TOP - lb, 0.5, lb)
    rf = rppd(x0 + 0.9, TOP - lf, 0.5, lf)
    rn = rppd(x0 + 8.42, TOP, 0.5, ln, b=9, turn=180)
    re = rppd(x0 + 8.82, TOP - le, 2.0, le)
    bottom = TOP - max(lb, lf, ln, le) - 0.61
    for layer in ((14, 0), (111, 0)):
        rect(layer, x0 - 0.18, bottom, x0 + 11.0, TOP + 0.61)

    # follower and its rppds
    fx = xc + 8.3
    fy = TOP - 3.5
    _, fol_b, _ = npn(fx + 11, fy, 1)
    ll, lc, li = (snap(length(r, b=b) * 1e6) for r, b in ((43e3, 1), (sizes["rc"], 0), (1e3, 0)))
    rl = rppd(fx + 6.68, TOP, 0.5, ll, b=1, turn=180)
    rc = rppd(fx + 15, TOP - lc, 0.5, lc)
    ri = rppd(fx + 12.5, TOP - 19.5, 0.5, li)

    # tree roots down to Rn, Re and Rd
    x, y = rep
    wire(M1, 0.3, (x, y), (x, Y - 5.0), (center(rn[1])[0], Y - 5.0), center(rn[1]))
    x, y = remit
    wire(M2, 0.3, (x, y), (x, Y - 7.6), (center(re[1])[0], Y - 7.6), center(re[1]))
    via(*center(re[1]), M1, M2)
    x, y = rcol
    via(x, y, M3, M4)
    rd_x = fx + 4.25
    wire(M4, 0.4, (x, y), (x, Y - 8.0), (rd_x, Y - 8.0))

    # flt between Rf and Rb
    x, y = center(rf[0])
    wire(M1, 0.46, (x, y), (x, center(rb[0])[1]), (center(rb[0])[0], center(rb[0])[1]))
    flt = (center(rb[0])[0], min(center(rb[0])[1] - 3.2, TOP - 15.5))
    wire(M1, 0.46, center(rb[0]), flt)

    # Re to ground, up over its own body to the bus
    x, y = center(re[0])
    wire(M1, 1.0, (x, y), (x, Y - 16))
    via(x, Y - 16, M1, M3, 1.0, 1.0)

    # fe on Metal3 from Rf and the replica's base rppd to the bleed and the follower, kept off
    # the rppds' heads, where rep and remit go down, and away from c1 above
    x1, y1 = center(rf[1])
    x2, _ = center(rn[0])
    wire(M1, 0.3, (x1, y1), (x2, y1))
    via(x1, y1, M1, M3)
    via(center(rl[0])[0], y1, M1, M3)
    via(fx + 11, fy, M2, M3)
    wire(M3, 0.4, (x1, y1), (x1, y1 - 1.2), (fx + 11, y1 - 1.2), (fx + 11, fy))
    wire(M3, 0.4, (center(rl[0])[0], y1), (center(rl[0])[0], y1 - 1.2))

    # bleed to ground
    x, y = center(rl[1])
    wire(M1, 0.46, (x, y), (x, Y - 16))
    via(x, Y - 16, M1, M3)

    # fcol
    x, y = center(rc[1])
    wire(M1, 0.3, (x, y), (fx + 12.5, y), (fx + 12.5, fy + 1.13), (fx + 11.5, fy + 1.13))

    # fb: follower base, Ri
    rect(M1, fx + 10.7, TOP - 21.3, fx + 11.3, fol_b.top)
    wire(M1, 0.3, center(ri[1]), (fx + 11, center(ri[1])[1]))
    via(fx + 11, TOP - 21, M1, M2, 0.6, 0.6)

    # below the bus: the diode stack in place of Rd, then the feed's switches, charge path and
    # hand-over sense, with the ninth unit beside their lower row
    bx = fx + 21.7
    sx = bx + 1.25
    stack = [npn(sx + dx, sy, 10) for sy in (STACK_Y - 8, STACK_Y) for dx in (0, 24.2)]
    for (collector, base, emitter), strap in zip(stack, (sx - 2.25, sx + 21.95) * 2):
        wire(M1, 0.3, (strap, base.center().y), (strap, collector.center().y))
        wire(M1, 0.24, (strap, base.center().y), (base.left + 0.3, base.center().y))
        wire(M1, 0.24, (strap, collector.center().y), (collector.left + 0.3, collector.center().y))
        via(emitter.center().x, emitter.center().y, M2, M4, 6.0, 0.8)
        wire(M4, 0.6, (emitter.center().x, emitter.center().y), (emitter.center().x, STACK_Y - 4))
    wire(M1, 0.3, (sx - 2.25, STACK_Y - 4), (sx + 21.95, STACK_Y - 4))
    wire(M1, 0.3, (sx - 2.25, STACK_Y - 8), (sx - 2.25, STACK_Y))
    wire(M1, 0.3, (sx + 21.95, STACK_Y - 8), (sx + 21.95, STACK_Y))
    wire(M4, 0.6, (rd_x, Y - 8), (rd_x, STACK_Y - 4), (stack[1][2].center().x, STACK_Y - 4))
    wire(M2, 0.6, (fx + 11, TOP - 21), (sx - 2.25, TOP - 21))
    via(sx - 2.25, TOP - 21, M1, M2)

    qx, qy = bx + 56, LOGIC_Y + 4
    q_collector, q_base, q_emitter = npn(qx, qy, 1)
    rect(M1, qx - 0.9, q_collector.bottom, qx - 0.5, qy + 1.8)
    rect(M1, qx + 0.5, qy - 1.8, qx + 0.9, q_base.top)
    pins = [("rep", center(rn[1])[0], center(rn[1])[1], M1, M4), ("remit", center(re[1])[0], center(re[1])[1], M2, M4),
            ("fb", bx - 1.0, TOP - 21, M1, M4), ("fcol", fx + 16.2, center(rc[1])[1], M1, M5),
            ("fsup", center(rc[0])[0], center(rc[0])[1], M1, M4),
            ("qcol", qx - 0.7, qy + 1.6, M1, M4), ("rep", qx + 0.7, qy - 1.6, M1, M4), ("remit", qx, qy, M2, M4),
            ("rx", bx - 3.6, center(ri[0])[1], M2, M4), ("iref", bx - 3.6, line, M3, M2)]
    wire(M1, 0.3, center(rc[1]), (fx + 16.2, center(rc[1])[1]))

    # Ri's lower end over to the column that it shares with the reference line, on another layer
    via(*center(ri[0]), M1, M2)
    wire(M2, 0.3, center(ri[0]), (bx - 3.6, center(ri[0])[1]))
    devices, leak = feed_devices(sizes)

    # the leak chain's drain and gate rise to the block's tracks right of its lower row, or its
    # gate goes left to the feed's supply riser
    gate = leak[0][2]
    taps = {"cmp": bx + 43.5}
    if gate != "vcc":
        taps[gate] = bx + 34.0
    block = logic(bx, LOGIC_Y, devices, pins, ENDS + ("pchg", "chout"), taps=taps)
    row = logic(bx, LEAK_Y, leak, taps=dict(taps, vcc=bx - 2.5) if gate == "vcc" else taps)
    for net, column in taps.items():
        via(column, row["tracks"][net], M3, M4)
        wire(M4, 0.3, (column, row["tracks"][net]), (column, block["tracks"][net]))
        via(column, block["tracks"][net], M3, M4)
    if gate == "vcc":
        via(bx - 2.5, row["tracks"]["vcc"], M3, M4)

    # latch MIMs: cmp's over the leak row, grounded on its substrate tie, and busy's over the
    # PMOS row, its bottom plate on the n-well tie and its top plate out to busy's column
    x, y = bx + 14.6, LEAK_Y + 0.1
    x2, y2 = mims(x, y, LATCH_MIM, 1, 1)
    via(bx + 18.3, LEAK_Y + 0.5, M1, M5)
    column, track = taps["cmp"], row["tracks"]["cmp"]
    via(column, track, M3, TM1)
    rect(TM1, x2, y - 0.1, column + 0.95, y2 + 0.1)
    rect(TM1, column - 0.95, y - 0.1, column + 0.95, track + 0.95)
    x = bx + 22.6
    x2, y2 = mims(x, block["p_source"] + 0.7 - LATCH_MIM, LATCH_MIM, 1, 1)
    via(bx + 25.6, block["p_source"] + 1.0, M1, M5)
    column, y = block["edge"]["busy"], block["tracks"]["busy"]
    via(column, y, M5, TM1)
    rect(TM1, x2, y2 - 2.0, column + 0.95, y2)
    rect(TM1, column - 0.95, y - 0.95, column + 0.95, y2)

    labels = {"fb": (M1, fx + 11, TOP - 13.5), "fe": (M3, fx + 5, center(rf[1])[1] - 1.2),
              "rep": (M1, center(rn[1])[0], Y - 7), "flt": (M1, flt[0], flt[1] + 1),
              "fcol": (M1, fx + 12.5, TOP - 1), "rcol": (M4, rd_x, Y - 9),
              "remit": (M2, center(re[1])[0], Y - 8.4)}
    for net in block["tracks"]:
        if net not in ("vcc", "vss", "rep", "remit", "fb", "fcol") + ENDS:
            labels[net] = (M3, block["spans"][net][0] + 0.1, block["tracks"][net])
    for net in row["tracks"]:
        if net not in labels and net not in ("vcc", "vss") + ENDS:
            labels[net] = (M3, row["spans"][net][0] + 0.1, row["tracks"][net])
    for net, (layer, x, y) in labels.items():
        label(layer, f"{name}/{net}", x, y)

    # ties: the n-well tie down to the feed's supply line, the substrate ties up to the ground bus
    rect(M1, bx - 3.0, block["top"] - 1.2, bx + 0.5, block["top"] - 0.3)
    rect(M1, bx - 4.8, LOGIC_Y + 0.1, bx + 0.5, LOGIC_Y + 0.9)
    rect(M1, bx - 4.8, LEAK_Y + 0.1, bx + 0.5, LEAK_Y + 0.9)
    rect(M1, bx - 4.8, LEAK_Y + 0.1, bx - 4.0, LOGIC_Y + 0.9)
    via(bx - 4.4, LOGIC_Y + 0.5, M1, M5)
    wire(M5, 0.62, (bx - 4.4, LOGIC_Y + 0.5), (bx - 4.4, Y - 16))
    via(bx - 4.4, Y - 16, M3, M5)
    return dict(flt=flt, fb=(fx + 11, TOP - 21), iref=(bx - 3.6, line), vcc=(bx - 2.5, block["top"] - 0.75),
                base=center(rb[1]), edge=block["edge"], tracks=block["tracks"], right=block["right"])


def feed_devices(sizes):
    """The feed's hv MOS, as in the schematic: switches, clamp, charge path, hand-over sense and latch,
    then the latch's leak chain, which is drawn in a row of its own."""
    devices = [("p", "fsup", "off", "vcc", 10, 0.45, 1), ("p", "fcol", "on", "fb", 4, 0.45, 1),
               ("p", "fb", "ready", "chout", 4, 0.45, 1), ("p", "lead", "pchg", "vcc", 0.3, sizes["lead"], 1),
               ("p", "rep", "ready", "lead", 0.3, 0.45, 1), ("p", "qtop", "qtop", "vcc", 2, 1, 1),
               ("p", "cmp", "qtop", "vcc", sizes["sense"] * 2, 1, 1), ("p", "cmp", "busy", "vcc", 0.5, 2, 1),
               ("p", "busy", "cmp", "vcc", 2, 0.45, 1), ("p", "ready", "busy", "vcc", 2, 0.45, 1),
               ("p", "rx", "busy", "iref", 80, 0.45, 8),
               ("n", "fcol", "off", "fb", 2, 0.45, 1), ("n", "fb", "clamp", "vss", 4, 0.45, 1),
               ("n", "pchg", "iref", "cbs", 0.6, 2, 1), ("n", "cbs", "busy", "vss", 1, 0.45, 1),
               ("n", "qtop", "fb", "qcol", 2, 1, 1),
               ("n", "cmp", "bias", "thr", 1, 2, 1), ("n", "thr", "busy", "vss", 1, 0.45, 1),
               ("n", "cmp", "clamp", "vss", 2, 0.45, 1),
               ("n", "busy", "cmp", "vss", 1, 0.45, 1), ("n", "ready", "busy", "vss", 1, 0.45, 1),
               ("n", "iref", "iref", "dds", 1, 2, 1), ("n", "dds", "busy", "vss", 2, 0.45, 1),
               ("n", "iref", "clamp", "vss", 4, 0.45, 1)]
    leak = [("n", "cmp", "vcc", "leak1", 0.3, 10, 1), ("n", "leak1", "vcc", "leak2", 0.3, 10, 1),
            ("n", "leak2", "vcc", "vss", 0.3, 10, 1)]
    return devices, leak


def charge_mirror(x, y, columns):
    """A feed's charge mirror, XMCD beside XMCO in one n-well, with pchg and chout out to the
    Metal5 columns given and the n-well tie on TopMetal1 to control's supply riser."""
    devices = [("p", "pchg", "pchg", "vcc", 20, 1, 2), ("p", "chout", "pchg", "vcc", 240, 1, 24)]
    pins = [(net, column, LINES[line], M4, M5) for net, (line, column) in columns.items()]
    block = logic(x, y, devices, pins)
    rect(M1, x - 2.0, block["top"] - 1.2, x + 0.5, block["top"] - 0.3)
    supply = (x - 1.5, block["top"] - 0.75)
    via(*supply, M1, TM1)
    wire(TM1, 2, supply, (CONTROL_VCC, supply[1]))
    via(CONTROL_VCC, supply[1], M4, TM1)
    return block


# bottom band: compensation and filter capacitors of both feeds on one ground sheet
cc_in = FEEDS["xfeed_in"]["cc"] / 6
cc_out = FEEDS["xfeed_out"]["cc"] / 6
cc_in_top = mims(6, 6, round(side(cc_in) * 1e6, 3), 3, 2)
cc_out_x = cc_in_top[0] + 10
cc_out_top = mims(cc_out_x, 6, round(side(cc_out) * 1e6, 3), 3, 2)
cf_in_top = mims(6, CF_Y, round(side(FEED_CF) * 1e6, 3), 2, 1)
cf_out_top = mims(130, CF_Y, round(side(FEED_CF) * 1e6, 3), 2, 1)
rect(M5, cc_in_top[0] - 2, 40, cc_out_x + 1, 100)
rect(M5, 20, 140, 40, CF_Y + 2)
rect(M5, 150, 140, 170, CF_Y + 2)
rect(M5, 377, 50, WIDTH - 3, 70)

# ground: risers at both edges, the bus under the rf row into both, and the sheets
rect(M5, 0, 0, 6, 444)
rect(M5, WIDTH - 6, 0, WIDTH, 444)
rect(M3, 7, BUS[0], WIDTH - 7, BUS[1])
for x in (8, WIDTH - 8):
    via(x, Y - 16, M3, M5, 1.0, 1.0)
rect(M5, 6, Y - 16.5, 8.5, Y - 15.5)
rect(M5, WIDTH - 8.5, Y - 16.5, WIDTH - 6, Y - 15.5)
for x, w in ((XC1 - 35, 10), (XC1 + 25, 4), (XC3 - 35, 10), (XC3 + 25, 10)):
    place("ptap1", x, Y - 16.5, w=um(w * 1e-6), l="1u")
    for i in range(int(w)):
        via(x + 0.5 + i, Y - 16, M1, M3)

# input stage: Q1's halves side by side between the replica's two groups, Q2 above them
units_in, (q1a, q1b) = matched_row(XC1, Q1)
q2_c, q2_b, q2_e = npn(XC1 - PITCH * (Q2 - 1) / 2, Y + 7.5, Q2)
rect(M1, q1a[0].right - 0.3, q1a[0].bottom, q1b[0].left + 0.3, q1a[0].top)
via((q2_e.left + q2_e.right) / 2, q1a[0].center().y, M1, M2, q2_e.width() - 0.4, 0.3)
rect(M2, q2_e.left, q1a[0].bottom, q2_e.right, q2_e.top)

# e1 up to its coil landing over Q1, one stack on each half
for half in (q1a, q1b):
    via(half[2].center().x, Y, M2, TM2)
rect(TM2, XC1 - 8.4, Y - 4, XC1 + 8.4, Y + 4)

# b1 from the middle of the two base strips down on Metal5, past the ballast, to Cin's bottom plate
rect(M1, q1a[1].right - 0.3, Y - 1.6, q1b[1].left + 0.3, q1a[1].top)
via(XC1, Y - 1.4, M1, M5)
rect(M5, XC1 - 0.5, Y - 21, XC1 + 0.5, Y - 1.09)
cin_x = XC1 - 3 - CIN
mims(cin_x, Y - 20 - CIN, CIN, 1, 1)
rect(M5, XC1 - 3, Y - 21, XC1 + 0.5, Y - 19.9)
rect(TM2, cin_x + 2, Y - 46, cin_x + 10, Y - 38)
via(cin_x + 6, Y - 42, TM1, TM2, 4, 4)

feed_in = feed("xfeed_in", XC1, units_in, IREF1_Y)
via(*feed_in["base"], M1, M5)

# input cascode base: four units on one plate over the left group, short strap to Q2
plate_in = XC1 - 10.3 - (2 * CBASE + 1.2)
x2, _ = mims(plate_in, Y + 4.4, CBASE, 2, 2)
wire(M1, 0.48, (q2_b.left + 0.2, q2_b.center().y), (XC1 - 9, q2_b.center().y))
via(XC1 - 9, Y + 6.2, M1, TM1)
rect(TM1, x2, Y + 5.2, XC1 - 8.2, Y + 7.2)
rect(M5, 6, Y + 8, plate_in, Y + 12)

# c1: Q2's collector to Rload1, its coil landing and Cis
cis_x = XC1 + 45
wire(M1, 0.44, (q2_c.left + 0.2, q2_c.center().y), (XC1 + 12, q2_c.center().y))
via(XC1 + 11.5, q2_c.center().y, M1, TM2, 1.9, 1.9)
rect(TM2, XC1 + 8.5, Y + 6, XC1 + 14.5, Y + 12)
rect(TM1, XC1 + 10.5, Y + 9, XC1 + 12.5, Y - 6)
rect(TM1, XC1 + 10.5, Y - 6, cis_x + 1, Y - 4)
rload1 = rppd(XC1 - 2.625, Y + 14, *RLOAD1)
rect(M1, XC1 - 2.425, q2_c.bottom, XC1 - 1.825, center(rload1[0])[1])

# vcc1: Rload1 up to the bypass above, where the coil lands
vcc1_x = XC1 - 2.125
via(vcc1_x, center(rload1[1])[1] + 0.9, M1, TM1, 1.9, 1.9)
wire(M1, 0.6, center(rload1[1]), (vcc1_x, center(rload1[1])[1] + 0.9))
rect(TM1, vcc1_x - 1, Y + 16, vcc1_x + 1, Y + 63)

# interstage: c1 on the top plate of Cis, b3 on the bottom plate
mims(cis_x, Y - 6, CIS, 1, 1)

# output stage: Q3 between the replica's two groups, Q4 above it
units_out, (q3,) = matched_row(XC3, (Q3,))
q3_c, q3_b, q3_e = q3
q4_c, q4_b, q4_e = npn(XC3 - PITCH * (Q4 - 1) / 2, Y + 7.5, Q4)
via((q4_e.left + q4_e.right) / 2, q3_c.center().y, M1, M2, q4_e.width() - 0.4, 0.3)
rect(M2, q4_e.left, q3_c.bottom, q4_e.right, q4_e.top)

# b3 along Metal5 over the left group into the middle of Q3's base strip, and down to the ballast
rect(M1, XC3 - 0.3, Y - 1.7, XC3 + 0.3, q3_b.top)
via(XC3, Y - 1.4, M1, M5)
rect(M5, cis_x + 7.8, Y - 1.9, XC3 + 0.5, Y - 0.9)
rect(M5, XC3 - 0.5, TOP, XC3 + 0.5, Y - 0.9)

# e3 on Metal4 through the channel to the degeneration rppd, then to ground
e3_x = XC3 - 3
re3 = rppd(XC3 - 5.5, TOP - RE3[1], *RE3)
via(e3_x, Y, M2, M4, 2.0, 0.4)
wire(M4, 1.0, (e3_x, Y), (e3_x, center(re3[1])[1]))
via(e3_x, center(re3[1])[1], M1, M4, 2.0, 0.3)
wire(M1, 1.0, (e3_x, center(re3[0])[1]), (e3_x, Y - 16))
via(e3_x, Y - 16, M1, M3, 1.0, 1.0)

feed_out = feed("xfeed_out", XC3, units_out, IREF2_Y)
via(*feed_out["base"], M1, M5)

# output cascode base, its plate grounded up a Metal5 strip to the top sheet
plate_out = XC3 - 11.8 - (2 * CBASE + 1.2)
x2, _ = mims(plate_out, Y + 4.4, CBASE, 2, 2)
wire(M1, 0.48, (q4_b.left + 0.2, q4_b.center().y), (XC3 - 10.475, q4_b.center().y))
via(XC3 - 10.475, Y + 6.2, M1, TM1)
rect(TM1, x2, Y + 5.2, XC3 - 9.675, Y + 7.2)
rect(M5, plate_out - 4.6, Y + 20, plate_out - 0.1, 382)

# c2: Q4's collector to Rload2, its coil landing and Cout
cout_x = XC3 + 41
c2_x = XC3 + 10.025
wire(M1, 0.44, (q4_c.left + 0.2, q4_c.center().y), (c2_x + 0.5, q4_c.center().y))
via(c2_x, q4_c.center().y, M1, TM2, 1.9, 1.9)
rect(TM2, c2_x - 3, Y + 6, c2_x + 3, Y + 12)
rect(TM1, c2_x, Y + 8, cout_x + 5, Y + 10)
rect(TM1, cout_x + 3, Y + 10, cout_x + 5, Y + 4)
rload2 = rppd(XC3 - 4.475, Y + 14, *RLOAD2)
rect(M1, XC3 - 3.775, q4_c.bottom, XC3 - 3.175, center(rload2[0])[1])
vcc2_x = XC3 - 3.475
via(vcc2_x, center(rload2[1])[1] + 0.9, M1, TM1, 1.9, 1.9)
wire(M1, 0.6, center(rload2[1]), (vcc2_x, center(rload2[1])[1] + 0.9))
rect(TM1, vcc2_x - 1, Y + 16, vcc2_x + 1, Y + 63)

# Cout and the output landing, Rout to ground
mims(cout_x, Y - 4, COUT, 1, 1)
rect(M5, cout_x + 8, Y - 1, cout_x + 14.7, Y + 1)
via(cout_x + 14.2, Y, M5, TM2, 2, 2)
rect(TM2, cout_x + 11.2, Y - 3, cout_x + 17.2, Y + 3)
rout = rppd(cout_x + 13.7, Y - 12, *ROUT)
wire(M1, 0.46, center(rout[1]), (cout_x + 13.95, Y - 5.5))
via(cout_x + 13.95, Y - 5.5, M1, M5)
rect(M5, cout_x + 13.6, Y - 5.8, cout_x + 14.7, Y)
wire(M1, 0.46, center(rout[0]), (cout_x + 13.95, Y - 16))
via(cout_x + 13.95, Y - 16, M1, M3)

# feed links: filter and compensation arrays, references, supply
for links, array_top in ((feed_in, cf_in_top), (feed_out, cf_out_top)):
    x, y = links["flt"]
    via(x, y, M1, TM1)
    wire(TM1, 2, (x, y), (x + 3, y), (x + 3, array_top[1]))

x, y = feed_in["fb"]
wire(M2, 0.6, (x, y), (x, CF_Y - 4.5))
rect(TM1, x - 1, cc_in_top[1], x + 1, CF_Y - 3)
via(x, CF_Y - 4.5, M2, TM1)
x, y = feed_out["fb"]
wire(M2, 0.6, (x, y), (x, CF_Y - 4), (cc_out_x + 5, CF_Y - 4), (cc_out_x + 5, cc_out_top[1] + 3.5))
rect(TM1, cc_out_x + 4, cc_out_top[1], cc_out_x + 6, cc_out_top[1] + 5.5)
via(cc_out_x + 5, cc_out_top[1] + 3.5, M2, TM1)

# references and supply pass below Cin, so that neither runs under b1. The output feed's pass
# below its leak row, its supply down on Metal5 across the control lines to the line at VCC_Y.
for links, edge, name in ((feed_in, 0, "iref1"), (feed_out, WIDTH, "iref2")):
    x, y = links["iref"]
    rect(M3, x + (0.31 if edge < x else -0.31), y - 1, edge, y + 1)
    label(M3, name, abs(edge - 1), y)
    label(M3, name, abs(edge - 1), y)

x, y = feed_in["vcc"]
via(x, y, M1, M4)
wire(M4, 1, (x, y), (x, 238))
wire(M4, 2, (x, 238), (3, 238), (3, 450))
via(3, 450, M4, TM2, 2, 2)
x, y = feed_out["vcc"]
via(x, y, M1, M4)
wire(M4, 1, (x, y), (x, LEAK_Y + 1.0))
via(x, LEAK_Y + 1.0, M4, M5, 1, 1)
wire(M5, 1, (x, LEAK_Y + 1.0), (x, VCC_Y))
via(x, VCC_Y, M4, M5, 1, 1)
wire(M4, 2, (x, VCC_Y), (WIDTH - 3, VCC_Y), (WIDTH - 3, 450))
via(WIDTH - 3, 450, M4, TM2, 2, 2)


# cascode bias of each stage, above its base capacitors
def cascode_bias(x, y, sheet_top, tab_x):
    """Two rppds and two diode-connected npn13G2 above a base's capacitors."""
    upper = rppd(x, y, *RCASCODE, b=1)
    lower = rppd(x + 4, y, *RCASCODE, b=2)
    diodes = [npn(x + 14, y + 4, 1), npn(x + 24, y + 4, 1)]

    # cas from the capacitor plate to both rppds
    rect(TM1, tab_x - 1, sheet_top, tab_x + 1, y - 1.5)
    via(tab_x, y - 2.5, M1, TM1)
    cas_y = center(upper[1])[1]
    wire(M1, 0.3, center(upper[1]), (center(lower[0])[0], cas_y))
    wire(M1, 0.3, (x + 2.25, cas_y), (x + 2.25, y - 2.5), (tab_x, y - 2.5))

    # stack and middle nodes, each diode with its base tied to its collector
    for (collector, base, _), bar in zip(diodes, (x + 11.75, x + 21.75)):
        wire(M1, 0.3, (bar, base.center().y), (bar, collector.center().y))
        wire(M1, 0.24, (bar, base.center().y), (base.left + 0.3, base.center().y))
        wire(M1, 0.24, (bar, collector.center().y), (collector.left + 0.3, collector.center().y))
    wire(M1, 0.3, center(lower[1]), (x + 11.75, center(lower[1])[1]), (x + 11.75, diodes[0][1].center().y))
    via(x + 21.75, y + 4, M1, M2)
    wire(M2, 0.6, (x + 14, y + 4), (x + 21.75, y + 4))

    # lower diode's emitter to the ground sheet above, upper rppd's left end to vcc
    via(x + 24, y + 4, M2, M5)
    wire(M5, 2, (x + 24, y + 4), (x + 24, 383))
    via(*center(upper[0]), M1, M4)
    return center(upper[0])


def divider_cut(x, y):
    """The hv PMOS that cuts a divider at its top: sources up to the n-well tie, drains down."""
    device = mos("p", x, y, *CUT)
    tie = device["source_edge"]
    place("ntap1", x, tie + 0.3, w=um((device["right"] - x) * 1e-6), l="1u")
    rect(NWELL, x - 0.62, y - 0.62, device["right"] + 0.62, tie + 1.54)
    rect(M1, x, device["source"], device["right"], tie + 1.2)
    via(*device["gate"], M1, M2)
    via(device["rows"][1] + 0.08, device["drain"], M1, M4)
    via(x + 1.5, tie + 0.8, M1, M4)
    return device["gate"], (device["rows"][1] + 0.08, device["drain"]), (x + 1.5, tie + 0.8)


# input divider: the cut in the corner above it, fed from the left edge
top1 = cascode_bias(plate_in - 4, Y + 42, Y + 37.6, plate_in + 2)
gate, drain, supply = divider_cut(12, 392)
wire(M4, 0.6, top1, (6, top1[1]), (6, drain[1]), drain)
wire(M4, 0.6, supply, (3, supply[1]))
wire(M2, 0.3, gate, (9, gate[1]), (9, TRACKS["off1"]))
via(9, TRACKS["off1"], M2, M3)

# output divider: the cut left of it, fed along the bypass's lower edge from the left edge
top2 = cascode_bias(plate_out + 4, Y + 42, Y + 37.6, plate_out + 10)
gate, drain, supply = divider_cut(90, 366)
wire(M4, 0.6, drain, (108, drain[1]), (108, top2[1]), top2)
wire(M4, 0.6, supply, (70, supply[1]), (70, 437), (3, 437))
wire(M2, 0.3, gate, (88, gate[1]), (88, TRACKS["off2"]))
via(88, TRACKS["off2"], M2, M3)

# top band: coil bypasses and the damped pad decoupling on one ground sheet
mims(46, 382, CBYPASS, 1, 1)
mims(110, 382, CBYPASS, 1, 1)

# Lc1 and Lc2 land on their bypasses' top plates, so no strap lies in series with a coil
for x in (vcc1_x, vcc2_x):
    via(x, 389, TM1, TM2, 6, 6)
mims(176, 382, CBYPASS, 4, 1)
rect(M5, 6, 382, 46, 386)
rect(M5, 104, 382, 110, 440)
rect(M5, 168, 382, 176, 440)
rect(M5, 410, 382, WIDTH - 6, 386)
rect(TM2, 0, 446, WIDTH, 456)
label(TM2, "vcc", 10, 451)

# supply headers under the bus, each with its discharge beside it
HEADER_Y = 442.5


def header(x, plate, head, off):
    """An hv PMOS header from the bus (sources, up) to a bypass's top plate (drains, down), with
    its n-well tie on the left and the discharge NMOS with its substrate tie on the right."""
    w, l, ng = HEADER
    device = mos("p", x, HEADER_Y, w, l, ng, bar=0.6)

    # the tie runs along the source bar, so that no p+ area lies far from it (rule LU.a)
    tie = device["source_edge"]
    place("ntap1", x, tie, w=um((device["right"] - x) * 1e-6), l="1u")
    rect(NWELL, x - 0.62, HEADER_Y - 0.62, device["right"] + 0.62, tie + 1.24)
    rect(M1, x, device["source"] - 0.3, device["right"], tie + 0.9)

    # many stacks on each bar keep the bars short
    source_y = device["source"]
    drain_y = device["drain"]
    for row in device["rows"][2::6]:
        via(row + 0.08, source_y, M1, TM2, 0.6, 0.6)
    drains = [row + 0.08 for row in device["rows"][1::6] if plate[0] + 1 < row < plate[1] - 1 and row > x + 2]
    for row in drains:
        via(row, drain_y, M1, TM1, 0.6, 0.6)
    rect(TM1, drains[0] - 0.95, 439.5, drains[-1] + 0.95, drain_y + 0.95)

    # discharge: drain on the header's drain bar, source and tie to the ground strip below
    dx = device["right"] + 1.8
    w, l, ng = DISCHARGE
    discharge = mos("n", dx, HEADER_Y, w, l, ng)
    rect(TGO, device["right"], HEADER_Y - 0.84, dx, HEADER_Y + w / ng + 0.52)
    rect(M1, device["rows"][-2], drain_y - 0.3, discharge["rows"][1] + 0.16, drain_y + 0.3)
    ptap(discharge["right"] + 0.6, HEADER_Y, 2)
    rect(M1, discharge["rows"][0], discharge["source"] - 0.2, discharge["right"] + 1.52, discharge["source"] + 0.2)
    rect(M1, discharge["right"] + 0.68, HEADER_Y + 1, discharge["right"] + 1.52, discharge["source"] + 0.2)
    ground = (discharge["right"] + 1.1, HEADER_Y + 1.0)
    via(*ground, M1, M5)

    # gates down to the control lines under the bypasses
    gx, gy = device["gate"]
    via(gx, gy, M1, M2)
    wire(M2, 0.3, (gx, gy), (gx - 1.1, gy), (gx - 1.1, TRACKS[head]))
    via(gx - 1.1, TRACKS[head], M2, M3)
    gx, gy = discharge["gate"]
    via(gx, gy, M1, M2)
    wire(M2, 0.3, (gx, gy), (gx, TRACKS[off]))
    via(gx, TRACKS[off], M2, M3)
    return ground


for net, y in TRACKS.items():
    wire(M3, 0.3, (8, y), (RISERS[net], y))
for x, y in (header(26, (45.9, 104.1), "head1", "off1"), header(101, (109.9, 168.1), "head2", "off2")):
    rect(M5, x - 0.31, 382, x + 0.31, y + 0.31)
damp = rppd(250, 443, *RDAMP)
rect(TM1, 250, 439, 250 + RDAMP[0], 443.5)
for i in range(6):
    via(252.5 + 5 * i, center(damp[0])[1], M1, TM1)
rect(M1, 250, center(damp[1])[1], 250 + RDAMP[0], 449)
for i in range(6):
    via(252.5 + 5 * i, 448.2, M1, TM2, 2, 2)


# control: the en pull-down chain below the ground bus, the rest in two blocks right of the
# output stage. Nets between the blocks and down to the feeds run on Metal5 columns, and the
# feeds' nets reach the columns along Metal4 lines under the feeds.
COLUMNS = {net: 350 + 1.2 * i for i, net in enumerate(
    ("enb", "on1", "clamp", "bias", "busy_in", "busy_out", "off1", "off2", "on2"))}
COLUMNS["en"] = 395.0
LINES = {net: 221 + 1.2 * i for i, net in enumerate(
    ("clamp", "bias", "off1", "on1", "busy_in", "off2", "on2", "busy_out", "pchg_in", "chout_in",
     "pchg_out", "chout_out"))}
CONTROL_X = 222.0
# the blocks' supply comes up from the output feed's supply line, clear of the ground riser
CONTROL_VCC = 410.0


def ties(block, x, y, bottom_gap=0.0):
    """Metal1 from a block's two ties out to its left edge, where the stacks go."""
    rect(M1, x - 2.0, block["top"] - 1.2, x + 0.5, block["top"] - 0.3)
    rect(M1, x - 3.2, y + 0.1, x + 0.5, y + 0.9)
    return (x - 1.5, block["top"] - 0.75), (x - 2.7, y + 0.5)


chain_x = 250.0
stages = 12
pull = [("n", "en" if i == 0 else f"p{i}", "vcc", "vss" if i == stages - 1 else f"p{i + 1}", 0.3, 10, 1)
        for i in range(stages)]
chain = logic(chain_x, LOGIC_Y, pull, ends={"en": COLUMNS["en"], "vcc": chain_x + 12.5 * stages + 1.0})
_, ground = ties(chain, chain_x, LOGIC_Y)
via(*ground, M1, M5)
wire(M5, 0.62, ground, (ground[0], Y - 16))
via(ground[0], Y - 16, M3, M5)
x = chain["edge"]["vcc"]
via(x, chain["tracks"]["vcc"], M3, M4)
wire(M4, 0.3, (x, chain["tracks"]["vcc"]), (x, VCC_Y))
via(COLUMNS["en"], chain["tracks"]["en"], M3, M5)

# block A: input buffer, clamp driver and the charge bias with its npn13G2 and rppd
a_y = Y - 10.5
a_devices = [("p", "enb", "en", "vcc", 2, 0.45, 1), ("p", "enp", "enb", "vcc", 2, 0.45, 1),
             ("p", "cl1", "enp", "vcc", 4, 0.45, 1), ("p", "clamp", "on1", "cl1", 4, 0.45, 1),
             ("p", "vp", "enb", "vcc", 4, 0.45, 1), ("p", "na", "pg", "vp", 16, 2, 2),
             ("p", "pg", "pg", "vp", 16, 2, 2), ("p", "casc", "pg", "vp", 4, 2, 1),
             ("p", "bias", "pg", "vp", 16, 2, 2), ("p", "cl1", "arm", "vcc", 4, 0.45, 1),
             ("p", "armb", "vss", "vcc", 0.3, 10, 1), ("p", "arm", "armb", "vcc", 2, 0.45, 1),
             ("n", "enb", "en", "vss", 1, 0.45, 1), ("n", "enp", "enb", "vss", 1, 0.45, 1),
             ("n", "clamp", "enp", "cl2", 2, 0.45, 1), ("n", "clamp", "on1", "vss", 2, 0.45, 1),
             ("n", "pg", "casc", "nc", 4, 2, 1), ("n", "pg", "enp", "st", 0.3, 10, 1),
             ("n", "st", "enp", "vss", 0.3, 10, 1), ("n", "bias", "bias", "vss", 2, 2, 1),
             ("n", "bias", "enb", "vss", 1, 0.45, 1), ("n", "casc", "casc", "mid", 4, 2, 1),
             ("n", "mid", "mid", "vss", 4, 2, 1), ("n", "cl2", "arm", "vss", 2, 0.45, 1),
             ("n", "armb", "bias", "vss", 2, 2, 1), ("n", "arm", "armb", "vss", 1, 0.45, 1),
             ("n", "pg", "armb", "su", 1, 2, 1), ("n", "su", "enp", "vss", 1, 0.45, 1)]
a_pins = []
npn_y = a_y + 4.5
for qx, (collector, base, emitter), nx in ((308, ("na", "na", "vss"), 1), (316, ("nc", "na", "ne"), 8)):
    c, b, _ = npn(qx, npn_y, nx)
    rect(M1, qx - 0.9, c.bottom, qx - 0.5, npn_y + 1.8)
    rect(M1, qx + 0.5, npn_y - 1.8, qx + 0.9, b.top)
    a_pins += [(collector, qx - 0.7, npn_y + 1.6, M1, M4), (base, qx + 0.7, npn_y - 1.6, M1, M4),
               (emitter, qx, npn_y, M2, M4)]
rs = rppd(348, npn_y - 2.5, 1.0, snap(length(2690, 1e-6) * 1e6), turn=90)
a_pins += [("ne", center(rs[0])[0], center(rs[0])[1], M1, M4), ("vss", center(rs[1])[0], center(rs[1])[1], M1, M4)]
for net in ("on1", "clamp", "bias"):
    a_pins.append((net, COLUMNS[net], LINES[net], M4, M5))
block_a = logic(CONTROL_X, a_y, a_devices, a_pins,
                ends={"en": COLUMNS["en"], "enb": COLUMNS["enb"], "vss": CONTROL_X - 4.0})
supply, ground = ties(block_a, CONTROL_X, a_y)
via(*ground, M1, M3)
wire(M3, 0.4, ground, (ground[0], Y - 16))
via(CONTROL_X - 4.0, block_a["tracks"]["vss"], M3, M4)
wire(M4, 0.3, (CONTROL_X - 4.0, block_a["tracks"]["vss"]), (CONTROL_X - 4.0, a_y + 0.5), (ground[0], a_y + 0.5))
via(ground[0], a_y + 0.5, M3, M4)
via(*supply, M1, TM1)
wire(TM1, 2, supply, (CONTROL_VCC, supply[1]))
via(CONTROL_VCC, supply[1], M4, TM1)
for net in ("en", "enb"):
    via(COLUMNS[net], block_a["tracks"][net], M3, M5)
wire(M5, 0.62, (COLUMNS["en"], chain["tracks"]["en"]), (COLUMNS["en"], block_a["tracks"]["en"]))

# en lands on TopMetal2 at the right edge
en_y = block_a["tracks"]["en"]
wire(M5, 0.62, (COLUMNS["en"], en_y), (WIDTH - 8, en_y))
via(WIDTH - 8, en_y, M5, TM2, 2, 2)

# block B: both stages' on and off sequence, the header drivers and the delay MIM
b_y = block_a["top"] + 1.0
b_devices = [("p", "a1", "enb", "vcc", 4, 0.45, 1), ("p", "a2", "busy_in", "a1", 4, 0.45, 1),
             ("p", "on1", "off2", "a2", 4, 0.45, 1), ("p", "off1", "on1", "vcc", 2, 0.45, 1),
             ("p", "head1", "on1", "vcc", 10, 0.45, 1), ("p", "d1", "enb", "vcc", 4, 0.45, 1),
             ("p", "on2", "busy_out", "d1", 4, 0.45, 1), ("p", "off2", "on2", "vcc", 2, 0.45, 1),
             ("p", "head2", "on2", "vcc", 10, 0.45, 1),
             ("n", "on1", "enb", "vss", 0.3, 4, 1), ("n", "on1", "busy_in", "vss", 0.3, 4, 1),
             ("n", "on1", "off2", "vss", 0.3, 4, 1), ("n", "off1", "on1", "vss", 1, 0.45, 1),
             ("n", "head1", "on1", "vss", 0.3, 15, 1), ("n", "on2", "enb", "vss", 1, 0.45, 1),
             ("n", "on2", "busy_out", "vss", 1, 0.45, 1), ("n", "off2", "on2", "vss", 1, 0.45, 1),
             ("n", "head2", "on2", "vss", 0.3, 15, 1)]
delay = snap(11.5)
delay_x = 318.0
b_pins = [("enb", COLUMNS["enb"], block_a["tracks"]["enb"], M5, M5),
          ("on1", COLUMNS["on1"], block_a["tracks"]["on1"], M5, M5),
          ("on1", delay_x + delay + 2.5, b_y + 4, TM1, M5)]
for net in ("busy_in", "busy_out", "off1", "off2", "on2"):
    b_pins.append((net, COLUMNS[net], LINES[net], M4, M5))
block_b = logic(CONTROL_X, b_y, b_devices, b_pins, ends={net: RISERS[net] for net in RISERS})
supply, ground = ties(block_b, CONTROL_X, b_y)
via(*ground, M1, M5)
wire(M5, 0.62, ground, (ground[0], Y - 16))
via(ground[0], Y - 16, M3, M5)
via(*supply, M1, TM1)
wire(TM1, 2, supply, (CONTROL_VCC, supply[1]))
via(CONTROL_VCC, supply[1], M4, TM1)
wire(M4, 1.0, (CONTROL_VCC, VCC_Y), (CONTROL_VCC, supply[1]))
for net, x in RISERS.items():
    via(x, block_b["tracks"][net], M3, M4)
    wire(M4, 0.3, (x, block_b["tracks"][net]), (x, TRACKS[net]))
    via(x, TRACKS[net], M3, M4)

# the delay MIM: top plate out to its stack on the right, bottom plate down to the ground bus
mims(delay_x, b_y + 2, delay, 1, 1)
rect(TM1, delay_x + delay, b_y + 3, delay_x + delay + 3.5, b_y + 5)
rect(M5, delay_x - 2.6, b_y + 1.4, delay_x, b_y + 3)
wire(M5, 0.62, (delay_x - 2.3, b_y + 2), (delay_x - 2.3, Y - 16))
via(delay_x - 2.3, Y - 16, M3, M5)

# the charge mirrors above the en chain, the input feed's first, each with its own two columns
MIRROR_X = 266.0
for i, net in enumerate(("pchg_in", "chout_in", "pchg_out", "chout_out")):
    COLUMNS[net] = MIRROR_X - 3.0 - 1.2 * i
mirror_in = charge_mirror(MIRROR_X, 256.0, {net: (f"{net}_in", COLUMNS[f"{net}_in"]) for net in ("pchg", "chout")})
mirror_out = charge_mirror(MIRROR_X, mirror_in["top"] + 2.0,
                           {net: (f"{net}_out", COLUMNS[f"{net}_out"]) for net in ("pchg", "chout")})

# the feeds' nets: Metal5 drops from their tracks' ends to Metal4 lines out to the columns
LINKS = {
    "xfeed_in": dict(off="off1", on="on1", clamp="clamp", bias="bias", busy="busy_in", pchg="pchg_in", chout="chout_in"),
    "xfeed_out": dict(off="off2", on="on2", clamp="clamp", bias="bias", busy="busy_out", pchg="pchg_out",
                      chout="chout_out"),
}
starts = {}
for links, names in ((feed_in, LINKS["xfeed_in"]), (feed_out, LINKS["xfeed_out"])):
    for net, column in links["edge"].items():
        y = links["tracks"][net]
        line = names[net]
        via(column, y, M3, M5)
        wire(M5, 0.62, (column, y), (column, LINES[line]))
        via(column, LINES[line], M4, M5)
        starts[line] = min(starts.get(line, column), column)
for line, y in LINES.items():
    wire(M4, 0.6, (starts[line], y), (COLUMNS[line], y))

label(M3, "xcontrol/enb", CONTROL_X + 0.5, block_a["tracks"]["enb"])
label(M3, "xcontrol/enp", CONTROL_X + 0.5, block_a["tracks"]["enp"])
for net in ("on1", "on2", "head1", "head2", "clamp", "bias", "busy_in", "busy_out"):
    label(M3, net, CONTROL_X + 0.5, (block_b if net in block_b["tracks"] else block_a)["tracks"][net])
for net in ("off1", "off2"):
    label(M3, net, 8.5, TRACKS[net])

# ports
label(TM2, "in", cin_x + 6, Y - 42)
label(TM2, "e1", XC1, Y)
label(TM2, "c1", XC1 + 11.5, Y + 9)
label(TM2, "vcc1", vcc1_x, 389)
label(TM2, "c2", c2_x, Y + 9)
label(TM2, "vcc2", vcc2_x, 389)
label(TM2, "out", cout_x + 14.2, Y)
label(TM2, "en", WIDTH - 8, en_y)
label(M5, "vss", 3, 200)

# inner nets, so that probes still find them when the match fails
label(M5, "b1", XC1, Y - 12)
label(M5, "b3", cis_x + 10, Y - 1.4)
label(TM1, "cas1", XC1 - 9.5, Y + 6.2)
label(TM1, "cas2", XC3 - 11, Y + 6.2)
label(TM1, "damp", 265, 441)
label(M2, "xstage1/mid", XC1, Y + 4)
label(M2, "xstage2/mid", XC3, Y + 4)
label(M4, "xstage2/e3", e3_x, Y - 3)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
