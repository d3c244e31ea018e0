# ============================================================================
# tests/test_model.py   Error model against analytic cases, block files
# ============================================================================
import importlib.util
import math
import pathlib

import numpy
import pytest

from azot import model, noise, spectrum

PATH = pathlib.Path(__file__).resolve().parents[1] / "bench" / "model.py"
SPEC = importlib.util.spec_from_file_location("model_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FCLK = 5e6
COMMON = 0.9
AMPLITUDE = model.AMPLITUDE_V
OMEGA = 2 * math.pi * FCLK * model.SIGNAL_BIN / model.RECORD
FLOOR_DBC = -150
GRID = numpy.linspace(-0.7, 0.7, 1401)
LEVELS = numpy.linspace(0.5, 1.3, 801)
PHASES = 2 * math.pi * numpy.arange(64) / 64


def ideal(**changes):
    """A stage with no error, changed where a test says."""
    values = dict(
        ron_level_v=tuple(LEVELS), ron_ohm=tuple(0.0 * LEVELS), c_bottom_f=1.2e-12,
        vout_v=tuple(GRID), vid_v=tuple(0.0 * GRID), beta=0.78,
        injection_input_v=tuple(GRID), injection_error_v=tuple(0.0 * GRID),
        trim_offset_v=0.0, noise_v=0.0, source_ohm=0.0,
        settle_level_v=tuple(GRID), settle_error_v=tuple(0.0 * GRID),
        front_phase_rad=tuple(PHASES), front_error_v=tuple(0.0 * PHASES),
        front_peak_v=2 * AMPLITUDE, front_fclk_hz=FCLK, front_common_v=COMMON)
    values.update(changes)
    return model.Parameters(**values)


def harmonic_dbc(samples, order):
    power = spectrum.power_spectrum(samples)
    where = spectrum.folded_bin(order, model.SIGNAL_BIN, samples.size)
    return 10 * math.log10(power[where] / power[model.SIGNAL_BIN])


# ----------------------------------------------------------------------------
# Ideal stage and the signs of each term
# ----------------------------------------------------------------------------

def test_ideal_stage_is_below_the_floor():
    samples = model.record(ideal(), COMMON, FCLK)
    assert spectrum.thd_dbc(samples, model.SIGNAL_BIN) < FLOOR_DBC
    assert numpy.max(numpy.abs(samples)) == pytest.approx(2 * AMPLITUDE, rel=1e-6)


def test_lag_is_tau_times_slope_behind():
    parameters = ideal(ron_ohm=tuple(20.0 + 0 * LEVELS), source_ohm=100.0)
    lagged = model.lag(numpy.array([0.9, 1.1]), numpy.array([1e6, -1e6]), parameters)
    tau = 120.0 * 1.2e-12
    assert lagged == pytest.approx([0.9 - tau * 1e6, 1.1 + tau * 1e6], abs=1e-12)


def test_gain_error_is_vout_over_a_beta():
    gain = 1000.0
    parameters = ideal(vid_v=tuple(GRID / gain))
    expected = 0.5 / (1 + 1 / (gain * 0.78))
    assert float(model.held(0.5, parameters)) == pytest.approx(expected, abs=1e-9)


def test_injection_and_trim_add_at_the_input():
    parameters = ideal(injection_error_v=tuple(1e-3 * GRID), trim_offset_v=2e-3)
    assert float(model.held(0.5, parameters)) == pytest.approx(0.5 + 0.5e-3 + 2e-3, abs=1e-12)


def test_outside_a_measured_curve_fails():
    parameters = ideal(ron_level_v=tuple(numpy.linspace(0.7, 1.1, 5)), ron_ohm=(20.0,) * 5)
    with pytest.raises(model.ModelError, match="outside the measured"):
        model.static_record(parameters, COMMON, FCLK)


def test_residue_adds_at_the_output():
    gain = 1000.0
    parameters = ideal(vid_v=tuple(GRID / gain), settle_error_v=tuple(-2e-3 * GRID))
    settled = 0.5 / (1 + 1 / (gain * 0.78))
    assert float(model.held(0.5, parameters)) == pytest.approx(settled * (1 - 2e-3), abs=1e-9)


def test_falling_settling_levels_fail():
    parameters = ideal(settle_level_v=tuple(-1.0 * GRID))
    with pytest.raises(model.ModelError, match="settling levels do not rise"):
        model.held(0.1, parameters)


def test_output_outside_the_settling_levels_fails():
    parameters = ideal(settle_level_v=tuple(0.5 * GRID))
    with pytest.raises(model.ModelError, match="held output .* outside the measured"):
        model.record(parameters, COMMON, FCLK)


def test_falling_hold_transfer_fails():
    parameters = ideal(vid_v=tuple(-1.0 * GRID))
    with pytest.raises(model.ModelError, match="does not rise"):
        model.held(0.1, parameters)


# ----------------------------------------------------------------------------
# Known distortion
# ----------------------------------------------------------------------------

def test_cubic_hold_error_gives_analytic_hd3():
    cubic = 1.11e-3
    parameters = ideal(vid_v=tuple(0.78 * cubic * GRID ** 3))
    samples = model.record(parameters, COMMON, FCLK)
    expected = 20 * math.log10(cubic * (2 * AMPLITUDE) ** 2 / 4)
    assert harmonic_dbc(samples, 3) == pytest.approx(expected, abs=0.1)
    assert spectrum.thd_dbc(samples, model.SIGNAL_BIN) == pytest.approx(expected, abs=0.1)


def test_cubic_injection_gives_analytic_hd3():
    cubic = -0.005
    parameters = ideal(injection_error_v=tuple(cubic * GRID ** 3))
    samples = model.static_record(parameters, COMMON, FCLK)
    expected = 20 * math.log10(abs(cubic) * (2 * AMPLITUDE) ** 2 / 4)
    assert harmonic_dbc(samples, 3) == pytest.approx(expected, abs=0.1)


def test_cubic_residue_gives_analytic_hd3():
    cubic = 2e-4
    parameters = ideal(settle_error_v=tuple(cubic * GRID ** 3))
    samples = model.record(parameters, COMMON, FCLK)
    expected = 20 * math.log10(cubic * (2 * AMPLITUDE) ** 2 / 4)
    assert harmonic_dbc(samples, 3) == pytest.approx(expected, abs=0.1)


def test_residue_bump_gives_higher_odd_harmonics():
    bump = -4e-6 * numpy.sign(GRID) * numpy.exp(-((numpy.abs(GRID) - 0.22) / 0.1) ** 2)
    samples = model.record(ideal(settle_error_v=tuple(bump)), COMMON, FCLK)
    assert -115 < harmonic_dbc(samples, 3) < -105
    assert harmonic_dbc(samples, 5) > harmonic_dbc(samples, 3) - 12
    assert harmonic_dbc(samples, 2) < FLOOR_DBC


def test_compressing_cubic_lowers_the_peaks():
    cubic = 1e-2
    parameters = ideal(vid_v=tuple(0.78 * cubic * GRID ** 3))
    assert float(model.held(0.6, parameters)) < 0.6 - 0.5 * cubic * 0.6 ** 3


def test_curved_on_resistance_gives_analytic_hd3():
    curvature = 2000.0
    ohms = 20.0 + curvature * (LEVELS - COMMON) ** 2
    parameters = ideal(ron_ohm=tuple(ohms))
    samples = model.static_record(parameters, COMMON, FCLK)
    expected = 20 * math.log10(curvature * 1.2e-12 * AMPLITUDE ** 2 * OMEGA / 4)
    assert harmonic_dbc(samples, 3) == pytest.approx(expected, abs=0.1)


def test_linear_on_resistance_cancels_between_sides():
    parameters = ideal(ron_ohm=tuple(20.0 + 50.0 * (LEVELS - COMMON)), source_ohm=100.0)
    samples = model.static_record(parameters, COMMON, FCLK)
    assert spectrum.thd_dbc(samples, model.SIGNAL_BIN) < FLOOR_DBC


def test_terms_add_as_waveforms():
    cubic = 1.11e-3
    hold_only = ideal(vid_v=tuple(0.78 * cubic * GRID ** 3))
    both = ideal(vid_v=hold_only.vid_v, injection_error_v=tuple(cubic * GRID ** 3))
    alone = spectrum.thd_dbc(model.static_record(hold_only, COMMON, FCLK), model.SIGNAL_BIN)
    assert alone > -85
    assert spectrum.thd_dbc(model.static_record(both, COMMON, FCLK), model.SIGNAL_BIN) < alone - 30


def test_terms_split_the_errors():
    parameters = ideal(ron_ohm=(5.0,) * len(LEVELS), vid_v=tuple(GRID / 1e3),
                       injection_error_v=tuple(1e-4 * GRID), noise_v=1e-3, trim_offset_v=1e-3,
                       settle_error_v=tuple(1e-5 * GRID), front_error_v=tuple(1e-5 * PHASES))
    split = model.terms(parameters)
    assert set(split) == {"front", "hold", "settling"}
    assert split["front"].front_error_v == parameters.front_error_v
    assert set(split["front"].vid_v) == {0.0} and split["front"].noise_v == 0
    assert split["hold"].vid_v == parameters.vid_v and set(split["hold"].front_error_v) == {0.0}
    assert split["settling"].settle_error_v == parameters.settle_error_v
    assert set(split["hold"].settle_error_v) == {0.0}
    static = model.static_terms(parameters)
    assert static["switch"].ron_ohm == parameters.ron_ohm
    assert set(static["switch"].vid_v) == {0.0} and static["switch"].noise_v == 0
    assert static["injection"].injection_error_v == parameters.injection_error_v
    assert set(static["injection"].ron_ohm) == {0.0}
    assert all(single.trim_offset_v == 0 for single in [*split.values(), *static.values()])


# ----------------------------------------------------------------------------
# Front end on the sine
# ----------------------------------------------------------------------------

def test_front_is_read_at_its_phase_between_the_points():
    curve = 1e-3 * numpy.sin(3 * PHASES + 0.4) + 2e-4 * numpy.cos(PHASES)
    parameters = ideal(front_error_v=tuple(curve))
    theta = numpy.array([0.05, 1.3, 4.0])
    expected = 1e-3 * numpy.sin(3 * theta + 0.4) + 2e-4 * numpy.cos(theta)
    assert model.front(theta, parameters) == pytest.approx(expected, abs=1e-12)
    assert model.front(PHASES[5], parameters) == pytest.approx(curve[5], abs=1e-12)


def test_front_phases_may_come_in_any_order():
    order = numpy.argsort(numpy.mod(PHASES * 31, 2 * math.pi))
    shuffled = numpy.mod(PHASES * 31, 2 * math.pi)
    curve = 5e-4 * numpy.sin(3 * shuffled)
    parameters = ideal(front_phase_rad=tuple(shuffled), front_error_v=tuple(curve))
    assert model.front(shuffled[order], parameters) == pytest.approx(curve[order], abs=1e-12)
    assert model.front(0.7, parameters) == pytest.approx(5e-4 * math.sin(2.1), abs=1e-12)


def test_third_harmonic_on_the_front_gives_its_hd3():
    third = 3e-5
    parameters = ideal(front_error_v=tuple(third * numpy.sin(3 * PHASES)))
    samples = model.record(parameters, COMMON, FCLK)
    expected = 20 * math.log10(third / (2 * AMPLITUDE))
    assert harmonic_dbc(samples, 3) == pytest.approx(expected, abs=0.05)
    assert spectrum.thd_dbc(samples, model.SIGNAL_BIN) == pytest.approx(expected, abs=0.05)


def test_a_lag_on_the_front_adds_no_distortion():
    parameters = ideal(front_error_v=tuple(-6e-3 * numpy.cos(PHASES) + 4e-4))
    samples = model.record(parameters, COMMON, FCLK)
    assert spectrum.thd_dbc(samples, model.SIGNAL_BIN) < FLOOR_DBC


def test_uneven_front_phases_fail():
    uneven = PHASES.copy()
    uneven[3] += 0.01
    with pytest.raises(model.ModelError, match="not spaced evenly"):
        model.record(ideal(front_phase_rad=tuple(uneven)), COMMON, FCLK)


def test_front_of_too_few_phases_fails():
    few = tuple(2 * math.pi * numpy.arange(4) / 4)
    with pytest.raises(model.ModelError, match="not eight or more"):
        model.record(ideal(front_phase_rad=few, front_error_v=(0.0,) * 4), COMMON, FCLK)


@pytest.mark.parametrize("change, message", [
    ({"front_peak_v": 0.5}, "peaks at 0.5 V"),
    ({"front_fclk_hz": 8e6}, r"ran at 8e\+06 Hz"),
    ({"front_common_v": 0.8}, "sits at 0.8 V"),
])
def test_front_of_another_sine_fails(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.record(ideal(**change), COMMON, FCLK)


def test_front_phases_of_the_bench():
    phases = bench.front_phases(FCLK)
    assert phases[0] == pytest.approx(2 * math.pi * 31 * 2.5 / 64 + math.radians(20))
    assert phases[1] - phases[0] == pytest.approx(2 * math.pi * 31 / 64)
    spread = numpy.sort(numpy.mod(phases - phases[0], 2 * math.pi))
    assert spread == pytest.approx(PHASES, abs=1e-9)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rms", [1e-4, 3e-4, 1e-3])
def test_noise_of_known_rms_gives_analytic_snr(rms):
    result = model.figures(ideal(noise_v=rms), COMMON, FCLK, seed=7)
    expected = 10 * math.log10((2 * AMPLITUDE) ** 2 / 2 / rms ** 2)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert result["noise_uv"] == pytest.approx(rms * 1e6)
    assert result["thd_dbc"] < FLOOR_DBC


def test_noise_follows_the_seed():
    parameters = ideal(noise_v=3e-4)
    first = model.record(parameters, COMMON, FCLK, seed=3)
    assert numpy.array_equal(first, model.record(parameters, COMMON, FCLK, seed=3))
    assert not numpy.array_equal(first, model.record(parameters, COMMON, FCLK, seed=4))


def test_sampled_noise_formula():
    assert model.sampled_noise_formula_v2(1e-12, 0.8, 27) == pytest.approx(
        2 * 1.380649e-23 * 300.15 / 0.8e-12)


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

def dac(step, bits=None):
    weights = bits or [step * (1 << bit) for bit in range(5)]
    return [-0.012 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in model.CODES]


def test_linear_dac_has_no_inl():
    step, inl = model.trim_step_and_inl(model.CODES, dac(0.83e-3))
    assert step == pytest.approx(0.83e-3)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_swapped_dac_bits_show_in_the_inl():
    step = 0.83e-3
    swapped = [step, 4 * step, 2 * step, 8 * step, 16 * step]
    _, inl = model.trim_step_and_inl(model.CODES, dac(step, swapped))
    assert inl >= 1.0


def test_trim_offsets_by_superposition():
    offsets = model.trim_offsets(model.CODES, dac(1e-3))
    assert offsets[0] == pytest.approx(-0.012)
    assert offsets[21] == pytest.approx(-0.012 + 21e-3)


def test_missing_code_fails():
    with pytest.raises(model.ModelError, match="no code 8"):
        model.trim_offsets((0, 1, 2, 4, 16, 31), [0.0] * 6)


# ----------------------------------------------------------------------------
# Block-run files
# ----------------------------------------------------------------------------

def write_blocks(folder):
    levels = numpy.linspace(0.5, 1.3, 9)
    vout = numpy.linspace(-0.7, 0.7, 29)
    inputs = numpy.linspace(-0.7, 0.7, 9)
    bench.write_block(folder / "switch.txt", "switch", {
        "ron_level_v": levels, "ron_ohm": 18 + 2 * (levels - 0.5),
        "c_bottom_f": 1.23e-12, "cs_p_f": 1.076e-12, "cs_n_f": 1.077e-12})
    bench.write_block(folder / "hold.txt", "hold", {
        "vout_v": vout, "vid_v": vout / 1e4, "output_cm_v": 0.8 + 0 * vout,
        "c_top_p_f": 1.38e-12, "c_top_n_f": 1.38e-12, "cs_hold_p_f": 1.074e-12,
        "cs_hold_n_f": 1.074e-12, "c_ota_p_f": 0.21e-12, "c_ota_n_f": 0.21e-12,
        "hold_noise_v2": 8e-8})
    bench.write_block(folder / "track.txt", "track", {"sampled_noise_v2": 1e-8})
    bench.write_block(folder / "sampling.txt", "sampling", {
        "level_input_v": inputs, "level_held_v": inputs + 4e-4,
        "code": list(model.CODES), "code_held_v": dac(0.83e-3)})
    bench.write_block(folder / "settling.txt", "settling", {
        "settle_level_v": inputs, "settle_error_v": -1e-6 * inputs})
    bench.write_block(folder / "front.txt", "front", {
        "front_phase_rad": PHASES, "front_error_v": 4e-4 - 6e-3 * numpy.cos(PHASES),
        "front_peak_v": 0.6, "front_fclk_hz": FCLK, "front_common_v": COMMON})


def test_blocks_give_parameters(tmp_path):
    write_blocks(tmp_path)
    parameters = model.parameters_from_blocks(tmp_path)
    assert parameters.beta == pytest.approx(1.074 / 1.38)
    assert parameters.noise_v == pytest.approx(3e-4)
    assert parameters.trim_offset_v == pytest.approx(-0.012 + 16 * 0.83e-3)
    assert max(abs(e) for e in parameters.injection_error_v) < 1e-12
    assert parameters.settle_error_v[-1] == pytest.approx(-0.7e-6)
    assert parameters.front_error_v[0] == pytest.approx(4e-4 - 6e-3)
    assert parameters.front_peak_v == 0.6
    result = model.figures(parameters, COMMON, FCLK, seed=1)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.18 / 9e-8), abs=0.3)


@pytest.mark.parametrize("name", ["switch", "hold", "track", "sampling", "settling", "front"])
def test_missing_block_file_fails(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(model.ModelError, match=f"no block-run file .*{name}.txt"):
        model.parameters_from_blocks(tmp_path)


@pytest.mark.parametrize("line, message", [
    ("ron_ohm 18 19 20", "expected 'name = numbers'"),
    ("ron_ohm = 18 nineteen 20", "not a number"),
    ("ron_ohm = 18 nan 20", "not finite"),
    ("ron_ohm =", "expected 'name = numbers'"),
])
def test_garbled_line_fails(tmp_path, line, message):
    write_blocks(tmp_path)
    path = tmp_path / "switch.txt"
    rows = [line if row.startswith("ron_ohm") else row for row in path.read_text().splitlines()]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError, match=f"switch.txt:3: .*{message}"):
        model.parameters_from_blocks(tmp_path)


def test_missing_name_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "track.txt"
    path.write_text("# track\n")
    with pytest.raises(model.ModelError, match="track.txt: no sampled_noise_v2"):
        model.parameters_from_blocks(tmp_path)


def test_repeated_name_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "track.txt"
    path.write_text(path.read_text() + "sampled_noise_v2 = 2e-8\n")
    with pytest.raises(model.ModelError, match="given twice"):
        model.parameters_from_blocks(tmp_path)


def test_short_table_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "switch.txt"
    text = path.read_text().replace("ron_ohm = ", "ron_ohm = 18 19\n# ", 1)
    path.write_text(text)
    with pytest.raises(model.ModelError, match="same length"):
        model.parameters_from_blocks(tmp_path)


def test_falling_settling_file_fails(tmp_path):
    write_blocks(tmp_path)
    bench.write_block(tmp_path / "settling.txt", "settling", {
        "settle_level_v": [0.1, 0.0, 0.2], "settle_error_v": [0.0, 0.0, 0.0]})
    with pytest.raises(model.ModelError, match="settle_level_v does not rise"):
        model.parameters_from_blocks(tmp_path)


def test_negative_noise_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "track.txt").write_text("sampled_noise_v2 = -1e-9\n")
    with pytest.raises(model.ModelError, match="not positive"):
        model.parameters_from_blocks(tmp_path)


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1.5 0 2.5\n 1e-9 1.6 1e-9 2.6\n")
    time, (first, second) = bench.columns(str(path), 2)
    assert list(time) == [0, 1e-9] and list(first) == [1.5, 1.6] and list(second) == [2.5, 2.6]


def test_wrdata_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1.5 0 2.5\n 1e-9 1.6 1e-9 2.6\n")
    with pytest.raises(bench.BenchError, match="not 6 finite columns"):
        bench.columns(str(path), 3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.columns(str(tmp_path / "wave.txt"), 2)


def ramp_waves(lag_v, top=0.8):
    """A hold-block ramp whose vid carries a lag of opposite sign on the two ramps."""
    time = numpy.linspace(0, 5 * bench.RAMP_S, 5001)
    vout = numpy.interp(time, numpy.array([0, 1, 3, 5]) * bench.RAMP_S, [0, -top, top, -top])
    rising = numpy.gradient(vout, time) > 0
    vid = 1e-4 * vout + 2e-6 * vout ** 3 + numpy.where(rising, lag_v, -lag_v)
    return time, vout, vid


def test_transfer_cancels_the_ramp_lag():
    vout, vid = bench.transfer(*ramp_waves(5e-6))
    assert numpy.array_equal(vout, bench.TRANSFER_GRID_V)
    assert vid == pytest.approx(1e-4 * vout + 2e-6 * vout ** 3, abs=1e-12)


def test_short_ramp_fails():
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.transfer(*ramp_waves(0.0, top=0.65))


def test_gains_from_the_transfer():
    parameters = ideal(vid_v=tuple(GRID / 1e4 + (GRID / 0.6) ** 4 * numpy.sign(GRID) * 3e-5))
    centre, lowest = bench.gains_db(parameters)
    assert centre == pytest.approx(80.0, abs=0.05)
    assert lowest < centre - 3


@pytest.mark.parametrize("level", [0.0, 0.6, -0.6])
def test_ota_gain_at_a_level(level):
    vout = numpy.linspace(-0.7, 0.7, 561)
    vid = vout / 1e4 + 2e-5 * vout ** 3
    expected = -20 * math.log10(1e-4 + 6e-5 * level ** 2)
    assert bench.ota_gain_db(vout, vid, level) == pytest.approx(expected, abs=0.01)


def test_ota_gain_sees_a_lower_gain_at_the_ends():
    vout = numpy.linspace(-0.7, 0.7, 57)
    vid = vout / 1e4 + 2e-5 * vout ** 3
    mid = bench.ota_gain_db(vout, vid, 0.0)
    assert mid == pytest.approx(80.0, abs=0.01)
    assert bench.ota_gain_db(vout, vid, 0.6) < mid - 1
    assert bench.ota_gain_db(vout, vid, -0.6) < mid - 1


def test_ota_gain_outside_the_transfer_fails():
    vout = numpy.linspace(-0.5, 0.5, 21)
    with pytest.raises(bench.BenchError, match="does not reach 0.6 V"):
        bench.ota_gain_db(vout, vout / 1e4, 0.6)


def test_ota_gain_with_falling_vid_fails():
    vout = numpy.linspace(-0.7, 0.7, 57)
    vid = vout / 1e4
    vid[40:] = vid[40] - (vid[40:] - vid[40])
    with pytest.raises(bench.BenchError, match="no gain"):
        bench.ota_gain_db(vout, vid, 0.6)
    assert bench.ota_gain_db(vout, vid, 0.0) == pytest.approx(80.0, abs=0.01)


# ----------------------------------------------------------------------------
# Gain agreement with the loop bench
# ----------------------------------------------------------------------------

def points(mid, high, low):
    return {"mid": mid, "high": high, "low": low}


def test_agreement_known_answer():
    # 86 dB static less 6 dB of roll-off is 80 dB at 10 kHz, and beta 0.5
    # takes 6.02 dB off that in the loop gain
    static = points(86.0, 84.0, 83.0)
    rolloff = points(6.0, 5.5, 5.0)
    loop = points(80.0 - 6.0206, 78.5 - 6.0206, 78.0 - 6.0206)
    assert bench.gain_agreement_db(static, rolloff, loop, 0.5) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("worst", ["mid", "high", "low"])
def test_agreement_takes_the_worst_point_either_way(worst):
    static = points(80.0, 80.0, 80.0)
    zero = points(0.0, 0.0, 0.0)
    for sign in (1, -1):
        loop = points(80.0, 80.0, 80.0)
        loop[worst] += sign * 1.5
        others = [point for point in loop if point != worst]
        loop[others[0]] -= sign * 0.5
        assert bench.gain_agreement_db(static, zero, loop, 1.0) == pytest.approx(1.5)


def test_agreement_counts_beta_with_its_sign():
    static = points(80.0, 80.0, 80.0)
    zero = points(0.0, 0.0, 0.0)
    loop = points(80.0, 80.0, 80.0)
    assert bench.gain_agreement_db(static, zero, loop, 0.5) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("table, point, value", [
    ("loop", "low", None),
    ("static", "high", "eighty"),
    ("rolloff", "mid", float("nan")),
])
def test_agreement_with_a_missing_or_garbled_figure_fails(table, point, value):
    tables = {"static": points(80.0, 79.0, 79.0), "rolloff": points(5.0, 5.0, 5.0),
              "loop": points(75.0, 74.0, 74.0)}
    if value is None:
        del tables[table][point]
    else:
        tables[table][point] = value
    with pytest.raises(bench.BenchError, match=f"{point} point"):
        bench.gain_agreement_db(tables["static"], tables["rolloff"], tables["loop"], 0.74)


@pytest.mark.parametrize("beta", [0.0, -0.7, 1.3])
def test_agreement_with_a_beta_outside_0_to_1_fails(beta):
    flat = points(80.0, 80.0, 80.0)
    with pytest.raises(bench.BenchError, match="outside 0 to 1"):
        bench.gain_agreement_db(flat, points(0.0, 0.0, 0.0), flat, beta)


# ----------------------------------------------------------------------------
# Hold deck
# ----------------------------------------------------------------------------

CIRCUIT = """* loop circuit
xcs    top_p bot_p top_n bot_n 0                 azot_sampcap
xota   top_n top_p drivep driven cmfb cmref ibias vdd 0  azot_ota
rh_csp top_p hn_csp {rhold}
"""


def test_probes_split_only_the_named_instances():
    text = bench.probed(CIRCUIT)
    lines = text.splitlines()
    assert lines[1].split() == ["xcs", "top_p", "csb_p", "top_n", "csb_n", "0", "azot_sampcap"]
    assert lines[2].split()[1:3] == ["ota_inp", "ota_inn"]
    assert lines[2].split()[-1] == "azot_ota"
    assert lines[3] == "rh_csp top_p hn_csp {rhold}"


def test_probe_at_a_missing_instance_fails():
    with pytest.raises(bench.BenchError, match="places xota 0 times"):
        bench.probed(CIRCUIT.replace("xota", "xamp"))


def test_probe_at_a_missing_net_fails():
    with pytest.raises(bench.BenchError, match="no single node bot_n"):
        bench.probed(CIRCUIT.replace("bot_n", "bottom_n"))


def test_probe_at_a_continued_instance_fails():
    text = CIRCUIT.replace("0  azot_ota", "0\n+ azot_ota")
    with pytest.raises(bench.BenchError, match="second line"):
        bench.probed(text)


def test_includes_are_made_absolute():
    text = ".include bench/references.spice\n.include /abs/cells.spice\n.control\n"
    lines = bench.included(text, "/work/root").splitlines()
    assert lines == [".include /work/root/bench/references.spice", ".include /abs/cells.spice",
                     ".control"]


# ----------------------------------------------------------------------------
# Hold noise listing
# ----------------------------------------------------------------------------

LISTING = """onoise_total = 5.0000000000e-05
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt = 4.0000000000e-05
onoise_total.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 4.0000000000e-05
onoise_total.m.xsin_p.x18.msky130_fd_pr__nfet_g5v0d10v5 = -nan
inoise_total.m.xsin_p.x18.msky130_fd_pr__nfet_g5v0d10v5 = nan
onoise_total.m.xsho.xm2.msky130_fd_pr__nfet_01v8 = 3.0000000000e-05
"""


def test_nan_devices_are_left_out():
    text, dropped = bench.without_nan_devices(LISTING)
    assert dropped == ["onoise_total.m.xsin_p.x18.msky130_fd_pr__nfet_g5v0d10v5",
                       "inoise_total.m.xsin_p.x18.msky130_fd_pr__nfet_g5v0d10v5"]
    total, devices = noise.read_devices(text)
    assert total == pytest.approx(2.5e-9)
    assert devices == pytest.approx({"xota.xm1": 1.6e-9, "xsho.xm2": 0.9e-9})


def test_nan_total_still_fails():
    text, _ = bench.without_nan_devices(LISTING.replace("5.0000000000e-05", "nan", 1))
    with pytest.raises(noise.NoiseError, match="onoise_total"):
        noise.read_devices(text)


def test_devices_above_the_total_still_fail():
    text, _ = bench.without_nan_devices(LISTING.replace("5.0000000000e-05", "4.0000000000e-05", 1))
    with pytest.raises(noise.NoiseError, match="more than the total"):
        noise.read_devices(text)
