#!/usr/bin/env python3
# ============================================================================
# bench/model.py   Block runs and sine record of the error model
# ============================================================================
import math
import os
import sys

import numpy

sys.path.insert(0, os.getcwd())
from azot import model, ngspice, noise, spectrum  # noqa: E402

# Block runs
SWITCH_LEVELS     = 9
SAMPLING_LEVELS   = 9
FIRST_LEVEL_CYCLE = 2
FIRST_CODE_CYCLE  = 11
RAMP_S            = 1e-3
TRANSFER_GRID_V   = numpy.linspace(-0.7, 0.7, 57)
SUMMING_MISS_V    = 5e-3
DEFAULT_SEED      = 1


class BenchError(Exception):
    pass


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(name, workdir, parameters=None, references=True):
    """Run bench/model_NAME.spice at the corner and return its printed figures."""
    root = os.getcwd()
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(f"* AZOT model bench, {name} block\n")
        stream.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        stream.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        if references:
            stream.write(f".include {root}/bench/references.spice\n")
        for key, value in (parameters or {}).items():
            stream.write(f".param {key} = {value:.10g}\n")
        stream.write(f".include {root}/bench/model_{name}.spice\n.end\n")
    try:
        return ngspice.figures(ngspice.run(deck, workdir, name))
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def need(figures, names, block):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"the {block} block printed no {name}, see {block}.log")
        values.append(value)
    return values


def columns(path, count):
    """Value columns of a wrdata file, one scale column before each."""
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no {os.path.basename(path)}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{os.path.basename(path)} is not a table: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{os.path.basename(path)} holds a {data.shape[0]} by {data.shape[1]} "
                         f"table, not {2 * count} finite columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def write_block(path, title, values):
    with open(path, "w") as stream:
        stream.write(f"# {title}\n")
        for name, value in values.items():
            numbers = numpy.atleast_1d(value)
            stream.write(f"{name} = " + " ".join(f"{number:.10g}" for number in numbers) + "\n")


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def switch_block(workdir, corner):
    figures = simulate("switch", workdir, references=False)
    levels = need(figures, [f"ron_level_v_{k}" for k in range(1, SWITCH_LEVELS + 1)], "switch")
    ohms = need(figures, [f"ron_ohm_{k}" for k in range(1, SWITCH_LEVELS + 1)], "switch")
    c_bottom, cs_p, cs_n = need(figures, ["c_bottom_f", "cs_p_f", "cs_n_f"], "switch")
    write_block(os.path.join(workdir, "switch.txt"), f"input switch at {corner}", {
        "ron_level_v": levels, "ron_ohm": ohms,
        "c_bottom_f": c_bottom, "cs_p_f": cs_p, "cs_n_f": cs_n})
    return numpy.array(levels), numpy.array(ohms)


def transfer(time, vout, vid, vdiff):
    """Output and vid at each step of vdiff, the mean of the falling and the rising ramp.

    The ramp is slow enough for the OTA, whose small lag then adds to vid with
    opposite signs on the two ramps, so the mean is the static curve.
    """
    outputs, inputs = [], []
    for start, stop in ((1, 3), (3, 5)):
        inside = (time >= start * RAMP_S) & (time <= stop * RAMP_S)
        order = numpy.argsort(vdiff[inside])
        drive = vdiff[inside][order]
        if drive.size < 10 or drive[0] > TRANSFER_GRID_V[0] or drive[-1] < TRANSFER_GRID_V[-1]:
            raise BenchError("the hold block's ramp of vdiff does not cover "
                             f"{TRANSFER_GRID_V[0]} to {TRANSFER_GRID_V[-1]} V")
        outputs.append(numpy.interp(TRANSFER_GRID_V, drive, vout[inside][order]))
        inputs.append(numpy.interp(TRANSFER_GRID_V, drive, vid[inside][order]))
    return (outputs[0] + outputs[1])[::-1] / 2, (inputs[0] + inputs[1])[::-1] / 2


def noise_groups(workdir):
    """Hold noise power of each device group."""
    listing = os.path.join(workdir, "noise_devices.txt")
    if not os.path.isfile(listing):
        raise BenchError("the hold block wrote no noise_devices.txt")
    with open(listing) as stream:
        text = stream.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        netlist = stream.read()
    try:
        total, devices = noise.read_devices(text)
        return noise.groups(total, devices, noise.ota_roles(netlist))
    except noise.NoiseError as error:
        raise BenchError(f"hold noise by device: {error}") from None


def hold_block(workdir, corner, ron_hold):
    names = ["c_top_p_f", "c_top_n_f", "cs_hold_p_f", "cs_hold_n_f", "c_ota_p_f", "c_ota_n_f",
             "hold_noise_v2"]
    figures = simulate("hold", workdir, {"ron_hold": ron_hold, "ramp": RAMP_S})
    summing, target, ramp_miss = need(figures, ["summing_cm_v", "target_cm_v",
                                                "ramp_summing_miss_v"], "hold")
    if abs(summing - target) > SUMMING_MISS_V:
        raise BenchError(f"the hold block's summing nodes sit at {summing:.4f} V, "
                         f"not at their hold level {target:.4f} V")
    if ramp_miss > SUMMING_MISS_V:
        raise BenchError(f"the hold block's summing nodes sit {ramp_miss * 1e3:.1f} mV off "
                         "their hold level at the start of the transfer ramp")
    values = dict(zip(names, need(figures, names, "hold")))
    time, waves = columns(os.path.join(workdir, "transfer.txt"), 3)
    vout, vid = transfer(time, *waves)
    write_block(os.path.join(workdir, "hold.txt"), f"hold stage at {corner}", {
        "vout_v": vout, "vid_v": vid, **values})
    return values


def track_block(workdir, corner, ron_track, ron_short, beta):
    figures = simulate("track", workdir, {"ron_track": ron_track, "ron_short": ron_short,
                                          "beta": beta})
    summing, reset = need(figures, ["summing_cm_v", "reset_v"], "track")
    if abs(summing - reset) > SUMMING_MISS_V:
        raise BenchError(f"the track block's summing nodes sit at {summing:.4f} V, "
                         f"not at vcmx {reset:.4f} V")
    (noise,) = need(figures, ["sampled_noise_v2"], "track")
    write_block(os.path.join(workdir, "track.txt"), f"sampled noise at {corner}, .noise estimate",
                {"sampled_noise_v2": noise})


def sampling_block(workdir, corner, c_ota, fclk):
    simulate("sampling", workdir, {"c_ota": c_ota})
    time, (held, given) = columns(os.path.join(workdir, "sampling_wave.txt"), 2)
    tclk = 1 / fclk
    if time[-1] < (FIRST_CODE_CYCLE + len(model.CODES) - 0.05) * tclk:
        raise BenchError(f"the sampling block stopped at {time[-1] * 1e9:.1f} ns")

    def at(wave, cycle, fraction):
        return float(numpy.interp((cycle + fraction) * tclk, time, wave))

    levels = range(FIRST_LEVEL_CYCLE, FIRST_LEVEL_CYCLE + SAMPLING_LEVELS)
    codes = range(FIRST_CODE_CYCLE, FIRST_CODE_CYCLE + len(model.CODES))
    write_block(os.path.join(workdir, "sampling.txt"), f"sampling network at {corner}", {
        "level_input_v": [at(given, cycle, 0.4) for cycle in levels],
        "level_held_v": [at(held, cycle, 0.95) for cycle in levels],
        "code": list(model.CODES),
        "code_held_v": [at(held, cycle, 0.95) for cycle in codes]})


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def gains_db(parameters):
    """Incremental OTA gain at zero output and its lowest over full scale."""
    vout = numpy.array(parameters.vout_v)
    with numpy.errstate(divide="ignore"):
        slopes = numpy.abs(numpy.diff(vout) / numpy.diff(parameters.vid_v))
    middles = (vout[1:] + vout[:-1]) / 2
    inside = numpy.abs(middles) <= 2 * model.AMPLITUDE_V
    if not inside.any():
        raise BenchError("the hold stage's output never comes within full scale")
    centre = slopes[numpy.argmin(numpy.abs(middles))]
    return 20 * math.log10(centre), 20 * math.log10(numpy.min(slopes[inside]))


def report(parameters, hold_values, sampled_v2, corner, temp_c, vicm, fclk, seed, directory):
    switch = model.read_block(os.path.join(directory, "switch.txt"), ("cs_p_f", "cs_n_f"))
    sampling = model.read_block(os.path.join(directory, "sampling.txt"), ("code", "code_held_v"))
    step, inl = model.trim_step_and_inl([int(code) for code in sampling["code"]],
                                        sampling["code_held_v"])
    inside = [ohm for level, ohm in zip(parameters.ron_level_v, parameters.ron_ohm)
              if abs(level - vicm) <= model.AMPLITUDE_V + 1e-9]
    gain, gain_swing = gains_db(parameters)
    swing = numpy.linspace(-2 * model.AMPLITUDE_V, 2 * model.AMPLITUDE_V, 41)
    cs = (switch["cs_p_f"][0] + switch["cs_n_f"][0]) / 2
    formula = model.sampled_noise_formula_v2(cs, parameters.beta, temp_c)

    print(f"model at {corner}, noise seed {seed}")
    print(f"ron_max_ohm = {max(inside):.3f}")
    print(f"ron_spread_pct = {100 * (max(inside) - min(inside)) / min(inside):.2f}")
    tau = (parameters.source_ohm + float(model.on_resistance(vicm, parameters))) * parameters.c_bottom_f
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"cs_ff = {cs * 1e15:.2f}")
    print(f"beta = {parameters.beta:.4f}")
    print(f"gain_db = {gain:.2f}")
    print(f"gain_swing_db = {gain_swing:.2f}")
    print(f"injection_uv = {numpy.max(numpy.abs(model.injection(swing, parameters))) * 1e6:.2f}")
    print(f"offset_mv = {float(model.held(0.0, parameters)) * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_inl_steps = {inl:.4f}")
    print(f"sampled_noise_uv = {math.sqrt(sampled_v2) * 1e6:.1f}")
    print(f"sampled_noise_formula_uv = {math.sqrt(formula) * 1e6:.1f}")
    print(f"hold_noise_uv = {math.sqrt(hold_values['hold_noise_v2']) * 1e6:.1f}")
    for group, power in sorted(noise_groups(directory).items()):
        print(f"hold_noise_{group}_uv = {math.sqrt(power) * 1e6:.1f}")
    for name, single in model.terms(parameters).items():
        thd = spectrum.thd_dbc(model.record(single, vicm, fclk), model.SIGNAL_BIN)
        print(f"{name}_thd_dbc = {thd:.2f}")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_TEMP", "SIGNOFF_VICM", "SIGNOFF_VCM", "SIGNOFF_FCLK"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    # Corner runs come with no seed, and then the record's noise takes seed 1.
    seed_text = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vicm = float(os.environ["SIGNOFF_VICM"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        fclk = float(os.environ["SIGNOFF_FCLK"])
        seed = int(seed_text) if seed_text else DEFAULT_SEED
    except ValueError as error:
        fail(f"a corner setting is not a number: {error}")
    for name in ("switch.txt", "hold.txt", "track.txt", "sampling.txt", "noise_devices.txt"):
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))

    try:
        # switch, then the blocks that take its on-resistance
        levels, ohms = switch_block(workdir, corner)
        if not levels[0] <= min(vicm, vcm) <= max(vicm, vcm) <= levels[-1]:
            raise BenchError(f"the switch levels {levels[0]} to {levels[-1]} V miss vicm or vcm")
        hold_values = hold_block(workdir, corner, float(numpy.interp(vcm, levels, ohms)))
        beta = ((hold_values["cs_hold_p_f"] + hold_values["cs_hold_n_f"])
                / (hold_values["c_top_p_f"] + hold_values["c_top_n_f"]))
        track_block(workdir, corner, float(numpy.interp(vicm, levels, ohms)),
                    float(numpy.interp(vcm, levels, ohms)), beta)
        sampling_block(workdir, corner, (hold_values["c_ota_p_f"] + hold_values["c_ota_n_f"]) / 2,
                       fclk)

        # model
        parameters = model.parameters_from_blocks(workdir)
        track = model.read_block(os.path.join(workdir, "track.txt"), ("sampled_noise_v2",))
        report(parameters, hold_values, float(track["sampled_noise_v2"][0]), corner, temp_c,
               vicm, fclk, seed, workdir)
        result = model.figures(parameters, vicm, fclk, seed)
    except (OSError, BenchError, model.ModelError, spectrum.SpectrumError) as error:
        fail(str(error))

    print(f"noise_uv = {result['noise_uv']:.1f}")
    print(f"thd_dbc = {result['thd_dbc']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")


if __name__ == "__main__":
    main()
