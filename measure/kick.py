"""Sampled magnitude excess from the swap comparator's strobes, against the input level.

The deck writes one table: the differential input, SMP of front end A, and the
magnitudes FN - FP + RP - RN of front end A (strobed as in the converter) and B
(strobed at cycle 0 only). Each falling edge of SMP is a sampling edge. The excess
is A less B there, referred to the input through B's own gain, which is the slope
of B's magnitudes against the levels.
"""

import sys

import numpy as np

from measure.dc import column, falling, read_table
from measure.logfile import MeasureError, main

LSB_V = 1.85e-3
TABLE = "kick_excess.txt"


def at(times, values, moment):
    return float(np.interp(moment, times, values))


def sampling_edges(table):
    """(times, SMP falling edges) of a front-end table, each edge interpolated at half of SMP's high."""
    times = np.asarray(column(table, "time"))
    smp = np.asarray(column(table, "v(smpa)", "smpa"))
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("the table's times do not rise")
    threshold = 0.5 * float(np.max(smp))
    if threshold <= 0.1:
        raise MeasureError("SMP never goes high")
    edges = []
    for index in falling(list(smp), threshold):
        before, after = times[index - 1], times[index]
        share = (smp[index - 1] - threshold) / (smp[index - 1] - smp[index])
        edges.append(before + share * (after - before))
    if not edges:
        raise MeasureError("the table has no sampling edge")
    return times, edges


def samples(table):
    """[(level, magnitude A, magnitude B)] at each sampling edge, in the order converted."""
    levels = np.asarray(column(table, "v(vd)", "vd"))
    strobed = np.asarray(column(table, "magnitude_a"))
    single = np.asarray(column(table, "magnitude_b"))
    times, edges = sampling_edges(table)
    return [(at(times, levels, edge), at(times, strobed, edge), at(times, single, edge)) for edge in edges]


def gains(points):
    """Magnitude per input volt of front end B at each level.

    The slope comes from B's magnitudes at the levels of the same sign. A sign with
    one level takes the other sign's slope at its magnitude, which is the same path
    with the routing crossed.
    """
    sides = {}
    for sign in (1, -1):
        side = sorted((abs(level), single) for level, _, single in points if np.sign(level) == sign)
        spread = np.array([level for level, _ in side])
        if np.any(np.diff(spread) <= 0):
            raise MeasureError("a level is converted twice")
        sides[sign] = (spread, np.array([single for _, single in side]))
    slope = {}
    for sign, (spread, magnitudes) in sides.items():
        if len(spread) >= 2:
            slope.update({sign * level: value for level, value in zip(spread, np.gradient(magnitudes, spread))})
    for sign, (spread, magnitudes) in sides.items():
        if len(spread) == 1:
            other = sides[-sign]
            if len(other[0]) < 2:
                raise MeasureError("too few levels for a gain")
            slope[sign * spread[0]] = float(np.interp(spread[0], other[0], np.gradient(other[1], other[0])))
    if not slope:
        raise MeasureError("too few levels for a gain")
    for level, value in slope.items():
        if not 0.5 < value < 1.5:
            raise MeasureError(f"gain {value:.3f} at {level:g} V")
    return slope


def excess(points):
    """[(level, excess volts of magnitude, excess LSB input-referred)], sorted by level."""
    if any(abs(level) < 0.02 for level, _, _ in points):
        raise MeasureError("a level too close to zero for a gain of one sign")
    slope = gains(points)
    rows = []
    for level, strobed, single in points:
        volts = strobed - single
        rows.append((level, volts, volts / slope[level] / LSB_V))
    return sorted(rows)


def figures(folder):
    rows = excess(samples(read_table(folder / "kick.txt")))
    lines = ["level_v excess_mv excess_lsb"]
    lines += [f"{level:.4f} {1e3 * volts:.5f} {lsb:.4f}" for level, volts, lsb in rows]
    (folder / TABLE).write_text("\n".join(lines) + "\n")
    worst = max(rows, key=lambda row: abs(row[2]))
    for level, volts, lsb in rows:
        print(f"level {level:+.3f} V: excess {1e3 * volts:+.4f} mV, {lsb:+.3f} LSB")
    return {"excess_lsb": abs(worst[2]), "worst_level_v": worst[0], "levels": len(rows)}


if __name__ == "__main__":
    sys.exit(main(figures))
