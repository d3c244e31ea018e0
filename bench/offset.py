#!/usr/bin/env python3
# ============================================================================
# bench/offset.py   Offset after trim, code found at 27 C and 1.8 V
# ============================================================================
"""Offset bench of the AZOT core.

One mismatch sample is run twice with the same seed.  The first run, at
27 C and 1.8 V, holds a zero input at code 4 and then at code 27; the trim
procedure turns the two offsets into a code.  The second run, at the
point under test, holds a zero input at that code.

Every read is taken from the second hold on.  At -40 C and 1.62 V the first
hold is still 0.7 mV off, and the second lies within 2 uV of the third.  A
new code is settled in the hold of the cycle that it arrives in.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from azot import ngspice, trim  # noqa: E402

CONTROL = """
.control
op
let start = v(xdut.cmref)
alterparam cmfb_start = $&start
reset

* sampling-edge breakpoints
set pace = ( 0 0 )
let t = tclk/2 - 0.5n
let tend = tclk/2 + 8n
while t < tend
  set pace = ( $pace $&t 0 )
  let t = t + 0.5n
end
alter @vpace[pwl] = [ $pace $&tclk 0 ]

let stop = {last}.96*tclk
set tstop = "$&stop"
tran 0.1n $tstop 0 2n
let differential = v(outp) - v(outn)
{reads}.endc
.end
"""

READ = """
let tread = {cycle}.95*tclk
meas tran held{cycle} find differential at=$&tread
let offset{cycle}_mv = held{cycle} * 1e3
print offset{cycle}_mv
"""


def fail(message):
    print(f"offset: {message}", file=sys.stderr)
    sys.exit(1)


def bits(code, name):
    return " ".join(f"{name}{bit}={(code >> bit) & 1}" for bit in range(5))


def header_at(header, temp, vdd):
    """The header with the trim search's own temperature and supply."""
    text = header
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        fail("the header does not hold exactly one .temp and one vdd line")
    return text


def simulate(name, header, netlist, first, second, cycles):
    """Offsets in mV read 90 % into the hold of each of cycles."""
    workdir = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    header_path = os.path.join(workdir, f"{name}.header.spice")
    with open(header_path, "w") as stream:
        stream.write(header)
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(f"* AZOT offset bench, {name} run\n")
        stream.write(f".include {header_path}\n.include {netlist}\n")
        stream.write(f".include {root}/spice/azot_core.spice\n")
        stream.write(f".include {root}/bench/references.spice\n")
        stream.write(f".include {root}/bench/offset_circuit.spice\n")
        stream.write(f".param {bits(first, 'first')}\n.param {bits(second, 'second')}\n")
        reads = "".join(READ.format(cycle=cycle) for cycle in cycles)
        stream.write(CONTROL.format(last=max(cycles), reads=reads))

    try:
        figures = ngspice.figures(ngspice.run(deck, workdir, name))
    except ngspice.SimulationError as error:
        fail(str(error))
    values = [figures.get(f"offset{cycle}_mv") for cycle in cycles]
    if any(value is None or not math.isfinite(value) for value in values):
        fail(f"the {name} run printed no offsets, see {name}.log")
    return values


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    with open(os.environ["SIGNOFF_HEADER"]) as stream:
        header = stream.read()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # trim search at 27 C and 1.8 V
    low, high = simulate("search", header_at(header, 27, 1.8), netlist,
                         trim.CODE_LOW, trim.CODE_HIGH, cycles=(1, 2))
    try:
        code = trim.trim_code(low, high)
    except trim.TrimError as error:
        fail(f"trim refused the part: {error}")

    # the found code at the point
    trimmed, = simulate("point", header, netlist, code, code, cycles=(1,))
    print(f"offset_code4_mv = {low:.4f}")
    print(f"offset_code27_mv = {high:.4f}")
    print(f"trim_code = {code}")
    print(f"trimmed_mv = {trimmed:.4f}")


if __name__ == "__main__":
    main()
