"""Codes of the DC bench, and their error against a best-fit gain through zero.

The deck writes one table (wrdata with a single time column and vector names):
the applied differential input, SMP, DVALID, DOUT9..DOUT0, VCMT and the top-plate
common mode. Each DVALID pulse gives one code, read a few nanoseconds after its
rising edge, and belongs to the input applied at the last falling edge of SMP
before it. Inputs of 0.75 V or more in magnitude are the full-scale points and
are kept out of the gain fit.
"""

import sys

from measure.logfile import MeasureError, main

BITS = 10
FULL_SCALE_SPLIT_V = 0.75
READ_DELAY_S = 3e-9
NOMINAL_LSB_V = 1.85e-3

# The last main comparator strobe comes 20 cycles of 15.625 ns after the sampling edge.
LAST_STROBE_S = 312.5e-9


def read_table(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line names no columns")
    columns = {name.lower(): [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            for name, word in zip(columns, words):
                columns[name].append(float(word))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    return columns


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"the table has no column {names[0]}")


def rising(values, threshold):
    return [index for index in range(1, len(values)) if values[index - 1] < threshold <= values[index]]


def falling(values, threshold):
    return [index for index in range(1, len(values)) if values[index - 1] >= threshold > values[index]]


def index_at(times, moment):
    for index, time in enumerate(times):
        if time >= moment:
            return index
    raise MeasureError(f"the table ends before {moment:.4g} s")


def twos_complement(bits):
    value = sum(bit << position for position, bit in enumerate(reversed(bits)))
    return value - (1 << len(bits)) if bits[0] else value


def crossing(times, values, index, threshold):
    """Fraction of the step from index - 1 to index at which values cross threshold."""
    before, after = values[index - 1], values[index]
    return (before - threshold) / (before - after)


def conversions(table):
    """[(input volts, code)] in the order converted."""
    return [(volts, code) for volts, code, _ in frames(table)]


def frames(table):
    """[(input volts, code, (VCMT, top-plate common mode) at the last strobe)]."""
    return [(volts, code, levels) for _, volts, code, levels in sampled_frames(table)]


def conversion_points(table):
    """DVALID's threshold, and for each DVALID pulse the index of the last SMP
    fall before it and the index at which its code is read."""
    times = column(table, "time")
    valid = column(table, "v(dvalid)", "dvalid")
    strobe = column(table, "v(smp)", "smp")
    high = max(valid)
    if high <= 0:
        raise MeasureError("DVALID never rose")
    threshold = high / 2
    samples = falling(strobe, threshold)
    found = []
    for edge in rising(valid, threshold):
        before = [index for index in samples if index < edge]
        if not before:
            raise MeasureError(f"no sampling edge before the conversion at {times[edge]:.4g} s")
        found.append((before[-1], index_at(times, times[edge] + READ_DELAY_S)))
    if not found:
        raise MeasureError("DVALID never rose")
    return threshold, found


def code_at(table, read, threshold):
    bits = [column(table, f"v(dout{bit})", f"dout{bit}") for bit in reversed(range(BITS))]
    return twos_complement([int(bit[read] >= threshold) for bit in bits])


def sampled_frames(table):
    """[(sampling instant, input volts at that instant, code, (VCMT, top-plate common
    mode) at the last strobe)], the instant interpolated between the table's points."""
    times = column(table, "time")
    vcmt = column(table, "vcmt")
    top_cm = column(table, "top_cm")
    strobe = column(table, "v(smp)", "smp")
    applied = column(table, "v(vd)", "vd")
    threshold, points = conversion_points(table)
    found = []
    for index, read in points:
        code = code_at(table, read, threshold)
        fraction = crossing(times, strobe, index, threshold)
        instant = times[index - 1] + fraction * (times[index] - times[index - 1])
        volts = applied[index - 1] + fraction * (applied[index] - applied[index - 1])
        strobe_index = index_at(times, times[index] + LAST_STROBE_S)
        found.append((instant, volts, code, (vcmt[strobe_index], top_cm[strobe_index])))
    return found


def code_error(points):
    """Gain through zero fitted to the DC points, and the largest error in LSB."""
    if len(points) < 2 or not any(volts > 0 for volts, _ in points) or not any(volts < 0 for volts, _ in points):
        raise MeasureError(f"{len(points)} DC points do not span both sides of zero")
    gain = sum(volts * code for volts, code in points) / sum(volts * volts for volts, _ in points)
    return gain, max(abs(code - gain * volts) for volts, code in points)


def figures(folder):
    converted = frames(read_table(folder / "dc_codes.txt"))
    found = [(volts, code) for volts, code, _ in converted]
    inner = [(volts, code) for volts, code in found if abs(volts) < FULL_SCALE_SPLIT_V]
    outer = [(volts, code) for volts, code in found if abs(volts) >= FULL_SCALE_SPLIT_V]
    gain, error = code_error(inner)
    if not outer:
        raise MeasureError("no full-scale point was converted")
    for volts, code, (vcmt, top_cm) in converted:
        print(f"input {volts:+.4f} V gives code {code:+d}, {code - gain * volts:+.2f} LSB from the fit,"
              f" VCMT {vcmt:.4f} V and top plates {top_cm:.4f} V at the last strobe")
    levels = [level for _, _, level in converted]
    return {
        "code_error_lsb": error,
        "fullscale_error_lsb": max(abs(code - gain * volts) for volts, code in outer),
        "gain_codes_per_v": gain,
        "gain_error_pct": 100 * (gain * NOMINAL_LSB_V - 1),
        "conversions": len(found),
        "vcmt_min_v": min(vcmt for vcmt, _ in levels),
        "vcmt_max_v": max(vcmt for vcmt, _ in levels),
        "top_cm_min_v": min(top_cm for _, top_cm in levels),
        "top_cm_max_v": max(top_cm for _, top_cm in levels),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
