#!/usr/bin/env python3
# ============================================================================
# doc/plots.py   Datasheet curves from a sign-off run
# ============================================================================
"""Draw the datasheet's curves from the run folder of `signoff run`.

Usage: python3 doc/plots.py RUN OUTPUT

RUN is the folder that `signoff run signoff/azot.toml` leaves (by default
build/signoff/azot), and OUTPUT the folder for the PNGs.
"""

import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from azot import model, ngspice, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FCLK    = 5e6
TCLK    = 1 / FCLK
TLONG   = 300e-9
SIZE    = (5.0, 3.2)
DPI     = 100


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def figures(path):
    """The last value printed under each name in a run log."""
    if not os.path.isfile(path):
        raise PlotError(f"no run log {path}")
    with open(path) as stream:
        return ngspice.figures(stream.read())


def columns(path):
    if not os.path.isfile(path):
        raise PlotError(f"no data file {path}")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2:
        raise PlotError(f"{path} does not hold two columns")
    return data[:, 0], data[:, 1]


def save(figure, output, name):
    figure.tight_layout()
    path = os.path.join(output, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path}")


# ----------------------------------------------------------------------------
# Settling of a full-scale step
# ----------------------------------------------------------------------------

def settling(run, output):
    time, differential = columns(os.path.join(run, "spec", "step", "tt", "step_wave.txt"))
    start = 2.5 * TCLK
    hold = (time >= start) & (time <= start + TLONG - 5e-9)
    if not hold.any():
        raise PlotError("the step waveform does not reach the stretched hold")
    final = differential[hold][-1]
    after = (time[hold] - start) * 1e9
    error = numpy.abs(differential[hold] - final) * 1e3

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    upper.plot(after, differential[hold], color="tab:blue")
    upper.set_ylabel("outp - outn (V)")
    upper.set_title("Full-scale step into hold, tt, extracted core")
    lower.semilogy(after, numpy.maximum(error, 1e-4), color="tab:blue")
    lower.axhline(0.4, color="tab:red", linestyle="--", label="0.4 mV limit")
    lower.axvline(90, color="gray", linestyle=":", label="90 ns read")
    lower.set_xlim(0, 200)
    lower.set_ylim(1e-4, 1e3)
    lower.set_xlabel("time after clk falls (ns)")
    lower.set_ylabel("error (mV)")
    lower.legend(loc="upper right", fontsize=8)
    save(figure, output, "settling.png")


# ----------------------------------------------------------------------------
# Output spectrum, transistors and model
# ----------------------------------------------------------------------------

def spectrum_db(samples):
    power = spectrum.power_spectrum(numpy.asarray(samples))
    return 10 * numpy.log10(numpy.maximum(power / power.max(), 1e-30))


def spectra(run, output):
    transistor = spectrum.read_samples(os.path.join(run, "spec", "thd", "tt", "samples.txt"), 64)
    parameters = model.parameters_from_blocks(os.path.join(run, "spec", "model", "tt"))
    modelled = model.record(parameters, 0.9, FCLK)

    figure, axes = plt.subplots(figsize=SIZE)
    for samples, label, style in ((modelled, "model, 4096 samples", "tab:orange"),
                                  (transistor, "transistors, 64 samples", "tab:blue")):
        level = spectrum_db(samples)
        frequency = numpy.arange(len(level)) * FCLK / len(samples) / 1e6
        axes.plot(frequency, level, color=style, label=label, marker="." if len(samples) < 100 else None)
    axes.set_ylim(-170, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title("Full-scale sine at 2.42 MHz, tt, noiseless model")
    axes.legend(loc="upper left", fontsize=8)
    save(figure, output, "spectrum.png")


# ----------------------------------------------------------------------------
# Trim transfer
# ----------------------------------------------------------------------------

def trim_transfer(run, output):
    codes = (0, 1, 2, 4, 8, 16, 31)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = figures(os.path.join(run, "spec", "trim", corner, "run.log"))
        try:
            offsets = [found[f"offset_code{code}_mv"] for code in codes]
        except KeyError as missing:
            raise PlotError(f"the trim run at {corner} printed no {missing}") from None
        axes.plot(codes, offsets, marker="o", label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output offset (mV)")
    axes.set_title("Offset against code through azot_ctrl")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, output, "trim.png")


# ----------------------------------------------------------------------------
# Offset before and after trim
# ----------------------------------------------------------------------------

def offsets(run, output):
    before, after = [], []
    pattern = os.path.join(run, "spec", "offset", "tt_temp_27_vdd_1.8_sample_*", "command.log")
    paths = glob.glob(pattern)
    for path in sorted(paths, key=lambda name: int(name.split("_sample_")[1].split(os.sep)[0])):
        found = figures(path)
        try:
            low, high = found["offset_code4_mv"], found["offset_code27_mv"]
            after.append(found["trimmed_mv"])
        except KeyError as missing:
            raise PlotError(f"{path} printed no {missing}") from None
        before.append(low + (high - low) * (16 - 4) / (27 - 4))
    if not before:
        raise PlotError("the run holds no offset sample at 27 C and 1.8 V")

    figure, axes = plt.subplots(figsize=SIZE)
    index = numpy.arange(1, len(before) + 1)
    axes.plot(index, before, "o", color="tab:gray", label="untrimmed (code 16)")
    axes.plot(index, after, "o", color="tab:blue", label="trimmed")
    axes.axhspan(-0.6, 0.6, color="tab:green", alpha=0.15, label="+-0.6 mV limit")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Offset at 27 C and 1.8 V, before and after trim")
    axes.legend(fontsize=8)
    save(figure, output, "offset.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, output = argv
    os.makedirs(output, exist_ok=True)
    try:
        settling(run, output)
        spectra(run, output)
        trim_transfer(run, output)
        offsets(run, output)
    except (PlotError, model.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
