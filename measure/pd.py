"""Supply and reference current of the converter in power-down, with its logic."""

import sys

from measure.logfile import MeasureError, main, need, read_values

CONVERTER_LOG = "pd.log"
LOGIC_LOG = "pd_logic.log"
INPUTS = ("zero", "plus", "minus")
CONTROLS = ("trk", "smp", "cks", "ckc", "short")


def drawn_ua(supply_ua, reference_ua):
    """Current into the core, from source currents in ngspice's sign.

    The supply must deliver. The reference is counted whichever way it flows,
    because leakage may carry a little of the supply's current out through it.
    """
    if supply_ua >= 0:
        raise MeasureError(f"the supply took in {supply_ua:.4g} uA, so a current sign is wrong")
    return -supply_ua + abs(reference_ua)


def converter_figures(table):
    drawn = {name: drawn_ua(need(table, f"{name}_supply_ua"), need(table, f"{name}_reference_ua")) for name in INPUTS}
    worst = max(INPUTS, key=drawn.get)
    inputs = [abs(need(table, f"{name}_input_ua")) for name in ("plus", "minus")]
    return {
        "converter_ua": drawn[worst],
        "supply_ua": -need(table, f"{worst}_supply_ua"),
        "reference_ua": abs(need(table, f"{worst}_reference_ua")),
        **{f"{name}_ua": drawn[name] for name in INPUTS},
        "input_ua": max(inputs),
        "restart_us": need(table, "restart_us"),
    }


def logic_ua(table):
    """The logic supply's current in power-down, with every analog control held low."""
    volts = need(table, "pd_logic_v")
    if volts <= 0:
        raise MeasureError(f"the logic supply is {volts} V")
    if raised := [name.upper() for name in CONTROLS if need(table, f"pd_{name}_max") >= volts / 2]:
        raise MeasureError(f"{', '.join(raised)} rose in power-down")
    current = need(table, "pd_logic_i_avg")
    if current >= 0:
        raise MeasureError(f"the logic supply took in {current:.4g} A, so a current sign is wrong")
    return -current * 1e6


def figures(folder):
    converter = converter_figures(read_values(folder / CONVERTER_LOG))
    logic = logic_ua(read_values(folder / LOGIC_LOG))
    return {"current_ua": converter["converter_ua"] + logic, **converter, "logic_ua": logic}


if __name__ == "__main__":
    sys.exit(main(figures))
