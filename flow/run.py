#!/usr/bin/env python3
"""The logic through the stock ORFS flow, and the figures of the routed result."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "hemclock_logic"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{text!r} is not a finite number")
    return value


def figures(text, names):
    """The 'name = value' lines of a report, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowError(f"{match.group(1)} is given twice")
            found[match.group(1)] = number(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the report")
    return found


# Routing DRC report of the detailed router

def drc_violations(text):
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"unread line in the DRC report: {line!r}")
    return count


def router_violations(log):
    """Violations after the router's last iteration, from its log."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


# Antenna check after detailed routing

def antenna_violations(log):
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("the detailed route log gives no antenna check")
    return int(nets[-1])


def violations(drc_report, route_log):
    drc = drc_violations(drc_report)
    logged = router_violations(route_log)
    if drc != logged:
        raise FlowError(f"the DRC report lists {drc} violations and the router's log {logged}")
    return drc + antenna_violations(route_log)


# Timing, area and power from final_sta.tcl

def worst_slack(text):
    values = figures(text, ["endpoints", "max_slack_ns", "min_slack_ns"])
    if values["endpoints"] < 1:
        raise FlowError("no timed endpoint")
    # OpenSTA gives a huge slack where a check has no constrained path
    for name in ("max_slack_ns", "min_slack_ns"):
        if abs(values[name]) > 1e3:
            raise FlowError(f"{name} is {values[name]}, so no path was constrained")
    return min(values["max_slack_ns"], values["min_slack_ns"])


def datasheet(text):
    values = figures(text, ["power_w", "core_area_um2", "cell_area_um2", "cells"])
    if values["power_w"] <= 0 or values["cells"] < 1 or values["cell_area_um2"] > values["core_area_um2"]:
        raise FlowError(f"implausible figures {values}")
    return values


def cpu_seconds(text):
    """User plus system seconds from /usr/bin/time -f '%U %S'."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise FlowError("the time report is empty")
    fields = lines[-1].split()
    if len(fields) != 2:
        raise FlowError(f"unread time line {lines[-1]!r}")
    return number(fields[0]) + number(fields[1])


# Runs

def timed(command, log, env):
    clock = log.with_suffix(".time")
    with open(log, "w") as output:
        completed = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", str(clock), *command],
                                   cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {completed.returncode} (see {log})")
    return cpu_seconds(read(clock))


def cores():
    if os.environ.get("NUM_CORES"):
        return os.environ["NUM_CORES"]
    return subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()


def flow_home(env):
    return env.get("FLOW_HOME", "/opt/orfs/flow")


def run_flow(env):
    home = flow_home(env)
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"FLOW_HOME={home}", f"NUM_CORES={cores()}"]
    return timed(command, WORK / "flow.log", env)


def run_sta(corner, mode, results, env):
    env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_LIBERTY=f"{flow_home(env)}/platforms/{PLATFORM}/lib/{LIBERTY[corner]}", FLOW_MODE=mode)
    log = WORK / f"final_{mode}_{corner}.log"
    seconds = timed(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "final_sta.tcl")], log, env)
    return read(log), seconds


def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    try:
        seconds = run_flow(env)
        count = violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        slack = {}
        for corner in ("slow", "fast"):
            text, spent = run_sta(corner, "timing", results, env)
            slack[corner] = worst_slack(text)
            seconds += spent
        text, spent = run_sta("typ", "power", results, env)
        sheet = datasheet(text)
        seconds += spent
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    print(f"area_um2 = {sheet['core_area_um2']:.0f}")
    print(f"cell_area_um2 = {sheet['cell_area_um2']:.0f}")
    print(f"power_mw = {sheet['power_w'] * 1e3:.3f}")
    print(f"cells = {sheet['cells']:.0f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    print("note: power is at tt in lock with both clocks at 125 MHz, and every net toggles 0.1 times a "
          "clock cycle (no simulated activity)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
