"""Total power of the converter and its logic, with a breakdown by block."""

import sys
from pathlib import Path

from measure.logfile import MeasureError, main, need, read_values

CONVERTER_LOG = "power_adc.log"
LOGIC_LOG = "power_logic.log"


def total_uw(vdd, i_vdd, vref, i_vref):
    """Source currents in ngspice's sign: negative while a source delivers power."""
    if vdd <= 0 or vref <= 0:
        raise MeasureError(f"supply {vdd} V and reference {vref} V must be positive")
    power = -(vdd * i_vdd + vref * i_vref) * 1e6
    if power <= 0:
        raise MeasureError(f"the sources took in {-power:.4g} uW, so a current sign is wrong")
    return power


def logic_uw(table):
    volts, current = need(table, "logic_v"), need(table, "logic_i_avg")
    if need(table, "logic_dvalid") < volts / 2:
        raise MeasureError("the logic gave no DVALID in its frame, so it did not run a conversion")
    if volts <= 0:
        raise MeasureError(f"the logic supply is {volts} V")
    power = -volts * current * 1e6
    if power <= 0:
        raise MeasureError(f"the logic supply took in {-power:.4g} uW, so a current sign is wrong")
    return power


def converter_figures(table):
    """The converter's power and its blocks, from the sources and the branch currents."""
    vdd, vref = need(table, "supply_v"), need(table, "reference_v")
    if need(table, "dvalid_max") < vdd / 2:
        raise MeasureError("the converter gave no DVALID in the measured frames")
    if need(table, "swp_max") - need(table, "swp_min") < vdd / 2:
        raise MeasureError("SWP never changed, so the swap comparator was not strobed")
    total = total_uw(vdd, need(table, "i_vdd_avg"), vref, need(table, "i_vref_avg"))

    branches = {name: need(table, f"{name}_i") for name in ("followers", "replicas", "reference", "dividers", "sampling", "comparators")}
    if negative := [name for name, current in branches.items() if current < 0]:
        raise MeasureError(f"the {', '.join(negative)} current is negative, so a branch sign is wrong")
    vref_current = -need(table, "i_vref_avg")
    blocks = {
        "followers_uw": vdd * branches["followers"],
        "replicas_uw": vdd * branches["replicas"],
        "reference_uw": vdd * branches["reference"] + vref * branches["dividers"],
        "comparators_uw": vdd * branches["comparators"],
        "cdac_uw": vref * (vref_current - branches["dividers"]) + vdd * branches["sampling"],
    }
    blocks = {name: value * 1e6 for name, value in blocks.items()}
    # The swap switch drivers and the displacement currents have no branch of their own.
    blocks["other_uw"] = total - sum(blocks.values())
    return {"converter_uw": total, **blocks}


def figures(folder):
    folder = Path(folder)
    converter = converter_figures(read_values(folder / CONVERTER_LOG))
    logic = logic_uw(read_values(folder / LOGIC_LOG))
    return {"total_uw": converter["converter_uw"] + logic, **converter, "logic_uw": logic}


if __name__ == "__main__":
    sys.exit(main(figures))
