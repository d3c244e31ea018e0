# ============================================================================
# tests/test_spectrum.py   THD and SNDR of synthetic coherent records
# ============================================================================
import math

import numpy
import pytest

from azot import spectrum

SIZE = 64
BIN = 31
AMPLITUDE = 0.6


def record(tones, size=SIZE):
    """Sum of cosines, each (bin, amplitude, phase)."""
    index = numpy.arange(size)
    return sum(a * numpy.cos(2 * math.pi * b * index / size + p) for b, a, p in tones)


def harmonic(order, amplitude, phase=0.3):
    return (spectrum.folded_bin(order, BIN, SIZE), amplitude, phase)


def test_folding():
    assert [spectrum.folded_bin(h, BIN, SIZE) for h in range(2, 6)] == [2, 29, 4, 27]


def test_third_harmonic_at_minus_60():
    samples = record([(BIN, AMPLITUDE, 0.0), harmonic(3, AMPLITUDE * 1e-3)])
    assert spectrum.thd_dbc(samples, BIN) == pytest.approx(-60.0, abs=0.01)


def test_twice_the_harmonic_reads_6_db_higher():
    samples = record([(BIN, AMPLITUDE, 0.0), harmonic(3, AMPLITUDE * 2e-3)])
    assert spectrum.thd_dbc(samples, BIN) == pytest.approx(-53.98, abs=0.01)


def test_harmonics_add_in_power():
    samples = record([(BIN, AMPLITUDE, 0.0), harmonic(2, AMPLITUDE * 1e-3), harmonic(5, AMPLITUDE * 1e-3, 1.1)])
    assert spectrum.thd_dbc(samples, BIN) == pytest.approx(-56.99, abs=0.01)


def test_other_bins_are_not_distortion():
    samples = record([(BIN, AMPLITUDE, 0.0), harmonic(3, AMPLITUDE * 1e-3), (30, 0.05, 0.0), (0, 0.2, 0.0)])
    assert spectrum.thd_dbc(samples, BIN) == pytest.approx(-60.0, abs=0.01)


def test_sndr_counts_every_bin():
    samples = record([(BIN, AMPLITUDE, 0.0), (5, AMPLITUDE * 1e-3, 0.0), harmonic(3, AMPLITUDE * 1e-3)])
    assert spectrum.sndr_db(samples, BIN) == pytest.approx(56.99, abs=0.01)


@pytest.mark.parametrize("samples, signal_bin", [
    (numpy.zeros(4), 1),
    (record([(BIN, AMPLITUDE, 0.0)]), 0),
    (record([(BIN, AMPLITUDE, 0.0)]), 32),
    (numpy.append(record([(BIN, AMPLITUDE, 0.0)])[:-1], numpy.nan), BIN),
])
def test_bad_record_refused(samples, signal_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thd_dbc(samples, signal_bin)


def test_colliding_harmonics_refused():
    with pytest.raises(spectrum.SpectrumError, match="folds"):
        spectrum.thd_dbc(record([(16, AMPLITUDE, 0.0)]), 16)


def write(path, values):
    path.write_text("".join(f" {i:.6e}  {v:.12e}\n" for i, v in enumerate(values)))


def test_file_and_command_line(tmp_path, monkeypatch, capsys):
    write(tmp_path / "samples.txt", record([(BIN, AMPLITUDE, 0.0), harmonic(3, AMPLITUDE * 1e-3)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main([]) == 0
    assert capsys.readouterr().out.strip() == "thd_dbc = -60.000"


@pytest.mark.parametrize("text", ["", "0 0.1\n1 abc\n", "0 0.1 0.2\n", "0 nan\n" * 64])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "samples.txt").write_text(text)
    assert spectrum.main([str(tmp_path / "samples.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "none.txt")]) == 1


def test_short_record_fails(tmp_path):
    write(tmp_path / "samples.txt", record([(BIN, AMPLITUDE, 0.0)])[:63])
    assert spectrum.main([str(tmp_path / "samples.txt")]) == 1
