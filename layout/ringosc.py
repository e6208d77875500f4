#!/usr/bin/env python3
# Drawn core of ringosc, six equal node slices of stage, latch, tap, varactors and bank column
import math
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ringosc")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def spread(first, last, pitch):
    """Cut positions from first to last, evenly and on the 5 nm grid; pitch is kept 20 nm above the rule."""
    count = int(math.floor((last - first) / pitch + 1e-9)) + 1
    if count == 1:
        return [first]
    step = (last - first) / (count - 1)
    return [first + round(k * step / 0.005) * 0.005 for k in range(count)]


# cuts and their landing pads
def licon(x, y):
    square("licon", x, y, 0.085)


def via1(x, y):
    square("via", x, y, 0.075)
    square("met1", x, y, 0.16)
    square("met2", x, y, 0.16)


def via2(x, y):
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.185)
    square("met3", x, y, 0.185)


def via3(x, y):
    square("via3", x, y, 0.1)
    square("met3", x, y, 0.19)
    square("met4", x, y, 0.165)


def poly_contact(x, y):
    square("licon", x, y, 0.085)
    square("npc", x, y, 0.185)
    box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square("mcon", x, y, 0.085)
    square("met1", x, y, 0.16)


# implant bands: every strip of diffusion or tap in the stage records its rows and type
strips = []
SD = 0.29


def mos(dl, y0, w, l, fingers, gate_x, kind, contacts=None):
    """Fingers across x, stacked in y, joined by a poly bar at gate_x.

    kind is "n", "p" or "switch", an nfet of the bank whose select implant is drawn beside it.
    Returns the centres of the source/drain rows and of the first gate contact.
    """
    dr = dl + w
    height = fingers * l + (fingers + 1) * SD
    box("diff", dl, y0, dr, y0 + height)
    if kind != "switch":
        strips.append((y0, y0 + height, "p" if kind == "p" else "n"))
    rows = [y0 + k * (SD + l) + SD / 2 for k in range(fingers + 1)]
    gates = [y0 + SD + k * (SD + l) for k in range(fingers)]
    left, right = (gate_x - 0.15, dr + 0.13) if gate_x < dl else (dl - 0.13, gate_x + 0.15)
    for y in gates:
        box("poly", left, y, right, y + l)
    if contacts is None:
        contacts = [(gates[0] + gates[-1] + l) / 2]
    bar_low = min(gates[0], min(contacts) - 0.165)
    bar_high = max(gates[-1] + l, max(contacts) + 0.165)
    box("poly", gate_x - 0.15, bar_low, gate_x + 0.15, bar_high)
    for y in contacts:
        poly_contact(gate_x, y)
    positions = spread(dl + 0.075, dr - 0.245, 0.36)
    for y in rows:
        for x in positions:
            licon(x + 0.085, y)
        box("li", positions[0] - 0.08, y - 0.085, positions[-1] + 0.25, y + 0.085)
    return rows, contacts[0]


def bar(x, rows, low=None, high=None):
    """A 0.32 um first-metal bar on a column of contacts, from low to high."""
    for y in rows:
        square("mcon", x, y, 0.085)
    low = min(rows) - 0.145 if low is None else low
    high = max(rows) + 0.145 if high is None else high
    box("met1", x - 0.16, low, x + 0.16, high)


def rail(y0, x1, x2, kind):
    """A tap strip under a first-metal rail (kind 'p' for substrate, 'n' for n-well)."""
    box("tap", x1, y0, x2, y0 + 0.41)
    strips.append((y0, y0 + 0.41, kind))
    for x in spread(x1 + 0.12, x2 - 0.29, 0.36):
        licon(x + 0.085, y0 + 0.205)
    box("li", x1 + 0.04, y0 + 0.12, x2 - 0.04, y0 + 0.29)
    for x in spread(x1 + 0.12, x2 - 0.29, 0.68):
        square("mcon", x + 0.085, y0 + 0.205, 0.085)


# block outline
SLICE = 6.0
XS = 1.2
WIDTH = XS * 2 + 6 * SLICE
# Slices and ring tracks go in order of phase, 60 degrees apart, so that neighbouring
# tracks move nearly together and their coupling costs little.
NODES = ["s1p", "s2n", "s3p", "s1n", "s2p", "s3n"]
INPUT = {"s1p": "s3p", "s2p": "s1p", "s3p": "s2p", "s1n": "s3n", "s2n": "s1n", "s3n": "s2n"}
OTHER = {"s1p": "s1n", "s1n": "s1p", "s2p": "s2n", "s2n": "s2p", "s3p": "s3n", "s3n": "s3p"}
TAPPED = {"s1p": "ck", "s1n": "ckb"}

# rows of the stage, bottom to top
Y_VI, Y_BAR_LOW, Y_CV, Y_BAR_HIGH, Y_VP = 0.78, 1.30, 1.85, 20.00, 20.55
VI_FINGER, VP_FINGER, BAR = 18.0, 8.0, 0.42
Y_NV, Y_LATCH_N, Y_N0, Y_INV_N, Y_N1, Y_TAP_N = 21.03, 21.74, 22.77, 23.48, 24.95, 25.66
Y_JOG, Y_WELL, Y_TAP_P, Y_P0, Y_INV_P, Y_P1, Y_LATCH_P, Y_WELL_TOP = 26.57, 26.79, 27.07, 28.10, 28.81, 31.16, 31.87, 33.32
Y_TRACK = 34.0
TRACK_PITCH = 1.5
Y_BANK = 42.9
BANK_PITCH = 5.82
UNITS = 15
HEIGHT = Y_BANK + UNITS * BANK_PITCH + 0.5
track_y = {node: Y_TRACK + k * TRACK_PITCH for k, node in enumerate(NODES)}
track_top = Y_TRACK + (len(NODES) - 1) * TRACK_PITCH

# x of the vertical lines in a slice: gate lines just left of their devices, the node on the right
X_IN, X_OTHER, X_NODE, X_SPINE = 1.58, 0.4, 5.44, 4.55
DR = 5.6


def column(x, low, high):
    """Source or drain column of a vertical finger: cuts every 0.72 um, each with its own
    small li pad, under a first-metal bar, so that little li runs beside the gate."""
    for y in spread(low + 0.145, high - 0.145, 0.72):
        licon(x, y)
        box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        square("mcon", x, y, 0.085)


def varactor(xl, low, width, fingers):
    """Vertical fingers of length 0.5 from low to low + width; returns gate and column centres."""
    right = xl + fingers * 0.5 + (fingers + 1) * SD
    box("diff", xl, low, right, low + width)
    strips.append((low, low + width, "n"))
    gates = [xl + SD + k * (SD + 0.5) + 0.25 for k in range(fingers)]
    columns = [xl + SD / 2 + k * (SD + 0.5) for k in range(fingers + 1)]
    for x in columns:
        column(x, low, low + width)
    return gates, columns


def stage(x0, node):
    # Varactors as vertical fingers, gate on the node and channel on the control lines:
    # vp is one finger of 8 um, vi three of 18 um. A vi finger is 36 squares of poly
    # (1.7 kohm) against up to 75 fF, so it is contacted at both ends, on a first-metal
    # strap at the top and an li strap at the bottom. That gives 11 to 15 ps, about 1% of
    # the 1.25 ns period. The vp finger is fed from the top only (about 14 ps).
    vp_gates, vp_columns = varactor(x0 + 0.35, Y_CV + VI_FINGER - VP_FINGER, VP_FINGER, 1)
    vi_gates, vi_columns = varactor(x0 + 1.70, Y_CV, VI_FINGER, 3)
    for x in vi_gates:
        box("poly", x - 0.25, Y_BAR_LOW, x + 0.25, Y_BAR_HIGH + BAR)
    for x in vp_gates:
        box("poly", x - 0.25, Y_CV + VI_FINGER - VP_FINGER - 0.13, x + 0.25, Y_BAR_HIGH + BAR)
    for x in vi_columns:
        box("met1", x - 0.13, Y_VI, x + 0.13, Y_CV + VI_FINGER)
    for x in vp_columns:
        box("met1", x - 0.13, Y_CV + VI_FINGER - VP_FINGER, x + 0.13, Y_VP + 0.32)

    # gate bars, both ends of every vi finger
    low_y, high_y = Y_BAR_LOW + BAR / 2, Y_BAR_HIGH + BAR / 2
    box("poly", vi_gates[0] - 0.25, Y_BAR_LOW, x0 + X_NODE + 0.165, Y_BAR_LOW + BAR)
    box("poly", vp_gates[0] - 0.25, Y_BAR_HIGH, x0 + X_NODE + 0.165, Y_BAR_HIGH + BAR)
    for x in vi_gates + [x0 + X_NODE]:
        licon(x, low_y)
        poly_contact(x, high_y)
    licon(vp_gates[0], high_y)
    box("li", vp_gates[0] - 0.165, high_y - 0.165, vp_gates[0] + 0.165, high_y + 0.165)
    box("npc", vp_gates[0] - 0.185, high_y - 0.185, x0 + X_NODE + 0.185, high_y + 0.185)
    box("npc", vi_gates[0] - 0.185, low_y - 0.185, x0 + X_NODE + 0.185, low_y + 0.185)
    box("li", vi_gates[0] - 0.165, low_y - 0.085, x0 + X_NODE + 0.165, low_y + 0.085)
    poly_contact(x0 + X_NODE, low_y)
    box("met1", vi_gates[0] - 0.16, high_y - 0.16, x0 + X_NODE + 0.16, high_y + 0.16)
    via1(x0 + X_NODE, low_y)
    via1(x0 + X_NODE, high_y)
    node_low = low_y

    # latch, inverter and tap nfets
    rows, gate = mos(x0 + DR - 2.06, Y_LATCH_N, 2.06, 0.15, 1, x0 + X_OTHER, "n")
    bar(x0 + DR - 1.9, rows[1:], high=Y_N0 + 0.2)
    bar(x0 + DR - 0.16, rows[:1])
    via1(x0 + DR - 0.16, rows[0])
    via1(x0 + X_OTHER, gate)
    other_low = gate
    rows, gate = mos(x0 + DR - 2.75, Y_INV_N, 2.75, 0.15, 2, x0 + X_IN, "n")
    bar(x0 + DR - 2.59, rows[0::2], low=Y_N0 + 0.2, high=Y_N1 + 0.2)
    bar(x0 + DR - 0.16, rows[1:2], low=rows[1] - 0.185, high=rows[1] + 0.185)
    via1(x0 + DR - 0.16, rows[1])
    via1(x0 + X_IN, gate)
    in_low = gate
    rows, gate = mos(x0 + 4.1, Y_TAP_N, 1.0, 0.15, 1, x0 + X_NODE, "n")
    bar(x0 + 4.94, rows[:1], low=Y_N1 + 0.2)
    bar(x0 + 4.26, rows[1:], low=rows[1] - 0.145, high=Y_JOG + 0.32)
    via1(x0 + X_NODE, gate)

    # tap output across the well edge
    box("met1", x0 + 3.1, Y_JOG, x0 + 4.42, Y_JOG + 0.32)
    if node in TAPPED:
        label("met1", TAPPED[node], x0 + 3.76, Y_JOG + 0.16)

    # tap, inverter and latch pfets
    rows, gate = mos(x0 + 3.1, Y_TAP_P, 2.0, 0.15, 1, x0 + X_NODE, "p")
    bar(x0 + 4.94, rows[1:], high=Y_P0 + 0.2)
    bar(x0 + 3.26, rows[:1], low=Y_JOG)
    via1(x0 + X_NODE, gate)
    rows, gate = mos(x0 + DR - 3.665, Y_INV_P, 3.665, 0.15, 3, x0 + X_IN, "p")
    bar(x0 + DR - 2.59, rows[0::2], low=Y_P0 + 0.2, high=Y_P1 + 0.2)
    bar(x0 + DR - 0.16, rows[1::2])
    via1(x0 + DR - 0.16, rows[1])
    via1(x0 + DR - 0.16, rows[3])
    via1(x0 + X_IN, gate)
    rows, gate = mos(x0 + DR - 4.12, Y_LATCH_P, 4.12, 0.15, 1, x0 + X_OTHER, "p")
    bar(x0 + DR - 1.9, rows[:1], low=Y_P1 + 0.2)
    bar(x0 + DR - 0.16, rows[1:2], low=rows[1] - 0.185, high=rows[1] + 0.185)
    via1(x0 + DR - 0.16, rows[1])
    via1(x0 + X_OTHER, gate)

    # vertical lines up to the ring tracks, all of one length
    for x, low, net in ((X_IN, in_low, INPUT[node]), (X_OTHER, other_low, OTHER[node]), (X_NODE, node_low, node)):
        box("met2", x0 + x - 0.16, low - 0.16, x0 + x + 0.16, track_top + 0.2)
        via2(x0 + x, track_y[net])


def bank(x0, node):
    # met4 spine over the top plates, from the lowest track to the last unit
    low = Y_TRACK - 0.2
    high = Y_BANK + (UNITS - 1) * BANK_PITCH + 4.04
    box("met4", x0 + X_SPINE - 0.2, low, x0 + X_SPINE + 0.2, high)
    via3(x0 + X_SPINE, track_y[node])
    for unit in range(UNITS):
        y0 = Y_BANK + unit * BANK_PITCH
        box("met3", x0 + 0.91, y0, x0 + 5.09, y0 + 4.49)
        box("capm", x0 + 1.05, y0 + 0.14, x0 + 4.95, y0 + 4.04)
        for y in spread(y0 + 0.28, y0 + 3.70, 0.42):
            square("via3", x0 + X_SPINE, y + 0.1, 0.1)

        # The switch, its gate line and its ground sit in the gap between plates, so that
        # the floating bottom plate of an idle unit sees little besides the drain.
        rows, gate = mos(x0 + 1.2, y0 + 4.79, 2.5, 0.15, 1, x0 + 0.45, "switch", contacts=[y0 + 4.925])
        bar(x0 + 3.54, rows[:1], low=y0 + 4.29)
        via1(x0 + 3.54, y0 + 4.45)
        box("met2", x0 + 3.38, y0 + 4.10, x0 + 3.70, y0 + 4.61)
        square("via2", x0 + 3.54, y0 + 4.30, 0.1)
        for x in spread(x0 + 1.275, x0 + 3.455, 0.72):
            square("mcon", x + 0.085, rows[1], 0.085)
        via1(x0 + 0.45, gate)
        box("tap", x0 + 4.0, y0 + 5.17, x0 + 5.7, y0 + 5.58)
        for x in spread(x0 + 4.12, x0 + 5.41, 0.36):
            licon(x + 0.085, y0 + 5.375)
        box("li", x0 + 4.04, y0 + 5.29, x0 + 5.66, y0 + 5.46)
        for x in spread(x0 + 4.12, x0 + 5.41, 0.72):
            square("mcon", x + 0.085, y0 + 5.375, 0.085)
        box("nsdm", x0 + 1.05, y0 + 4.64, x0 + 3.85, y0 + 5.67)
        box("psdm", x0 + 3.85, y0 + 5.02, x0 + 5.85, y0 + 5.73)


for k, node in enumerate(NODES):
    stage(XS + k * SLICE, node)
    bank(XS + k * SLICE, node)

# rails across the slices
inner = (XS + 0.2, XS + 6 * SLICE - 0.2)
for y in (Y_NV, Y_N0, Y_N1):
    rail(y, *inner, "p")
    box("met1", 0, y, WIDTH, y + 0.41)
for y in (Y_P0, Y_P1):
    rail(y, *inner, "n")
    box("met1", 0.6, y, WIDTH - 0.6, y + 0.41)
    via1(0.76, y + 0.205)
box("met2", 0.6, Y_P0, 0.92, Y_P1 + 0.41)
label("met2", "vdd", 0.76, (Y_P0 + Y_P1) / 2)
for y, name in ((Y_VI, "vi"), (Y_VP, "vp")):
    box("met1", 0.6, y, WIDTH - 0.6, y + 0.32)
    label("met1", name, 0.8, y + 0.16)
for unit in range(UNITS):
    y0 = Y_BANK + unit * BANK_PITCH
    box("met1", 0, y0 + 5.23, WIDTH, y0 + 5.52)
    box("met2", 0.1, y0 + 4.765, XS + 6 * SLICE, y0 + 5.085)
    label("met2", f"g{unit + 1}", 0.3, y0 + 4.925)

box("psdm", 0.535, Y_BANK + UNITS * BANK_PITCH - 0.15, WIDTH - 0.535, HEIGHT - 0.4)

# ring tracks, each across every slice
for node, y in track_y.items():
    box("met3", XS, y - 0.2, XS + 6 * SLICE, y + 0.2)
    label("met3", node, XS + 0.2, y)

# substrate guard ring
for x1, y1, x2, y2 in ((0, 0, WIDTH, 0.41), (0, HEIGHT - 0.41, WIDTH, HEIGHT),
                       (0, 0, 0.41, HEIGHT), (WIDTH - 0.41, 0, WIDTH, HEIGHT)):
    box("tap", x1, y1, x2, y2)
    box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box("li", x1, y1, x2, y2)
    box("met1", x1, y1, x2, y2)
for x in spread(0.12, WIDTH - 0.29, 0.68):
    for y in (0.205, HEIGHT - 0.205):
        licon(x + 0.085, y)
        square("mcon", x + 0.085, y, 0.085)
for y in spread(0.12, HEIGHT - 0.29, 0.68):
    for x in (0.205, WIDTH - 0.205):
        licon(x, y + 0.085)
        square("mcon", x, y + 0.085, 0.085)
label("met1", "vss", 0.205, HEIGHT / 2)

# wells and implants in the stage: the n-well band holds the pfets, lvtn covers the
# varactors, and the select bands meet halfway between neighbouring strips
box("nwell", XS, Y_WELL, XS + 6 * SLICE, Y_WELL_TOP)
box("lvtn", 0.6, Y_CV - 0.18, WIDTH - 0.6, Y_CV + VI_FINGER + 0.18)
bands = sorted(set(strips))
edge = 0.535
for k, (low, high, kind) in enumerate(bands):
    upper = (high + bands[k + 1][0]) / 2 if k + 1 < len(bands) else high + 0.3
    if k + 1 < len(bands) and bands[k + 1][2] == kind:
        continue
    box("psdm" if kind == "p" else "nsdm", 0.535, round(edge / 0.005) * 0.005, WIDTH - 0.535, round(upper / 0.005) * 0.005)
    edge = upper

for name in index:
    region = db.Region(top.shapes(index[name]))
    top.shapes(index[name]).clear()
    top.shapes(index[name]).insert(region.merged())

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ringosc.gds")
