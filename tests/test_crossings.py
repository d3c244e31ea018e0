# ============================================================================
# tests/test_crossings.py   Crossing table and its worst THD
# ============================================================================
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "doc", "crossings.py")

CONFIG = """\
[[corner]]
name    = "ss_cold_high"
process = "ss"
vdd     = 1.98
temp    = -40
res     = "high"

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.62
temp    = 125
res     = "low"

[[spec]]
name   = "thd"
about  = "coherent sine"

[[spec]]
name   = "settling"
about  = "full-scale step"
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| coherent sine | at most -62 | -98.7 | dBc | ff_hot_low | -118.2 | -98.7 | met on the schematic |
| full-scale step | at most 0.4 | 0.01 | mV | ff_hot_low | 0.001 | 0.01 | met on the schematic |
"""


def write_run(folder, values):
    os.makedirs(os.path.join(folder, "spec"))
    config = os.path.join(folder, "crossings.toml")
    with open(config, "w") as stream:
        stream.write(CONFIG)
    with open(os.path.join(folder, "spec", "table.md"), "w") as stream:
        stream.write(TABLE)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as stream:
        stream.write("row,where,value,unit,netlist\n")
        for row in values:
            stream.write(",".join(row) + ",schematic\n")
    return config


def run(folder, values):
    config = write_run(str(folder), values)
    return subprocess.run([sys.executable, SCRIPT, config, str(folder)],
                          capture_output=True, text=True)


SETTLING = [("settling", "ss_cold_high", "0.001", "mV"), ("settling", "ff_hot_low", "0.01", "mV")]


def test_worst_thd_is_the_highest(tmp_path):
    result = run(tmp_path, SETTLING + [("thd", "ss_cold_high", "-118.2", "dBc"),
                                       ("thd", "ff_hot_low", "-98.7", "dBc")])
    assert result.returncode == 0, result.stderr
    assert "The THD is worst at ff_hot_low, -98.7 dBc." in result.stdout
    assert "not measured at" not in result.stdout
    assert "   * - thd" in result.stdout


def test_missing_crossing_is_named(tmp_path):
    result = run(tmp_path, SETTLING + [("thd", "ss_cold_high", "-118.2", "dBc")])
    assert result.returncode == 0, result.stderr
    assert "The THD is worst at ss_cold_high, -118.2 dBc." in result.stdout
    assert "It was not measured at ff_hot_low." in result.stdout


def test_run_without_thd_fails(tmp_path):
    result = run(tmp_path, SETTLING)
    assert result.returncode != 0
    assert "thd" in result.stderr


def test_thd_in_wrong_unit_fails(tmp_path):
    result = run(tmp_path, SETTLING + [("thd", "ss_cold_high", "-118.2", "dB"),
                                       ("thd", "ff_hot_low", "-98.7", "dB")])
    assert result.returncode != 0


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, SETTLING + [("thd", "ss_cold_high", "low", "dBc")])
    assert result.returncode != 0
