# ============================================================================
# tests/test_ngspice.py   Batch runs and figures of the command benches
# ============================================================================
import pytest

from azot import ngspice


def test_figures_reads_names_and_values():
    text = "Circuit: x\nstep_mv = 8.3e-01\n  offset_mv   =  -2.5\nnoise = nan\n"
    found = ngspice.figures(text)
    assert found["step_mv"] == pytest.approx(0.83)
    assert found["offset_mv"] == pytest.approx(-2.5)
    assert "noise" in found and found["noise"] != found["noise"]


def test_figures_keeps_the_last_value_of_a_name():
    assert ngspice.figures("a = 1\na = 2\n")["a"] == 2
    assert ngspice.figures("a = 2\na = 1\n")["a"] == 1


def test_figures_skips_garbled_lines():
    found = ngspice.figures("a = one\nb = 3 4\nc == 5\nd = 6\n")
    assert found == {"d": 6.0}


def test_run_returns_printed_figures(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n"
                    ".control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n")
    found = ngspice.figures(ngspice.run(str(deck), str(tmp_path), "divider"))
    assert found["middle"] == pytest.approx(1.5)
    assert (tmp_path / "divider.log").is_file()


def test_run_fails_on_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 {missing}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(str(deck), str(tmp_path), "broken")


def test_run_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(str(tmp_path / "absent.sp"), str(tmp_path), "absent")
