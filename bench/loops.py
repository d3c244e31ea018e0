#!/usr/bin/env python3
# ============================================================================
# bench/loops.py   Local loop margins with the hold loop closed
# ============================================================================
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from azot import loops, ngspice  # noqa: E402
from azot.loops import Break  # noqa: E402

# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------
# Each loop is opened at device terminals chosen by their nets, so that an
# extracted netlist with other device names is opened at the same place.
# The vbp diode is opened at the drain of its cascode, because the gate of
# its lower device sits on an unlabelled net.
# The vcmx follower senses and drives its own source terminal, so its
# feedback lies inside the device. Opened at its gate, or by a probe in
# series with its source, it reads T near -140 dB, which is no loop. It is
# held by its step at the start of track instead. The constant-gm bias loop
# is positive feedback below unity, so it has a gain margin and no phase
# margin.

BREAKS = (
    Break("booster_p", "booster", "azot_ota", "boostp", "g", "load", {"s": "foldp"}),
    Break("booster_n", "booster", "azot_ota", "boostn", "g", "load", {"s": "foldn"}),
    Break("cascode_p", "cascode", "azot_ota", "pcasp", "g", "load", {"s": "upperp"}),
    Break("cascode_n", "cascode", "azot_ota", "pcasn", "g", "load", {"s": "uppern"}),
    Break("replica",   "replica", "azot_ota", "cmref", "g", "load", {"s": "repsrc"}),
    Break("vbp",       "diode",   "azot_ota", "vbp",   "d", "drive", {"g": "vcp"}),
    Break("vcp",       "diode",   "azot_ota", "vcp",   "g", "load", {"s": "vdd"}),
    Break("bias",      "bias",    "azot_bias", "vp",   "g", "load", {"d": "vn"}),
)
KINDS     = ("booster", "cascode", "replica", "diode", "bias")
INSTANCES = {"azot_ota": "xota", "azot_bias": "xbias"}
POINTS    = ("mid", "high", "low", "track")
SWEEP     = "dec 25 100 10g"
STEP_BAND = 1e-3
FALLBACK  = re.compile(r"(?i)transient op started")

DECK = """* AZOT loops bench, local loops with the hold loop closed
.include {header}
.include {netlist}

{circuit}

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
{saves}

* ----------------------------------------------------------------------------
* Step control
* ----------------------------------------------------------------------------
* Every corner of vpace is a breakpoint. One is placed every 0.2 ns over the
* first 70 ns of the last track phase, so that the vcmx step is read on a
* fine grid while the rest of the transient takes steps of up to 2 ns.
vpace pace 0 pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set pace = ( 0 0 )
let t = (cycles - 1)*tclk - 0.5n
let tend = (cycles - 1)*tclk + 70n
while t < tend
  set pace = ( $pace $&t 0 )
  let t = t + 0.2n
end
let tend = (cycles + 1)*tclk
alter @vpace[pwl] = [ $pace $&tend 0 ]

.include {root}/bench/loop_held.spice

* vcmx over the settled transient
setplot $tranplot
wrdata vcmx.txt v(vcmx) v(p1)

foreach point 1 2 3 4
.include {root}/bench/loop_point.spice
{probes}
end

if missed > 0
  echo Error: no loop figures because $&missed operating point checks failed
  quit 1
end
.endc
.end
"""

PROBE = """
  * {name}
  alter @v.{path}[acmag] = 1
  ac {sweep}
  set vplot = $curplot
  alter @v.{path}[acmag] = 0
  alter @i.{current}[acmag] = 1
  ac {sweep}
  set iplot = $curplot
  alter @i.{current}[acmag] = 0
  let vx1 = {{$vplot}}.v({node})
  let ix1 = {{$vplot}}.i(v.{path})
  let vx2 = v({node})
  let ix2 = i(v.{path})
  let vx1_re = real(vx1)
  let vx1_im = imag(vx1)
  let ix1_re = real(ix1)
  let ix1_im = imag(ix1)
  let vx2_re = real(vx2)
  let vx2_im = imag(vx2)
  let ix2_re = real(ix2)
  let ix2_im = imag(ix2)
  wrdata {name}_{{$label}}.txt vx1_re vx1_im ix1_re ix1_im vx2_re vx2_im ix2_re ix2_im
  setplot $store
  destroy $vplot $iplot"""


class BenchError(Exception):
    pass


def fail(message):
    print(f"loops: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def resolved(path, root):
    """A deck fragment with its relative includes made absolute from root."""
    with open(path) as stream:
        text = stream.read()

    def absolute(match):
        name = match.group(2).strip("\"'")
        return match.group(1) + (name if os.path.isabs(name) else os.path.join(root, name))

    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)\s*$", absolute, text)


def placements(circuit, probes):
    """The nodes that the loop circuit gives each probed cell, by cell."""
    found = {}
    for probe in probes:
        instance = INSTANCES[probe.cell]
        match = re.search(rf"(?im)^{instance}\s+(.*)\s{probe.cell}\s*$", circuit)
        if not match:
            raise BenchError(f"the loop circuit places no {probe.cell} as {instance}")
        found[probe.cell] = match.group(1).lower().split()
    return found


def deck_text(header, netlist, root, circuit, probes):
    nodes = placements(circuit, probes)
    saves, blocks = [], []
    for probe in probes:
        instance = INSTANCES[probe.cell]
        path = f"{instance}.{probe.source}"
        current = f"{instance}.i{probe.source[1:]}"
        if probe.port is None:
            node = f"{instance}.{probe.drive}"
        elif probe.port < len(nodes[probe.cell]):
            node = nodes[probe.cell][probe.port]
        else:
            raise BenchError(f"{instance} has no node for port {probe.drive} of {probe.cell}")
        saves.append(f".save v({node}) i(v.{path})")
        blocks.append(PROBE.format(name=probe.name, path=path, current=current, node=node,
                                   sweep=SWEEP))
    return DECK.format(header=header, netlist=netlist, root=root, circuit=circuit,
                       saves="\n".join(saves), probes="\n".join(blocks))


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def columns(path, count):
    """Value columns of a wrdata file of real vectors, with the scale."""
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{os.path.basename(path)} is not a table: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{os.path.basename(path)} holds a {data.shape[0]} by {data.shape[1]} "
                         f"table, not {2 * count} finite columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def loop_gain(path):
    frequency, values = columns(path, 8)
    vx1, ix1, vx2, ix2 = (values[2 * k] + 1j * values[2 * k + 1] for k in range(4))
    return frequency, loops.tian(vx1, ix1, vx2, ix2)


def shown(value, scale=1.0, digits=2):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def report(results):
    print(f"{'loop':<10} {'point':<6} {'gain dB':>8} {'fb':>3} {'fx MHz':>9} {'PM deg':>7} "
          f"{'GM dB':>7} {'f180 MHz':>9} {'|1+T|':>6} {'peak dB':>8}")
    for (name, point), result in results.items():
        print(f"{name:<10} {point:<6} {result.gain_db:8.2f} {'+' if result.positive else '-':>3} "
              f"{shown(result.crossover_hz, 1e-6, 3):>9} {shown(result.phase_margin_deg):>7} "
              f"{shown(result.gain_margin_db):>7} {shown(result.phase_crossover_hz, 1e-6, 3):>9} "
              f"{result.modulus:6.3f} {result.peak_db:8.2f}")


def figures(results):
    """The worst of each kind over its loops and points, as (name, value) lines and notes."""
    kinds = {probe.name: probe.kind for probe in BREAKS}
    lines, notes = [], []
    for kind in KINDS:
        members = [(f"{name} {point}", result) for (name, point), result in results.items()
                   if kinds[name] == kind]
        if not members:
            continue
        found = loops.worst(members, "phase_margin_deg")
        if found:
            label, result = found
            lines.append((f"{kind}_phase_margin_deg", result.phase_margin_deg, 2))
            lines.append((f"{kind}_crossover_mhz", result.crossover_hz / 1e6, 3))
            notes.append(f"{kind}: worst phase margin at {label}")
        else:
            notes.append(f"{kind}: |T| never crosses 0 dB, so no phase margin is defined")
        found = loops.worst(members, "gain_margin_db")
        if found:
            label, result = found
            lines.append((f"{kind}_gain_margin_db", result.gain_margin_db, 2))
            notes.append(f"{kind}: worst gain margin at {label}")
        else:
            notes.append(f"{kind}: the phase never crosses -180 deg, so no gain margin is defined")
        label, result = min(members, key=lambda member: member[1].modulus)
        lines.append((f"{kind}_modulus", result.modulus, 3))
        notes.append(f"{kind}: smallest |1+T| at {label}")
    return lines, notes


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    root = os.getcwd()
    workdir = os.environ["SIGNOFF_DIR"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_NETLIST"]) as stream:
            split, probes = loops.split(stream.read(), BREAKS)
        netlist = os.path.join(workdir, "loops_cells.spice")
        with open(netlist, "w") as stream:
            stream.write(split)
        circuit = resolved(os.path.join(root, "bench", "loop_circuit.spice"), root)
        body = deck_text(os.environ["SIGNOFF_HEADER"], netlist, root, circuit, probes)
    except (OSError, ValueError, loops.LoopError, BenchError) as error:
        fail(str(error))
    for probe in probes:
        print(f"{probe.name:<10} opened at {', '.join(probe.devices)} of {probe.cell}")

    for name in os.listdir(workdir):
        if name.endswith(".txt"):
            os.remove(os.path.join(workdir, name))
    deck = os.path.join(workdir, "loops.sp")
    with open(deck, "w") as stream:
        stream.write(body)
    try:
        ngspice.run(deck, workdir, "loops")
        with open(os.path.join(workdir, "loops.log")) as stream:
            fallbacks = len(FALLBACK.findall(stream.read()))
    except (OSError, ngspice.SimulationError) as error:
        fail(str(error))

    try:
        results = {}
        for probe in probes:
            for point in POINTS:
                frequency, gain = loop_gain(os.path.join(workdir, f"{probe.name}_{point}.txt"))
                results[(probe.name, point)] = loops.margins(frequency, gain)
        time, (level, clock) = columns(os.path.join(workdir, "vcmx.txt"), 2)
        kick = loops.step(time, level, clock, vdd / 2, STEP_BAND)
    except (OSError, BenchError, loops.LoopError) as error:
        fail(str(error))

    if kick.dip_mv <= 0:
        fail("vcmx does not dip at the start of track, so its step cannot be read")

    report(results)
    lines, notes = figures(results)
    for note in notes:
        print(note)
    print(f"vcmx at track start: {kick.reference_v:.4f} V before, "
          f"{'settled' if kick.settled else 'not settled'} within the track phase")
    for name, value, digits in lines:
        print(f"{name} = {value:.{digits}f}")
    print(f"op_transient_fallbacks = {fallbacks}")
    print(f"vcmx_dip_mv = {kick.dip_mv:.2f}")
    print(f"vcmx_overshoot_mv = {kick.overshoot_mv:.2f}")
    print(f"vcmx_overshoot_ratio = {kick.overshoot_mv / kick.dip_mv:.3f}")
    print(f"vcmx_settle_ns = {kick.settle_ns:.1f}")


if __name__ == "__main__":
    main()
