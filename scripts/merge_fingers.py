"""Give a flat Magic extraction back the transistor instances of its schematic.

Magic gives one device per finger, so the 48-device follower pair comes back as
400-odd devices, every converter run slows down in proportion, and the benches'
probes by instance name find nothing. Fingers that share model, gate, bulk,
length and the same two diffusion nets are parallel, so each such group becomes
the schematic's instances on those nets, with the schematic's names, widths and
finger counts, and the group's extracted junction areas and perimeters shared by
width. Dummies with all four terminals on one net are dropped, as LVS drops
them. Capacitors and every other line pass through unchanged. The output is
generated; rebuild it with make.
"""

import re
import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
JUNCTIONS = ("ad", "as", "pd", "ps")
WIDTH_TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def parse_device(line, needed):
    words = line.split("$")[0].split()
    if len(words) < 6 or words[5] not in TRANSISTORS:
        return None
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in: {line}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in needed:
        if key not in values:
            raise NetlistError(f"no {key} in: {line}")
    drain, gate, source, bulk = words[1:5]
    low, high = sorted((drain, source))
    return {"name": words[0], "model": words[5], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "values": values, "flipped": drain != low,
            "key": (words[5], low, high, gate, bulk, number(values["l"]))}


def schematic_devices(lines, cell):
    """The transistor instances of one subcircuit, by parallel group."""
    groups, inside = {}, False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and line[:1] in "xX":
            device = parse_device(line, ("w", "l"))
            if device:
                groups.setdefault(device["key"], []).append(device)
    if not groups:
        raise NetlistError(f"the schematic has no transistors in {cell}")
    return groups


def merge(lines, schematic):
    """The extracted lines, each group of parallel fingers as the schematic's instances."""
    groups, order, result = {}, [], []
    for line in lines:
        device = parse_device(line, ("w", "l") + JUNCTIONS) if line[:1] in "xX" else None
        if device is None:
            result.append(line)
            continue
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            continue
        key = device["key"]
        if key not in groups:
            groups[key] = {"w": 0.0, "low_area": 0.0, "high_area": 0.0, "low_perimeter": 0.0, "high_perimeter": 0.0}
            order.append((key, len(result)))
            result.append(None)
        total, values = groups[key], device["values"]
        total["w"] += number(values["w"])
        drain, source = ("high", "low") if device["flipped"] else ("low", "high")
        total[f"{drain}_area"] += number(values["ad"])
        total[f"{source}_area"] += number(values["as"])
        total[f"{drain}_perimeter"] += number(values["pd"])
        total[f"{source}_perimeter"] += number(values["ps"])
    if set(groups) != set(schematic):
        missing = sorted(set(schematic) - set(groups), key=str)
        extra = sorted(set(groups) - set(schematic), key=str)
        raise NetlistError(f"parallel groups differ from the schematic: missing {missing}, extra {extra}")
    for key, place in order:
        total, instances = groups[key], schematic[key]
        drawn = sum(number(instance["values"]["w"]) for instance in instances)
        if abs(total["w"] - drawn) > WIDTH_TOLERANCE * drawn:
            raise NetlistError(f"extracted width {total['w']:.4g} against {drawn:.4g} in the schematic for {key}")
        restored = []
        for instance in instances:
            share = number(instance["values"]["w"]) / drawn
            drain, source = ("high", "low") if instance["flipped"] else ("low", "high")
            values = instance["values"]
            restored.append(
                f"{instance['name']} {instance['drain']} {instance['gate']} {instance['source']} {instance['bulk']}"
                f" {instance['model']} w={values['w']} l={values['l']} ng={values.get('ng', '1')}"
                f" ad={total[f'{drain}_area'] * share * 1e12:.6g}p as={total[f'{source}_area'] * share * 1e12:.6g}p"
                f" pd={total[f'{drain}_perimeter'] * share * 1e6:.6g}u ps={total[f'{source}_perimeter'] * share * 1e6:.6g}u"
                " pre_layout=0")
        result[place] = "\n".join(restored)
    return result


def main(extracted, schematic, output):
    lines = Path(extracted).read_text().splitlines()
    cells = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if len(cells) != 1:
        raise SystemExit(f"{extracted} holds {len(cells)} subcircuits, not one")
    try:
        merged = merge(lines, schematic_devices(Path(schematic).read_text().splitlines(), cells[0]))
    except NetlistError as error:
        raise SystemExit(f"{extracted}: {error}")
    merged.insert(1, f"* instances restored by scripts/merge_fingers.py from {Path(extracted).name}")
    Path(output).write_text("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
