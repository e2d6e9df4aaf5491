#!/usr/bin/env python3
"""The routed fs_sar's clock buffers and clock wire capacitance, as a table for scripts/cells_to_spice.py."""
import re
import sys
from pathlib import Path

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK"}
BUFFER_PREFIXES = ("clkbuf", "delaybuf", "clkload")


def parse_netlist(text):
    """Cell, name and pin-to-net map of every instance in a flat structural netlist."""
    instances = []
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.S | re.M):
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        instances.append((cell, name, pins))
    if not instances:
        raise ValueError("the netlist has no kit cell")
    return instances


def parse_spef_caps(text):
    """Total capacitance of each net in fF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit:
        raise ValueError("the SPEF has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1.0, "PF": 1e3}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    caps = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(net, net).replace("\\", "")] = float(total) * scale
    if not caps:
        raise ValueError("the SPEF has no *D_NET")
    return caps


def clock_trees(instances, caps):
    """Rows (node, parent, cell, sinks, wire_ff) for the CLK port and every clock gate's output."""
    loads = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin not in OUTPUT_PINS:
                loads.setdefault(net, []).append((cell, name, pins))

    rows = []

    def walk(net, node, parent, cell):
        sinks = 0
        children = []
        for load_cell, load_name, load_pins in loads.get(net, []):
            if load_name.lstrip("\\").startswith(BUFFER_PREFIXES):
                outputs = [n for p, n in load_pins.items() if p in OUTPUT_PINS]
                children.append((load_cell, outputs[0] if outputs else None))
            else:
                sinks += 1
        rows.append((node, parent, cell, sinks, caps.get(net.replace("\\", ""), 0.0)))
        for number, (child_cell, child_net) in enumerate(children):
            child = f"{node}.{number}"
            if child_net is None:
                rows.append((child, node, child_cell, 0, 0.0))
            else:
                walk(child_net, child, node, child_cell)

    roots = ["clk"] + [pins["GCLK"] for cell, name, pins in instances if cell == "sg13g2_lgcp_1"]
    for root in roots:
        walk(root, root.replace("\\", ""), "-", "-")
    return rows


def main(netlist, spef, output):
    rows = clock_trees(parse_netlist(Path(netlist).read_text()), parse_spef_caps(Path(spef).read_text()))
    lines = ["# clock buffers of the routed fs_sar, from flow/clock_tree.py",
             "# node parent cell sinks wire_ff"]
    lines += [f"{node} {parent} {cell} {sinks} {wire:.2f}" for node, parent, cell, sinks, wire in rows]
    Path(output).write_text("\n".join(lines) + "\n")
    buffers = sum(1 for row in rows if row[2] != "-")
    print(f"{buffers} clock buffers and loads, {sum(row[4] for row in rows):.1f} fF of clock wire")


if __name__ == "__main__":
    main(*sys.argv[1:])
