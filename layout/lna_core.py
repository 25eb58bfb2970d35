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
    "xfeed_in": dict(n=48, rb=8e3, rdeg=1010, cc=40e-12),
    "xfeed_out": dict(n=44, rb=5e3, rdeg=2927, cc=24e-12),
}
FEED_CF = 5e-12
REPLICA = 1

Q1, Q2, Q3, Q4 = 10, 6, 8, 8
CIN, CIS, COUT = 31.5, 11.9, 8.2
CBASE = 16.0
CBYPASS = 58.0
RLOAD1 = (1.0, 0.81)
RLOAD2 = (2.0, 0.86)
RE3 = (5.0, 0.52)
ROUT = (0.5, 3.65)
RSUPPLY = (20.0, 0.5)
RDAMP = (30.0, 0.54)
RCASCODE = (0.5, 15.4)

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


# floorplan: the rf spine runs left to right at Y, the feeds hang below it over
# their capacitor arrays, and the supply bypasses lie along the top
Y = 320.0
WIDTH = 420.0
BUS = (Y - 18, Y - 14)


def feed(name, rx, q_base):
    """One bias feed: replica at (rx, Y) beside its rf device, matched rppds under both."""
    sizes = FEEDS[name]
    top_y = Y - 6.5
    lb, lf = snap(length(sizes["rb"]) * 1e6), snap(length(2e3) * 1e6)
    ln = snap(length(sizes["n"] * (2e3 + sizes["rb"]), b=9) * 1e6)
    le = snap(length(sizes["rdeg"], 2e-6) * 1e6)

    npn(rx, Y, REPLICA)
    fx = rx + 1.85 * (REPLICA - 1)

    # matched rppds side by side: Rb, Rf, N*(Rf+Rb), Re. A gap of 0.4 um keeps each salicide
    # block off its neighbour's contact head, which would otherwise lengthen the shorter rppd,
    # and one implant and one block over the group leave no notch between unequal lengths.
    x0 = rx - 10.5
    rb = rppd(x0, top_y - lb, 0.5, lb)
    rf = rppd(x0 + 0.9, top_y - lf, 0.5, lf)
    rn = rppd(x0 + 8.42, top_y, 0.5, ln, b=9, turn=180)
    re = rppd(x0 + 8.82, top_y - le, 2.0, le)
    bottom = top_y - max(lb, lf, ln, le) - 0.61
    for layer in ((14, 0), (111, 0)):
        rect(layer, x0 - 0.18, bottom, x0 + 11.0, top_y + 0.61)

    # rf and rep to the bases, remit to the replica emitter
    x, y = center(rb[1])
    rect(M1, x - 0.23, y, x + 0.23, q_base.top)
    x, y = center(rn[1])
    wire(M1, 0.46, (x, y), (x, Y - 1.14))
    wire(M1, 0.3, (x, Y - 1.14), (rx - 0.5, Y - 1.14))
    x, y = center(re[1])
    via(x, y, M1, M2)
    wire(M2, 0.6, (x, y), (x, Y))

    # flt between Rf and Rb
    x, y = center(rf[0])
    wire(M1, 0.46, (x, y), (x, center(rb[0])[1]), (center(rb[0])[0], center(rb[0])[1]))
    flt = (center(rb[0])[0], min(center(rb[0])[1] - 3.2, Y - 22))
    wire(M1, 0.46, center(rb[0]), flt)

    # Re to ground
    x, y = center(re[0])
    wire(M1, 1.0, (x, y), (x, Y - 16))
    via(x, Y - 16, M1, M3, 1.0, 1.0)

    # follower and its rppds
    _, fol_b, _ = npn(fx + 11, Y - 10, 1)
    ld, ll, lc, li = (snap(length(r, b=b) * 1e6) for r, b in ((10e3, 0), (43e3, 1), (27e3, 0), (1e3, 0)))
    rd = rppd(fx + 4, top_y - ld, 0.5, ld)
    rl = rppd(fx + 6.68, top_y, 0.5, ll, b=1, turn=180)
    rc = rppd(fx + 15, top_y - lc, 0.5, lc)
    ri = rppd(fx + 12.5, Y - 26, 0.5, li)

    # rcol
    x, y = center(rd[1])
    wire(M1, 0.46, (x, y), (x, Y + 1.13))
    wire(M1, 0.3, (x, Y + 1.13), (fx + 0.5, Y + 1.13))

    # fe on Metal3 from Rf and the replica's base rppd to the bleed and the follower
    x1, y1 = center(rf[1])
    x2, _ = center(rn[0])
    wire(M1, 0.3, (x1, y1), (x2, y1))
    via(x1, y1, M1, M3)
    via(center(rl[0])[0], y1, M1, M3)
    via(fx + 11, Y - 10, M2, M3)
    wire(M3, 0.4, (x1, y1), (fx + 11, y1), (fx + 11, Y - 10))

    # bleed to ground
    x, y = center(rl[1])
    wire(M1, 0.46, (x, y), (x, Y - 16))
    via(x, Y - 16, M1, M3)

    # fcol
    x, y = center(rc[1])
    wire(M1, 0.3, (x, y), (fx + 12.5, y), (fx + 12.5, Y - 8.87), (fx + 11.5, Y - 8.87))

    # fb: follower base, Rd, Ri
    rect(M1, fx + 10.7, Y - 27.8, fx + 11.3, fol_b.top)
    wire(M1, 0.3, center(rd[0]), (fx + 11, center(rd[0])[1]))
    wire(M1, 0.3, center(ri[1]), (fx + 11, center(ri[1])[1]))
    via(fx + 11, Y - 27.5, M1, M2, 0.6, 0.6)

    labels = {"fb": (M1, fx + 11, Y - 20), "fe": (M3, fx + 5, top_y + 0.28), "rep": (M1, center(rn[1])[0], Y - 4),
              "flt": (M1, flt[0], flt[1] + 1), "fcol": (M1, fx + 12.5, Y - 7.5),
              "rcol": (M1, center(rd[1])[0], Y - 3), "remit": (M2, center(re[1])[0], Y - 3)}
    for net, (layer, x, y) in labels.items():
        label(layer, f"{name}/{net}", x, y)

    return dict(flt=flt, fb=(fx + 11, Y - 27.5), iref=center(ri[0]), vcc=center(rc[0]))


# bottom band: compensation and filter capacitors of both feeds on one ground sheet
cc_in = FEEDS["xfeed_in"]["cc"] / 6
cc_out = FEEDS["xfeed_out"]["cc"] / 6
cc_in_top = mims(6, 6, round(side(cc_in) * 1e6, 3), 3, 2)
cc_out_top = mims(220, 6, round(side(cc_out) * 1e6, 3), 3, 2)
cf_in_top = mims(6, 150, round(side(FEED_CF) * 1e6, 3), 2, 1)
cf_out_top = mims(130, 150, round(side(FEED_CF) * 1e6, 3), 2, 1)
rect(M5, 208, 40, 221, 100)
rect(M5, 20, 140, 40, 152)
rect(M5, 150, 140, 170, 152)
rect(M5, 377, 50, WIDTH - 3, 70)

# ground: risers at both edges, the bus under the rf row, and the sheets
rect(M5, 0, 0, 6, 444)
rect(M5, WIDTH - 6, 0, WIDTH, 444)
rect(M3, 46, BUS[0], WIDTH - 7, BUS[1])
via(47, Y - 16, M3, M5, 1.0, 1.0)
via(WIDTH - 8, Y - 16, M3, M5, 1.0, 1.0)
rect(M5, WIDTH - 8.5, Y - 16.5, WIDTH - 6, Y - 15.5)
rect(M5, 46, Y - 17, 48, Y - 2)
rect(M5, 43, Y - 3.5, 48, Y - 1)
for x, w in ((49, 10), (104, 4)):
    place("ptap1", x, Y - 16.5, w=um(w * 1e-6), l="1u")
    for i in range(int(w)):
        via(x + 0.5 + i, Y - 16, M1, M3)

# input stage
q1_c, q1_b, _ = npn(50, Y, Q1)
q2_c, q2_b, q2_e = npn(50, Y + 7.5, Q2)
via((q2_e.left + q2_e.right) / 2, q1_c.center().y, M1, M2, q2_e.width() - 0.4, 0.3)
rect(M2, q2_e.left, q1_c.bottom, q2_e.right, q2_e.top)

# Cin: in on the top plate, b1 on the bottom plate, brought to Q1's base on Metal5 and Metal1
mims(8, Y - 46, CIN, 1, 1)
rect(TM2, 10, Y - 34, 18, Y - 26)
via(14, Y - 30, TM1, TM2, 4, 4)
rect(M5, 39, Y - 16, 45.35, Y - 4.7)
via(44.5, Y - 5, M1, M5, 0.7, 0.6)
rect(M1, 44.0, Y - 5.3, 45.0, q1_b.top)
rect(M1, 44.0, q1_b.top - 0.6, q1_b.left + 0.3, q1_b.top)

# e1 up to its coil landing over Q1
for x in (51.5, 56.5):
    via(x, Y, M2, TM2, 0.4, 0.4)
rect(TM2, 49, Y - 4, 59, Y + 4)

# input feed, its replica one ring's width right of Q1
feed_in = feed("xfeed_in", 50 + 1.85 * (Q1 - 1) + 7.35, q1_b)

# input cascode base: four units on one short strap
x2, _ = mims(10, Y - 1, CBASE, 2, 2)
wire(M1, 0.48, (q2_b.left + 0.2, q2_b.center().y), (46, q2_b.center().y))
via(46, Y + 6.2, M1, TM1)
rect(TM1, x2, Y + 5.2, 46.8, Y + 7.2)
rect(M5, 6, Y + 8, 10, Y + 12)

# c1: Q2's collector to Rload1, its coil landing and Cis
wire(M1, 0.44, (q2_c.left + 0.2, q2_c.center().y), (64.5, q2_c.center().y))
via(64, q2_c.center().y, M1, TM2, 1.9, 1.9)
rect(TM2, 61, Y + 6, 67, Y + 12)
rect(TM1, 63, Y + 9, 65, Y - 6)
rect(TM1, 63, Y - 6.5, 95, Y - 4.5)
rload1 = rppd(52, Y + 14, *RLOAD1)
rect(M1, 52.2, q2_c.bottom, 52.8, center(rload1[0])[1])

# vcc1: Rload1 up to the bypass above, where the coil lands
via(52.5, center(rload1[1])[1] + 0.9, M1, TM1, 1.9, 1.9)
wire(M1, 0.6, center(rload1[1]), (52.5, center(rload1[1])[1] + 0.9))
rect(TM1, 51.5, Y + 16, 53.5, Y + 63)

# interstage: c1 on the top plate of Cis, b3 on the bottom plate
mims(92, Y - 18, CIS, 1, 1)
rect(M5, 103, Y - 7, 107.8, Y - 4.7)
via(107.5, Y - 5, M1, M5, 0.6, 0.6)

# output stage
q3_c, q3_b, _ = npn(112, Y, Q3)
rect(M1, 107.0, Y - 5.3, 108.0, q3_b.top)
rect(M1, 107.0, q3_b.top - 0.6, q3_b.left + 0.3, q3_b.top)
q4_c, q4_b, q4_e = npn(112, Y + 7.5, Q4)
via((q4_e.left + q4_e.right) / 2, q3_c.center().y, M1, M2, q4_e.width() - 0.4, 0.3)
rect(M2, q4_e.left, q3_c.bottom, q4_e.right, q4_e.top)

# e3 through the degeneration rppd to ground
re3 = rppd(112, Y - 7.5, *RE3)
via(114.5, Y, M2, M3)
wire(M3, 0.4, (114.5, Y), (114.5, center(re3[1])[1]))
via(114.5, center(re3[1])[1], M1, M3)
wire(M1, 1.0, (113, center(re3[0])[1]), (113, Y - 16))
via(113, Y - 16, M1, M3, 1.0, 1.0)

# output feed
feed_out = feed("xfeed_out", 112 + 1.85 * (Q3 - 1) + 8.05, q3_b)

# output cascode base
x2, _ = mims(70, Y + 2, CBASE, 2, 2)
wire(M1, 0.48, (q4_b.left + 0.2, q4_b.center().y), (108, q4_b.center().y))
via(108, Y + 6.2, M1, TM1)
rect(TM1, x2, Y + 5.2, 108.8, Y + 7.2)
rect(M5, 64, Y + 20, 70, Y + 24)
rect(M5, 64, Y + 20, 68.5, 382)

# c2: Q4's collector to Rload2, its coil landing and Cout
wire(M1, 0.44, (q4_c.left + 0.2, q4_c.center().y), (129, q4_c.center().y))
via(128.5, q4_c.center().y, M1, TM2, 1.9, 1.9)
rect(TM2, 125.5, Y + 6, 131.5, Y + 12)
rect(TM1, 128.5, Y + 8, 157, Y + 10)
rect(TM1, 155, Y + 10, 157, Y + 4)
rload2 = rppd(114, Y + 14, *RLOAD2)
rect(M1, 114.7, q4_c.bottom, 115.3, center(rload2[0])[1])
via(115, center(rload2[1])[1] + 0.9, M1, TM1, 1.9, 1.9)
wire(M1, 0.6, center(rload2[1]), (115, center(rload2[1])[1] + 0.9))
rect(TM1, 114, Y + 16, 116, Y + 63)

# Cout and the output landing, Rout to ground
mims(152, Y - 4, COUT, 1, 1)
rect(M5, 160, Y - 1, 166, Y + 1)
via(165.5, Y, M5, TM2, 2, 2)
rect(TM2, 162.5, Y - 3, 168.5, Y + 3)
rout = rppd(165, Y - 12, *ROUT)
wire(M1, 0.46, center(rout[1]), (165.25, Y - 5.5))
via(165.25, Y - 5.5, M1, M5)
rect(M5, 164.9, Y - 5.8, 166, Y)
wire(M1, 0.46, center(rout[0]), (165.25, Y - 16))
via(165.25, Y - 16, M1, M3)

# feed links: filter and compensation arrays, references, supply
x, y = feed_in["flt"]
via(x, y, M1, TM1)
rect(TM1, x - 1, y, x + 1, cf_in_top[1])
x, y = feed_out["flt"]
via(x, y, M1, TM1)
rect(TM1, x - 1, y, x + 1, 210)
rect(TM1, x - 1, 210, 136, 212)
rect(TM1, 134, 212, 136, cf_out_top[1])

x, y = feed_in["fb"]
wire(M2, 0.6, (x, y), (x, 145.5))
rect(TM1, x - 1, cc_in_top[1], x + 1, 147)
via(x, 145.5, M2, TM1)
x, y = feed_out["fb"]
wire(M2, 0.6, (x, y), (x, 146), (225, 146), (225, 114))
rect(TM1, 224, cc_out_top[1], 226, 116)
via(225, 114, M2, TM1)

x, y = feed_in["iref"]
via(x, y, M1, M4)
wire(M4, 0.6, (x, y), (x, 268))
via(x, 268, M3, M4)
wire(M3, 2, (x, 268), (0, 268))
label(M3, "iref1", 1, 268)
x, y = feed_out["iref"]
via(x, y, M1, M4)
wire(M4, 0.6, (x, y), (x, 268))
via(x, 268, M3, M4)
wire(M3, 2, (x, 268), (WIDTH, 268))
label(M3, "iref2", WIDTH - 1, 268)

x, y = feed_in["vcc"]
via(x, y, M1, M4)
wire(M4, 2, (3, y), (x, y))
x, y = feed_out["vcc"]
via(x, y, M1, M4)
wire(M4, 2, (x, y), (WIDTH - 3, y))
wire(M4, 2, (3, 259), (3, 450))
wire(M4, 2, (WIDTH - 3, 259), (WIDTH - 3, 450))
via(3, 450, M4, TM2, 2, 2)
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


vcc_bias1 = cascode_bias(6, Y + 40, Y + 32.2, 12)
wire(M4, 0.6, vcc_bias1, (3, vcc_bias1[1]))
vcc_bias2 = cascode_bias(74, Y + 41, Y + 35.2, 80)
wire(M4, 0.6, vcc_bias2, (70, vcc_bias2[1]), (70, 446))
via(70, 446, M1, M4)

# top band: coil bypasses and the damped pad decoupling on one ground sheet
mims(46, 382, CBYPASS, 1, 1)
mims(110, 382, CBYPASS, 1, 1)

# Lc1 and Lc2 land on their bypasses' top plates, so no strap lies in series with a coil
for x in (52.5, 115):
    via(x, 389, TM1, TM2, 6, 6)
mims(176, 382, CBYPASS, 4, 1)
rect(M5, 6, 382, 46, 386)
rect(M5, 104, 382, 110, 440)
rect(M5, 168, 382, 176, 440)
rect(M5, 410, 382, WIDTH - 6, 386)
rect(TM2, 0, 446, WIDTH, 456)
label(TM2, "vcc", 10, 451)

# 10 ohm feeds from the bus into the two bypasses, then the damping rppd into Cd
for x in (60, 124):
    supply = rppd(x, 443, *RSUPPLY)
    rect(TM1, x, 439, x + RSUPPLY[0], 443.5)
    for i in range(4):
        via(x + 2.5 + 5 * i, center(supply[0])[1], M1, TM1)
    rect(M1, x, center(supply[1])[1], x + RSUPPLY[0], 449)
    for i in range(4):
        via(x + 2.5 + 5 * i, 448.2, M1, TM2, 2, 2)
damp = rppd(250, 443, *RDAMP)
rect(TM1, 250, 439, 250 + RDAMP[0], 443.5)
for i in range(6):
    via(252.5 + 5 * i, center(damp[0])[1], M1, TM1)
rect(M1, 250, center(damp[1])[1], 250 + RDAMP[0], 449)
for i in range(6):
    via(252.5 + 5 * i, 448.2, M1, TM2, 2, 2)

# ports
label(TM2, "in", 14, Y - 30)
label(TM2, "e1", 54, Y)
label(TM2, "c1", 64, Y + 9)
label(TM2, "vcc1", 52.5, 389)
label(TM2, "c2", 128.5, Y + 9)
label(TM2, "vcc2", 115, 389)
label(TM2, "out", 165.5, Y)
label(M5, "vss", 3, 200)

# inner nets, so that probes still find them when the match fails
label(M5, "b1", 42, Y - 10)
label(M5, "b3", 105, Y - 6)
label(TM1, "cas1", 45, Y + 6.2)
label(TM1, "cas2", 106, Y + 6.2)
label(TM1, "damp", 265, 441)
label(M2, "xstage1/mid", 55, Y + 4)
label(M2, "xstage2/mid", 118, Y + 4)
label(M3, "xstage2/e3", 114.5, Y - 3)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
