import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise, sfdr  # noqa: E402
from model import icarus  # noqa: E402

PERIOD = 50e-9
TRACK = 25e-9
EDGE = 0.2e-9
LEVEL_LEAD = 20e-9
LEVEL_RAMP = 1e-9
LEAD_PERIODS = 12
LEVELS = (0.0, 0.6, -0.45, 0.3, -0.6, 0.45, -0.15, 0.15, -0.3)
SETTLED_PERIOD = 100e-9
STEP_LEVELS = (-0.6, 0.6, -0.6)
DELAY_LEVELS = np.round(np.linspace(-0.6, 0.6, 13), 3)
PROBE_FREQUENCY = 5e5
FREEZE_TIME = 612e-9
READ_BEFORE_END = 0.1e-9

SAMPLES = 4096
TONE_CYCLES = 491
TONE_AMPLITUDE = 0.6
TONE_LEAD = 8
HARMONICS = 9
SEED = 1

CM_FIRST_LIMIT = 0.02
OP_COMMON_LIMIT = 0.01
OP_DIFFERENCE_LIMIT = 0.001
MARKER = "* clock and input waveforms come from benches/model.py"
ERROR_LINE = re.compile(r"^\s*error|failed!|checkvalid|no such vector|not available", re.IGNORECASE)


class ModelError(Exception):
    pass


class Period:
    def __init__(self, start, length, track, level):
        self.start = start
        self.length = length
        self.track = track
        self.level = level

    @property
    def fall(self):
        return self.start + self.track

    @property
    def end(self):
        return self.start + self.length


def schedule():
    periods = []
    start = 0.0

    def add(length, track, level):
        nonlocal start
        periods.append(Period(start, length, track, level))
        start += length

    for _ in range(LEAD_PERIODS):
        add(PERIOD, TRACK, 0.0)
    for level in LEVELS:
        add(PERIOD, TRACK, level)
    for level in LEVELS:
        add(SETTLED_PERIOD, TRACK, level)
    for level in STEP_LEVELS:
        add(SETTLED_PERIOD, TRACK, level)
    return periods


def sections(periods):
    fast = periods[LEAD_PERIODS:LEAD_PERIODS + len(LEVELS)]
    settled = periods[LEAD_PERIODS + len(LEVELS):LEAD_PERIODS + 2 * len(LEVELS)]
    steps = periods[LEAD_PERIODS + 2 * len(LEVELS):]
    return fast, settled, steps


# stimulus

def clock_points(periods, vdd):
    points = [(0.0, vdd)]
    for period in periods:
        points += [(period.fall, vdd), (period.fall + EDGE, 0.0),
                   (period.end, 0.0), (period.end + EDGE, vdd)]
    return points


def input_points(periods):
    # each level ramps in 20 ns before its own tracking phase, inside the hold before it
    points = [(0.0, 0.0)]
    previous = 0.0
    for period in periods:
        if period.level != previous:
            points += [(period.start - LEVEL_LEAD, previous),
                       (period.start - LEVEL_LEAD + LEVEL_RAMP, period.level)]
            previous = period.level
    return points


def vector(points, scale=1.0):
    return " ".join(f"{time:.6g} {scale * value:.6g}" for time, value in points)


def stimulus_lines(periods, vdd):
    inputs = input_points(periods)
    return [
        f"let stop_time = {periods[-1].end:.6g}",
        f"let freeze_time = {FREEZE_TIME:.6g}",
        f"let probe_frequency = {PROBE_FREQUENCY:.6g}",
        f"let levels = (vector({len(DELAY_LEVELS)}) - {len(DELAY_LEVELS) // 2})"
        f" * {DELAY_LEVELS[1] - DELAY_LEVELS[0]:.6g}",
        f"alter @vclk[pwl] = [ {vector(clock_points(periods, vdd))} ]",
        f"alter @vsigp[pwl] = [ {vector(inputs, 0.5)} ]",
        f"alter @vsign[pwl] = [ {vector(inputs, -0.5)} ]",
    ]


# ngspice

def deck_text(bench, header, netlist, extra=()):
    lines = Path(ROOT, bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    if extra:
        marker = [number for number, line in enumerate(body) if line.startswith(MARKER)]
        if len(marker) != 1:
            raise ModelError(f"{bench}: expected one line starting '{MARKER}'")
        body = body[:marker[0] + 1] + list(extra) + body[marker[0] + 1:]

    # the header goes in as text, since noise.py reads the temperature from the deck
    return "\n".join([title, Path(header).read_text(), f".include {netlist}", *body]) + "\n"


def run_ngspice(folder, deck, expected):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if result.returncode != 0:
        raise ModelError(f"{folder}: ngspice exited with {result.returncode}\n{result.stdout[-2000:]}")
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise ModelError(f"{folder}/run.log: " + "; ".join(errors[:5]))
    missing = [name for name in expected if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"{folder}: ngspice wrote no {', '.join(missing)}")


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: can't be read ({error.strerror})") from error
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise ModelError(f"{path}:{number}: {len(row)} values for {len(names)} names")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_row(path, names):
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing or len(table[names[0]]) != 1:
        raise ModelError(f"{path}: expected one row with {', '.join(names)}")
    return [float(table[name][0]) for name in names]


# transient figures

def value_at(wave, name, time):
    times = wave["time"]
    if not times[0] <= time <= times[-1]:
        raise ModelError(f"{name} at {time:.4g} s lies outside the transient")
    return float(np.interp(time, times, wave[name]))


def crossing(wave, name, level, after, before, rising):
    times = wave["time"]
    inside = (times >= after) & (times <= before)
    time, value = times[inside], wave[name][inside] - level
    edges = np.nonzero((value[:-1] < 0) & (value[1:] >= 0) if rising
                       else (value[:-1] > 0) & (value[1:] <= 0))[0]
    if edges.size == 0:
        direction = "rise" if rising else "fall"
        raise ModelError(f"{name} does not {direction} through {level:.3g} V "
                         f"between {after:.4g} and {before:.4g} s")
    k = edges[0]
    return float(time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def held_values(wave, periods):
    return np.array([value_at(wave, "held", period.end - READ_BEFORE_END) for period in periods])


def clock_timing(wave, periods, vdd):
    half = vdd / 2
    sample, hold, release, lead = [], [], [], []
    for period in periods:
        fall, end = period.fall, period.end
        sample.append(crossing(wave, "f1e", half, fall, end, False) - fall)
        hold.append(crossing(wave, "f2", half, fall, end, True) - fall)
        f2_off = crossing(wave, "f2", half, end, end + TRACK, False)
        release.append(f2_off - end)
        lead.append(f2_off - crossing(wave, "f2e_phase", half, end - TRACK, end + TRACK, False))
    return {"t_sample_s": np.mean(sample), "t_hold_s": np.mean(hold),
            "t_release_s": np.mean(release), "t_f2e_lead_s": np.mean(lead)}


def fit_levels(inputs, held, previous):
    inputs, held, previous = (np.asarray(values, dtype=float) for values in (inputs, held, previous))
    columns = np.column_stack([inputs, np.ones_like(inputs), inputs ** 3, previous])
    if columns.shape[0] < columns.shape[1]:
        raise ModelError(f"{columns.shape[0]} levels can't fit {columns.shape[1]} terms")
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise ModelError("the levels do not separate gain, offset, cubic and previous-sample terms")
    gain, offset, cubic, carried = np.linalg.lstsq(columns, held, rcond=None)[0]
    return {"gain": gain, "offset_v": offset, "cubic_per_v2": cubic, "previous": carried}


def last_above(time, error, level):
    above = np.nonzero(error > level)[0]
    if above.size == 0 or above[-1] + 1 >= error.size:
        raise ModelError(f"the hold error never falls below {1e3 * level:.3g} mV")
    k = above[-1]
    return float(time[k] + (error[k] - level) * (time[k + 1] - time[k]) / (error[k] - error[k + 1]))


def step_response(wave, period, previous_held, t_hold):
    # slew from the error's fall from 60 % to 40 % of the step, time constant from 5 % to 0.5 %
    start = period.fall + t_hold
    times = wave["time"]
    # the next level's step couples into the hold 20 ns before its end, so the hold is read up to it
    inside = (times >= start) & (times <= period.end - LEVEL_LEAD)
    time, held = times[inside], wave["held"][inside]
    error = np.abs(held - held[-1])
    step = error[0]
    if step < 0.5:
        raise ModelError(f"the step at {start:.4g} s is {step:.3g} V, too small to read slew")

    slew_time = last_above(time, error, 0.4 * step) - last_above(time, error, 0.6 * step)
    settle_time = last_above(time, error, 5e-3 * step) - last_above(time, error, 0.05 * step)
    if slew_time <= 0 or settle_time <= 0:
        raise ModelError(f"the hold at {start:.4g} s does not settle monotonically")
    return {"start_share": held[0] / previous_held, "slew_v_per_s": 0.2 * step / slew_time,
            "tau_s": settle_time / math.log(10)}


def tracking_delays(folder, levels):
    delays = []
    for index, level in enumerate(levels):
        op_level, common, difference, *phases = read_row(
            folder / f"op_{index}.txt",
            ("level", "op_common", "op_difference", "f1_level", "f1b_level", "f1e_level", "f2_level"))
        f1, f1b, f1e, f2 = phases
        if min(f1, f1e) < 0.9 or max(f1b, f2) > 0.1:
            raise ModelError(f"the frozen operating point at {level:+.2f} V is not in tracking "
                             f"(f1 {f1:.2f}, f1b {f1b:.2f}, f1e {f1e:.2f}, f2 {f2:.2f} of vdd)")
        if abs(op_level - level) > 1e-6:
            raise ModelError(f"op_{index}.txt: level {op_level:.6g} V, expected {level:.6g} V")
        if abs(common) > OP_COMMON_LIMIT or abs(difference) > OP_DIFFERENCE_LIMIT:
            raise ModelError(f"the frozen operating point at {level:+.2f} V is {1e3 * common:.2f} mV "
                             f"(common mode) and {1e3 * difference:.2f} mV (difference) "
                             "away from the transient")
        real, imag = read_row(folder / f"ac_{index}.txt", ("transfer_real", "transfer_imag"))
        phase = math.atan2(imag, real)
        if not -math.pi / 2 < phase < 0:
            raise ModelError(f"tracking phase {phase:.4g} rad at {level:+.2f} V is not a lag")
        delays.append(math.tan(-phase) / (2 * math.pi * PROBE_FREQUENCY))
    return delays


# model files

def write_parameters(path, parameters, levels, delays, corner):
    icarus.write_params(path, {**parameters, "delay": list(zip(levels, delays))},
                        comment=f"neesa model parameters at {corner} "
                        "(generated file, written by benches/model.py)")


def write_levels_stimulus(path, periods):
    icarus.write_stimulus(path, PERIOD, len(periods), LEAD_PERIODS, PERIOD - READ_BEFORE_END, 1e-10,
                          pwl=input_points(periods))


def write_tone_stimulus(path, cycles):
    # the phase puts the tone's zero crossing between samples, so no sample sits exactly on it
    icarus.write_stimulus(path, PERIOD, SAMPLES + TONE_LEAD, TONE_LEAD, PERIOD - READ_BEFORE_END, 1e-10,
                          tone=(TONE_AMPLITUDE, cycles / (SAMPLES * PERIOD), 0.1))


# figures

def agreement(transistor, model):
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise ModelError(f"{transistor.size} transistor and {model.size} model held values")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ModelError("a held value is not finite")
    return float(np.max(np.abs(model - transistor)))


def spectrum_figures(held, signal_bin):
    held = np.asarray(held, dtype=float)
    if held.size < 16 or not np.all(np.isfinite(held)):
        raise ModelError(f"{held.size} held values, or one not finite")
    power = sfdr.power_spectrum(held - np.mean(held))
    peak = int(np.argmax(power[1:])) + 1
    if peak != signal_bin:
        raise ModelError(f"the largest tone is in bin {peak}, expected {signal_bin}")

    size = held.size
    harmonics = set()
    for order in range(2, HARMONICS + 1):
        alias = (order * signal_bin) % size
        harmonics.add(min(alias, size - alias))
    harmonics.discard(0)
    others = np.ones(power.size, dtype=bool)
    others[[0, signal_bin]] = False
    noise_bins = others.copy()
    noise_bins[sorted(harmonics)] = False

    signal = power[signal_bin]
    # a full-scale tone's bin, with the one-sided spectrum's doubling
    full_scale = 2 * (TONE_AMPLITUDE * size / 2) ** 2
    return {
        "sndr_db": 10 * math.log10(signal / np.sum(power[others])),
        "sfdr_db": 10 * math.log10(signal / np.max(power[others])),
        "snr_db": 10 * math.log10(signal / np.sum(power[noise_bins])),
        "noise_floor_dbfs": 10 * math.log10(np.mean(power[noise_bins]) / full_scale),
        "power_dbfs": 10 * np.log10(np.maximum(power, 1e-30) / full_scale),
    }


# bench

def block_runs(folder, header, netlist, corner, vdd):
    periods = schedule()
    fast, settled, steps = sections(periods)

    blocks = folder / "blocks"
    deck = deck_text("benches/model.sp", header, netlist, stimulus_lines(periods, vdd))
    expected = ["transient.txt"] + [f"{kind}_{index}.txt" for kind in ("op", "ac")
                                    for index in range(len(DELAY_LEVELS))]
    run_ngspice(blocks, deck, expected)
    wave = read_table(blocks / "transient.txt")

    first_common = value_at(wave, "common", fast[0].end - READ_BEFORE_END)
    if abs(first_common) > CM_FIRST_LIMIT:
        raise ModelError(f"output common mode {1e3 * first_common:.1f} mV from vcm "
                         "at the first measured hold")

    timing = clock_timing(wave, fast, vdd)
    settled_held = held_values(wave, settled)
    before = periods[periods.index(settled[0]) - 1]
    previous = np.concatenate([held_values(wave, [before]), settled_held[:-1]])
    parameters = fit_levels([period.level for period in settled], settled_held, previous)

    step_held = held_values(wave, steps)
    responses = [step_response(wave, period, held, timing["t_hold_s"])
                 for period, held in zip(steps[1:], step_held[:-1])]
    parameters["start_share"] = float(np.mean([response["start_share"] for response in responses]))
    parameters["slew_v_per_s"] = min(response["slew_v_per_s"] for response in responses)
    parameters["tau_s"] = max(response["tau_s"] for response in responses)
    parameters.update(timing)

    delays = tracking_delays(blocks, DELAY_LEVELS)

    noise_folder = folder / "noise"
    run_ngspice(noise_folder, deck_text("benches/noise.sp", header, netlist),
                ["noise_hold.txt", "noise_sample.txt"])
    try:
        terms = noise.run_terms(noise_folder)
    except noise.NoiseError as error:
        raise ModelError(f"noise: {error}") from None
    parameters["noise_v"] = 1e-6 * terms["noise_uv"]

    write_parameters(folder / "neesa.params", parameters, DELAY_LEVELS, delays, corner)
    return periods, held_values(wave, fast), parameters, delays


def model_run(folder, vvp, stimulus, noise_on):
    try:
        return icarus.run(folder / "neesa.params", stimulus, Path(vvp).parent / f"{stimulus.stem}.out",
                          noise=noise_on, seed=SEED, vvp=vvp)
    except Exception as error:
        raise ModelError(f"model run on {stimulus.name}: {error}") from None


def build_model(folder):
    try:
        return icarus.build(folder / "icarus")
    except Exception as error:
        raise ModelError(f"model build: {error}") from None


def held_of(records):
    return np.array([record.held_v for record in records], dtype=float)


def report_parameters(parameters, delays):
    print(f"model_gain = {parameters['gain']:.6f}")
    print(f"model_offset_mv = {1e3 * parameters['offset_v']:.4f}")
    print(f"model_cubic_mv = {1e3 * parameters['cubic_per_v2'] * TONE_AMPLITUDE ** 3:.4f}")
    print(f"model_previous_pct = {1e2 * parameters['previous']:.4f}")
    print(f"model_slew_v_per_us = {1e-6 * parameters['slew_v_per_s']:.1f}")
    print(f"model_tau_ns = {1e9 * parameters['tau_s']:.4f}")
    print(f"model_noise_uv = {1e6 * parameters['noise_v']:.2f}")
    print(f"model_delay_mid_ns = {1e9 * delays[len(delays) // 2]:.4f}")
    print(f"model_delay_spread_ns = {1e9 * (max(delays) - min(delays)):.4f}")


def bench_agreement(folder, periods, transistor):
    fast = sections(periods)[0]
    stimulus = folder / "levels.stim"
    write_levels_stimulus(stimulus, periods[:LEAD_PERIODS + len(LEVELS)])
    model = held_of(model_run(folder, build_model(folder), stimulus, noise_on=False))
    worst = agreement(transistor, model)
    rows = ["level_v,transistor_v,model_v,difference_mv"]
    rows += [f"{period.level:.3f},{ours:.9e},{theirs:.9e},{1e3 * (theirs - ours):.5f}"
             for period, ours, theirs in zip(fast, transistor, model)]
    (folder / "agreement.csv").write_text("\n".join(rows) + "\n")
    print(f"agreement_mv = {1e3 * worst:.4f}")


def bench_sndr(folder, cycles_list):
    vvp = build_model(folder)
    for cycles in cycles_list:
        stimulus = folder / f"tone_{cycles}.stim"
        write_tone_stimulus(stimulus, cycles)
        figures = spectrum_figures(held_of(model_run(folder, vvp, stimulus, noise_on=True)), cycles)
        frequency = cycles / (SAMPLES * PERIOD)
        suffix = "" if cycles == TONE_CYCLES else f"_{cycles}"
        rows = ["bin,frequency_hz,power_dbfs"]
        rows += [f"{index},{index / (SAMPLES * PERIOD):.6g},{power:.4f}"
                 for index, power in enumerate(figures["power_dbfs"])]
        (folder / f"spectrum{suffix}.csv").write_text("\n".join(rows) + "\n")
        print(f"tone{suffix}_mhz = {1e-6 * frequency:.4f}")
        for name in ("sndr_db", "sfdr_db", "snr_db", "noise_floor_dbfs"):
            print(f"{name}{suffix} = {figures[name]:.3f}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def main():
    parser = argparse.ArgumentParser(description="neesa model bench")
    parser.add_argument("figure", choices=("agreement", "sndr"))
    parser.add_argument("--cycles", type=int, action="append",
                        help=f"tone cycles in {SAMPLES} samples (default {TONE_CYCLES})")
    arguments = parser.parse_args()

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        periods, transistor, parameters, delays = block_runs(folder, header, netlist, corner, vdd)
        report_parameters(parameters, delays)
        if arguments.figure == "agreement":
            bench_agreement(folder, periods, transistor)
        else:
            bench_sndr(folder, arguments.cycles or [TONE_CYCLES])
    except ModelError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
