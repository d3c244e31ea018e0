# ============================================================================
# azot/spectrum.py   Coherent spectrum, THD and SNDR of held samples
# ============================================================================
"""Spectrum measurement for coherently sampled sine records.

The record holds exactly an integer number of input periods, so no window
is applied and every tone falls in one bin.  Harmonics are folded back into
the first Nyquist zone before they are read.

The floor is the mean power of the bins below Nyquist that hold neither DC,
the signal nor a harmonic.  In a simulated record it is mostly numerical
error.  The THD is also given above the power that the floor alone puts in
the eight harmonic bins, and near 0 dB it reads that error, not the circuit.
"""

import math
import os
import sys

import numpy

HARMONICS = range(2, 10)


class SpectrumError(ValueError):
    """A record that cannot be measured."""


def read_samples(path, count=None):
    """Values of a two-column wrdata file (index or time, value)."""
    if not os.path.isfile(path):
        raise SpectrumError(f"no sample file {path}")
    values = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SpectrumError(f"{path}:{number}: expected two columns, got {line.strip()!r}")
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    if count is not None and len(values) != count:
        raise SpectrumError(f"{path}: {len(values)} samples, expected {count}")
    return numpy.array(values)


def _check(samples, signal_bin):
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise SpectrumError(f"a record needs at least 8 samples, got {samples.size}")
    if not numpy.all(numpy.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not finite")
    if not 0 < signal_bin < samples.size / 2:
        raise SpectrumError(f"signal bin {signal_bin} is outside 1 to {samples.size // 2 - 1}")
    return samples


def folded_bin(harmonic, signal_bin, size):
    """Bin in the first Nyquist zone where a harmonic lands."""
    position = (harmonic * signal_bin) % size
    return size - position if position > size / 2 else position


def power_spectrum(samples):
    """Single-sided power per bin, in squared units of the samples."""
    size = samples.size
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2 / size ** 2
    spectrum[1:] *= 2
    if size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def harmonic_bins(signal_bin, size):
    bins = []
    for harmonic in HARMONICS:
        position = folded_bin(harmonic, signal_bin, size)
        if position in (0, signal_bin) or position in bins:
            raise SpectrumError(
                f"harmonic {harmonic} folds onto bin {position}, pick a signal bin prime to {size}")
        bins.append(position)
    return bins


def floor_bins(signal_bin, size):
    taken = {signal_bin, *harmonic_bins(signal_bin, size)}
    return [b for b in range(1, (size + 1) // 2) if b not in taken]


def _dbc(power, signal, name):
    if power <= 0:
        raise SpectrumError(f"no power in {name}, the record is too ideal to measure")
    return 10 * math.log10(power / signal)


def _signal(spectrum, signal_bin):
    signal = spectrum[signal_bin]
    if signal <= 0:
        raise SpectrumError("no signal in the signal bin")
    return signal


def harmonics_dbc(samples, signal_bin):
    """Each harmonic 2 to 9 on its own, in dB below the carrier."""
    samples = _check(samples, signal_bin)
    spectrum = power_spectrum(samples)
    signal = _signal(spectrum, signal_bin)
    bins = harmonic_bins(signal_bin, samples.size)
    return {order: _dbc(spectrum[b], signal, f"harmonic {order}") for order, b in zip(HARMONICS, bins)}


def floor_dbc(samples, signal_bin):
    """Mean power of one floor bin, in dB below the carrier."""
    samples = _check(samples, signal_bin)
    spectrum = power_spectrum(samples)
    signal = _signal(spectrum, signal_bin)
    bins = floor_bins(signal_bin, samples.size)
    if not bins:
        raise SpectrumError(f"a record of {samples.size} samples leaves no bin for the floor")
    return _dbc(spectrum[bins].mean(), signal, "the floor")


def thd_dbc(samples, signal_bin):
    """Total harmonic distortion of harmonics 2 to 9, in dB below the carrier."""
    samples = _check(samples, signal_bin)
    spectrum = power_spectrum(samples)
    signal = _signal(spectrum, signal_bin)
    distortion = sum(spectrum[b] for b in harmonic_bins(signal_bin, samples.size))
    return _dbc(distortion, signal, "any harmonic")


def thd_above_floor_db(samples, signal_bin):
    """THD over the power that the floor alone puts in the harmonic bins."""
    floor = floor_dbc(samples, signal_bin) + 10 * math.log10(len(HARMONICS))
    return thd_dbc(samples, signal_bin) - floor


def sndr_db(samples, signal_bin):
    """Signal to noise and distortion over every bin but DC, in dB."""
    samples = _check(samples, signal_bin)
    spectrum = power_spectrum(samples)
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise SpectrumError("the record has no signal or no error to measure")
    return 10 * math.log10(signal / rest)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="THD of a held-sample record")
    parser.add_argument("path", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/samples.txt)")
    parser.add_argument("--bin", type=int, default=31, help="signal bin")
    parser.add_argument("--count", type=int, default=64, help="samples in the record")
    args = parser.parse_args(argv)

    path = args.path
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no path given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "samples.txt")
    try:
        samples = read_samples(path, args.count)
        figures = {
            "thd_dbc":            thd_dbc(samples, args.bin),
            "floor_dbc":          floor_dbc(samples, args.bin),
            "thd_above_floor_db": thd_above_floor_db(samples, args.bin),
        }
        for order, value in harmonics_dbc(samples, args.bin).items():
            figures[f"hd{order}_dbc"] = value
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
