"""Residual pair offset referred to the input.

The deck samples twice at one DAC code, once with zero input and once with a
small known step, and prints the top-plate difference of each. The input at
which the top plates would balance at that code is the residual offset.
"""

import sys

from measure.logfile import MeasureError, main, need, read_values


def residual_mv(top_zero_mv, top_step_mv, step_mv):
    slope = (top_step_mv - top_zero_mv) / step_mv
    if step_mv == 0 or abs(slope) < 1e-3:
        raise MeasureError(f"the step of {step_mv} mV moved the top plates by {top_step_mv - top_zero_mv} mV")
    return -top_zero_mv / slope


def figures(folder):
    table = read_values(folder / "run.log")
    offset = residual_mv(need(table, "top_zero_mv"), need(table, "top_step_mv"), need(table, "step_mv"))
    return {"residual_mv": offset}


if __name__ == "__main__":
    sys.exit(main(figures))
