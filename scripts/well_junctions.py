"""Junction capacitance of the wells on signal nets, from the drawn GDS, added to an extracted netlist."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

SUPPLIES = {"VDD", "VSS"}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABEL_DATATYPES = (2, 25)

# The kit's DRC deck grows nBuLay under every n-well, shrunk by this much a side
# (SG13G2 Layout Rules, section 4.2), so an n-well of 3 um or more meets the
# substrate through nBuLay.
GENERATED_BURIED = 1.495

# Junction figures of the kit's isolbox model (diodes.lib, isolbox). The
# n-well with its nBuLay to the substrate is the box's outer junction, ddnwpsub
# at xd = 0: doutcaparea on the well's area and perimeter, and doutcapcorner,
# which the kit gives a fixed 14.4 um of perimeter for each box. An isolated
# p-well to its ring is the inner junction, dpwdnw: dincaparea on the opening's
# area and on its perimeter less 3 um, as the kit writes it.
# Each term: (F per um2 or um, grading, built-in V).
NWELL_AREA = (70.13e-18, 0.3874, 0.3357)
NWELL_EDGE = (471.3008e-18, 0.2842892, 0.6372219)
NWELL_CORNER = (389.8354e-18, 0.3029153, 0.51)
NWELL_CORNER_UM = 14.4
ISOLATED_AREA = (967.2e-18, 0.3436, 0.7312)
ISOLATED_EDGE = (436e-18, 0.3234, 0.7036)
ISOLATED_EDGE_LESS_UM = 3.0


class LayoutError(Exception):
    pass


def depletion(term, size, reverse):
    """Capacitance of one junction term at a reverse bias, as ngspice's level-1 diode."""
    unit, grading, built_in = term
    if reverse < 0:
        raise LayoutError(f"forward bias {-reverse} V on a well junction")
    return unit * size / (1 + reverse / built_in) ** grading


def capacitance(kind, area, perimeter, reverse):
    if kind == "nwell":
        return (depletion(NWELL_AREA, area, reverse) + depletion(NWELL_EDGE, perimeter, reverse)
                + depletion(NWELL_CORNER, NWELL_CORNER_UM, reverse))
    return (depletion(ISOLATED_AREA, area, reverse)
            + depletion(ISOLATED_EDGE, perimeter - ISOLATED_EDGE_LESS_UM, reverse))


def read(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def trace(layout, top):
    """The drawn layout's nets, with its wells and substrate ties as layers."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, name):
        return extractor.make_layer(layout.layer(*layer), name)

    activ, poly, psd = drawn(ACTIV, "activ"), drawn(GATPOLY, "poly"), drawn(PSD, "psd")
    nwell, buried, contact = drawn(NWELL, "nwell"), drawn(NBULAY, "buried"), drawn(CONT, "contact")
    metals = [drawn(layer, f"metal{number + 1}") for number, layer in enumerate(METALS)]
    vias = [drawn(layer, f"via{number + 1}") for number, layer in enumerate(VIAS)]

    # An isolated p-well is the opening of an n-well ring over nBuLay.
    diffusion = activ - poly
    isolated = buried - nwell
    ntap = (diffusion - psd) & nwell
    ptap = (diffusion & psd) - nwell
    substrate_tie = ptap - isolated
    isolated_tie = ptap & isolated
    for region, name in ((isolated, "isolated"), (ntap, "ntap"), (substrate_tie, "substrate_tie"),
                         (isolated_tie, "isolated_tie")):
        extractor.register(region, name)

    extractor.connect(nwell, ntap)
    extractor.connect(isolated, isolated_tie)
    for tie in (ntap, substrate_tie, isolated_tie):
        extractor.connect(tie, contact)
    extractor.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        extractor.connect(lower, via)
        extractor.connect(via, upper)
    for metal, layer in zip(metals, METALS):
        for datatype in LABEL_DATATYPES:
            labels = extractor.make_text_layer(layout.layer(layer[0], datatype), f"labels{layer[0]}_{datatype}")
            extractor.connect(metal, labels)
    extractor.extract_netlist()
    return extractor, nwell, isolated, substrate_tie


def wells(gds):
    """(kind, net, other net, area um2, perimeter um) of every well on a signal net."""
    layout, top = read(gds)
    extractor, nwell, isolated, substrate_tie = trace(layout, top)
    unit = layout.dbu
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutError(f"no circuit for {top.name}")

    def shapes(net, layer):
        return extractor.shapes_of_net(net, layer, True)

    def named(net, what):
        if not net.name:
            raise LayoutError(f"{what} on a net with no label ({net.expanded_name()})")
        return net.name

    substrates = {named(net, "substrate tie") for net in circuit.each_net() if not shapes(net, substrate_tie).is_empty()}
    if len(substrates) != 1:
        raise LayoutError(f"substrate ties on {sorted(substrates) or 'no net'}, not on one net")
    substrate = substrates.pop()

    rings = [(net, shapes(net, nwell)) for net in circuit.each_net() if not shapes(net, nwell).is_empty()]
    found = []
    for net in circuit.each_net():
        for polygon in shapes(net, nwell).merged().each():
            name = named(net, "n-well")
            if name in SUPPLIES:
                continue
            if db.Region(polygon).sized(-round(GENERATED_BURIED / unit)).is_empty():
                raise LayoutError(f"n-well on {name} is narrower than 3 um, so it has no nBuLay and no kit figure")
            found.append(("nwell", name, substrate, polygon.area() * unit ** 2, polygon.perimeter() * unit))
        for polygon in shapes(net, isolated).merged().each():
            name = named(net, "isolated p-well")
            if name in SUPPLIES:
                continue
            edge = db.Region(polygon).sized(10)
            around = [ring for ring, region in rings if not (region & edge).is_empty()]
            if len(around) != 1:
                raise LayoutError(f"isolated p-well on {name} touches {len(around)} n-well nets, not one")
            found.append(("isolated", name, named(around[0], "isolation ring"),
                          polygon.area() * unit ** 2, polygon.perimeter() * unit))
    return found


def capacitors(found, biases):
    """One capacitor a well, at the reverse bias given for its net."""
    lines, count = [], {}
    for kind, net, other, area, perimeter in sorted(found, key=lambda well: (well[0], well[1], -well[3])):
        if net not in biases:
            raise LayoutError(f"no reverse bias given for the well on {net}")
        count[net] = count.get(net, 0) + 1
        farads = capacitance(kind, area, perimeter, biases[net])
        lines.append(f"Cwell_{net.lower()}_{count[net]} {net} {other} {farads * 1e15:.4g}f"
                     f" $ {kind} {area:.2f} um2 {perimeter:.2f} um at {biases[net]:g} V")
    return lines


def add(netlist_lines, well_lines, source):
    """The netlist with the well capacitors before its .ends."""
    ends = [number for number, line in enumerate(netlist_lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise LayoutError(f"the netlist has {len(ends)} .ends lines, not one")
    head = [f"* well junctions by scripts/well_junctions.py from {source}"] if well_lines else []
    return netlist_lines[:ends[0]] + head + well_lines + netlist_lines[ends[0]:]


def parse_biases(words):
    biases = {}
    for word in words:
        net, _, value = word.partition("=")
        try:
            biases[net] = float(value)
        except ValueError:
            raise LayoutError(f"bias {word!r} is not NET=VOLTS")
    return biases


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("bias", nargs="*", help="NET=VOLTS, reverse bias of the wells on NET")
    options = parser.parse_args(arguments)
    try:
        lines = Path(options.netlist).read_text().splitlines()
        well_lines = capacitors(wells(options.gds), parse_biases(options.bias))
        result = add(lines, well_lines, Path(options.gds).name)
    except (LayoutError, OSError) as error:
        raise SystemExit(f"well_junctions: {error}")
    Path(options.output).write_text("\n".join(result) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
