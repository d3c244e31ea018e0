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


def floor_tones(dbc):
    amplitude = AMPLITUDE * 10 ** (dbc / 20)
    return [(b, amplitude, 0.1 * b) for b in spectrum.floor_bins(BIN, SIZE)]


def test_floor_bins_leave_out_dc_nyquist_signal_and_harmonics():
    bins = spectrum.floor_bins(BIN, SIZE)
    assert len(bins) == 22
    assert not {0, 2, 4, 6, 8, 23, 25, 27, 29, BIN, 32} & set(bins)


def test_floor_reads_each_bin():
    samples = record([(BIN, AMPLITUDE, 0.0), *floor_tones(-100)])
    assert spectrum.floor_dbc(samples, BIN) == pytest.approx(-100.0, abs=0.01)


def test_floor_is_a_mean_over_its_bins():
    samples = record([(BIN, AMPLITUDE, 0.0), (5, AMPLITUDE * 1e-4, 0.0)])
    assert spectrum.floor_dbc(samples, BIN) == pytest.approx(-80 - 10 * math.log10(22), abs=0.01)


def test_floor_ignores_dc_nyquist_and_harmonics():
    tones = [(BIN, AMPLITUDE, 0.0), *floor_tones(-100), (0, 0.2, 0.0), (32, 0.01, 0.0), harmonic(3, AMPLITUDE * 1e-3)]
    assert spectrum.floor_dbc(record(tones), BIN) == pytest.approx(-100.0, abs=0.01)


def test_each_harmonic_is_read_alone():
    samples = record([(BIN, AMPLITUDE, 0.0), harmonic(2, AMPLITUDE * 1e-4), harmonic(3, AMPLITUDE * 1e-3, 1.1)])
    levels = spectrum.harmonics_dbc(samples, BIN)
    assert list(levels) == list(range(2, 10))
    assert levels[2] == pytest.approx(-80.0, abs=0.01)
    assert levels[3] == pytest.approx(-60.0, abs=0.01)


def test_thd_above_floor():
    samples = record([(BIN, AMPLITUDE, 0.0), *floor_tones(-100), harmonic(3, AMPLITUDE * 10 ** (-70 / 20))])
    assert spectrum.thd_dbc(samples, BIN) == pytest.approx(-70.0, abs=0.01)
    assert spectrum.thd_above_floor_db(samples, BIN) == pytest.approx(30 - 10 * math.log10(8), abs=0.01)


def test_floor_alone_reads_near_zero_above_floor():
    tones = [(b, AMPLITUDE * 1e-5, 0.3 * b) for b in range(1, 32) if b != BIN]
    samples = record([(BIN, AMPLITUDE, 0.0), *tones])
    assert spectrum.thd_dbc(samples, BIN) == pytest.approx(-100 + 10 * math.log10(8), abs=0.01)
    assert spectrum.thd_above_floor_db(samples, BIN) == pytest.approx(0.0, abs=0.01)


def test_sndr_counts_every_bin():
    samples = record([(BIN, AMPLITUDE, 0.0), (5, AMPLITUDE * 1e-3, 0.0), harmonic(3, AMPLITUDE * 1e-3)])
    assert spectrum.sndr_db(samples, BIN) == pytest.approx(56.99, abs=0.01)


@pytest.mark.parametrize("samples, signal_bin", [
    (numpy.zeros(4), 1),
    (record([(BIN, AMPLITUDE, 0.0)]), 0),
    (record([(BIN, AMPLITUDE, 0.0)]), 32),
    (numpy.append(record([(BIN, AMPLITUDE, 0.0)])[:-1], numpy.nan), BIN),
])
@pytest.mark.parametrize("measure", [
    spectrum.thd_dbc, spectrum.floor_dbc, spectrum.harmonics_dbc, spectrum.thd_above_floor_db])
def test_bad_record_refused(samples, signal_bin, measure):
    with pytest.raises(spectrum.SpectrumError):
        measure(samples, signal_bin)


def test_colliding_harmonics_refused():
    with pytest.raises(spectrum.SpectrumError, match="folds"):
        spectrum.thd_dbc(record([(16, AMPLITUDE, 0.0)]), 16)


def write(path, values):
    path.write_text("".join(f" {i:.6e}  {v:.12e}\n" for i, v in enumerate(values)))


def test_file_and_command_line(tmp_path, monkeypatch, capsys):
    write(tmp_path / "samples.txt", record([(BIN, AMPLITUDE, 0.0), *floor_tones(-100), harmonic(3, AMPLITUDE * 1e-3)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "thd_dbc = -60.000"
    figures = dict(line.split(" = ") for line in lines)
    assert figures["floor_dbc"] == "-100.000"
    assert figures["thd_above_floor_db"] == "30.969"
    assert figures["hd3_dbc"] == "-60.000"
    assert set(figures) == {"thd_dbc", "floor_dbc", "thd_above_floor_db", *(f"hd{n}_dbc" for n in range(2, 10))}


@pytest.mark.parametrize("text", ["", "0 0.1\n1 abc\n", "0 0.1 0.2\n", "0 nan\n" * 64])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "samples.txt").write_text(text)
    assert spectrum.main([str(tmp_path / "samples.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "none.txt")]) == 1


def test_short_record_fails(tmp_path):
    write(tmp_path / "samples.txt", record([(BIN, AMPLITUDE, 0.0)])[:63])
    assert spectrum.main([str(tmp_path / "samples.txt")]) == 1
