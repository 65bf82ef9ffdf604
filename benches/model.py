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
SLEW_WINDOW = (0.6, 0.4)
RAMP_SLOPES = (12e6, -12e6)
RAMP_LEAD = 10e-9
FROZEN_READ = 1e-9
SAMPLE_GUARD = 0.5e-9
TAIL_WINDOW = (2e-3, 2e-4)
SLOW_KNEE = 0.05
KNEE_ITERATIONS = 50
DELAY_LEVELS = np.round(np.linspace(-0.6, 0.6, 13), 3)
PROBE_FREQUENCY = 5e5
FREEZE_TIME = 612e-9
READ_BEFORE_END = 0.1e-9
FINE_STEP = 0.1e-9
FINE_GUARD = 5e-9

SAMPLES = 4096
TONE_CYCLES = 491
TONE_AMPLITUDE = 0.6
TONE_LEAD = 8
HARMONICS = 9
SEED = 1

TRANSIENT_LEVELS = (0.6, -0.6)
TRANSIENT_LEAD = 5e-9
TRANSIENT_READS = (5e-9, 8e-9, 14e-9)
TONE_FREQUENCY = 2.1875e6
TONE_LEG = 0.3
TONE_PHASE_DEG = 10
TONE_SAMPLES = 64
TONE_LEAD_PERIODS = 12

CM_FIRST_LIMIT = 0.02
OP_COMMON_LIMIT = 0.01
OP_DIFFERENCE_LIMIT = 0.001
MARKER = "* clock and input waveforms come from benches/model.py"
FURTHER_MARKER = "* further runs come from benches/model.py"
TRANSIENT_MARKER = "* the transient comes from benches/model.py"
ERROR_LINE = re.compile(r"^\s*error|failed!|checkvalid|no such vector|not available", re.IGNORECASE)


class ModelError(Exception):
    pass


class Period:
    def __init__(self, start, length, track, level, lead=LEVEL_LEAD, slope=0.0, section=""):
        self.start = start
        self.length = length
        self.track = track
        self.level = level
        self.lead = lead
        self.slope = slope
        self.section = section

    def input_at(self, time):
        return self.level + self.slope * (time - self.fall)

    @property
    def fall(self):
        return self.start + self.track

    @property
    def end(self):
        return self.start + self.length


def schedule(transient=False):
    periods = []
    start = 0.0

    def add(section, length, level, lead=LEVEL_LEAD, slope=0.0):
        nonlocal start
        periods.append(Period(start, length, TRACK, level, lead, slope, section))
        start += length

    for _ in range(LEAD_PERIODS):
        add("lead", PERIOD, 0.0)
    for level in LEVELS:
        add("fast", PERIOD, level)
    for level in LEVELS:
        add("settled", SETTLED_PERIOD, level)
    # a ramp that comes in late in a hold moves its held value, so the ramps follow a spare period
    add("spare", PERIOD, LEVELS[-1])
    for slope in RAMP_SLOPES:
        add("ramp", PERIOD, 0.0, RAMP_LEAD, slope)
    # the first step's level comes in after the last ramp's frozen charge is read
    for index, level in enumerate(STEP_LEVELS):
        add("step", SETTLED_PERIOD, level, RAMP_LEAD if index == 0 else LEVEL_LEAD)

    # 20 MS/s steps whose next level comes in late, so that the reads 14 ns into the hold see no
    # coupled input edge
    if transient:
        for level in TRANSIENT_LEVELS:
            add("transient", PERIOD, level, TRANSIENT_LEAD)
    return periods


def section(periods, name):
    return [period for period in periods if period.section == name]


def sections(periods):
    return section(periods, "fast"), section(periods, "settled"), section(periods, "step")


# stimulus

def clock_points(periods, vdd):
    points = [(0.0, vdd)]
    for period in periods:
        points += [(period.fall, vdd), (period.fall + EDGE, 0.0),
                   (period.end, 0.0), (period.end + EDGE, vdd)]
    return points


def input_points(periods):
    # each level ramps in at its lead before its own tracking phase, inside the hold before it
    points = [(0.0, 0.0)]
    previous = 0.0
    for period in periods:
        begin, end = period.start - period.lead, period.end - period.lead
        if period.slope:
            points += [(begin, previous), (begin + LEVEL_RAMP, period.input_at(begin + LEVEL_RAMP)),
                       (end, period.input_at(end))]
            previous = period.input_at(end)
        elif period.level != previous:
            points += [(begin, previous), (begin + LEVEL_RAMP, period.level)]
            previous = period.level

    # a ramp's end and the next change's start are the same point
    return [point for index, point in enumerate(points)
            if index == 0 or point[0] - points[index - 1][0] > 1e-15]


def vector(points, scale=1.0):
    return " ".join(f"{time:.6g} {scale * value:.6g}" for time, value in points)


def stepped_tran(stop, fine_from):
    # the lead-in takes the solver's own steps; from FINE_GUARD before the first measured period
    # on, the 0.1 ns limit, because every later period feeds a parameter or a compared held value,
    # and coarse steps through the holds moved held values by tens of microvolts; resume takes up
    # the step limit that nostepsizelimit gives at that moment, and delete all clears the stop,
    # which would otherwise fire again
    return ["set nostepsizelimit", f"stop when time > {fine_from:.6g}",
            f"tran {FINE_STEP * 1e9:.6g}n {stop:.6g}",
            "unset nostepsizelimit", "delete all", "resume"]


def measured_from(periods):
    return next(period.start for period in periods if period.section != "lead") - FINE_GUARD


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


def tone_periods():
    return TONE_LEAD_PERIODS + TONE_SAMPLES


def tone_lines(vdd):
    # the sfdr bench's tone, run again from the deck's start values with the clock running
    periods = [Period(index * PERIOD, PERIOD, TRACK, 0.0) for index in range(tone_periods())]
    leg = f"{TONE_FREQUENCY:.6g} 0 0 {TONE_PHASE_DEG}"
    return [
        f"alter @vclk[pwl] = [ {vector(clock_points(periods, vdd))} ]",
        "alter rksp 1e15",
        "alter rksn 1e15",
        "alter vsigp dc = 0",
        "alter vsign dc = 0",
        "alter vsigp ac = 0",
        "alter vsign ac = 0",
        f"alter @vsigp[sin] = [ 0 {TONE_LEG:.6g} {leg} ]",
        f"alter @vsign[sin] = [ 0 {-TONE_LEG:.6g} {leg} ]",
        *stepped_tran(periods[-1].end, periods[TONE_LEAD_PERIODS].start - FINE_GUARD),
        "linearize v(vcm) v(outp) v(outn)",
        "let held = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn))/2 - v(vcm)",
        "wrdata tone.txt held common",
    ]


# ngspice

def insert_at(bench, body, marker, lines):
    found = [number for number, line in enumerate(body) if line.startswith(marker)]
    if len(found) != 1:
        raise ModelError(f"{bench}: expected one line starting '{marker}'")
    return body[:found[0] + 1] + list(lines) + body[found[0] + 1:]


def deck_text(bench, header, netlist, extra=(), further=(), transient=()):
    lines = Path(ROOT, bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    if extra:
        body = insert_at(bench, body, MARKER, extra)
    if transient:
        body = insert_at(bench, body, TRANSIENT_MARKER, transient)
    if further:
        body = insert_at(bench, body, FURTHER_MARKER, further)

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
    if name not in wave:
        raise ModelError(f"the transient has no {name}")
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


def sample_instant(wave, ramps, delay, f1e_instant):
    # the tracked charge freezes when F1e opens, at the ramps' input delay before the freeze; a
    # rising and a falling ramp through zero at the clock's fall take the stored offset out
    if len(ramps) != 2 or ramps[0].slope * ramps[1].slope >= 0:
        raise ModelError("the sampling instant needs a rising and a falling ramp")
    frozen = [value_at(wave, "tracked", period.end - period.lead - FROZEN_READ) for period in ramps]
    instant = (frozen[0] - frozen[1]) / (ramps[0].slope - ramps[1].slope) + delay
    if abs(instant - f1e_instant) > SAMPLE_GUARD:
        raise ModelError(f"the tracked charge freezes {1e9 * instant:.3g} ns after the clock falls, "
                         f"against {1e9 * f1e_instant:.3g} ns for F1e")
    return instant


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


def level_fit(wave, periods):
    settled = sections(periods)[1]
    held = held_values(wave, settled)
    before = periods[periods.index(settled[0]) - 1]
    previous = np.concatenate([held_values(wave, [before]), held[:-1]])
    return fit_levels([period.level for period in settled], held, previous)


def noise_parameter(folder):
    try:
        terms = noise.run_terms(folder)
    except noise.NoiseError as error:
        raise ModelError(f"noise: {error}") from None
    return 1e-6 * terms["noise_uv"]


def last_above(time, error, level):
    above = np.nonzero(error > level)[0]
    if above.size == 0 or above[-1] + 1 >= error.size:
        raise ModelError(f"the hold error never falls below {1e3 * level:.3g} mV")
    k = above[-1]
    return float(time[k] + (error[k] - level) * (time[k + 1] - time[k]) / (error[k] - error[k + 1]))


def slewing_end(wave, period, t_hold):
    # slewing ends where the output's slope falls below half the slew rate, the rate between the
    # error's 60 % and 40 % crossings; the first nanosecond's faster jump is not slewing
    start = period.fall + t_hold
    times = wave["time"]
    inside = (times >= start) & (times <= period.end - period.lead)
    time, held = times[inside] - start, wave["held"][inside]
    if time.size < 3:
        raise ModelError(f"the hold at {start:.4g} s lies outside the transient")
    error = np.abs(held - held[-1])
    step = error[0]
    high, low = SLEW_WINDOW
    slew_start, slew_end = last_above(time, error, high * step), last_above(time, error, low * step)
    if slew_end <= slew_start:
        raise ModelError(f"the hold at {start:.4g} s does not slew monotonically")
    slew = (high - low) * step / (slew_end - slew_start)
    slope = np.abs(np.gradient(held, time))
    after = np.nonzero((time > slew_end) & (slope < slew / 2))[0]
    if after.size == 0:
        raise ModelError(f"the hold at {start:.4g} s slews until its end")
    return float(time[after[0]])


def step_response(wave, period, previous_held, t_hold):
    start = period.fall + t_hold
    times = wave["time"]
    # the next level's step couples into the hold 20 ns before its end, so the hold is read up to it
    inside = (times >= start) & (times <= period.end - LEVEL_LEAD)
    time, held = times[inside] - start, wave["held"][inside]
    if time.size < 2:
        raise ModelError(f"the hold at {start:.4g} s lies outside the transient")
    final = held[-1]
    error = np.abs(held - final)
    step = error[0]
    if step < 0.5:
        raise ModelError(f"the step at {start:.4g} s is {step:.3g} V, too small to read slew")
    if abs(previous_held) < 0.1 or np.sign(previous_held) == np.sign(final - held[0]):
        raise ModelError(f"the held value {previous_held:.3g} V before the step at {start:.4g} s "
                         "is not a level of the other sign")

    # slew line through the error's 60 % and 40 % crossings
    high, low = SLEW_WINDOW
    slew_start, slew_end = last_above(time, error, high * step), last_above(time, error, low * step)
    if slew_end <= slew_start:
        raise ModelError(f"the hold at {start:.4g} s does not slew monotonically")
    slew = (high - low) * step / (slew_end - slew_start)

    # the first nanosecond or so is faster than slewing, so the model starts from the slew line
    # taken back to the hold start instead of from the output at F2's edge
    distance = high * step + slew * slew_start

    # time constant of the tail, well below the knee where slewing ends and its ring
    top, bottom = TAIL_WINDOW
    tail_start, tail_end = last_above(time, error, top * step), last_above(time, error, bottom * step)
    if tail_end <= tail_start:
        raise ModelError(f"the hold at {start:.4g} s does not settle monotonically")
    tau = (tail_end - tail_start) / math.log(top / bottom)

    # the knee is where the slew line meets the tail taken back from the window
    def tail(time):
        return top * step * math.exp(-(time - tail_start) / tau)

    # at the cold corners a slower part follows the slew, and the tail taken back lies above the
    # slew line over the whole step; the knee is then put where the old fit window began
    if tail(0.0) >= distance:
        if (tail_start - (1 - SLOW_KNEE) * distance / slew) / tau > 100:
            raise ModelError(f"the tail at {start:.4g} s is too far from the end of slewing")
        origin = final - math.copysign(distance, final - held[0])
        return {"start_share": origin / previous_held, "slew_v_per_s": slew, "tau_s": tau,
                "knee_share": SLOW_KNEE}

    knee_time = (distance - top * step) / slew
    for _ in range(KNEE_ITERATIONS):
        if not 0 <= knee_time <= distance / slew or (tail_start - knee_time) / tau > 100:
            raise ModelError(f"the tail at {start:.4g} s meets the slew line outside the step")
        knee_time, last = (distance - tail(knee_time)) / slew, knee_time
        if abs(knee_time - last) < 1e-15:
            break
    else:
        raise ModelError(f"the tail at {start:.4g} s does not meet the slew line")
    knee = tail(knee_time)

    origin = final - math.copysign(distance, final - held[0])
    return {"start_share": origin / previous_held, "slew_v_per_s": slew, "tau_s": tau,
            "knee_share": knee / distance}


def step_parameters(responses):
    if not responses:
        raise ModelError("no step to read slew and settling from")
    # the tail's time constant and its share at the knee belong together, so both come from the
    # step with the slower tail
    worst = max(responses, key=lambda response: response["tau_s"])
    return {"start_share": float(np.mean([response["start_share"] for response in responses])),
            "slew_v_per_s": min(response["slew_v_per_s"] for response in responses),
            "tau_s": worst["tau_s"], "knee_share": worst["knee_share"]}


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


def write_transient_tone_stimulus(path):
    icarus.write_stimulus(path, PERIOD, tone_periods(), TONE_LEAD_PERIODS, PERIOD - READ_BEFORE_END,
                          1e-10, tone=(2 * TONE_LEG, TONE_FREQUENCY, math.radians(TONE_PHASE_DEG)))


def write_transient_step_stimulus(path, measure):
    # two lead-in periods at the level before the first step, then the steps, each level coming
    # in as late as in the transistors' run
    levels = [STEP_LEVELS[-1]] * 2 + list(TRANSIENT_LEVELS)
    periods = [Period(index * PERIOD, PERIOD, TRACK, level, TRANSIENT_LEAD)
               for index, level in enumerate(levels)]
    points = [(0.0, levels[0])]
    for before, period in zip(periods, periods[1:]):
        if period.level != before.level:
            points += [(period.start - period.lead, before.level),
                       (period.start - period.lead + LEVEL_RAMP, period.level)]
    icarus.write_stimulus(path, PERIOD, len(periods), 2, measure, 1e-10, pwl=points)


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

def block_runs(folder, header, netlist, corner, vdd, transient=False):
    periods = schedule(transient)
    fast, settled, steps = sections(periods)

    blocks = folder / "blocks"
    further = tone_lines(vdd) if transient else ()
    deck = deck_text("benches/model.sp", header, netlist, stimulus_lines(periods, vdd), further,
                     stepped_tran(periods[-1].end, measured_from(periods)))
    expected = ["transient.txt"] + [f"{kind}_{index}.txt" for kind in ("op", "ac")
                                    for index in range(len(DELAY_LEVELS))]
    run_ngspice(blocks, deck, expected + (["tone.txt"] if transient else []))
    wave = read_table(blocks / "transient.txt")

    first_common = value_at(wave, "common", fast[0].end - READ_BEFORE_END)
    if abs(first_common) > CM_FIRST_LIMIT:
        raise ModelError(f"output common mode {1e3 * first_common:.1f} mV from vcm "
                         "at the first measured hold")

    timing = clock_timing(wave, fast, vdd)
    parameters = level_fit(wave, periods)

    step_held = held_values(wave, steps)
    parameters.update(step_parameters([step_response(wave, period, held, timing["t_hold_s"])
                                       for period, held in zip(steps[1:], step_held[:-1])]))
    parameters.update(timing)

    delays = tracking_delays(blocks, DELAY_LEVELS)
    parameters["t_sample_s"] = sample_instant(wave, section(periods, "ramp"),
                                              float(np.interp(0.0, DELAY_LEVELS, delays)),
                                              timing["t_sample_s"])

    # the transient figure runs the model with its noise off, so it leaves the noise run out
    if transient:
        parameters["noise_v"] = 0.0
    else:
        noise_folder = folder / "noise"
        run_ngspice(noise_folder, deck_text("benches/noise.sp", header, netlist),
                    ["noise_hold.txt", "noise_sample.txt"])
        parameters["noise_v"] = noise_parameter(noise_folder)

    write_parameters(folder / "neesa.params", parameters, DELAY_LEVELS, delays, corner)
    return periods, held_values(wave, fast), parameters, delays, wave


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
    print(f"model_knee_pct = {1e2 * parameters['knee_share']:.4f}")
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


def transient_steps(periods):
    return section(periods, "transient")


def tone_held(tone):
    common = value_at(tone, "common", (TONE_LEAD_PERIODS + 1) * PERIOD - READ_BEFORE_END)
    if abs(common) > CM_FIRST_LIMIT:
        raise ModelError(f"tone: output common mode {1e3 * common:.1f} mV from vcm "
                         "at the first measured hold")
    return np.array([value_at(tone, "held", (index + 1) * PERIOD - READ_BEFORE_END)
                     for index in range(TONE_LEAD_PERIODS, tone_periods())])


def step_reads(wave, periods, t_hold):
    steps = transient_steps(periods)
    if len(steps) != len(TRANSIENT_LEVELS):
        raise ModelError(f"{len(steps)} steps at 20 MS/s, expected {len(TRANSIENT_LEVELS)}")
    reads = np.empty((len(steps), len(TRANSIENT_READS)))
    for row, period in enumerate(steps):
        for column, after in enumerate(TRANSIENT_READS):
            time = period.fall + t_hold + after
            if time >= period.end - period.lead:
                raise ModelError(f"the read {1e9 * after:.3g} ns into the hold at {period.start:.4g} s "
                                 "falls after the next level comes in")
            reads[row, column] = value_at(wave, "held", time)
    return reads


def bench_transient(folder, periods, parameters, wave):
    vvp = build_model(folder)

    stimulus = folder / "transient_tone.stim"
    write_transient_tone_stimulus(stimulus)
    tone_model = held_of(model_run(folder, vvp, stimulus, noise_on=False))
    tone_transistor = tone_held(read_table(folder / "blocks" / "tone.txt"))
    tone_worst = agreement(tone_transistor, tone_model)

    transistor = step_reads(wave, periods, parameters["t_hold_s"])
    model = np.empty_like(transistor)
    for column, after in enumerate(TRANSIENT_READS):
        stimulus = folder / f"transient_step_{round(1e9 * after)}ns.stim"
        write_transient_step_stimulus(stimulus, TRACK + parameters["t_hold_s"] + after)
        model[:, column] = held_of(model_run(folder, vvp, stimulus, noise_on=False))
    finals = held_values(wave, transient_steps(periods))

    rows = ["sample,transistor_v,model_v,difference_mv"]
    rows += [f"{index},{ours:.9e},{theirs:.9e},{1e3 * (theirs - ours):.5f}"
             for index, (ours, theirs) in enumerate(zip(tone_transistor, tone_model))]
    (folder / "transient_tone.csv").write_text("\n".join(rows) + "\n")
    rows = ["level_v,after_ns,transistor_v,model_v,transistor_from_final_mv,difference_mv"]
    for row, level in enumerate(TRANSIENT_LEVELS):
        for column, after in enumerate(TRANSIENT_READS):
            ours, theirs = transistor[row, column], model[row, column]
            rows.append(f"{level:.3f},{1e9 * after:.3g},{ours:.9e},{theirs:.9e},"
                        f"{1e3 * (ours - finals[row]):.4f},{1e3 * (theirs - ours):.4f}")
    (folder / "transient_steps.csv").write_text("\n".join(rows) + "\n")

    step_worst = [agreement(transistor[:, column], model[:, column])
                  for column in range(len(TRANSIENT_READS))]
    print(f"transient_tone_mv = {1e3 * tone_worst:.4f}")
    for after, worst in zip(TRANSIENT_READS, step_worst):
        print(f"transient_{round(1e9 * after)}ns_mv = {1e3 * worst:.4f}")
    print(f"transient_mv = {1e3 * max(tone_worst, step_worst[-1]):.4f}")
    # the transistors' own hold: where slewing ends, and how far from final each read still is
    slewing = [slewing_end(wave, period, parameters["t_hold_s"]) for period in transient_steps(periods)]
    print(f"hold_slewing_end_ns = {1e9 * max(slewing):.3f}")
    for column, after in enumerate(TRANSIENT_READS):
        print(f"hold_from_final_{round(1e9 * after)}ns_mv = "
              f"{1e3 * np.max(np.abs(transistor[:, column] - finals)):.4f}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def main():
    parser = argparse.ArgumentParser(description="neesa model bench")
    parser.add_argument("figure", choices=("agreement", "sndr", "transient"))
    parser.add_argument("--cycles", type=int, action="append",
                        help=f"tone cycles in {SAMPLES} samples (default {TONE_CYCLES})")
    arguments = parser.parse_args()

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        transient = arguments.figure == "transient"
        periods, transistor, parameters, delays, wave = block_runs(folder, header, netlist, corner, vdd,
                                                                   transient)
        report_parameters(parameters, delays)
        if arguments.figure == "agreement":
            bench_agreement(folder, periods, transistor)
        elif transient:
            bench_transient(folder, periods, parameters, wave)
        else:
            bench_sndr(folder, arguments.cycles or [TONE_CYCLES])
    except ModelError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
