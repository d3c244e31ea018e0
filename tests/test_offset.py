# ============================================================================
# tests/test_offset.py   Decks and reads of the offset bench
# ============================================================================
import importlib.util
import pathlib
import re

import pytest

PATH = pathlib.Path(__file__).resolve().parents[1] / "bench" / "offset.py"
SPEC = importlib.util.spec_from_file_location("offset", PATH)
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

HEADER = """* tt temp=-40 vdd=1.62 sample 3
.option seed=3
.temp -40
.param vdd=1.62
.param vicm=0.9
"""


def fake_run(printed, decks):
    def run(deck, workdir, name):
        decks.append(pathlib.Path(deck).read_text())
        return printed
    return run


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_moved_to_search_point():
    text = offset.header_at(HEADER, 27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp -40" not in text and "vdd=1.62\n" not in text
    assert ".option seed=3" in text


def test_header_without_temperature_fails():
    with pytest.raises(SystemExit):
        offset.header_at(HEADER.replace(".temp -40\n", ""), 27, 1.8)


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------

def test_reads_in_order_at_their_holds(workdir, monkeypatch):
    decks = []
    printed = "offset1_mv = -1.1382e+01\noffset2_mv = 7.6927e+00\n"
    monkeypatch.setattr(offset.ngspice, "run", fake_run(printed, decks))
    values = offset.simulate("search", HEADER, "cells.spice", 4, 27, cycles=(1, 2))
    assert values == [pytest.approx(-11.382), pytest.approx(7.6927)]
    deck = decks[0]
    assert re.findall(r"let tread = (\S+)", deck) == ["1.95*tclk", "2.95*tclk"]
    assert "let stop = 2.96*tclk" in deck
    assert "let offset2_mv = held2 * 1e3" in deck
    assert "differential = v(outp) - v(outn)" in deck
    assert ".param first0=0 first1=0 first2=1 first3=0 first4=0" in deck
    assert ".param second0=1 second1=1 second2=0 second3=1 second4=1" in deck


def test_missing_read_fails(workdir, monkeypatch):
    monkeypatch.setattr(offset.ngspice, "run", fake_run("offset1_mv = -1.1382e+01\n", []))
    with pytest.raises(SystemExit):
        offset.simulate("search", HEADER, "cells.spice", 4, 27, cycles=(1, 2))


def test_garbled_read_fails(workdir, monkeypatch):
    monkeypatch.setattr(offset.ngspice, "run", fake_run("offset1_mv = nan\n", []))
    with pytest.raises(SystemExit):
        offset.simulate("point", HEADER, "cells.spice", 18, 18, cycles=(1,))


# ----------------------------------------------------------------------------
# Search and point
# ----------------------------------------------------------------------------

def test_point_run_at_found_code(workdir, monkeypatch, capsys):
    header = workdir / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    calls = []

    def simulate(name, text, netlist, first, second, cycles):
        calls.append((name, re.search(r"\.temp (\S+)", text).group(1), first, second, cycles))
        return [0.83 * (4 - 10.2), 0.83 * (27 - 10.2)] if name == "search" else [0.031]

    monkeypatch.setattr(offset, "simulate", simulate)
    offset.main()
    assert calls == [("search", "27", 4, 27, (1, 2)), ("point", "-40", 10, 10, (1,))]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["trim_code"] == "10"
    assert float(figures["trimmed_mv"]) == pytest.approx(0.031)
    assert float(figures["offset_code4_mv"]) == pytest.approx(-5.146)
