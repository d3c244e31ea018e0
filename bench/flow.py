#!/usr/bin/env python3
# ============================================================================
# bench/flow.py   Routed azot_ctrl, slack per corner and violations
# ============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

LIBRARY = "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{name}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
PERIODS = [100, 125, 200]
STAGE = "sky130hd/azot_ctrl/base"

# One corner is loaded in each session, with the SPEF of the final extraction.
STA_SCRIPT = """\
set sta_recovery_removal_checks_enabled 1
read_liberty {library}
read_verilog {results}/6_final.v
link_design azot_ctrl
read_spef {results}/6_final.spef
set ::clock_tree_built 1
read_sdc {sdc}
puts "period = [get_property [get_clocks clk] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "--- electrical"
report_check_types -max_slew -max_capacitance
puts "--- violators"
report_check_types -max_slew -max_capacitance -violators
puts "--- end"
"""

PERIOD = re.compile(r"^period = (\S+)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    return path


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"cannot read {what} from '{text}'")
    if not math.isfinite(value):
        fail(f"{what} is {text}")
    return value


def metric(path, key):
    with open(need(path)) as handle:
        data = json.load(handle)
    if key not in data:
        fail(f"{path} has no {key}")
    value = data[key]
    if not isinstance(value, int) or value < 0:
        fail(f"{path}: {key} = {value} is not a count")
    return value


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def corner_timing(folder, results, corner, period):
    library = need(LIBRARY.format(pdk=os.environ["PDK_ROOT"], name=CORNERS[corner]))
    script = os.path.join(folder, f"sta_{corner}_{period}.tcl")
    log = os.path.join(folder, f"sta_{corner}_{period}.log")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(library=library, results=results,
                                       sdc=need(os.path.abspath("flow/azot_ctrl.sdc"))))
    environment = dict(os.environ, AZOT_CTRL_PERIOD=str(period))
    with open(log, "w") as handle:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        sys.stderr.write(text)
        fail(f"sta exited with {result.returncode} at {corner}, {period} ns")
    if "--- end" not in text:
        fail(f"sta stopped early at {corner}, {period} ns, see {log}")

    read = PERIOD.search(text)
    if not read or abs(number(read.group(1), "clock period") - period) > 1e-6:
        fail(f"the SDC did not set a {period} ns clock, see {log}")

    slacks = dict(WORST.findall(text))
    for side in ("max", "min"):
        if side not in slacks:
            fail(f"no worst {side} slack at {corner}, {period} ns, see {log}")
    setup = number(slacks["max"], f"setup slack at {corner}, {period} ns")
    hold = number(slacks["min"], f"hold slack at {corner}, {period} ns")

    # The limits must have been checked before an empty list counts as none.
    checked = text.split("--- electrical")[1].split("--- violators")[0]
    for section in ("max slew", "max capacitance"):
        if section not in checked:
            fail(f"no {section} check at {corner}, see {log}")
    counts = {"max slew": 0, "max capacitance": 0}
    section = None
    for line in text.split("--- violators")[1].split("--- end")[0].splitlines():
        if line.strip() in counts:
            section = line.strip()
        elif "(VIOLATED)" in line:
            if section is None:
                fail(f"unread violator line '{line.strip()}', see {log}")
            counts[section] += 1
    slew, capacitance = counts["max slew"], counts["max capacitance"]
    return setup, hold, slew, capacitance


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def route_violations(work):
    logs = os.path.join(work, "logs", STAGE)
    report = need(os.path.join(work, "reports", STAGE, "5_route_drc.rpt"))
    with open(report) as handle:
        listed = len(re.findall(r"^\s*violation type:", handle.read(), re.M))
    drc = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    if drc != listed:
        fail(f"route DRC count {drc} disagrees with the {listed} entries of {report}")
    antenna = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__antenna__violating__nets")
    return drc, antenna


def main():
    for tool in ("make", "yosys", "openroad", "sta", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")

    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join("build", "flow"))
    os.makedirs(work, exist_ok=True)

    # Flow
    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as handle:
        result = subprocess.run(["bash", "flow/run.sh", work], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"flow/run.sh exited with {result.returncode}, see {work}/flow.log")
    print(f"flow: the flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    results = os.path.join(work, "results", STAGE)
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
        need(os.path.join(results, name))

    # Slack
    figures = {}
    electrical = {"slew": 0, "capacitance": 0}
    for corner in CORNERS:
        for period in PERIODS:
            setup, hold, slew, capacitance = corner_timing(work, results, corner, period)
            figures[f"setup_slack_{corner}_{period}_ns"] = setup
            figures[f"hold_slack_{corner}_{period}_ns"] = hold
            if period == PERIODS[0]:
                electrical["slew"] += slew
                electrical["capacitance"] += capacitance
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = min(
                figures[f"{check}_slack_{corner}_{period}_ns"] for period in PERIODS)

    drc, antenna = route_violations(work)

    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")
    print(f"violations = {drc + antenna + electrical['slew'] + electrical['capacitance']}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"max_slew_violations = {electrical['slew']}")
    print(f"max_capacitance_violations = {electrical['capacitance']}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            for period in PERIODS:
                name = f"{check}_slack_{corner}_{period}_ns"
                print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
