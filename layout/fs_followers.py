# fs_followers layout from the SG13G2 device PCells
import os

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
PSD = (14, 0)
NBULAY = (32, 0)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("fs_followers")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError("no PCell " + name + " in SG13_dev")
    return cell


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def spans(cell, layer):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            for shape in cell.shapes(index).each():
                if shape.is_box() or shape.is_polygon():
                    box = shape.dbbox()
                    found.add((round(box.left, 3), round(box.right, 3)))
    return sorted(found)


# Row geometry, um from the bottom of a row's Activ
TAP_GAP = 0.8
TAP_HEIGHT = 1.0
TRACK_WIDTH = 0.3
TRACK_FIRST = 0.6
TRACK_PITCH = 0.8
GATE_TRACK_FIRST = 0.33
GATE_TRACK_PITCH = 0.6
ROW_GAP = 2.6
DEVICE_GAP = 0.6
ISLAND_GAP = 2.8
WELL_MARGIN = 0.4

# Isolated p-wells, from the isolbox PCell with its 1.05 um ring. Each Activ
# keeps 0.675 um inside its box's opening, past the 0.59 um that nBuLay's
# 1.24 um enclosure (nmosi.b) needs. Neighbouring boxes abut rather than share
# a wall, because the PCell's contact column sits 15 nm off the wall's centre
# and two overlapping columns become ContBar.
RING = 1.05
RING_METAL = 0.54
ISO_MARGIN = 0.675
ISO_GAP = 2 * RING + 2 * ISO_MARGIN
ISO_TOP = 1.0
ISO_ROW_GAP = 3.6

# A small device beside a row's units shares its tap and well. Its gate comes
# out on a poly bar to the left, since Metal1 can't pass between its two strips.
SIDE_GAP = 1.5
SIDE_POLY_RISE = 0.4

tracks = []


def track(net, y, x1, x2):
    rect(METAL2, x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
    tracks.append((net, y))


def mos_row(y, device, width, length, fingers, pattern, roles, dummy_net,
            sd_nets, gate_nets, islands=False, sources_to_tap=False, isolated=False,
            side=None, span=0.0):
    """Draws one interleaved row of unit devices with its tap and tracks, and
    returns the Activ bottom of the next row.

    pattern holds one letter a unit (M main, R replica, D dummy), and roles maps
    M and R to (gate, drain, source) nets. An isolated row puts each island of
    NMOS units in an isolbox whose ring goes to the row's VDD track. side is
    one single-finger device (width, length, (gate, drain, source)) right of the
    units, with its source on the tap, and span the least half width of the tracks.
    """
    finger_width = width / fingers
    unit = pcell(device, w="%gu" % width, l="%gu" % length, ng=fingers)
    dummy = pcell(device, w="%gu" % (2 * finger_width), l="%gu" % length, ng=2)

    # units from left to right, centred on x = 0
    groups = []
    for letter in pattern:
        kind = "M" if letter == "D" else letter
        if islands and groups and groups[-1][0] == kind:
            groups[-1][1].append(letter)
        elif not islands and groups:
            groups[-1][1].append(letter)
        else:
            groups.append((kind, [letter]))

    def extent(cell):
        return max(right for left, right in spans(cell, ACTIV))

    island_gap = ISO_GAP if isolated else ISLAND_GAP
    total = 0.0
    for index, (kind, letters) in enumerate(groups):
        if index:
            total += island_gap
        total += sum(extent(dummy if letter == "D" else unit) for letter in letters)
        total += DEVICE_GAP * (len(letters) - 1)

    x = -total / 2
    devices = []
    group_spans = []
    for index, (kind, letters) in enumerate(groups):
        if index:
            x += island_gap
        start = x
        for number, letter in enumerate(letters):
            if number:
                x += DEVICE_GAP
            cell = dummy if letter == "D" else unit
            place(cell, x, y)
            strips = [x + (left + right) / 2 for left, right in spans(cell, METAL1)]
            polys = [(x + left, x + right) for left, right in spans(cell, GATPOLY)]
            if len(strips) != len(polys) + 1:
                raise RuntimeError("unexpected %s PCell: %d strips, %d gates" % (device, len(strips), len(polys)))
            devices.append((letter, strips, polys))
            x += extent(cell)
        group_spans.append((start, x))
    left, right = -total / 2, total / 2

    if side:
        side_width, side_length, side_roles = side
        side_cell = pcell(device, w="%gu" % side_width, l="%gu" % side_length, ng=1)
        side_x = x + SIDE_GAP
        place(side_cell, side_x, y)
        side_strips = [side_x + (first + last) / 2 for first, last in spans(side_cell, METAL1)]
        side_poly = [(side_x + first, side_x + last) for first, last in spans(side_cell, GATPOLY)]
        if len(side_strips) != 2 or len(side_poly) != 1:
            raise RuntimeError("unexpected %s PCell beside the row" % device)
        group_spans[-1] = (group_spans[-1][0], side_x + extent(side_cell))
        right = max(right, side_x + extent(side_cell) + 0.5)
    left, right = min(left, -span), max(right, span)

    # taps under the row, one per n-well island
    tap_y = y - TAP_GAP - TAP_HEIGHT
    tap = "ntap1" if device == "pmos" else "ptap1"
    for start, end in group_spans:
        place(pcell(tap, w="%gu" % round(end - start, 3), l="%gu" % TAP_HEIGHT), start, tap_y)
        rect(METAL1, start + 0.07, tap_y + 0.03, end - 0.07, tap_y + TAP_HEIGHT - 0.03)
        if device == "pmos":
            rect(NWELL, start - WELL_MARGIN, tap_y - WELL_MARGIN,
                 end + WELL_MARGIN, y + finger_width + WELL_MARGIN)
            # One pSD covers the island, because the gaps between units are
            # narrower than pSD.b allows.
            rect(PSD, start - 0.18, y - 0.3, end + 0.18, y + finger_width + 0.3)

    # one isolbox an island, opening from the tap to above the gate stubs
    rings = []
    if isolated:
        bottom = round(tap_y - ISO_MARGIN, 3)
        height = round(y + finger_width + ISO_TOP - bottom, 3)
        for start, end in group_spans:
            opening = round(start - ISO_MARGIN, 3)
            width = round(end - start + 2 * ISO_MARGIN, 3)
            box = pcell("isolbox", l="%gu" % round(width + 2 * RING, 3), w="%gu" % round(height + 2 * RING, 3),
                        wellwidth="%gu" % RING, cont_ring="O")
            place(box, opening, bottom)
            rings += [opening - RING_METAL, opening + width + RING_METAL]

        # nBuLay across the abutting walls, whose 0.8 um notches NBL.b forbids
        buried = RING - 0.4
        for (_, end), (start, _) in zip(group_spans, group_spans[1:]):
            rect(NBULAY, end + ISO_MARGIN, bottom - buried, start - ISO_MARGIN, bottom + height + buried)

    # source and drain strips, widened for Via1
    top_y = y + finger_width
    for letter, strips, polys in devices:
        for number, strip in enumerate(strips):
            rect(METAL1, strip - 0.12, y, strip + 0.12, top_y)
            if letter != "D" and sources_to_tap and number % 2 == 0:
                rect(METAL1, strip - 0.12, tap_y + 0.5, strip + 0.12, y + 0.5)

    # gates: poly bar, contacts, Metal1 bar and a stub up to the second track
    for letter, strips, polys in devices:
        centre_first = (polys[0][0] + polys[0][1]) / 2
        centre_last = (polys[-1][0] + polys[-1][1]) / 2
        rect(GATPOLY, centre_first - 0.17, top_y + 0.14, centre_last + 0.17, top_y + 0.52)
        for first, last in polys:
            square(CONT, (first + last) / 2, top_y + 0.33, 0.16)
        rect(METAL1, centre_first - 0.13, top_y + 0.20, centre_last + 0.13, top_y + 0.46)
        middle = (strips[0] + strips[-1]) / 2
        if len(gate_nets) > 1 and letter != "D":
            rect(METAL1, middle - 0.15, top_y + 0.20, middle + 0.15,
                 top_y + GATE_TRACK_FIRST + GATE_TRACK_PITCH + 0.2)

    # Dummies are one Metal1 plate from the tap to the gate bar, so every
    # terminal sits on the tap's net and extraction drops them.
    for letter, strips, polys in devices:
        if letter == "D":
            rect(METAL1, strips[0] - 0.12, tap_y + 0.5, strips[-1] + 0.12, top_y + 0.46)

    # side device: source down to the tap, drain up to its track, gate out to the left
    if side:
        side_top = y + side_width
        source_strip, drain_strip = side_strips
        rect(METAL1, source_strip - 0.12, tap_y + 0.5, source_strip + 0.12, side_top)
        poly_left, poly_right = side_poly[0]
        bar_bottom = side_top + SIDE_POLY_RISE
        contact_x = side_x - 0.35
        rect(GATPOLY, poly_left, side_top, poly_right, bar_bottom + 0.3)
        rect(GATPOLY, contact_x - 0.25, bar_bottom, poly_right, bar_bottom + 0.3)
        square(CONT, contact_x, bar_bottom + 0.15, 0.16)
        gate, drain, source = side_roles
        gate_y = top_y + GATE_TRACK_FIRST + gate_nets.index(gate) * GATE_TRACK_PITCH
        drain_y = y + TRACK_FIRST + sd_nets.index(drain) * TRACK_PITCH
        rect(METAL1, contact_x - 0.13, bar_bottom, contact_x + 0.13, gate_y + 0.2)
        square(VIA1, contact_x, gate_y, 0.19)
        rect(METAL1, drain_strip - 0.12, y, drain_strip + 0.12, drain_y + 0.2)
        square(VIA1, drain_strip, drain_y, 0.19)

    # source and drain tracks, across the rings too
    if isolated:
        left, right = left - ISO_MARGIN - RING, right + ISO_MARGIN + RING
    for number, net in enumerate(sd_nets):
        track_y = y + TRACK_FIRST + number * TRACK_PITCH
        if track_y + TRACK_WIDTH / 2 > top_y - 0.3:
            raise RuntimeError("too many tracks for a %g um finger" % finger_width)
        track(net, track_y, left, right)
        for letter, strips, polys in devices:
            for index, strip in enumerate(strips):
                if letter == "D":
                    strip_net = dummy_net
                else:
                    gate, drain, source = roles[letter]
                    strip_net = source if index % 2 == 0 else drain
                if strip_net == net:
                    square(VIA1, strip, track_y, 0.19)
        if net == "VDD":
            for ring in sorted(set(round(ring, 3) for ring in rings)):
                square(VIA1, ring, track_y, 0.19)

    # gate tracks
    for number, net in enumerate(gate_nets):
        track_y = top_y + GATE_TRACK_FIRST + number * GATE_TRACK_PITCH
        track(net, track_y, left, right)
        for letter, strips, polys in devices:
            if letter != "D" and roles[letter][0] == net:
                square(VIA1, (strips[0] + strips[-1]) / 2, track_y, 0.19)

    return (top_y + GATE_TRACK_FIRST + (len(gate_nets) - 1) * GATE_TRACK_PITCH
            + (ISO_ROW_GAP if isolated else ROW_GAP) + TAP_GAP + TAP_HEIGHT)


# Rows, bottom to top. The units alternate main and replica common-centroid,
# MMRMMRRMMRMM, with one dummy at each end.
PATTERN = "DMMRMMRRMMRMMD"

# Power-down switches, the footer with the inverter's NMOS at the bottom and
# the header with its PMOS at the top
SWITCH_SPAN = 8.0
y = 0.0
y = mos_row(y, "nmos", 20, 0.13, 4, "M", {"M": ("pdb", "dp", "VSS")}, "VSS",
            ["dp", "VSS", "pdb"], ["pdb", "PD"], sources_to_tap=True,
            side=(0.3, 0.13, ("PD", "pdb", "VSS")), span=SWITCH_SPAN)
y = mos_row(y, "nmos", 40, 1, 8, PATTERN,
            {"M": ("IBN", "FN", "VSS"), "R": ("IBN", "RN", "VSS")}, "VSS",
            ["FN", "RN", "VSS"], ["IBN"], sources_to_tap=True)

# Each NMOS follower island sits in its own isolated p-well with the body on
# its source, as the PMOS islands do, and the end dummies join the main wells.
# The drains are on dn, so the rings take a VDD track of their own.
y = mos_row(y, "nmos", 24, 0.2, 6, PATTERN,
            {"M": ("GN", "dn", "FN"), "R": ("VCM", "dn", "RN")}, "FN",
            ["dn", "FN", "RN", "VDD"], ["GN", "VCM"], islands=True, sources_to_tap=True, isolated=True)

# Each PMOS follower island has its n-well on its own source, so main and
# replica sit in separate wells and the end dummies join the main wells.
y = mos_row(y, "pmos", 40, 0.13, 8, PATTERN,
            {"M": ("GP", "dp", "FP"), "R": ("VCM", "dp", "RP")}, "FP",
            ["dp", "FP", "RP"], ["GP", "VCM"], islands=True, sources_to_tap=True)
y = mos_row(y, "pmos", 60, 0.5, 12, PATTERN,
            {"M": ("IBP", "FP", "VDD"), "R": ("IBP", "RP", "VDD")}, "VDD",
            ["FP", "RP", "VDD"], ["IBP"], sources_to_tap=True)
mos_row(y, "pmos", 80, 0.26, 16, "M", {"M": ("PD", "dn", "VDD")}, "VDD",
        ["dn", "VDD", "pdb"], ["PD"], sources_to_tap=True,
        side=(0.6, 0.26, ("PD", "pdb", "VDD")), span=SWITCH_SPAN)

# Metal3 trunks join each net's tracks across the rows, and those of the ports
# carry their labels
PORTS = ["GN", "GP", "VCM", "FN", "FP", "RN", "RP", "IBN", "IBP", "PD", "VDD", "VSS"]
INNER = ["dn", "dp", "pdb"]
TRUNK_PITCH = 1.0
TRUNKS = PORTS + INNER
for number, net in enumerate(TRUNKS):
    x = (number - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH
    levels = [track_y for name, track_y in tracks if name == net]
    if not levels:
        raise RuntimeError("net " + net + " has no track")
    bottom, upper = min(levels) - 0.3, max(levels) + 0.3
    rect(METAL3, x - 0.2, bottom, x + 0.2, upper)
    for level in levels:
        square(VIA2, x, level, 0.19)
    if net in INNER:
        continue
    rect(METAL3_PIN, x - 0.2, bottom, x + 0.2, upper)
    top.shapes(layout.layer(*METAL3_PIN)).insert(pya.DText(net, pya.DTrans(x, (bottom + upper) / 2)))

output = globals().get("output", "build/layout/fs_followers.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)

# Small picture for the documentation
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(output, "sg13g2", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
extent = top.dbbox()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/fs_followers_layout.png", 1200, int(1200 * extent.height() / extent.width()) + 60)
