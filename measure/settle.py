"""Worst follower settling error at the sampling edge, in LSB."""

import sys

from measure.logfile import MeasureError, main, need, read_values


def settle_error_lsb(table):
    errors = {name: value for name, value in table.items() if name.startswith("err_") and name.endswith("_mv")}
    if not errors:
        raise MeasureError("the deck printed no err_<case>_mv")
    lsb = need(table, "lsb_out_mv")
    if lsb <= 0:
        raise MeasureError(f"lsb_out_mv is {lsb}")
    worst = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[worst]) / lsb, worst


def figures(folder):
    error, _ = settle_error_lsb(read_values(folder / "run.log"))
    return {"error_lsb": error}


if __name__ == "__main__":
    sys.exit(main(figures))
