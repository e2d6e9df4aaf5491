"""Codes and reference current of the wake bench, before and after one power-down."""

import sys

from measure.dc import column, crossing, falling, read_table, rising, sampled_frames
from measure.logfile import MeasureError, main

# The reference counts as back once its core current stays within this fraction
# of its value before PD, as in the start-up row.
BAND = 0.01
# The core must fall below this fraction of its running current in PD.
COLLAPSED = 0.01
BEFORE_PD_S = 0.5e-6


def edge_time(times, values, index, threshold):
    fraction = crossing(times, values, index, threshold)
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def power_down(table):
    """(rise, fall) of the one PD pulse, in seconds."""
    times = column(table, "time")
    pd = column(table, "v(pd)", "pd")
    threshold = max(column(table, "v(dvalid)", "dvalid")) / 2
    if threshold <= 0:
        raise MeasureError("DVALID never rose")
    rises, falls = rising(pd, threshold), falling(pd, threshold)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"PD rose {len(rises)} and fell {len(falls)} times, not once each in that order")
    return edge_time(times, pd, rises[0], threshold), edge_time(times, pd, falls[0], threshold)


def valid_edges(table):
    times = column(table, "time")
    valid = column(table, "v(dvalid)", "dvalid")
    threshold = max(valid) / 2
    return [edge_time(times, valid, index, threshold) for index in rising(valid, threshold)]


def restart_s(times, core, pd_rise, pd_fall):
    """Time from PD's fall to the core's last exit from the band around its current before PD."""
    window = [current for time, current in zip(times, core) if pd_rise - BEFORE_PD_S <= time < pd_rise]
    if not window:
        raise MeasureError("the table holds no reference current before PD")
    running = sum(window) / len(window)
    if running <= 0:
        raise MeasureError(f"the reference core carried {running:.4g} A before PD, so its sign is wrong or it never started")
    lowest = min(current for time, current in zip(times, core) if pd_rise < time < pd_fall)
    if lowest > COLLAPSED * running:
        raise MeasureError(f"the reference core kept {lowest / running:.1%} of its current in PD")
    last_out = None
    for time, current in zip(times, core):
        if time > pd_fall and abs(current - running) > BAND * running:
            last_out = time
    if last_out is None:
        raise MeasureError("the reference current never left its band after PD fell")
    if last_out >= times[-1]:
        raise MeasureError("the reference current is still outside its band at the end of the run")
    return last_out - pd_fall


def figures_from(table):
    """Every code belongs to one DC input, so those after PD are compared with the mean of those before it."""
    pd_rise, pd_fall = power_down(table)
    converted = sampled_frames(table)
    edges = valid_edges(table)
    before = [code for edge, (_, _, code, _) in zip(edges, converted) if edge < pd_rise]
    after = [code for edge, (_, _, code, _) in zip(edges, converted) if edge > pd_fall]
    during = [edge for edge in edges if pd_rise <= edge <= pd_fall]
    if during:
        raise MeasureError(f"DVALID rose in PD at {during[0]:.4g} s")
    if not before or not after:
        raise MeasureError(f"{len(before)} codes before PD and {len(after)} after it")
    reference = sum(before) / len(before)
    times = column(table, "time")
    core = column(table, "core")
    for code in before:
        print(f"code {code:+d} before PD")
    for code in after:
        print(f"code {code:+d} after PD, {code - reference:+.2f} from the mean before")
    return {
        "first_valid_us": 1e6 * (edges[len(before)] - pd_fall),
        "code_step_lsb": max(abs(code - reference) for code in after),
        "restart_us": 1e6 * restart_s(times, core, pd_rise, pd_fall),
        "codes_before": len(before),
        "codes_after": len(after),
    }


def figures(folder):
    return figures_from(read_table(folder / "wake_codes.txt"))


if __name__ == "__main__":
    sys.exit(main(figures))
