# ============================================================================
# tests/test_loops.py   Loop breaks, Tian loop gain and margins
# ============================================================================
import cmath
import importlib.util
import math
import pathlib

import numpy
import pytest

from azot import loops, ngspice
from azot.loops import Break

PATH = pathlib.Path(__file__).resolve().parents[1] / "bench" / "loops.py"
SPEC = importlib.util.spec_from_file_location("loops_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# ----------------------------------------------------------------------------
# Known loop
# ----------------------------------------------------------------------------
# Three transconductors stand in for the kit's MOS devices, so the break is
# chosen by terminals as in the circuit. The loop gain is
# gm1 R1 gm2 R2 gm3 R3 / ((1 + s R1 C1)(1 + s R2 C2)), 1000 with poles at
# 10 kHz and 10 MHz. The pfet stand-in sinks current into its drain, so a
# pfet third stage turns the loop into positive feedback.

STAND_INS = """
.subckt sky130_fd_pr__nfet_01v8 d g s b gm=1m
gd d s g s {gm}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b gm=1m
gd s d g s {gm}
.ends
"""

LOOP = """* three-stage loop
.subckt ring vss
XM1 b a vss vss sky130_fd_pr__nfet_01v8 gm=1m
R1 b vss 100k
C1 b vss {c1}
XM2 c b vss vss sky130_fd_pr__nfet_01v8
+ gm=1m
R2 c vss 10k
C2 c vss {c2}
XM3 a c vss vss {third} gm={gm3}
R3 a vss 1k
.ends
"""

POLE_1 = 1e4
POLE_2 = 1e7


def ring(third="sky130_fd_pr__nfet_01v8", gm3="1m"):
    c1 = 1 / (2 * math.pi * 100e3 * POLE_1)
    c2 = 1 / (2 * math.pi * 10e3 * POLE_2)
    return STAND_INS + LOOP.format(c1=f"{c1:.6e}", c2=f"{c2:.6e}", third=third, gm3=gm3)


def measured(tmp_path, text, brk):
    """The loop gain of one break, through the bench's own probe block."""
    split, probes = loops.split(text, [brk])
    (probe,) = probes
    path = f"x1.{probe.source}"
    deck = tmp_path / "ring.sp"
    deck.write_text("* ring\n" + split + "x1 0 ring\n.control\nsetplot new\nset store = $curplot\n"
                    "set label = point\n"
                    + bench.PROBE.format(name=probe.name, path=path, current=f"x1.i{probe.source[1:]}",
                                         node=f"x1.{probe.drive}", sweep="dec 50 100 1g")
                    + "\n.endc\n.end\n")
    ngspice.run(str(deck), str(tmp_path), "ring")
    return bench.loop_gain(str(tmp_path / f"{probe.name}_point.txt"))


def analytic(frequency, gain=1000.0):
    s = 1j * numpy.asarray(frequency)
    return gain / ((1 + s / POLE_1) * (1 + s / POLE_2))


def unity(gain=1000.0):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(analytic(middle, gain)) > 1 else (low, middle)
    return low


def test_known_loop_crossover_and_margin(tmp_path):
    brk = Break("ring", "test", "ring", "a", "g", "load", {"d": "b"})
    frequency, gain = measured(tmp_path, ring(), brk)
    found = loops.margins(frequency, gain)
    crossover = unity()
    margin = 180 + math.degrees(cmath.phase(analytic(crossover)))
    assert found.gain_db == pytest.approx(60, abs=0.05)
    assert not found.positive
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert found.gain_margin_db is None
    assert numpy.allclose(gain, analytic(frequency), rtol=0.01)


def test_break_at_the_driver_gives_the_same_loop(tmp_path):
    at_load = Break("ring", "test", "ring", "a", "g", "load", {"d": "b"})
    at_driver = Break("ring", "test", "ring", "a", "d", "drive", {"g": "c"})
    _, first = measured(tmp_path, ring(), at_load)
    _, second = measured(tmp_path, ring(), at_driver)
    assert numpy.allclose(first, second, rtol=1e-3)


def test_positive_feedback_gives_its_gain_margin(tmp_path):
    brk = Break("ring", "test", "ring", "a", "g", "load")
    frequency, gain = measured(tmp_path, ring("sky130_fd_pr__pfet_01v8", "0.5u"), brk)
    found = loops.margins(frequency, gain)
    assert found.positive
    assert gain[0].real == pytest.approx(-0.5, rel=0.01)
    assert found.phase_margin_deg is None
    assert found.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.1)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def three_poles(frequency):
    s = 1j * numpy.asarray(frequency)
    return 100 / ((1 + s / 1e5) * (1 + s / 1e7) * (1 + s / 3e7))


def test_three_pole_gain_margin():
    frequency = numpy.logspace(3, 10, 701)
    found = loops.margins(frequency, three_poles(frequency))
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if numpy.angle(three_poles(middle)) < 0 and numpy.imag(three_poles(middle)) < 0:
            low = middle
        else:
            high = middle
    assert found.phase_crossover_hz == pytest.approx(low, rel=0.01)
    assert found.gain_margin_db == pytest.approx(-20 * math.log10(abs(three_poles(low))), abs=0.1)
    assert found.phase_margin_deg > 0


def test_a_phase_past_180_gives_a_negative_margin():
    frequency = numpy.logspace(3, 10, 701)
    gain = 1e4 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e6) ** 2)
    assert loops.margins(frequency, gain).phase_margin_deg < 0
    assert loops.margins(frequency, gain).gain_margin_db < 0


def test_margins_refuse_a_value_that_is_not_a_number():
    frequency = numpy.logspace(3, 6, 10)
    gain = analytic(frequency)
    gain[4] = complex("nan")
    with pytest.raises(loops.LoopError, match="not a number"):
        loops.margins(frequency, gain)


def test_margins_refuse_falling_frequencies():
    frequency = numpy.logspace(6, 3, 10)
    with pytest.raises(loops.LoopError, match="rising"):
        loops.margins(frequency, analytic(frequency))


# ----------------------------------------------------------------------------
# Worst
# ----------------------------------------------------------------------------

def margins_of(phase=None, gain=None, modulus=1.0):
    return loops.Margins(gain_db=40.0, positive=False, crossover_hz=1e6 if phase else None,
                         phase_margin_deg=phase, gain_margin_db=gain, phase_crossover_hz=None,
                         modulus=modulus, peak_db=40.0)


def test_worst_takes_the_smallest_in_both_orders():
    small, large = margins_of(40.0), margins_of(70.0)
    assert loops.worst([("a", small), ("b", large)], "phase_margin_deg")[0] == "a"
    assert loops.worst([("b", large), ("a", small)], "phase_margin_deg")[0] == "a"


def test_worst_skips_undefined_and_gives_none_when_all_are():
    assert loops.worst([("a", margins_of()), ("b", margins_of(55.0))], "phase_margin_deg")[0] == "b"
    assert loops.worst([("a", margins_of())], "phase_margin_deg") is None


def test_kind_figures_take_the_worst_in_both_orders():
    short = margins_of(38.0, 9.0, 0.4)
    ample = margins_of(75.0, 20.0, 0.9)
    for order in ((short, ample), (ample, short)):
        results = {("booster_p", "mid"): order[0], ("booster_n", "low"): order[1]}
        lines, _ = bench.figures(results)
        values = {name: value for name, value, _ in lines}
        assert values["booster_phase_margin_deg"] == 38.0
        assert values["booster_gain_margin_db"] == 9.0
        assert values["booster_modulus"] == 0.4


def test_kind_without_a_crossing_says_so():
    lines, notes = bench.figures({("bias", "mid"): margins_of(None, 12.0, 0.7)})
    names = [name for name, _, _ in lines]
    assert "bias_phase_margin_deg" not in names
    assert "bias_gain_margin_db" in names
    assert any("no phase margin" in note for note in notes)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_split_moves_only_the_chosen_terminal():
    text, (probe,) = loops.split(ring(), [Break("ring", "test", "ring", "a", "g", "load")])
    assert "XM1 b loop_ring vss vss sky130_fd_pr__nfet_01v8 gm=1m" in text
    assert "XM3 a c vss vss" in text
    assert "vloop_ring a loop_ring dc 0 ac 0" in text
    assert "iloop_ring 0 a dc 0 ac 0" in text
    assert probe.drive == "a" and probe.devices == ("xm1",)


def test_split_joins_a_continued_line():
    text, _ = loops.split(ring(), [Break("ring", "test", "ring", "b", "g", "load")])
    assert "XM2 c loop_ring vss vss sky130_fd_pr__nfet_01v8 gm=1m" in text
    assert "\n+ gm=1m" not in text


def test_split_takes_every_finger_of_an_extracted_device():
    extracted = ring().replace("XM1 b a vss vss sky130_fd_pr__nfet_01v8 gm=1m",
                               "X0 b a vss vss sky130_fd_pr__nfet_01v8 gm=0.5m\n"
                               "X7 b a vss vss sky130_fd_pr__nfet_01v8 gm=0.5m\n"
                               "C0 a b#3 0.1f")
    text, (probe,) = loops.split(extracted, [Break("ring", "test", "ring", "a", "g", "load",
                                                   {"d": "b"})])
    assert probe.devices == ("x0", "x7")
    assert "X0 b loop_ring vss vss" in text and "X7 b loop_ring vss vss" in text
    assert "C0 a b#3 0.1f" in text


def test_split_fails_on_a_missing_net():
    with pytest.raises(loops.LoopError, match="net boostp"):
        loops.split(ring(), [Break("ring", "test", "ring", "boostp", "g")])


def test_split_fails_on_a_missing_cell():
    with pytest.raises(loops.LoopError, match="azot_ota"):
        loops.split(ring(), [Break("ring", "test", "azot_ota", "a", "g")])


def test_split_fails_when_no_device_matches():
    with pytest.raises(loops.LoopError, match="no MOS"):
        loops.split(ring(), [Break("ring", "test", "ring", "a", "g", "load", {"s": "b"})])


def test_split_fails_on_a_garbled_netlist():
    with pytest.raises(loops.LoopError, match="no .ends"):
        loops.split(ring()[:ring().rfind(".ends")], [Break("ring", "test", "ring", "a", "g")])
    with pytest.raises(loops.LoopError, match="continuation"):
        loops.split("+ gm=1m\n" + ring(), [Break("ring", "test", "ring", "a", "g")])


def test_unreadable_probe_data_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1e3 0.5 1e3\n")
    with pytest.raises(bench.BenchError):
        bench.loop_gain(str(path))
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.loop_gain(str(tmp_path / "absent.txt"))


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------

def kicked(tau=10e-9, dip=20e-3):
    time = numpy.arange(0, 400e-9, 0.1e-9)
    clock = numpy.where((time < 50e-9) | ((time >= 100e-9) & (time < 300e-9)), 1.8, 0.0)
    since = numpy.clip(time - 100e-9, 0, None)
    level = 0.45 - numpy.where(clock > 0.9, dip * numpy.exp(-since / tau), 0.0)
    return time, level, clock


def test_step_known_settling():
    found = loops.step(*kicked(), 0.9, 0.5e-3)
    assert found.reference_v == pytest.approx(0.45)
    assert found.dip_mv == pytest.approx(20, rel=1e-3)
    assert found.settle_ns == pytest.approx(10 * math.log(40), abs=0.2)
    assert found.overshoot_mv == pytest.approx(0, abs=1e-6)
    assert found.settled


def test_step_reference_is_taken_before_an_early_kick():
    time, level, clock = kicked()
    early = (time >= 98e-9) & (time < 100e-9)
    level[early] = 0.40
    found = loops.step(time, level, clock, 0.9, 0.5e-3)
    assert found.reference_v == pytest.approx(0.45)
    assert found.dip_mv == pytest.approx(50, rel=1e-3)


def test_step_slow_recovery_is_not_settled():
    found = loops.step(*kicked(tau=100e-9), 0.9, 0.5e-3)
    assert not found.settled
    assert found.settle_ns == pytest.approx(200, abs=0.2)


def test_step_needs_a_whole_phase():
    time = numpy.linspace(0, 1e-7, 50)
    with pytest.raises(loops.LoopError, match="whole high phase"):
        loops.step(time, numpy.zeros(50), numpy.zeros(50), 0.9, 0.5e-3)
    clock = numpy.where(time > 5e-8, 1.8, 0.0)
    with pytest.raises(loops.LoopError, match="whole high phase"):
        loops.step(time, numpy.zeros(50), clock, 0.9, 0.5e-3)
