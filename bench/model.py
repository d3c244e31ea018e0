#!/usr/bin/env python3
# ============================================================================
# bench/model.py   Block runs and sine record of the error model
# ============================================================================
import concurrent.futures
import math
import os
import re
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
DEFAULT_SEED      = 1
SETTLING_LEVELS   = 15
BLOCK_WORKERS     = 3

# Front block: the thd bench's sine, 64 samples at bin 31 from phase 20 deg,
# two warm-up cycles, each sample taken at the clock's falling edge
FRONT_COUNT       = 64
FRONT_BIN         = 31
FRONT_PHASE_DEG   = 20.0
FRONT_WARMUP      = 2

# Hold block on the loop benches' circuit, with current probes placed in the
# nets that it gives the sampling capacitors and the OTA inputs
LOOP_CIRCUIT = os.path.join("bench", "loop_circuit.spice")
PROBE_NETS   = {"xcs": {"bot_p": "csb_p", "bot_n": "csb_n"},
                "xota": {"top_p": "ota_inn", "top_n": "ota_inp"}}

# OTA gain points, the loop benches' mid and swing ends (0.3 V a side)
GAIN_POINTS = {"mid": 0.0, "high": 0.6, "low": -0.6}


class BenchError(Exception):
    pass


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def included(text, root):
    """Deck text with its relative .include paths made absolute from root."""
    def absolute(match):
        name = match.group(2).strip("\"'")
        return match.group(1) + (name if os.path.isabs(name) else os.path.join(root, name))

    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)\s*$", absolute, text)


def probed(circuit, placements=None):
    """The circuit with nets of named instances renamed, each rename used exactly once."""
    lines = circuit.splitlines()
    for instance, renames in (placements or PROBE_NETS).items():
        found = [index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].lower() == instance]
        if len(found) != 1:
            raise BenchError(f"the loop circuit places {instance} {len(found)} times, not once")
        if found[0] + 1 < len(lines) and lines[found[0] + 1].lstrip().startswith("+"):
            raise BenchError(f"{instance} in the loop circuit runs on to a second line")
        words = lines[found[0]].split()
        for net, probe in renames.items():
            if words[1:-1].count(net) != 1:
                raise BenchError(f"{instance} in the loop circuit has no single node {net}")
            words[words.index(net, 1, len(words) - 1)] = probe
        lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def simulate(name, workdir, parameters=None, references=True, circuit=None):
    """Run bench/model_NAME.spice at the corner and return its printed figures."""
    root = os.getcwd()
    deck = os.path.join(workdir, f"{name}.sp")
    with open(os.path.join(root, "bench", f"model_{name}.spice")) as stream:
        block = included(stream.read(), root)
    with open(deck, "w") as stream:
        stream.write(f"* AZOT model bench, {name} block\n")
        stream.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        stream.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        if references:
            stream.write(f".include {root}/bench/references.spice\n")
        if circuit:
            stream.write(circuit)
            stream.write(f".param fclk = {float(os.environ['SIGNOFF_FCLK']):.10g}\n")
        for key, value in (parameters or {}).items():
            stream.write(f".param {key} = {value:.10g}\n")
        stream.write(block)
        stream.write(".end\n")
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


def transfer(time, vout, vid):
    """vid at each output level of the grid, the mean of the rising and the falling ramp.

    The ramps are slow for the OTA, whose small lag then adds to vid with
    opposite signs on the two, so the mean is the static curve.
    """
    inputs = []
    for start, stop in ((1, 3), (3, 5)):
        inside = (time >= start * RAMP_S) & (time <= stop * RAMP_S)
        order = numpy.argsort(vout[inside])
        output = vout[inside][order]
        if output.size < 10 or output[0] > TRANSFER_GRID_V[0] or output[-1] < TRANSFER_GRID_V[-1]:
            raise BenchError("the hold block's output ramp does not cover "
                             f"{TRANSFER_GRID_V[0]} to {TRANSFER_GRID_V[-1]} V")
        inputs.append(numpy.interp(TRANSFER_GRID_V, output, vid[inside][order]))
    return TRANSFER_GRID_V.copy(), (inputs[0] + inputs[1]) / 2


def without_nan_devices(text):
    """The noise listing less its per-device lines that read nan, and their names.

    ngspice prints each device's noise as the root of its integrated power,
    which reads nan where that power rounds below zero, as it does for the
    fully-on discharge devices of the off switches at ff_cold. Such a device
    counts as silent. The total must still be a number, and read_devices
    still refuses devices that add up to more than it.
    """
    kept, dropped = [], []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name != "onoise_total" and value.strip().lower() in ("nan", "-nan"):
            dropped.append(name)
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", dropped


def noise_groups(workdir):
    """Hold noise power of each device group."""
    listing = os.path.join(workdir, "noise_devices.txt")
    if not os.path.isfile(listing):
        raise BenchError("the hold block wrote no noise_devices.txt")
    with open(listing) as stream:
        text, dropped = without_nan_devices(stream.read())
    if dropped:
        print(f"hold noise: {len(dropped)} device lines read nan and count as silent")
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        netlist = stream.read()
    try:
        total, devices = noise.read_devices(text)
        return noise.groups(total, devices, noise.ota_roles(netlist))
    except noise.NoiseError as error:
        raise BenchError(f"hold noise by device: {error}") from None


def hold_block(workdir, corner):
    names = ["c_top_p_f", "c_top_n_f", "cs_hold_p_f", "cs_hold_n_f", "c_ota_p_f", "c_ota_n_f",
             "hold_noise_v2"]
    root = os.getcwd()
    with open(os.path.join(root, LOOP_CIRCUIT)) as stream:
        circuit = probed(included(stream.read(), root))
    figures = simulate("hold", workdir, {"ramp": RAMP_S}, references=False, circuit=circuit)
    values = dict(zip(names, need(figures, names, "hold")))
    loop_figures = {}
    for kind in ("ota_rolloff", "loop_gain"):
        loop_figures[kind] = dict(zip(GAIN_POINTS, need(
            figures, [f"{kind}_{point}_db" for point in GAIN_POINTS], "hold")))
    time, (vout, vid) = columns(os.path.join(workdir, "transfer.txt"), 2)
    vout, vid = transfer(time, vout, vid)
    write_block(os.path.join(workdir, "hold.txt"), f"hold stage at {corner}", {
        "vout_v": vout, "vid_v": vid, **values})
    write_block(os.path.join(workdir, "track.txt"), f"sampled noise at {corner}, .noise estimate",
                {"sampled_noise_v2": need(figures, ["sampled_noise_v2"], "hold")[0]})
    return values, loop_figures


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


def front_phases(fclk):
    """The sine's phase at each sample's sampling edge, (cycle + 1/2) tclk."""
    cycles = FRONT_WARMUP + numpy.arange(FRONT_COUNT) + 0.5
    fin = FRONT_BIN * fclk / FRONT_COUNT
    return 2 * math.pi * fin * cycles / fclk + math.radians(FRONT_PHASE_DEG)


def front_block(workdir, corner, c_ota, fclk, vicm):
    peak = 2 * model.AMPLITUDE_V
    simulate("front", workdir, {"c_ota": c_ota, "fs": peak, "front_bin": FRONT_BIN,
                                "front_count": FRONT_COUNT, "front_phase": FRONT_PHASE_DEG})
    _, (held,) = columns(os.path.join(workdir, "front_samples.txt"), 1)
    if held.size != FRONT_COUNT:
        raise BenchError(f"the front block wrote {held.size} samples, not {FRONT_COUNT}")
    phases = front_phases(fclk)
    write_block(os.path.join(workdir, "front.txt"), f"front end on the sine at {corner}", {
        "front_phase_rad": numpy.mod(phases, 2 * math.pi),
        "front_error_v": held - peak * numpy.sin(phases),
        "front_peak_v": peak, "front_fclk_hz": fclk, "front_common_v": vicm})


def settling_block(workdir, corner):
    figures = simulate("settling", workdir, references=False)
    numbers = range(1, SETTLING_LEVELS + 1)
    levels = need(figures, [f"settle_level_v_{k}" for k in numbers], "settling")
    errors = need(figures, [f"settle_error_v_{k}" for k in numbers], "settling")
    # A missed read is left at a megavolt, while a broken stage's residue is
    # still a figure to model.
    if max(abs(error) for error in errors) > 1e3:
        raise BenchError("a hold of the settling block was not read, see settling.log")
    write_block(os.path.join(workdir, "settling.txt"), f"hold-stage settling at {corner}", {
        "settle_level_v": levels, "settle_error_v": errors})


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


def ota_gain_db(vout, vid, level):
    """Incremental OTA gain at a differential output level, read between segments."""
    vout, vid = numpy.asarray(vout, dtype=float), numpy.asarray(vid, dtype=float)
    if vout.size < 3 or vout.size != vid.size or numpy.any(numpy.diff(vout) <= 0):
        raise BenchError("the transfer needs three or more points of rising output")
    middles = (vout[1:] + vout[:-1]) / 2
    if not middles[0] <= level <= middles[-1]:
        raise BenchError(f"the transfer does not reach {level} V")
    where = int(numpy.searchsorted(middles, level))
    near = slice(max(where - 1, 0), where + 1)
    steps = numpy.diff(vid)
    if numpy.any(steps[near] <= 0):
        raise BenchError(f"vid does not rise with the output at {level} V, so the OTA has no gain")
    return 20 * math.log10(float(numpy.interp(level, middles, numpy.diff(vout) / steps)))


def gain_agreement_db(static_db, rolloff_db, loop_db, beta):
    """Largest distance of the model's OTA gain from the loop gain over beta, in dB.

    The loop gain is read at 10 kHz, above the OTA's dominant pole, so the
    static gain is first taken down by the OTA's roll-off to 10 kHz as the
    loop sees it.
    """
    if not 0 < beta <= 1:
        raise BenchError(f"feedback factor {beta} is outside 0 to 1")
    worst = None
    for point in GAIN_POINTS:
        try:
            values = [float(table[point]) for table in (static_db, rolloff_db, loop_db)]
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"no gain figure at the {point} point") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"a gain figure at the {point} point is not a number")
        static, rolloff, loop = values
        distance = abs(static - rolloff - (loop - 20 * math.log10(beta)))
        worst = distance if worst is None else max(worst, distance)
    return worst


def report(parameters, hold_values, loop_figures, sampled_v2, corner, temp_c, vicm, fclk,
           seed, directory):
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
    static = {point: ota_gain_db(parameters.vout_v, parameters.vid_v, level)
              for point, level in GAIN_POINTS.items()}
    for name, table in (("ota_gain", static), ("ota_rolloff", loop_figures["ota_rolloff"]),
                        ("loop_gain", loop_figures["loop_gain"])):
        for point in GAIN_POINTS:
            print(f"{name}_{point}_db = {table[point]:.2f}")
    agreement = gain_agreement_db(static, loop_figures["ota_rolloff"],
                                  loop_figures["loop_gain"], parameters.beta)
    print(f"gain_agreement_db = {agreement:.2f}")
    print(f"injection_uv = {numpy.max(numpy.abs(model.injection(swing, parameters))) * 1e6:.2f}")
    print(f"settle_residue_uv = {numpy.max(numpy.abs(parameters.settle_error_v)) * 1e6:.2f}")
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
    for name, single in model.static_terms(parameters).items():
        thd = spectrum.thd_dbc(model.static_record(single, vicm, fclk), model.SIGNAL_BIN)
        print(f"static_{name}_thd_dbc = {thd:.2f}")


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
    for name in ("switch.txt", "hold.txt", "track.txt", "sampling.txt", "settling.txt",
                 "front.txt", "front_samples.txt", "noise_devices.txt", "transfer.txt"):
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))

    try:
        # blocks, each one ngspice run on one thread, run side by side: the
        # sampling and front blocks take the OTA's input capacitance from
        # the hold block
        with concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            switch = pool.submit(switch_block, workdir, corner)
            settling = pool.submit(settling_block, workdir, corner)
            hold_values, loop_figures = hold_block(workdir, corner)
            c_ota = (hold_values["c_ota_p_f"] + hold_values["c_ota_n_f"]) / 2
            sampling = pool.submit(sampling_block, workdir, corner, c_ota, fclk)
            front = pool.submit(front_block, workdir, corner, c_ota, fclk, vicm)
            levels, _ = switch.result()
            for block in (settling, sampling, front):
                block.result()
        if not levels[0] <= min(vicm, vcm) <= max(vicm, vcm) <= levels[-1]:
            raise BenchError(f"the switch levels {levels[0]} to {levels[-1]} V miss vicm or vcm")

        # model
        parameters = model.parameters_from_blocks(workdir)
        track = model.read_block(os.path.join(workdir, "track.txt"), ("sampled_noise_v2",))
        report(parameters, hold_values, loop_figures, float(track["sampled_noise_v2"][0]),
               corner, temp_c, vicm, fclk, seed, workdir)
        result = model.figures(parameters, vicm, fclk, seed)
    except (OSError, BenchError, model.ModelError, spectrum.SpectrumError) as error:
        fail(str(error))

    print(f"noise_uv = {result['noise_uv']:.1f}")
    print(f"thd_dbc = {result['thd_dbc']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")


if __name__ == "__main__":
    main()
