# ============================================================================
# azot/loops.py   Loop breaks in a netlist and Tian loop gain
# ============================================================================

import math
import re
from dataclasses import dataclass, field

import numpy

MOS_MODEL  = re.compile(r"^sky130_fd_pr__[np]fet_")
TERMINALS  = {"d": 0, "g": 1, "s": 2, "b": 3}
SIDES      = ("load", "drive")
TWO_NODES  = "rcldvibfh"
FOUR_NODES = "eg"


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Break:
    """A net split at the terminals of the MOS devices that match.

    The matched terminals lie on the side named by side, either the load of
    the net or its driver, so that the probe faces the loop's direction.
    """
    name: str
    kind: str
    cell: str
    net: str
    terminal: str
    side: str = "load"
    match: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Probe:
    name: str
    kind: str
    cell: str
    drive: str
    source: str
    devices: tuple
    port: int | None = None


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Statement:
    start: int
    stop: int
    text: str

    @property
    def words(self):
        return self.text.lower().split()


def statements(lines):
    """Each statement with its continuations, comments and blank lines left out."""
    found = []
    for index, raw in enumerate(lines):
        line = re.split(r"\s\$\s|;", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise LoopError(f"continuation with no line before it: {raw.strip()!r}")
            found[-1].text += " " + stripped[1:].strip()
            found[-1].stop = index + 1
        else:
            found.append(Statement(index, index + 1, stripped))
    return found


def instance_parts(words):
    """Nodes and model of an x or m line, the model being the word before the first key=value."""
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3:
        raise LoopError(f"instance line without nodes: {' '.join(words)}")
    return words[1:end - 1], words[end - 1]


def element_nodes(words):
    letter = words[0][0]
    if letter in "xm":
        return instance_parts(words)[0]
    if letter in FOUR_NODES:
        return words[1:5]
    if letter in TWO_NODES:
        return words[1:3]
    return []


def cells(lines):
    """Each .subckt by name, as (ports, statements of its body, the .ends statement)."""
    found, current = {}, None
    for statement in statements(lines):
        words = statement.words
        if words[0] == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {words[1] if len(words) > 1 else ''} opens inside {current}")
            if len(words) < 2:
                raise LoopError("a .subckt with no name")
            current = words[1]
            if current in found:
                raise LoopError(f"subcircuit {current} is defined twice")
            found[current] = ([word for word in words[2:] if "=" not in word], [], None)
        elif words[0] == ".ends":
            if current is None:
                raise LoopError("an .ends with no .subckt")
            ports, body, _ = found[current]
            found[current] = (ports, body, statement)
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(statement)
    if current is not None:
        raise LoopError(f"subcircuit {current} has no .ends")
    return found


def mos_devices(body):
    """The MOS instances of a body, as (statement, name, nodes)."""
    found = []
    for statement in body:
        words = statement.words
        if words[0][0] not in "xm":
            continue
        nodes, model = instance_parts(words)
        if MOS_MODEL.match(model) or words[0][0] == "m":
            if len(nodes) != 4:
                raise LoopError(f"{words[0]} is a MOS with {len(nodes)} terminals, not 4")
            found.append((statement, words[0], nodes))
    return found


def renamed(statement, position, node):
    """The statement with node number position (from 0) replaced."""
    tokens = list(re.finditer(r"\S+", statement.text))
    named = [index for index, token in enumerate(tokens) if "=" in token.group()]
    head = [token.group() for token in tokens[:named[0] if named else len(tokens)]]
    head[1 + position] = node
    rest = statement.text[tokens[named[0]].start():] if named else ""
    return " ".join(head) + (" " + rest if rest else "")


def split(text, breaks):
    """The netlist with every break's net split and a probe pair inserted, and the probes."""
    lines = text.splitlines()
    library = cells(lines)
    replace, insert, probes, taken = {}, {}, [], {}
    for each in breaks:
        cell, net = each.cell.lower(), each.net.lower()
        if each.terminal not in TERMINALS or any(key not in TERMINALS for key in each.match):
            raise LoopError(f"{each.name}: terminals are d, g, s and b")
        if each.side not in SIDES:
            raise LoopError(f"{each.name}: side is load or drive, not {each.side}")
        if cell not in library:
            raise LoopError(f"{each.name}: subcircuit {each.cell} is not in the netlist")
        ports, body, ends = library[cell]
        nets = set(ports)
        for statement in body:
            nets.update(element_nodes(statement.words))
        for wanted in [net] + [value.lower() for value in each.match.values()]:
            if wanted not in nets:
                raise LoopError(f"{each.name}: net {wanted} is not in {each.cell}")
        loose = f"loop_{each.name}".lower()
        if loose in nets:
            raise LoopError(f"{each.name}: net {loose} is already in {each.cell}")

        chosen = []
        for statement, name, nodes in mos_devices(body):
            if nodes[TERMINALS[each.terminal]] != net:
                continue
            if any(nodes[TERMINALS[key]] != value.lower() for key, value in each.match.items()):
                continue
            key = (cell, statement.start, each.terminal)
            if key in taken:
                raise LoopError(f"{each.name}: {name} is already split for {taken[key]}")
            taken[key] = each.name
            chosen.append(name)
            current = replace.get(statement.start, statement)
            replace[statement.start] = Statement(statement.start, statement.stop,
                                                 renamed(current, TERMINALS[each.terminal], loose))
        if not chosen:
            condition = " and ".join(f"{key} on {value}" for key, value in
                                     [(each.terminal, each.net)] + list(each.match.items()))
            raise LoopError(f"{each.name}: no MOS in {each.cell} has {condition}")

        drive, load = (net, loose) if each.side == "load" else (loose, net)
        source = f"vloop_{each.name}".lower()
        insert.setdefault(ends.start, []).extend([
            f"{source} {drive} {load} dc 0 ac 0",
            f"iloop_{each.name.lower()} 0 {drive} dc 0 ac 0"])
        probes.append(Probe(each.name, each.kind, cell, drive, source, tuple(chosen),
                            ports.index(drive) if drive in ports else None))

    output, skip = [], set()
    for statement in replace.values():
        skip.update(range(statement.start + 1, statement.stop))
    for index, line in enumerate(lines):
        if index in skip:
            continue
        output.extend(insert.get(index, []))
        output.append(replace[index].text if index in replace else line)
    return "\n".join(output) + "\n", probes


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian(vx1, ix1, vx2, ix2):
    """Loop gain from the voltage (1) and current (2) injections, positive for negative feedback."""
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


@dataclass(frozen=True)
class Margins:
    gain_db: float
    positive: bool
    crossover_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    phase_crossover_hz: float
    modulus: float
    peak_db: float


def wrapped(degrees):
    """An angle in degrees, put in (-180, 180]."""
    return 180 - (180 - degrees) % 360


def margins(frequency, loop):
    """Margins of one loop gain.

    A margin that is not defined is None: the phase margin when |T| never
    crosses 1, the gain margin when the phase never crosses -180 degrees. A
    loop that is positive feedback at the lowest frequency takes that point
    as a phase crossing.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or loop.shape != frequency.shape:
        raise LoopError("a loop gain needs two or more points, one per frequency")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(loop))):
        raise LoopError("a loop gain holds a value that is not a number")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("loop frequencies must be positive and rising")
    magnitude = numpy.abs(loop)
    if numpy.any(magnitude == 0):
        raise LoopError("a loop gain of exactly zero, so the probe is not in a loop")
    decibels = 20 * numpy.log10(magnitude)
    logf = numpy.log10(frequency)

    crossings = []
    for index in numpy.nonzero(numpy.sign(decibels[:-1]) != numpy.sign(decibels[1:]))[0]:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        phases = numpy.unwrap(numpy.angle(loop[index:index + 2]))
        phase = math.degrees(phases[0] + share * (phases[1] - phases[0]))
        hertz = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
        crossings.append((wrapped(180 + phase), hertz))
    margin, crossover = min(crossings) if crossings else (None, None)

    turns = []
    if loop[0].real < 0:
        turns.append((magnitude[0], frequency[0]))
    imaginary = loop.imag
    for index in numpy.nonzero(numpy.sign(imaginary[:-1]) * numpy.sign(imaginary[1:]) < 0)[0]:
        share = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        real = loop[index].real + share * (loop[index + 1].real - loop[index].real)
        if real < 0:
            turns.append((-real, 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))))
    if turns:
        largest, turn = max(turns)
        gain_margin = -20 * math.log10(float(largest))
    else:
        gain_margin, turn = None, None

    return Margins(gain_db=float(decibels[0]), positive=bool(loop[0].real < 0),
                   crossover_hz=None if crossover is None else float(crossover),
                   phase_margin_deg=margin, gain_margin_db=gain_margin,
                   phase_crossover_hz=None if turn is None else float(turn),
                   modulus=float(numpy.min(numpy.abs(1 + loop))),
                   peak_db=float(numpy.max(decibels)))


def worst(results, figure):
    """The (label, Margins) with the smallest defined figure, or None when none is defined."""
    defined = [(getattr(result, figure), label, result) for label, result in results
               if getattr(result, figure) is not None]
    if not defined:
        return None
    _, label, result = min(defined, key=lambda entry: entry[0])
    return label, result


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    reference_v: float
    dip_mv: float
    overshoot_mv: float
    settle_ns: float
    settled: bool


def step(time, level, clock, threshold, band):
    """Response of a level to the kick at the start of the last whole clock-high phase.

    The kick can start before the clock crosses its threshold, so the
    reference is the level at 90 % of the low phase before. The settling time
    runs from the clock's rising crossing to the last sample outside the band
    up to 90 % of the high phase, which leaves out the kick of its end. A
    level that is still outside the band there is given the whole phase.
    """
    time, level, clock = (numpy.asarray(each, dtype=float) for each in (time, level, clock))
    if time.ndim != 1 or time.size < 3 or level.shape != time.shape or clock.shape != time.shape:
        raise LoopError("a step needs matching time, level and clock vectors")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(level))
            and numpy.all(numpy.isfinite(clock))):
        raise LoopError("a step holds a value that is not a number")
    high = clock > threshold
    rises = numpy.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = numpy.nonzero(high[:-1] & ~high[1:])[0] + 1
    windows = [(falls[falls < rise][-1], rise, falls[falls > rise][0]) for rise in rises
               if numpy.any(falls < rise) and numpy.any(falls > rise)]
    if not windows:
        raise LoopError("the clock has no whole high phase after a low one")
    before, rise, fall = windows[-1]
    start = int(numpy.searchsorted(time, time[before] + 0.9 * (time[rise] - time[before])))
    stop = int(numpy.searchsorted(time, time[rise] + 0.9 * (time[fall] - time[rise])))
    reference = level[start]
    deviation = level[start:stop] - reference
    lowest = int(numpy.argmin(deviation))
    outside = numpy.nonzero(numpy.abs(deviation) > band)[0]
    settled = outside.size == 0 or outside[-1] < deviation.size - 1
    last = time[start + outside[-1]] if outside.size else time[rise]
    if not settled:
        last = time[fall]
    return Step(reference_v=float(reference), dip_mv=float(-1e3 * deviation[lowest]),
                overshoot_mv=float(1e3 * max(0.0, numpy.max(deviation[lowest:]))),
                settle_ns=float(1e9 * max(0.0, last - time[rise])), settled=bool(settled))
