"""Total power delivered by the supply and the reference."""

import sys

from measure.logfile import MeasureError, main, need, read_values


def total_uw(vdd, i_vdd, vref, i_vref):
    """Source currents in ngspice's sign: negative while a source delivers power."""
    if vdd <= 0 or vref <= 0:
        raise MeasureError(f"supply {vdd} V and reference {vref} V must be positive")
    power = -(vdd * i_vdd + vref * i_vref) * 1e6
    if power <= 0:
        raise MeasureError(f"the sources took in {-power:.4g} uW, so a current sign is wrong")
    return power


def figures(folder):
    table = read_values(folder / "run.log")
    supply = need(table, "supply_v"), need(table, "i_vdd_avg")
    reference = need(table, "reference_v"), need(table, "i_vref_avg")
    return {"total_uw": total_uw(*supply, *reference)}


if __name__ == "__main__":
    sys.exit(main(figures))
