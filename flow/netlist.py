#!/usr/bin/env python3
# ============================================================================
# flow/netlist.py   Transistor-level SPICE of the routed azot_ctrl
# ============================================================================
"""Write the routed azot_ctrl as a SPICE subcircuit of kit cells.

Usage: python3 flow/netlist.py [FLOW_WORK [OUTPUT]]

The cells' power pins are taken from the routed database, where VPWR and
VPB sit on VDD and VGND and VNB on VSS, and come out as the ports vdd and
vss. Cells whose kit subcircuit holds no device (taps, fill) are left out.
Cells with devices stay, decaps among them.
"""

import os
import re
import shutil
import subprocess
import sys

KIT_SPICE = "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STAGE = "results/sky130hd/azot_ctrl/base"
PORTS = (["clk", "rst_n"] + [f"trim_in{bit}" for bit in range(5)]
         + [f"trim{bit}" for bit in range(5)] + ["ready", "vdd", "vss"])

# The layout labels bus pins as trim_in[0], so the netlist names them alike
# for LVS. ngspice reads such names as plain nodes.
BUS_PORT = re.compile(r"\b(trim_in|trim)([0-4])\b")

EXPORT = """\
read_db {odb}
set empty {{{empty}}}
set remove {{}}
foreach inst [[ord::get_db_block] getInsts] {{
    set master [[$inst getMaster] getName]
    if {{$master in $empty && $master ni $remove}} {{
        lappend remove $master
    }}
}}
write_verilog -include_pwr_gnd -remove_cells $remove {verilog}
"""

WRAPPER = """\
module azot_ctrl (clk, rst_n, trim_in0, trim_in1, trim_in2, trim_in3, trim_in4,
                  trim0, trim1, trim2, trim3, trim4, ready, vdd, vss);
    input  clk, rst_n, trim_in0, trim_in1, trim_in2, trim_in3, trim_in4;
    output trim0, trim1, trim2, trim3, trim4, ready;
    inout  vdd, vss;

    azot_ctrl_routed core (
        .clk(clk), .rst_n(rst_n),
        .trim_in({trim_in4, trim_in3, trim_in2, trim_in1, trim_in0}),
        .trim({trim4, trim3, trim2, trim1, trim0}),
        .ready(ready), .VDD(vdd), .VSS(vss));
endmodule
"""


def fail(message):
    print(f"netlist: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write(handle.read())
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def kit_cells(path):
    """Each subcircuit of the kit with its ports and device count."""
    cells = {}
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": 0}
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] in "xm":
                cells[name]["devices"] += 1
    return cells


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "flow")
    output = sys.argv[2] if len(sys.argv) > 2 else os.path.join("build", "netlist", "azot_ctrl.spice")
    for tool in ("openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    kit = KIT_SPICE.format(pdk=os.environ["PDK_ROOT"])
    odb = os.path.abspath(os.path.join(work, STAGE, "6_final.odb"))
    for path in (kit, odb):
        if not os.path.isfile(path):
            fail(f"missing {path}")

    folder = os.path.join(os.path.dirname(output) or ".", "azot_ctrl")
    os.makedirs(folder, exist_ok=True)
    cells = kit_cells(kit)

    # Routed netlist with power pins
    empty = sorted(name for name, cell in cells.items() if cell["devices"] == 0)
    routed = os.path.join(folder, "routed.v")
    script = os.path.join(folder, "export.tcl")
    with open(script, "w") as handle:
        handle.write(EXPORT.format(odb=odb, empty=" ".join(empty), verilog=routed))
    run(["openroad", "-no_init", "-no_splash", "-exit", script], os.path.join(folder, "export.log"))
    with open(routed) as handle:
        text = handle.read()
    text, renamed = re.subn(r"^module azot_ctrl\b", "module azot_ctrl_routed", text, flags=re.M)
    if renamed != 1:
        fail(f"{routed} holds no module azot_ctrl")
    with open(routed, "w") as handle:
        handle.write(text)

    # Cell stubs in the kit's pin order
    used = sorted(set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", text, re.M)))
    missing = [name for name in used if name not in cells]
    if missing:
        fail(f"no kit subcircuit for {', '.join(missing)}")
    stubs = os.path.join(folder, "cells.v")
    with open(stubs, "w") as handle:
        for name in used:
            ports = cells[name]["ports"]
            handle.write(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});\n")
            handle.write(f"    inout {', '.join(ports)};\nendmodule\n\n")
    wrapper = os.path.join(folder, "wrapper.v")
    with open(wrapper, "w") as handle:
        handle.write(WRAPPER)

    # SPICE
    if os.path.exists(output):
        os.remove(output)
    # The top attribute is dropped, or write_spice leaves out the .subckt line.
    commands = (f"read_verilog {stubs} {routed} {wrapper}; hierarchy -check -top azot_ctrl; "
                f"flatten -separator _; opt_clean -purge; setattr -mod -unset top azot_ctrl; "
                f"write_spice -neg vss -pos vdd {output}")
    run(["yosys", "-q", "-p", commands], os.path.join(folder, "yosys.log"))
    if not os.path.isfile(output):
        fail(f"yosys wrote no {output}")

    # Checks
    with open(output) as handle:
        lines = handle.read().splitlines()
    header = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0][1] != "azot_ctrl" or header[0][2:] != PORTS:
        fail(f"{output} does not open with .subckt azot_ctrl {' '.join(PORTS)}")
    instances = [line.split() for line in lines if line[:1].upper() == "X"]
    other = [line for line in lines if line.strip() and line[:1] not in "*X."]
    if other:
        fail(f"{output} holds more than cells, e.g. '{other[0]}'")
    placed = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", text, re.M))
    if len(instances) != placed:
        fail(f"{output} holds {len(instances)} cells, the routed netlist {placed}")
    transistors = 0
    for words in instances:
        name = words[-1]
        if name not in cells or len(words) - 2 != len(cells[name]["ports"]):
            fail(f"instance {words[0]} of {name} does not match the kit")
        transistors += cells[name]["devices"]

    # The kit's cells, by the path of this machine's kit
    with open(output, "w") as handle:
        handle.write(f"* Generated by flow/netlist.py from the routed azot_ctrl\n")
        handle.write(f".include {kit}\n\n")
        handle.write("\n".join(BUS_PORT.sub(r"\1[\2]", line) for line in lines) + "\n")
    print(f"netlist: {output}, {len(instances)} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
