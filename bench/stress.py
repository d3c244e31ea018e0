#!/usr/bin/env python3
# ============================================================================
# bench/stress.py   Peak voltage across every 1.8 V device of the core
# ============================================================================
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from azot import ngspice  # noqa: E402

LOW_VOLTAGE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))

DECK = """* AZOT stress bench, whole core at full scale
.include {header}
.include {netlist}
.include {root}/spice/azot_core.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tclk = {{1/fclk}}
.param fs   = 0.6
.csparam tclk = {{tclk}}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
vdd    vdd   0 {{vdd}}
.include {root}/bench/references.spice

vclk  clk_src 0 pulse({{vdd}} 0 {{tclk/2}} 1n 1n {{tclk/2-1n}} {{tclk}})
rclk  clk_src clk 200

* Full scale, flipped in the third hold so the last two samples differ
vinp  inp_src 0 pwl(0 {{vicm+fs/2}}  {{2.75*tclk}} {{vicm+fs/2}}  {{2.75*tclk+2n}} {{vicm-fs/2}})
vinn  inn_src 0 pwl(0 {{vicm-fs/2}}  {{2.75*tclk}} {{vicm-fs/2}}  {{2.75*tclk+2n}} {{vicm+fs/2}})
rinp  inp_src inp 100
rinn  inn_src inn 100

* Trim code 16
vt4 trim4 0 {{vdd}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
xdut inp inn outp outn vcm vrefp vrefn clk p1 trim0 trim1 trim2 trim3 trim4 vdd 0
+    azot_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* ngspice has no maximum step that changes with time, so sines on a 1 pF
* capacitor that nothing else sees set the step by their trapezoidal error.
* It is held near 0.1 ns from 1 ns before to 8 ns after each clock edge
* ahead of the record, and near 5 ps over the same windows of the edges
* that are kept and of the input flip. Elsewhere the maximum step is 2 ns.
.param fpace = 1.35e9
.param ffine = 27e9
vwin   window 0 pulse(0 1 {{tclk/2-1n}} 0.5n 0.5n 8n {{tclk/2}} 3)
vfine  fine   0 pulse(0 1 {{2*tclk-1n}} 0.5n 0.5n 8n {{tclk/2}} 5)
vflip  flip   0 pulse(0 1 {{2.75*tclk-1n}} 0.5n 0.5n 8n {{tclk}} 1)
bpace  pace   0 v = v(window)*sin(6.2831853*fpace*time)
+                 + (v(fine) + v(flip))*sin(6.2831853*ffine*time)
cpace  pace   0 1p

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
.options klu

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
.param cmfb_start = 0.7
.ic v(xdut.cmfb) = {{cmfb_start}} v(outp) = {{vcm}} v(outn) = {{vcm}}

* ----------------------------------------------------------------------------
* Save
* ----------------------------------------------------------------------------
.save v(xdut.cmref)
{saves}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* Two cycles charge every boost capacitor. The next two, with both clock
* edges and both input signs, are kept.
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset
let tstop = 4.05 * tclk
let tstart = 1.9 * tclk
set tstop = "$&tstop"
set tstart = "$&tstart"
tran 5p $tstop $tstart 2n
write {raw}
.endc
.end
"""


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each .subckt by name, as its ports and its instance lines."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current}")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError("an .ends with no .subckt")
            current = None
        elif current is not None and words[0][0] == "x":
            found[current][1].append(words)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return found


def instance_parts(words):
    """The nodes and the subcircuit or model name of an instance line."""
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3:
        raise StressError(f"instance line without nodes: {' '.join(words)}")
    return words[1:end - 1], words[end - 1]


def devices(library, cell, prefix, nodes):
    """Every 1.8 V MOS below one instance, as (name, model, (d, g, s, b))."""
    if cell not in library:
        raise StressError(f"subcircuit {cell} is not in the netlist")
    ports, body = library[cell]
    if len(ports) != len(nodes):
        raise StressError(f"{prefix} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    outside = dict(zip(ports, nodes))

    def node(name):
        if name in outside:
            return outside[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{prefix}.{name}"

    found = []
    for words in body:
        connections, model = instance_parts(words)
        name = f"{prefix}.{words[0]}"
        if model in library:
            found += devices(library, model, name, [node(each) for each in connections])
        elif LOW_VOLTAGE.match(model):
            if len(connections) != 4:
                raise StressError(f"{name} has {len(connections)} terminals, not 4")
            found.append((name, model, tuple(node(each) for each in connections)))
        elif not model.startswith("sky130_fd_pr__"):
            raise StressError(f"{name} is a {model}, which is neither a subcircuit nor a kit device")
    return found


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case node name."""
    with open(path, "rb") as stream:
        data = stream.read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:mark].decode("latin-1").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            listing = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True
    if "complex" in fields.get("flags", "").lower():
        raise StressError(f"{path} holds complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count")
    if count != len(names) or points < 2:
        raise StressError(f"{path} lists {len(names)} of {count} variables and {points} points")
    values = np.frombuffer(data, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if values.size != count * points:
        raise StressError(f"{path} holds {values.size} numbers, not {count * points}")
    values = values.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    return vectors


def device_excess(found, waves, vdd):
    """Each device's largest |Vgs|, |Vgd| or |Vds| above vdd: (volts, device, pair, index)."""
    if not found:
        raise StressError("no 1.8 V device to judge")
    length = len(waves["time"])

    def wave(node):
        if node == "0":
            return np.zeros(length)
        if node not in waves:
            raise StressError(f"node {node} was not saved")
        return waves[node]

    peaks = []
    for name, _, (drain, gate, source, _bulk) in found:
        terminals = (wave(drain), wave(gate), wave(source))
        worst = None
        for pair, first, second in PAIRS:
            across = np.abs(terminals[first] - terminals[second])
            index = int(np.argmax(across))
            excess = float(across[index]) - vdd
            if not math.isfinite(excess):
                raise StressError(f"{name} {pair} is not a number")
            if worst is None or excess > worst[0]:
                worst = (excess, name, pair, index)
        peaks.append(worst)
    return peaks


def worst_excess(found, waves, vdd):
    """The device with the largest excess over vdd, as device_excess gives it."""
    return max(device_excess(found, waves, vdd), key=lambda peak: peak[0])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def fail(message):
    print(f"stress: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    root = os.getcwd()
    workdir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(netlist) as stream:
            text = stream.read()
        with open(os.path.join(root, "spice", "azot_core.spice")) as stream:
            text += "\n" + stream.read()
        library = subcircuits(text)
        ports = ["inp", "inn", "outp", "outn", "vcm", "vrefp", "vrefn", "clk", "p1",
                 "trim0", "trim1", "trim2", "trim3", "trim4", "vdd", "0"]
        found = devices(library, "azot_core", "xdut", ports)
    except (OSError, ValueError, StressError) as error:
        fail(str(error))
    if not found:
        fail("the core holds no 1.8 V device")

    nodes = sorted({node for _, _, terminals in found for node in terminals[:3]} - {"0"})
    saves = "\n".join(".save " + " ".join(f"v({node})" for node in nodes[start:start + 6])
                      for start in range(0, len(nodes), 6))
    raw = os.path.join(workdir, "stress.raw")
    if os.path.exists(raw):
        os.remove(raw)
    deck = os.path.join(workdir, "stress.sp")
    with open(deck, "w") as stream:
        stream.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                                 root=root, saves=saves, raw=raw))
    try:
        ngspice.run(deck, workdir, "stress")
    except ngspice.SimulationError as error:
        fail(str(error))

    try:
        waves = read_raw(raw)
        peaks = sorted(device_excess(found, waves, vdd), key=lambda peak: -peak[0])
    except (OSError, StressError) as error:
        fail(str(error))
    os.remove(raw)

    print(f"largest excess of {len(found)} devices over {vdd} V")
    for excess, name, pair, index in peaks[:8]:
        print(f"  {name:<24} {pair}  {excess * 1e3:8.2f} mV  at {waves['time'][index] * 1e9:.3f} ns")
    print(f"excess_mv = {peaks[0][0] * 1e3:.2f}")


if __name__ == "__main__":
    main()
