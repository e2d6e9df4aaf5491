# fs_swap layout from the SG13G2 device PCells
import os

import pya

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = 2
LABEL = 25

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("fs_swap")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    rect((metal, PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(metal, LABEL)).insert(pya.DText(text, x, y))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError("no PCell " + name + " in SG13_dev")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# PCell geometry for l = 0.13u: contact columns and gate fingers every 0.51 um
PITCH = 0.51
COLUMN = 0.15
FINGER = 0.34
L = 0.13

# drawn widths
STUB = 0.22
PAD = 0.29
VIA = 0.19
TRACK_PITCH = 0.46
SLOT_GAP = 0.35

# Each pair is an NMOS below the channel and a PMOS above it, with the same
# contact columns. Device: (kind, w, ng, nets on the columns from the left,
# gate net, gate pad x from the device's left edge). A single-finger gate pad
# sits at 0.59 or 0.22 to clear a rail column on the left or the right.
RAILS = {"VSS", "VDD"}
STACKED = {"hold1", "hold2", "str1", "str2", "crs1", "crs2", "tie1", "tie2"}


def nor3(out, inputs, node, first_width=0.3):
    first, second, third = inputs
    return [
        (("n", first_width, 1, ["VSS", out], first, 0.59), ("p", 1.8, 1, ["VDD", node + "1"], first, 0.59)),
        (("n", 0.3, 1, ["VSS", out], second, 0.59), ("p", 1.8, 1, [node + "1", node + "2"], second, 0.59)),
        (("n", 0.3, 1, ["VSS", out], third, 0.59), ("p", 1.8, 1, [node + "2", out], third, 0.59)),
    ]


def inverter(out, inp, wn, wp):
    return [(("n", wn, 1, ["VSS", out], inp, 0.59), ("p", wp, 1, ["VDD", out], inp, 0.59))]


def switch(inp, out, gate, gateb, mirrored):
    nets = [inp, out, inp, out, inp]
    pads = (1.935, 0.405) if mirrored else (0.405, 1.935)
    return [(("n", 16, 4, nets, gate, pads[0]), ("p", 16, 4, nets, gateb, pads[1]))]


# logic, then the routing gates mirrored about the array's centre
LOGIC = (
    inverter("shortb", "SHORT", 0.3, 0.6)
    + inverter("swapb", "SWP", 0.6, 1.2)
    + [
        (("n", 0.9, 1, ["hold", "hold1"], "TRK", 0.59), ("p", 0.6, 1, ["VDD", "hold"], "TRK", 0.59)),
        (("n", 0.9, 1, ["hold1", "hold2"], "shortb", 0.59), ("p", 0.6, 1, ["VDD", "hold"], "shortb", 0.59)),
        (("n", 0.9, 1, ["hold2", "VSS"], "tieb", 0.22), ("p", 0.6, 1, ["hold", "VDD"], "tieb", 0.22)),
    ]
    + nor3("str", ["SWP", "hold", "cross"], "str", 0.6)
    + nor3("crs", ["swapb", "hold", "straight"], "crs", 0.6)
    + nor3("tier", ["shortb", "straight", "cross"], "tie")
    + inverter("straightb", "str", 1.2, 2.4)
    + [(("n", 2, 1, ["VSS", "straight"], "straightb", 0.66), ("p", 4, 2, ["VDD", "straight", "VDD"], "straightb", 0.66))]
    + inverter("crossb", "crs", 1.2, 2.4)
    + [(("n", 2, 1, ["VSS", "cross"], "crossb", 0.66), ("p", 4, 2, ["VDD", "cross", "VDD"], "crossb", 0.66))]
    + inverter("tieb", "tier", 0.3, 0.6)
    + inverter("tie", "tieb", 0.6, 1.2)
)
SWITCHES = (
    [(("n", 4, 1, ["GN", "VCM"], "tie", 0.16), ("p", 4, 1, ["GN", "VCM"], "tieb", 0.65))]
    + switch("VINP", "GN", "straight", "straightb", False)
    + switch("VINN", "GN", "cross", "crossb", False)
    + switch("VINP", "GP", "cross", "crossb", True)
    + switch("VINN", "GP", "straight", "straightb", True)
    + [(("n", 4, 1, ["VCM", "GP"], "tie", 0.65), ("p", 4, 1, ["VCM", "GP"], "tieb", 0.16))]
)
PAIRS = LOGIC + SWITCHES

# slots from the left
slots = []
x = 0.0
for pair in PAIRS:
    slots.append(x)
    x += max(device[2] * PITCH + 0.3 for device in pair) + SLOT_GAP
right_edge = x - SLOT_GAP

# channel members: net -> [(layer, x, side)], side "n", "p" or "both"
members = {}
jumps = {}
rail_columns = []


def member(net, layer, xc, side):
    members.setdefault(net, []).append((layer, xc, side))


for slot, (nmos, pmos) in zip(slots, PAIRS):
    for side, device, other in (("n", nmos, pmos), ("p", pmos, nmos)):
        for index, net in enumerate(device[3]):
            xc = slot + COLUMN + index * PITCH
            facing = other[3][index] if index < len(other[3]) else None
            if net in RAILS:
                rail_columns.append((side, device, xc))
            elif net in STACKED:
                jumps.setdefault(net, []).append((side, xc))
            elif net == facing:
                if side == "n":
                    member(net, METAL1, xc, "both")
            elif facing is not None and facing not in RAILS and facing not in STACKED:
                raise RuntimeError("column clash at %.2f: %s against %s" % (xc, net, facing))
            else:
                member(net, METAL1, xc, side)
    if nmos[4] == pmos[4]:
        if nmos[5] != pmos[5]:
            raise RuntimeError("joined gate pads differ at %.2f" % slot)
        member(nmos[4], METAL3, slot + nmos[5], "both")
    else:
        member(nmos[4], METAL3, slot + nmos[5], "n")
        member(pmos[4], METAL3, slot + pmos[5], "p")

# tracks: each net takes one M2 interval
# The switch array's nets have fixed rows, with GN and GP between the two
# inputs, and each group spans the whole array, so that either routing sees
# the same crossings and neighbours. The logic's nets fill the rows beside it.
ROWS = {"straight": 0, "cross": 1, "tie": 2, "VINP": 3, "GN": 4, "GP": 4, "VINN": 5,
        "VCM": 6, "tieb": 7, "crossb": 8, "straightb": 9}
GROUPS = [("VINP", "VINN"), ("straight", "cross"), ("straightb", "crossb")]


def extent(net):
    group = next((group for group in GROUPS if net in group), (net,))
    places = [item[1] for name in group for item in members[name]]
    left = min(places) - 0.145
    return left, max(max(places) + 0.145, left + 0.7)


rows = [[] for _ in range(max(ROWS.values()) + 1)]
assigned = {}
for net in sorted(members, key=lambda name: (name not in ROWS, extent(name)[0])):
    left, right = extent(net)
    free = [index for index, row in enumerate(rows)
            if all(right + 0.25 <= start or end + 0.25 <= left for start, end in row)]
    index = ROWS.get(net, free[0] if free else len(rows))
    if index == len(rows):
        rows.append([])
    rows[index].append((left, right))
    assigned[net] = (index, left, right)

# vertical plan: the NMOS Activ tops sit at 0, the PMOS Activ bottoms at PMOS_BOTTOM
TRACK_FIRST = 0.6
PMOS_BOTTOM = 2 * TRACK_FIRST + (len(rows) - 1) * TRACK_PITCH
NMOS_HEIGHT = max(nmos[1] / nmos[2] for nmos, _ in PAIRS)
PMOS_HEIGHT = max(pmos[1] / pmos[2] for _, pmos in PAIRS)
VSS_TOP = -NMOS_HEIGHT - 0.8
VDD_BOTTOM = PMOS_BOTTOM + PMOS_HEIGHT + 0.8


def track_y(net):
    return TRACK_FIRST + assigned[net][0] * TRACK_PITCH


def gate_stack(xc, y, poly_left, poly_right, downward):
    # poly bar beyond the fingers' ends, contact, and vias up to Metal3
    sign = -1 if downward else 1
    rect(GATPOLY, poly_left, y + sign * 0.15, poly_right, y + sign * 0.55)
    centre = y + sign * 0.37
    square(CONT, xc, centre, 0.16)
    rect(METAL1, xc - PAD / 2, y + sign * 0.20, xc + PAD / 2, y + sign * 0.54)
    square(VIA1, xc, centre, VIA)
    rect(METAL2, xc - PAD / 2, centre - 0.26, xc + PAD / 2, centre + 0.26)
    square(VIA2, xc, centre, VIA)
    return y + sign * 0.52


# devices, contact columns and gates
for slot, (nmos, pmos) in zip(slots, PAIRS):
    ends = {}
    for side, (kind, w, ng, nets, gate, pad) in (("n", nmos), ("p", pmos)):
        height = w / ng
        bottom = -height if side == "n" else PMOS_BOTTOM
        pcell(kind + "mos", slot, bottom, w="%gu" % w, l="0.13u", ng=ng)
        for index in range(ng + 1):
            xc = slot + COLUMN + index * PITCH
            rect(METAL1, xc - STUB / 2, bottom, xc + STUB / 2, bottom + height)
        fingers = [slot + FINGER + index * PITCH for index in range(ng)]
        poly_left = min(fingers[0], slot + pad - 0.15)
        poly_right = max(fingers[-1] + L, slot + pad + 0.15)
        edge = bottom if side == "n" else bottom + height
        ends[side] = gate_stack(slot + pad, edge, poly_left, poly_right, side == "n")
    if nmos[4] == pmos[4]:
        rect(METAL3, slot + nmos[5] - STUB / 2, ends["n"], slot + nmos[5] + STUB / 2, ends["p"])
    else:
        for side, device in (("n", nmos), ("p", pmos)):
            xc = slot + device[5]
            rect(METAL3, xc - STUB / 2, ends[side], xc + STUB / 2, track_y(device[4]) + (0.145 if side == "n" else -0.145))

# rails, with the taps beneath them
rail_left = -0.6
rail_right = right_edge + 0.6
rect(METAL1, rail_left, VSS_TOP - 0.7, rail_right, VSS_TOP)
pcell("ptap1", rail_left + 0.1, VSS_TOP - 0.6, w="%gu" % (rail_right - rail_left - 0.2), l="0.5u")
rect(METAL1, rail_left, VDD_BOTTOM, rail_right, VDD_BOTTOM + 1.2)
pcell("ntap1", rail_left + 0.1, VDD_BOTTOM + 0.1, w="%gu" % (rail_right - rail_left - 0.2), l="1u")
rect(NWELL, rail_left - 0.5, PMOS_BOTTOM - 0.6, rail_right + 0.5, VDD_BOTTOM + 1.6)
for side, device, xc in rail_columns:
    if side == "n":
        rect(METAL1, xc - STUB / 2, VSS_TOP - 0.1, xc + STUB / 2, -device[1] / device[2])
    else:
        rect(METAL1, xc - STUB / 2, PMOS_BOTTOM + device[1] / device[2], xc + STUB / 2, VDD_BOTTOM + 0.1)
label(METAL1[0], "VSS", rail_left + 0.3, VSS_TOP - 0.35)
label(METAL1[0], "VDD", rail_left + 0.3, VDD_BOTTOM + 0.6)

# series nodes join neighbouring columns at the channel's edge
for net, ends in jumps.items():
    if len(ends) != 2 or ends[0][0] != ends[1][0]:
        raise RuntimeError("stacked node " + net + " is not two neighbouring columns")
    side = ends[0][0]
    low, high = sorted(xc for _, xc in ends)
    y1, y2 = (0.05, 0.27) if side == "n" else (PMOS_BOTTOM - 0.27, PMOS_BOTTOM - 0.05)
    for xc in (low, high):
        edge = 0 if side == "n" else PMOS_BOTTOM
        rect(METAL1, xc - STUB / 2, edge, xc + STUB / 2, y2 if side == "n" else y1)
    rect(METAL1, low - STUB / 2, y1, high + STUB / 2, y2)

# channel: columns and stubs into the tracks
for net, items in members.items():
    y = track_y(net)
    _, left, right = assigned[net]
    rect(METAL2, left, y - STUB / 2, right, y + STUB / 2)
    for layer, xc, side in items:
        if layer == METAL1:
            low = 0 if side in ("n", "both") else y - 0.145
            high = PMOS_BOTTOM if side in ("p", "both") else y + 0.145
            rect(METAL1, xc - STUB / 2, low, xc + STUB / 2, high)
            square(VIA1, xc, y, VIA)
        else:
            square(VIA2, xc, y, VIA)
    if net.isupper():
        label(METAL2[0], net, left + 0.2, y)

layout.write(output)

# picture for the documentation
view = pya.LayoutView()
view.load_layout(output, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/fs_swap_layout.png", 900, 560, 0, 0, 0, pya.DBox(), False)
