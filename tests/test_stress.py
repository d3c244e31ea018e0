# ============================================================================
# tests/test_stress.py   Device list and peak excess of the stress bench
# ============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

PATH = pathlib.Path(__file__).resolve().parents[1] / "bench" / "stress.py"
SPEC = importlib.util.spec_from_file_location("stress", PATH)
stress = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stress)

NETLIST = """
* two levels and a 5 V device
.subckt leaf a b on vdd vss
XM1 a on b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29
XM2 b on a vdd sky130_fd_pr__pfet_01v8_lvt L=0.15 W=2 nf=1
XM3 inner on vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1
C1 inner vss 5f
.ends
.subckt top x y clk vdd vss
xone x mid clk vdd vss leaf
xtwo mid y clk vdd vss leaf
.ends
"""


def flat():
    return stress.devices(stress.subcircuits(NETLIST), "top", "xdut", ["in", "out", "ck", "vdd", "0"])


# ----------------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------------

def test_flattened_names_and_nodes():
    found = flat()
    assert [name for name, _, _ in found] == ["xdut.xone.xm1", "xdut.xone.xm2", "xdut.xtwo.xm1", "xdut.xtwo.xm2"]
    assert found[0][2] == ("in", "ck", "xdut.mid", "0")
    assert found[3][2] == ("out", "ck", "xdut.mid", "vdd")


def test_five_volt_device_left_out():
    assert all("g5v0d10v5" not in model for _, model, _ in flat())


def test_missing_subcircuit_fails():
    with pytest.raises(stress.StressError, match="leaf"):
        stress.devices(stress.subcircuits(NETLIST.replace(".subckt leaf", ".subckt other")),
                       "top", "xdut", ["in", "out", "ck", "vdd", "0"])


def test_port_count_mismatch_fails():
    with pytest.raises(stress.StressError, match="ports"):
        stress.devices(stress.subcircuits(NETLIST), "top", "xdut", ["in", "out", "ck", "vdd"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(stress.StressError, match="no .ends"):
        stress.subcircuits(".subckt leaf a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 W=1\n")


# ----------------------------------------------------------------------------
# Peak excess
# ----------------------------------------------------------------------------

def one_device(drain, gate, source):
    found = [("xdut.xm1", "sky130_fd_pr__nfet_01v8", ("d", "g", "s", "0"))]
    time = np.arange(len(gate)) * 1e-12
    return found, {"time": time, "d": np.array(drain), "g": np.array(gate), "s": np.array(source)}


def test_gate_drain_excess_known():
    found, waves = one_device([0.0, -0.25, 0.0], [1.8, 1.8, 1.8], [0.0, 0.0, 0.0])
    excess, name, pair, index = stress.worst_excess(found, waves, 1.8)
    assert excess == pytest.approx(0.25)
    assert (name, pair, index) == ("xdut.xm1", "gd", 1)


def test_drain_source_sign_ignored():
    found, waves = one_device([0.0, 0.0, 0.0], [0.5, 0.5, 0.5], [0.0, 1.9, 0.0])
    excess, _, pair, _ = stress.worst_excess(found, waves, 1.8)
    assert excess == pytest.approx(0.1)
    assert pair in ("ds", "gs")


def test_met_figure_is_negative():
    found, waves = one_device([1.0, 1.2], [1.5, 0.0], [0.2, 0.4])
    excess, _, pair, _ = stress.worst_excess(found, waves, 1.8)
    assert excess == pytest.approx(-0.5)
    assert pair == "gs"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_device_in_both_orders(order):
    time = np.arange(3) * 1e-12
    waves = {"time": time, "a": np.array([0.0, 2.0, 0.0]), "b": np.array([0.0, 1.85, 0.0])}
    devices = [("high", "sky130_fd_pr__nfet_01v8", ("a", "0", "0", "0")),
               ("low", "sky130_fd_pr__nfet_01v8", ("b", "0", "0", "0"))]
    if order:
        devices.reverse()
    excess, name, _, _ = stress.worst_excess(devices, waves, 1.8)
    assert name == "high"
    assert excess == pytest.approx(0.2)


def test_unsaved_node_fails():
    found, waves = one_device([0.0], [1.0], [0.0])
    del waves["g"]
    with pytest.raises(stress.StressError, match="not saved"):
        stress.worst_excess(found, waves, 1.8)


def test_no_device_fails():
    with pytest.raises(stress.StressError):
        stress.worst_excess([], {"time": np.zeros(2)}, 1.8)


def test_not_a_number_fails():
    found, waves = one_device([0.0, np.nan], [1.0, 1.0], [0.0, 0.0])
    with pytest.raises(stress.StressError, match="not a number"):
        stress.worst_excess(found, waves, 1.8)


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\nBinary:\n").encode())
        stream.write(np.array(rows, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(xdut.gate)", "vdd"], [[0.0, 0.5, 1.8], [1e-12, 2.5, 1.8]])
    waves = stress.read_raw(path)
    assert list(waves["xdut.gate"]) == [0.5, 2.5]
    assert list(waves["vdd"]) == [1.8, 1.8]
    assert waves["time"][1] == 1e-12


def test_raw_truncated_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "a"], [[0.0, 0.5], [1e-12, 2.5]], points=3)
    with pytest.raises(stress.StressError, match="numbers"):
        stress.read_raw(path)


def test_raw_garbled_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: test\nNo. Points: 2\n")
    with pytest.raises(stress.StressError, match="binary"):
        stress.read_raw(path)
