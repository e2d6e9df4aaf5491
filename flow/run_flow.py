#!/usr/bin/env python3
"""fs_sar through the stock OpenROAD flow, with its slack and routing figures."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "fs_sar"

# Liberty of each corner that the flow repairs, timed here one at a time
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def parse_worst_slack(text, path_delay):
    """Worst slack in ns from OpenSTA's report_worst_slack (path_delay max or min)."""
    matches = re.findall(rf"^worst slack {path_delay} (\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one 'worst slack {path_delay}' line, found {len(matches)}")
    value = float(matches[0])
    if value != value or abs(value) > 1e6:
        raise ValueError(f"worst slack {path_delay} is not a finite slack: {matches[0]}")
    return value


def parse_route_violations(metrics):
    """Detailed-routing DRC errors plus nets that break the antenna rule."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"route metrics have no count for {key}: {value!r}")
        total += value
    return total


def worst(slacks):
    if not slacks:
        raise ValueError("no corner was timed")
    return min(slacks.values())


def run_flow(root, work, log):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # one thread, because CI runs the benches side by side
    command = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"PROJECT_ROOT={root}",
        "NUM_CORES=1",
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"the flow failed (exit {result.returncode}), see {log}")


def time_corner(root, results, corner, log):
    environment = dict(
        os.environ,
        FLOW_RESULTS=str(results),
        FLOW_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
        FLOW_SDC=str(root / "flow" / "fs_sar.sdc"),
    )
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(root / "flow" / "report.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"OpenSTA failed at the {corner} corner, see {log}")
    return result.stdout


def main():
    root = Path(__file__).resolve().parents[1]
    work = root / "build" / "flow"
    logs = Path(os.environ.get("SIGNOFF_DIR", work))
    logs.mkdir(parents=True, exist_ok=True)

    run_flow(root, work, logs / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"

    setup, hold = {}, {}
    for corner in CORNERS:
        text = time_corner(root, results, corner, logs / f"timing_{corner}.log")
        setup[corner] = parse_worst_slack(text, "max")
        hold[corner] = parse_worst_slack(text, "min")
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    violations = parse_route_violations(json.loads(route_metrics.read_text()))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    main()
