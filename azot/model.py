# ============================================================================
# azot/model.py   Errors and noise of the held sample
# ============================================================================
"""Model of the AZOT track-and-hold built from block runs.

The front end is read on the full-scale sine itself: the sampling network
of real switches with an ideal amplifier takes the thd bench's sine, and
its held record less the sine is the front end's error f(theta) at each
phase of the sine.  A held sample of the sine at phase theta is then

    x = A sin(theta) + f(theta)
    y = H(x)
    read = y + r(y) + noise

where H is the hold stage's static transfer, found from the OTA input vid
that holds each output: x = y + vid(y) / beta, and r(y) the residue that the
hold stage leaves at the read instant, before it has fully settled.

A DC input, and the breakdown of the front end at DC, take the static
terms instead.  Each side's bottom plate lags its input by tau(v) dv/dt,
with tau(v) = (Rsrc + Ron(v)) Cbottom, and the opening switches add the
injection, read at DC levels, and the trim offset:

    y = H(x + injection(x) + trim)

On the sine the front end's error exceeds these static terms, because it
also holds the tracking memory of the switches, which neither a DC level
nor a ramp shows.

Every curve is the measured one, read between its points.  The distortion
terms are added as waveforms.
"""

import dataclasses
import math
import os

import numpy

from azot import spectrum

# Record of the model bench. Bin 1983 is the odd bin next to 31/64 of the
# record, so the sine is the transistor bench's within 0.05 % and every
# harmonic falls in a bin of its own.
RECORD      = 4096
SIGNAL_BIN  = 1983
AMPLITUDE_V = 0.3
SOURCE_OHM  = 100.0
TRIM_CODE   = 16

# Trim DAC
CODES       = (0, 1, 2, 4, 8, 16, 31)
CODE_BITS   = 5
INL_LOW     = 4
INL_HIGH    = 27


class ModelError(ValueError):
    """Block results that the model cannot use."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in volts, ohms and farads."""

    ron_level_v: tuple
    ron_ohm: tuple
    c_bottom_f: float
    vout_v: tuple
    vid_v: tuple
    beta: float
    injection_input_v: tuple
    injection_error_v: tuple
    trim_offset_v: float
    noise_v: float
    settle_level_v: tuple
    settle_error_v: tuple
    front_phase_rad: tuple
    front_error_v: tuple
    front_peak_v: float
    front_fclk_hz: float
    front_common_v: float
    source_ohm: float = SOURCE_OHM


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def _between(value, points, name):
    value = numpy.asarray(value, dtype=float)
    low, high = min(points), max(points)
    if value.size and (value.min() < low - 1e-12 or value.max() > high + 1e-12):
        raise ModelError(
            f"{name} reaches {value.min():.4g} to {value.max():.4g}, "
            f"outside the measured {low:.4g} to {high:.4g}")
    return value


def on_resistance(vin, parameters):
    """Ron of the input switch at the input level vin."""
    vin = _between(vin, parameters.ron_level_v, "input level")
    return numpy.interp(vin, parameters.ron_level_v, parameters.ron_ohm)


def lag(vin, slope, parameters):
    """Bottom-plate voltage of one side: a first-order RC lag whose tau follows vin."""
    tau = (parameters.source_ohm + on_resistance(vin, parameters)) * parameters.c_bottom_f
    return vin - tau * slope


def injection(x, parameters):
    """Signal-dependent part of what the opening switches leave on the output."""
    x = _between(x, parameters.injection_input_v, "sampled input")
    return numpy.interp(x, parameters.injection_input_v, parameters.injection_error_v)


def hold_inputs(parameters):
    """Hold-stage input for each measured output, x = y + vid(y) / beta."""
    return numpy.asarray(parameters.vout_v) + numpy.asarray(parameters.vid_v) / parameters.beta


def hold(x, parameters):
    """Static transfer of the hold stage: output y for input x."""
    inputs = hold_inputs(parameters)
    if numpy.any(numpy.diff(inputs) <= 0):
        raise ModelError("the hold stage's transfer does not rise over the measured swing")
    x = _between(x, inputs, "hold-stage input")
    return numpy.interp(x, inputs, parameters.vout_v)


def residue(y, parameters):
    """What the hold stage has still to settle at the read instant, at output y."""
    levels = parameters.settle_level_v
    if numpy.any(numpy.diff(levels) <= 0):
        raise ModelError("the settling levels do not rise")
    y = _between(y, levels, "held output")
    return numpy.interp(y, levels, parameters.settle_error_v)


def hold_and_read(x, parameters):
    """Held differential output at the read instant for the hold-stage input x, no noise."""
    settled = hold(x, parameters)
    return settled + residue(settled, parameters)


def held(x, parameters):
    """Held output at the read instant for a DC input x, through the static front end."""
    return hold_and_read(x + injection(x, parameters) + parameters.trim_offset_v, parameters)


def front(theta, parameters):
    """Front end's error on the full-scale sine at its phase theta.

    The block's phases are spaced evenly over a turn, so the error is read
    between them by trigonometric interpolation, which is exact for a curve
    of fewer harmonics than half the phases.
    """
    phases = numpy.mod(numpy.asarray(parameters.front_phase_rad, dtype=float), 2 * math.pi)
    errors = numpy.asarray(parameters.front_error_v, dtype=float)
    count = phases.size
    if count < 8 or errors.size != count:
        raise ModelError(f"the front block holds {count} phases and {errors.size} errors, "
                         "not eight or more of each")
    order = numpy.argsort(phases)
    phases, errors = phases[order], errors[order]
    spacing = numpy.diff(numpy.append(phases, phases[0] + 2 * math.pi))
    if numpy.max(numpy.abs(spacing - 2 * math.pi / count)) > 1e-6:
        raise ModelError("the front block's phases are not spaced evenly over a turn")
    coefficients = numpy.fft.fft(errors) / count
    harmonics = numpy.fft.fftfreq(count, 1 / count)
    shifted = numpy.atleast_1d(numpy.asarray(theta, dtype=float)) - phases[0]
    value = numpy.zeros(shifted.shape)
    for harmonic, coefficient in zip(harmonics, coefficients):
        if count % 2 == 0 and harmonic == -count // 2:
            value += coefficient.real * numpy.cos(harmonic * shifted)
        else:
            value += (coefficient * numpy.exp(1j * harmonic * shifted)).real
    return value if numpy.ndim(theta) else float(value[0])


# ----------------------------------------------------------------------------
# Sine record
# ----------------------------------------------------------------------------

def _phases(count, signal_bin):
    return 2 * math.pi * signal_bin * numpy.arange(count) / count


def front_input(parameters, common_v, fclk, count=RECORD, signal_bin=SIGNAL_BIN,
                amplitude_v=AMPLITUDE_V):
    """Differential hold-stage input at each sample of a coherent sine, from the front block."""
    if abs(2 * amplitude_v - parameters.front_peak_v) > 1e-9:
        raise ModelError(f"the front block's sine peaks at {parameters.front_peak_v:g} V, "
                         f"not at the record's {2 * amplitude_v:g} V")
    if abs(fclk - parameters.front_fclk_hz) > 1e-6 * fclk:
        raise ModelError(f"the front block ran at {parameters.front_fclk_hz:g} Hz, "
                         f"not at the record's {fclk:g} Hz")
    if abs(common_v - parameters.front_common_v) > 1e-9:
        raise ModelError(f"the front block's sine sits at {parameters.front_common_v:g} V, "
                         f"not at the record's {common_v:g} V")
    phase = _phases(count, signal_bin)
    return 2 * amplitude_v * numpy.sin(phase) + front(phase, parameters)


def static_input(parameters, common_v, fclk, count=RECORD, signal_bin=SIGNAL_BIN,
                 amplitude_v=AMPLITUDE_V):
    """Differential bottom-plate voltage at each sample of a coherent sine, from the static lag."""
    omega = 2 * math.pi * fclk * signal_bin / count
    phase = _phases(count, signal_bin)
    swing = amplitude_v * numpy.sin(phase)
    slope = amplitude_v * omega * numpy.cos(phase)
    positive = lag(common_v + swing, slope, parameters)
    negative = lag(common_v - swing, -slope, parameters)
    return positive - negative


def _noisy(samples, parameters, seed):
    if seed is None:
        return samples
    return samples + numpy.random.default_rng(seed).normal(0.0, parameters.noise_v, samples.size)


def record(parameters, common_v, fclk, seed=None, count=RECORD, signal_bin=SIGNAL_BIN,
           amplitude_v=AMPLITUDE_V):
    """Held samples of the sine, with Gaussian noise when a seed is given."""
    x = front_input(parameters, common_v, fclk, count, signal_bin, amplitude_v)
    return _noisy(hold_and_read(x, parameters), parameters, seed)


def static_record(parameters, common_v, fclk, seed=None, count=RECORD, signal_bin=SIGNAL_BIN,
                  amplitude_v=AMPLITUDE_V):
    """Held samples of the sine through the static front end, noise as in record."""
    x = static_input(parameters, common_v, fclk, count, signal_bin, amplitude_v)
    return _noisy(held(x, parameters), parameters, seed)


def figures(parameters, common_v, fclk, seed, count=RECORD, signal_bin=SIGNAL_BIN,
            amplitude_v=AMPLITUDE_V):
    """THD of the noiseless record, SNDR of the noisy one, and the noise."""
    clean = record(parameters, common_v, fclk, None, count, signal_bin, amplitude_v)
    noisy = record(parameters, common_v, fclk, seed, count, signal_bin, amplitude_v)
    return {
        "thd_dbc": spectrum.thd_dbc(clean, signal_bin),
        "sndr_db": spectrum.sndr_db(noisy, signal_bin),
        "noise_uv": parameters.noise_v * 1e6,
    }


def ideal(parameters):
    """The same parameters with every error removed."""
    return dataclasses.replace(
        parameters,
        ron_ohm=tuple(0.0 for _ in parameters.ron_ohm),
        source_ohm=0.0,
        vid_v=tuple(0.0 for _ in parameters.vid_v),
        injection_error_v=tuple(0.0 for _ in parameters.injection_error_v),
        trim_offset_v=0.0,
        noise_v=0.0,
        settle_error_v=tuple(0.0 for _ in parameters.settle_error_v),
        front_error_v=tuple(0.0 for _ in parameters.front_error_v))


def terms(parameters):
    """Parameter sets with one error term of the record each, for a breakdown of the THD."""
    base = ideal(parameters)
    return {
        "front": dataclasses.replace(base, front_error_v=parameters.front_error_v),
        "hold": dataclasses.replace(base, vid_v=parameters.vid_v),
        "settling": dataclasses.replace(base, settle_error_v=parameters.settle_error_v),
    }


def static_terms(parameters):
    """Parameter sets with one static front-end term each, for static_record."""
    base = ideal(parameters)
    return {
        "switch": dataclasses.replace(base, ron_ohm=parameters.ron_ohm,
                                      source_ohm=parameters.source_ohm),
        "injection": dataclasses.replace(base, injection_error_v=parameters.injection_error_v),
    }


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def sampled_noise_formula_v2(cs_f, beta, temp_c):
    """Differential kT/C noise frozen by the top-plate switches, 2kT/(beta Cs)."""
    return 2 * 1.380649e-23 * (temp_c + 273.15) / (beta * cs_f)


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

def trim_offsets(codes, offsets_v):
    """Offset of every code 0 to 31, each bit's weight added to code 0."""
    measured = dict(zip(codes, offsets_v))
    missing = [code for code in CODES if code not in measured]
    if missing:
        raise ModelError(f"the trim run has no code {missing[0]}")
    weights = [measured[1 << bit] - measured[0] for bit in range(CODE_BITS)]
    return numpy.array([measured[0] + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
                        for code in range(1 << CODE_BITS)])


def trim_step_and_inl(codes, offsets_v):
    """Step of the line through codes 4 and 27, and the largest distance from it in steps."""
    every = trim_offsets(codes, offsets_v)
    step = (every[INL_HIGH] - every[INL_LOW]) / (INL_HIGH - INL_LOW)
    if step == 0:
        raise ModelError("the trim DAC does not move the offset")
    line = every[INL_LOW] + step * (numpy.arange(every.size) - INL_LOW)
    return step, float(numpy.max(numpy.abs(every - line)) / abs(step))


# ----------------------------------------------------------------------------
# Block-run files
# ----------------------------------------------------------------------------

def read_block(path, names):
    """Named numbers of a block-run file, each line "name = value [value ...]"."""
    if not os.path.isfile(path):
        raise ModelError(f"no block-run file {path}")
    found = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            name, equals, values = text.partition("=")
            name = name.strip()
            if not equals or not name.isidentifier() or not values.split():
                raise ModelError(f"{path}:{number}: expected 'name = numbers', got {line.strip()!r}")
            if name in found:
                raise ModelError(f"{path}:{number}: {name} given twice")
            try:
                numbers = numpy.array([float(value) for value in values.split()])
            except ValueError:
                raise ModelError(f"{path}:{number}: {name} holds a value that is not a number") from None
            if not numpy.all(numpy.isfinite(numbers)):
                raise ModelError(f"{path}:{number}: {name} holds a value that is not finite")
            found[name] = numbers
    for name in names:
        if name not in found:
            raise ModelError(f"{path}: no {name}")
    return found


def _scalar(block, name, path):
    if block[name].size != 1:
        raise ModelError(f"{path}: {name} should be one number, got {block[name].size}")
    return float(block[name][0])


def _table(block, names, path, least):
    sizes = {block[name].size for name in names}
    if len(sizes) != 1 or sizes.pop() < least:
        raise ModelError(f"{path}: {' and '.join(names)} need the same length, at least {least}")
    return [tuple(float(value) for value in block[name]) for name in names]


def _positive(value, name, path):
    if value <= 0:
        raise ModelError(f"{path}: {name} is {value:g}, not positive")
    return value


def blocks(directory):
    """Every block-run file of the model bench, read and checked."""
    paths = {name: os.path.join(directory, f"{name}.txt")
             for name in ("switch", "hold", "track", "sampling", "settling", "front")}
    switch = read_block(paths["switch"], ("ron_level_v", "ron_ohm", "c_bottom_f", "cs_p_f", "cs_n_f"))
    hold_block = read_block(paths["hold"], ("vout_v", "vid_v", "c_top_p_f", "c_top_n_f",
                                            "cs_hold_p_f", "cs_hold_n_f", "c_ota_p_f",
                                            "c_ota_n_f", "hold_noise_v2"))
    track = read_block(paths["track"], ("sampled_noise_v2",))
    sampling = read_block(paths["sampling"], ("level_input_v", "level_held_v", "code", "code_held_v"))
    settling = read_block(paths["settling"], ("settle_level_v", "settle_error_v"))
    front_block = read_block(paths["front"], ("front_phase_rad", "front_error_v", "front_peak_v",
                                              "front_fclk_hz", "front_common_v"))
    return paths, switch, hold_block, track, sampling, settling, front_block


def parameters_from_blocks(directory, code=TRIM_CODE):
    """Model parameters from the block-run files in directory."""
    paths, switch, hold_block, track, sampling, settling, front_block = blocks(directory)

    levels, ohms = _table(switch, ("ron_level_v", "ron_ohm"), paths["switch"], 3)
    if min(ohms) <= 0:
        raise ModelError(f"{paths['switch']}: an on-resistance is not positive")
    if numpy.any(numpy.diff(levels) <= 0):
        raise ModelError(f"{paths['switch']}: ron_level_v does not rise")
    c_bottom = _positive(_scalar(switch, "c_bottom_f", paths["switch"]), "c_bottom_f", paths["switch"])

    vout, vid = _table(hold_block, ("vout_v", "vid_v"), paths["hold"], 3)
    cs = [_positive(_scalar(hold_block, f"cs_hold_{side}_f", paths["hold"]), f"cs_hold_{side}_f",
                    paths["hold"]) for side in "pn"]
    top = [_scalar(hold_block, f"c_top_{side}_f", paths["hold"]) for side in "pn"]
    beta = sum(cs) / sum(top)
    if not 0 < beta <= 1:
        raise ModelError(f"{paths['hold']}: feedback factor {beta:.4g} is outside 0 to 1")

    noise_v2 = [_scalar(hold_block, "hold_noise_v2", paths["hold"]),
                _scalar(track, "sampled_noise_v2", paths["track"])]
    if min(noise_v2) <= 0:
        raise ModelError("a noise figure is not positive, which .noise gives with a negative source")

    inputs, outputs = _table(sampling, ("level_input_v", "level_held_v"), paths["sampling"], 3)
    if numpy.any(numpy.diff(inputs) <= 0):
        raise ModelError(f"{paths['sampling']}: level_input_v does not rise")
    error = numpy.subtract(outputs, inputs)
    error = error - numpy.interp(0.0, inputs, error)
    codes, offsets = _table(sampling, ("code", "code_held_v"), paths["sampling"], len(CODES))
    every = trim_offsets([int(round(value)) for value in codes], offsets)

    settle_levels, settle_errors = _table(settling, ("settle_level_v", "settle_error_v"),
                                          paths["settling"], 3)
    if numpy.any(numpy.diff(settle_levels) <= 0):
        raise ModelError(f"{paths['settling']}: settle_level_v does not rise")

    phases, front_errors = _table(front_block, ("front_phase_rad", "front_error_v"),
                                  paths["front"], 8)
    peak = _positive(_scalar(front_block, "front_peak_v", paths["front"]), "front_peak_v",
                     paths["front"])
    front_fclk = _positive(_scalar(front_block, "front_fclk_hz", paths["front"]),
                           "front_fclk_hz", paths["front"])
    front_common = _positive(_scalar(front_block, "front_common_v", paths["front"]),
                             "front_common_v", paths["front"])

    return Parameters(
        ron_level_v=levels, ron_ohm=ohms, c_bottom_f=c_bottom,
        vout_v=vout, vid_v=vid, beta=beta,
        injection_input_v=inputs, injection_error_v=tuple(error),
        trim_offset_v=float(every[code]),
        noise_v=math.sqrt(sum(noise_v2)),
        settle_level_v=settle_levels, settle_error_v=settle_errors,
        front_phase_rad=phases, front_error_v=front_errors, front_peak_v=peak,
        front_fclk_hz=front_fclk, front_common_v=front_common)
