import os
import sys

import klayout.db as db

# sizes from circuit/floquad_input.spice
INPUT_W = 180.0          # xd*, xb*
INPUT_L = 1.0
INPUT_FINGERS = 8        # per device, a multiple of 4 so that each well is ABBA-symmetric
TAIL_UNITS = 2           # xt*a, xt*b per pair
TAIL_TOP_W = 80.0        # xt*_top
TAIL_TOP_L = 1.0
TAIL_BOTTOM_W = 20.0     # xt*_bottom, drawn as two end fingers of the unit
TAIL_BOTTOM_L = 4.0
RES_W = 5.73             # xrg*, xrf*, xrd*
RES_L = 34.0
RES_SEGMENTS = 2         # in parallel for each of RG and RF
RES_GATE_SEGMENTS = 4    # in parallel from each pin to its direct gates
CHANNELS = 4

INPUT_FINGER_W = INPUT_W / INPUT_FINGERS
TAIL_FINGER_W = TAIL_BOTTOM_W / 2
TAIL_TOP_FINGERS = round(TAIL_TOP_W / TAIL_FINGER_W)
assert INPUT_FINGERS % 4 == 0
assert TAIL_TOP_FINGERS % 2 == 0 and abs(TAIL_TOP_FINGERS * TAIL_FINGER_W - TAIL_TOP_W) < 1e-6
assert RES_SEGMENTS % 2 == 0 and RES_GATE_SEGMENTS % 2 == 0
assert min(INPUT_L, TAIL_TOP_L, TAIL_BOTTOM_L) >= 0.35, "gate heads take one contact"

# well order along the row: every D pair and its B pair sit at mirror slots about the centre
WELLS = ["B23", "D12", "B14", "D34", "D13", "D24", "B24", "B13", "B34", "D14", "B12", "D23"]

# drawing rules kept with margin
GRID = 0.005
SD = 0.5            # contacted source or drain
CUT = 0.17          # licon and mcon
VIA1 = 0.15
VIA2 = 0.2
M1W = 0.26
TRACK = 0.5
TRACK_PITCH = 1.0
M3W = 0.6
TAP = 0.41
HEAD = 0.6          # poly beyond diffusion at a gate contact
STRAP_LOW, STRAP_HIGH = 0.3, 0.57
ENDCAP = 0.15

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
    "diode": (81, 23),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("floquad_input")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# square cuts centred in a box
def cuts(layer, size, space, x1, y1, x2, y2):
    nx = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    ny = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via1(x, y):
    box("met1", x - M1W / 2, y - 0.16, x + M1W / 2, y + 0.16)
    box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def via2(x, y):
    box("met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    box("met3", x - M3W / 2, y - M3W / 2, x + M3W / 2, y + M3W / 2)


def mcon(x, y):
    box("li", x - 0.125, y - 0.125, x + 0.125, y + 0.125)
    box("mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    box("met1", x - M1W / 2, y - 0.145, x + M1W / 2, y + 0.145)


def track(y, x1, x2):
    box("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def vertical1(x, y1, y2):
    box("met1", x - M1W / 2, y1, x + M1W / 2, y2)


def vertical3(x, y1, y2):
    box("met3", x - M3W / 2, y1, x + M3W / 2, y2)


# one diffusion, its gates given as (length, side of the contact head)
def mos(x0, y0, width, gates, regions, lvt):
    x = x0
    centres, gate_x = [], []
    for i, region in enumerate(regions):
        centres.append(x + SD / 2)
        x += SD
        if i < len(gates):
            gate_x.append((x, x + gates[i][0]))
            x += gates[i][0]
    box("diff", x0, y0, x, y0 + width)
    box("nsdm", x0 - 0.13, y0 - 0.13, x + 0.13, y0 + width + 0.13)
    if lvt:
        box("lvtn", x0 - 0.2, y0 - 0.2, x + 0.2, y0 + width + 0.2)

    # gates and their contact heads
    for (g1, g2), (length, head) in zip(gate_x, gates):
        low = y0 - (HEAD if head == "bottom" else ENDCAP)
        high = y0 + width + (HEAD if head == "top" else ENDCAP)
        box("poly", g1, low, g2, high)
        if head:
            y = y0 + width + 0.35 if head == "top" else y0 - 0.52
            for xc in [(g1 + g2) / 2] if length < 1.5 else [g1 + 0.4, (g1 + g2) / 2, g2 - 0.57]:
                box("licon", xc - CUT / 2, y, xc + CUT / 2, y + CUT)
                box("npc", xc - CUT / 2 - 0.1, y - 0.1, xc + CUT / 2 + 0.1, y + CUT + 0.1)

    # source and drain contacts
    for xc in centres:
        cuts("licon", CUT, CUT, xc - CUT / 2, y0 + 0.12, xc + CUT / 2, y0 + width - 0.12)
        box("li", xc - 0.115, y0 + 0.04, xc + 0.115, y0 + width - 0.04)
        cuts("mcon", CUT, 0.19, xc - CUT / 2, y0 + 0.12, xc + CUT / 2, y0 + width - 0.12)
        vertical1(xc, y0 + 0.06, y0 + width - 0.06)
    return centres, gate_x


def strap(gate_x, y0, width, head, extend_to=None):
    y = y0 + width + STRAP_LOW if head == "top" else y0 - STRAP_HIGH
    xs = [(g1 + g2) / 2 for g1, g2 in gate_x]
    x1, x2 = min(xs) - CUT / 2 - 0.08, max(xs) + CUT / 2 + 0.08
    if extend_to is not None:
        x1, x2 = min(x1, extend_to - 0.125), max(x2, extend_to + 0.125)
    box("li", x1, y, x2, y + STRAP_HIGH - STRAP_LOW)
    return y + (STRAP_HIGH - STRAP_LOW) / 2


def ring(implant, x1, y1, x2, y2):
    for bx1, by1, bx2, by2 in [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
                               (x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]:
        box("tap", bx1, by1, bx2, by2)
        box(implant, bx1 - 0.13, by1 - 0.13, bx2 + 0.13, by2 + 0.13)
        box("li", bx1 + 0.08, by1 + 0.08, bx2 - 0.08, by2 - 0.08)
    for bx1, by1, bx2, by2 in [(x1 + TAP, y1, x2 - TAP, y1 + TAP), (x1 + TAP, y2 - TAP, x2 - TAP, y2)]:
        cuts("licon", CUT, 0.33, bx1 + 0.2, by1, bx2 - 0.2, by2)
    for bx1, by1, bx2, by2 in [(x1, y1 + TAP, x1 + TAP, y2 - TAP), (x2 - TAP, y1 + TAP, x2, y2 - TAP)]:
        cuts("licon", CUT, 0.33, bx1, by1 + 0.2, bx2, by2 - 0.2)


# input wells
# x inside one well, from the n-well strip on its left
WELL_TAP_X = 0.6
WELL_COLUMN = WELL_TAP_X + TAP + 0.55
WELL_DIFF_X = WELL_COLUMN + M1W / 2 + 0.6
WELL_GATES = 2 * INPUT_FINGERS + 2
WELL_DIFF_LENGTH = (WELL_GATES + 1) * SD + WELL_GATES * INPUT_L
WELL_WIDTH = 2 * WELL_DIFF_X + WELL_DIFF_LENGTH
RING = 2.0                    # n-well inside the deep n-well's edge
RING_OUT = 0.5                # and beyond it

# the tails' units set the pitch when they are longer than a well
TAIL_GATES = [(TAIL_BOTTOM_L, "bottom")] + [(TAIL_TOP_L, "bottom")] * TAIL_TOP_FINGERS + [(TAIL_BOTTOM_L, "bottom")]
TAIL_REGIONS = ["vss"] + ["m", "d"] * (TAIL_TOP_FINGERS // 2) + ["m", "vss"]
TAIL_LENGTH = len(TAIL_REGIONS) * SD + sum(length for length, _ in TAIL_GATES)
STRIP = max(RING, TAIL_LENGTH + 0.6 - WELL_WIDTH)

# y of the well row, from the deep n-well's lower edge
RING_TAP_Y = 0.8
SOURCE_Y = 1.65
WELL_TAP_Y = RING + 0.6
DIFF_Y = WELL_TAP_Y + TAP + 1.2
DIFF_TOP = DIFF_Y + INPUT_FINGER_W
WELL_TOP_TAP = DIFF_TOP + 1.2
DNWELL_TOP = WELL_TOP_TAP + TAP + 0.6 + RING
DRAIN_A_Y = WELL_TOP_TAP + TAP + 0.6 + 0.45
DRAIN_B_Y = DRAIN_A_Y + 0.9
WELL_PITCH = WELL_WIDTH + STRIP
DNWELL_WIDTH = len(WELLS) * WELL_PITCH + STRIP

# channel above the well row
CHANNEL_NETS = [f"A{i}" for i in range(1, 5)] + [f"G{i}" for i in range(1, 5)] + [f"F{i}" for i in range(1, 5)]
CHANNEL_Y0 = DNWELL_TOP + RING_OUT + 1.5
CHANNEL = {net: CHANNEL_Y0 + i * TRACK_PITCH for i, net in enumerate(CHANNEL_NETS)}
CHANNEL_X1, CHANNEL_X2 = -RING_OUT, DNWELL_WIDTH + RING_OUT


def well_nets(name):
    quad, j, k = name[0], name[1], name[2]
    if quad == "D":
        return dict(drain_a=f"A{j}", gate_a=f"G{j}", drain_b=f"A{k}", gate_b=f"G{k}", source=f"SD{j}{k}")
    return dict(drain_a=f"A{k}", gate_a=f"F{j}", drain_b=f"A{j}", gate_b=f"F{k}", source=f"SB{j}{k}")


def well(x0, name):
    nets = well_nets(name)
    units = []
    for k in range(INPUT_FINGERS // 2):
        units += ["a", "b"] if k % 2 == 0 else ["b", "a"]
    gates = [(INPUT_L, "bottom")]
    regions = ["s", "s"]
    for unit in units:
        head = "top" if unit == "a" else "bottom"
        gates += [(INPUT_L, head), (INPUT_L, head)]
        regions += ["d" + unit, "s"]
    gates += [(INPUT_L, "top")]
    regions += ["s"]
    centres, gate_x = mos(x0 + WELL_DIFF_X, DIFF_Y, INPUT_FINGER_W, gates, regions, lvt=True)

    # p-well tap, the pair's body
    ring("psdm", x0 + WELL_TAP_X, WELL_TAP_Y, x0 + WELL_WIDTH - WELL_TAP_X, WELL_TOP_TAP + TAP)

    # gate straps to the two outer columns
    column_a = x0 + WELL_COLUMN
    column_b = x0 + WELL_WIDTH - WELL_COLUMN
    owners = [unit for unit in units for _ in (0, 1)]
    a_gates = [g for g, unit in zip(gate_x[1:-1], owners) if unit == "a"]
    b_gates = [g for g, unit in zip(gate_x[1:-1], owners) if unit == "b"]
    y_a = strap(a_gates, DIFF_Y, INPUT_FINGER_W, "top", extend_to=column_a)
    y_b = strap(b_gates, DIFF_Y, INPUT_FINGER_W, "bottom", extend_to=column_b)
    mcon(column_a, y_a)
    mcon(column_b, y_b)
    vertical1(column_a, y_a, CHANNEL[nets["gate_a"]])
    vertical1(column_b, y_b, CHANNEL[nets["gate_b"]])
    via1(column_a, CHANNEL[nets["gate_a"]])
    via1(column_b, CHANNEL[nets["gate_b"]])

    # dummies tied to the source next to them
    y_dummy_low = strap([gate_x[0]], DIFF_Y, INPUT_FINGER_W, "bottom", extend_to=centres[0])
    y_dummy_high = strap([gate_x[-1]], DIFF_Y, INPUT_FINGER_W, "top", extend_to=centres[-1])
    mcon(centres[0], y_dummy_low)
    mcon(centres[-1], y_dummy_high)
    vertical1(centres[-1], DIFF_TOP - 0.1, y_dummy_high + 0.145)

    # sources down to their track, which also takes the tap ring
    sources = [x for x, region in zip(centres, regions) if region == "s"]
    for x in sources:
        vertical1(x, SOURCE_Y - 0.16, DIFF_Y + 0.1)
        via1(x, SOURCE_Y)
        mcon(x, WELL_TAP_Y + TAP / 2)
    track(SOURCE_Y, sources[0] - 0.25, sources[-1] + 0.25)

    # drains up to their local tracks, one of each on to the channel
    drains = {}
    for x, region in zip(centres, regions):
        if region.startswith("d"):
            drains.setdefault(region, []).append(x)
    for region, y in (("da", DRAIN_A_Y), ("db", DRAIN_B_Y)):
        xs = drains[region]
        for x in xs:
            vertical1(x, DIFF_Y + INPUT_FINGER_W - 0.1, y + 0.16)
            via1(x, y)
        track(y, min(xs) - 0.25, max(xs) + 0.25)
        net = nets["drain_a"] if region == "da" else nets["drain_b"]
        vertical1(xs[0], y, CHANNEL[net])
        via1(xs[0], CHANNEL[net])
    return nets["source"], x0 + WELL_WIDTH / 2


box("dnwell", 0, 0, DNWELL_WIDTH, DNWELL_TOP)

# n-well ring and the strips that part the wells
box("nwell", -RING_OUT, -RING_OUT, DNWELL_WIDTH + RING_OUT, RING)
box("nwell", -RING_OUT, DNWELL_TOP - RING, DNWELL_WIDTH + RING_OUT, DNWELL_TOP + RING_OUT)
for i in range(len(WELLS) + 1):
    x = i * WELL_PITCH
    box("nwell", x - (RING_OUT if i == 0 else 0), 0, x + STRIP + (RING_OUT if i == len(WELLS) else 0), DNWELL_TOP)

# n-well ring tap, on VDD through metal at both ends
ring("nsdm", RING_TAP_Y - 0.5, RING_TAP_Y, DNWELL_WIDTH - RING_TAP_Y + 0.5, DNWELL_TOP - RING_TAP_Y)
for x in (RING_TAP_Y - 0.5 + TAP / 2, DNWELL_WIDTH - RING_TAP_Y + 0.5 - TAP / 2):
    y1, y2 = RING_TAP_Y + TAP, DNWELL_TOP - RING_TAP_Y - TAP
    cuts("mcon", CUT, 0.19, x - CUT / 2, y1 + 0.2, x + CUT / 2, y2 - 0.2)
    vertical1(x, y1, y2)
label("met1", "VDD", RING_TAP_Y - 0.5 + TAP / 2, DNWELL_TOP / 2)

sources = {}
for i, name in enumerate(WELLS):
    net, centre = well(i * WELL_PITCH + STRIP, name)
    sources[net] = centre

for net, y in CHANNEL.items():
    track(y, CHANNEL_X1, CHANNEL_X2)
    if net.startswith("A"):
        label("met2", net, CHANNEL_X1 + 0.5, y)

# tails, one unit of each pair under its own well in the upper row and the other under the
# mirror well in the lower row, which puts every tail's centroid at the row's centre like the wells'
# (the upper row takes unit a of the direct pairs and unit b of the cross-coupled ones)
assert TAIL_UNITS == 2
TAIL_TAP_LOW = 1.2           # p-tap strip below each unit
TAIL_M_Y = 0.8               # tracks above each unit
TAIL_D_Y = 1.6
TAIL_PITCH = TAIL_TAP_LOW + TAP / 2 + TAIL_FINGER_W + TAIL_D_Y + TRACK / 2 + 0.5
TAIL_DROP = 3.0              # riser to the lower unit, beside the well's own

# source tracks to the mirror slots, the shortest spans nearest the wells
CROSS_NAMES = []
for i in reversed(range(len(WELLS) // 2)):
    CROSS_NAMES += [WELLS[i], WELLS[-1 - i]]
CROSS_Y0 = -RING_OUT - 1.5
CROSS = {name: CROSS_Y0 - i * TRACK_PITCH for i, name in enumerate(CROSS_NAMES)}
TAIL_TOP = CROSS_Y0 - len(CROSS) * TRACK_PITCH
TAIL_X1, TAIL_X2 = -RING_OUT, DNWELL_WIDTH + RING_OUT


def tail_unit(x_centre, y0):
    x0 = x_centre - TAIL_LENGTH / 2
    centres, gate_x = mos(x0, y0, TAIL_FINGER_W, TAIL_GATES, TAIL_REGIONS, lvt=False)
    top_y = y0 + TAIL_FINGER_W
    for region, y in (("m", TAIL_M_Y), ("d", TAIL_D_Y)):
        xs = [x for x, r in zip(centres, TAIL_REGIONS) if r == region]
        for x in xs:
            vertical1(x, top_y - 0.1, top_y + y + 0.16)
            via1(x, top_y + y)
        track(top_y + y, min(xs) - 0.25, max(xs) + 0.25)
    for x, r in zip(centres, TAIL_REGIONS):
        if r == "vss":
            vertical1(x, y0 - TAIL_TAP_LOW + TAP / 2 - 0.145, y0 + 0.1)
            mcon(x, y0 - TAIL_TAP_LOW + TAP / 2)
    return top_y + TAIL_D_Y


tail_rows = []
for row in range(TAIL_UNITS):
    y0 = TAIL_TOP - (row + 1) * TAIL_PITCH + TAIL_TAP_LOW + TAP / 2
    tail_rows.append(y0)

    # p-tap strip and the gate line along the row
    tap_y = y0 - TAIL_TAP_LOW
    box("tap", TAIL_X1, tap_y, TAIL_X2, tap_y + TAP)
    box("psdm", TAIL_X1 - 0.13, tap_y - 0.13, TAIL_X2 + 0.13, tap_y + TAP + 0.13)
    box("li", TAIL_X1, tap_y + 0.08, TAIL_X2, tap_y + TAP - 0.08)
    cuts("licon", CUT, 0.33, TAIL_X1 + 0.2, tap_y, TAIL_X2 - 0.2, tap_y + TAP)
    box("li", TAIL_X1, y0 - STRAP_HIGH, TAIL_X2 + 1.0, y0 - STRAP_LOW)

    # one implant over the row, as the units stand closer than its spacing
    box("nsdm", TAIL_X1, y0 - 0.13, TAIL_X2, y0 + TAIL_FINGER_W + 0.13)

well_x = {name: sources[well_nets(name)["source"]] for name in WELLS}
for slot, name in enumerate(WELLS):
    centre = well_x[name]
    mirror = well_x[WELLS[-1 - slot]]

    # own unit, straight down from the well's source track
    d_y = tail_unit(centre, tail_rows[0])
    vertical3(centre, d_y, SOURCE_Y)
    for y in (d_y, CROSS[name], SOURCE_Y):
        via2(centre, y)

    # unit under the mirror well, its riser on the side nearer the row's centre
    drop = mirror + (TAIL_DROP if mirror < centre else -TAIL_DROP)
    track(CROSS[name], min(centre, drop) - 0.25, max(centre, drop) + 0.25)
    d_y = tail_unit(mirror, tail_rows[1])
    vertical3(drop, d_y, CROSS[name])
    for y in (d_y, CROSS[name]):
        via2(drop, y)

# tail supply and gate at the row ends
vss_x = TAIL_X1 + 0.3
ntail_x = TAIL_X2 + 0.7
ys = [y0 - TAIL_TAP_LOW + TAP / 2 for y0 in tail_rows]
for y in ys:
    mcon(vss_x, y)
vertical1(vss_x, min(ys), max(ys))
label("met1", "VSS", vss_x, max(ys))
vss_top = max(ys)
ys = [y0 - (STRAP_LOW + STRAP_HIGH) / 2 for y0 in tail_rows]
for y in ys:
    mcon(ntail_x, y)
vertical1(ntail_x, min(ys), max(ys))
label("met1", "NTAIL", ntail_x, max(ys))

# diode from VSS into the n-well ring, which makes the ring's VDD connection count in LVS
DIODE = (-3.2, -2.8, -2.2, -1.8)
box("nwell", DIODE[0] - 1.3, DIODE[1] - 1.2, 0, RING)
box("diff", *DIODE)
box("psdm", DIODE[0] - 0.13, DIODE[1] - 0.13, DIODE[2] + 0.13, DIODE[3] + 0.13)
box("diode", *DIODE)
cuts("licon", CUT, CUT, DIODE[0] + 0.1, DIODE[1] + 0.1, DIODE[2] - 0.1, DIODE[3] - 0.1)
box("li", DIODE[0] + 0.06, DIODE[1] + 0.06, DIODE[2] - 0.06, DIODE[3] - 0.06)
cuts("mcon", CUT, 0.19, DIODE[0] + 0.1, DIODE[1] + 0.1, DIODE[2] - 0.1, DIODE[3] - 0.1)
diode_y = (DIODE[1] + DIODE[3]) / 2
box("met1", DIODE[0] + 0.05, DIODE[1] + 0.05, DIODE[2] - 0.05, DIODE[3] - 0.05)
box("met1", DIODE[0] + 0.05, diode_y - M1W / 2, vss_x + M1W / 2, diode_y + M1W / 2)
vertical1(vss_x, vss_top, diode_y)

# resistor array, each channel's RG and RF segments nested about the channel's centre
# with its gate network split evenly to both sides
segments = ["dummy"]
for channel in range(1, CHANNELS + 1):
    half = [("rg", channel), ("rf", channel)] * (RES_SEGMENTS // 2)
    gate = [("rd", channel)] * (RES_GATE_SEGMENTS // 2)
    segments += gate + half + half[::-1] + gate
segments += ["dummy"]

RES_SPACE = 1.0
RES_HEAD = 2.08
RES_PITCH = RES_W + RES_SPACE
RES_ARRAY = len(segments) * RES_PITCH - RES_SPACE
RES_X0 = DNWELL_WIDTH / 2 - RES_ARRAY / 2
RES_BOTTOM = CHANNEL[CHANNEL_NETS[-1]] + 2.0 + RES_HEAD
RES_TOP = RES_BOTTOM + RES_L
UPPER_NETS = [f"IN{i}" for i in range(1, 5)] + [f"OUT{i}" for i in range(1, 5)]
UPPER_Y0 = RES_TOP + RES_HEAD + 1.5
UPPER = {net: UPPER_Y0 + i * TRACK_PITCH for i, net in enumerate(UPPER_NETS)}
UPPER_X1 = RES_X0 - 1.0
UPPER_X2 = RES_X0 + RES_ARRAY + 1.0

box("rpm", RES_X0 - 0.2, RES_BOTTOM - RES_HEAD - 0.2, RES_X0 + RES_ARRAY + 0.2, RES_TOP + RES_HEAD + 0.2)
box("psdm", RES_X0 - 0.11, RES_BOTTOM - RES_HEAD - 0.11, RES_X0 + RES_ARRAY + 0.11, RES_TOP + RES_HEAD + 0.11)

for i, segment in enumerate(segments):
    x1 = RES_X0 + i * RES_PITCH
    x2 = x1 + RES_W
    xm = (x1 + x2) / 2
    box("poly", x1, RES_BOTTOM - RES_HEAD, x2, RES_TOP + RES_HEAD)
    box("polyres", x1, RES_BOTTOM, x2, RES_TOP)
    box("npc", x1 - 0.095, RES_BOTTOM - RES_HEAD - 0.095, x2 + 0.095, RES_TOP + RES_HEAD + 0.095)
    for y_body, y_end in ((RES_BOTTOM, RES_BOTTOM - RES_HEAD), (RES_TOP, RES_TOP + RES_HEAD)):
        low, high = sorted((y_body, y_end))
        for k in range(int((RES_W - 0.57) // 0.71) + 1):
            cx = x1 + 0.285 + k * 0.71
            box("licon", cx, low + 0.08 if y_end < y_body else low, cx + 0.19, high if y_end < y_body else high - 0.08)
        box("li", x1, low, x2, high)
        cuts("mcon", CUT, 0.19, x1 + 0.2, low + 0.1, x2 - 0.2, high - 0.1)
        box("met1", x1 + 0.02, low + 0.055, x2 - 0.02, high - 0.055)
    if segment == "dummy":
        # a substrate tap below keeps the shorted dummy off a floating net
        tap_y = RES_BOTTOM - RES_HEAD - 1.0 - TAP
        box("tap", x1, tap_y, x2, tap_y + TAP)
        box("psdm", x1 - 0.13, tap_y - 0.13, x2 + 0.13, tap_y + TAP + 0.13)
        box("li", x1 + 0.08, tap_y + 0.08, x2 - 0.08, tap_y + TAP - 0.08)
        cuts("licon", CUT, 0.33, x1 + 0.2, tap_y, x2 - 0.2, tap_y + TAP)
        mcon(xm, tap_y + TAP / 2)
        vertical1(xm, tap_y + TAP / 2, RES_TOP + 1.0)
        continue

    # tap or gate end down to the channel in metal3
    kind, channel = segment
    low_net = f"G{channel}" if kind == "rd" else f"F{channel}"
    y = RES_BOTTOM - RES_HEAD / 2
    box("met2", x1 + 0.5, y - 0.6, x2 - 0.5, y + 0.6)
    cuts("via1", VIA1, 0.17, x1 + 0.6, y - 0.5, x2 - 0.6, y + 0.5)
    cuts("via2", VIA2, 0.2, xm - 1.0, y - 0.45, xm + 1.0, y + 0.45)
    box("met3", xm - 1.2, y - 0.6, xm + 1.2, y + 0.6)
    vertical3(xm, CHANNEL[low_net], y)
    via2(xm, CHANNEL[low_net])

    # pin or output end up to its track
    net = f"OUT{channel}" if kind == "rf" else f"IN{channel}"
    vertical1(xm, RES_TOP + RES_HEAD / 2, UPPER[net])
    via1(xm, UPPER[net])

# pin and output tracks above the array
for net, y in UPPER.items():
    track(y, UPPER_X1, UPPER_X2)
    label("met2", net, UPPER_X2 - 0.5, y)

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/floquad_input.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
