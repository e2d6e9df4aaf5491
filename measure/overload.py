"""Codes and OVR of the overload sweep, from full scale to the rails on both signs.

The deck writes the same table as the dc bench with an OVR column. OVR must
match the code's own test (beyond +/-432, the code of 0.80 V at 1.85 mV a code)
in every frame, be low at the inner check level and high from the outer one on,
and the codes must rise with the input's magnitude and keep its sign.
"""

import sys

from measure.dc import code_at, column, conversion_points, read_table
from measure.logfile import MeasureError, main

FULL_SCALE_CODE = 432

# Within 0.80 V times the gain error over the corners OVR may read either way.
INSIDE_V = 0.78
OUTSIDE_V = 0.82


def frames(table):
    """[(input volts at the sampling edge, code, OVR)] in the order converted."""
    applied = column(table, "v(vd)", "vd")
    flag = column(table, "v(ovr)", "ovr")
    threshold, points = conversion_points(table)
    return [(applied[index], code_at(table, read, threshold), int(flag[read] >= threshold)) for index, read in points]


def check(converted):
    """Figures of the sweep; every rule broken is counted in misses."""
    misses = []
    for volts, code, over in converted:
        if over != int(abs(code) > FULL_SCALE_CODE):
            misses.append(f"OVR {over} with code {code:+d}")
        if abs(volts) <= INSIDE_V and over:
            misses.append(f"OVR high at {volts:+.3f} V")
        if abs(volts) >= OUTSIDE_V and not over:
            misses.append(f"OVR low at {volts:+.3f} V")
        if code * volts <= 0:
            misses.append(f"code {code:+d} at {volts:+.3f} V has the wrong sign")
    for sign in (1, -1):
        side = sorted((abs(volts), sign * code) for volts, code, _ in converted if volts * sign > 0)
        if len(side) < 2:
            raise MeasureError(f"fewer than two levels of sign {sign:+d}")
        for (low_v, low_code), (high_v, high_code) in zip(side, side[1:]):
            if high_code < low_code:
                misses.append(f"code falls from {sign * low_code:+d} to {sign * high_code:+d} between {low_v:.3f} and {high_v:.3f} V")
    return misses


def figures(folder):
    converted = frames(read_table(folder / "overload_codes.txt"))
    if not any(abs(volts) <= INSIDE_V for volts, _, _ in converted):
        raise MeasureError(f"no level at or inside {INSIDE_V} V")
    if not any(abs(volts) >= OUTSIDE_V for volts, _, _ in converted):
        raise MeasureError(f"no level at or beyond {OUTSIDE_V} V")
    for volts, code, over in converted:
        print(f"input {volts:+.4f} V gives code {code:+d}, OVR {over}")
    misses = check(converted)
    for miss in misses:
        print(f"miss: {miss}")
    if misses:
        raise MeasureError(f"{len(misses)} overload rules broken")
    return {
        "conversions": len(converted),
        "largest_code": max(code for _, code, _ in converted),
        "smallest_code": min(code for _, code, _ in converted),
        "misses": len(misses),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
