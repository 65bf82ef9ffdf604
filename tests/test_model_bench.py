import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import model, noise

ROOT = Path(__file__).resolve().parent.parent
LEVELS = np.array(model.LEVELS)
GRID = 0.01e-9


# level fit

def synthetic_levels(gain=0.9985, offset=2e-4, cubic=-8e-4, carried=3e-3):
    held = []
    previous = -0.3
    for level in LEVELS:
        value = gain * level + offset + cubic * level ** 3 + carried * previous
        held.append(value)
        previous = value
    previous_values = np.concatenate([[-0.3], held[:-1]])
    return np.array(held), previous_values


def test_fit_recovers_known_terms():
    held, previous = synthetic_levels()
    fitted = model.fit_levels(LEVELS, held, previous)
    assert fitted["gain"] == pytest.approx(0.9985, abs=1e-9)
    assert fitted["offset_v"] == pytest.approx(2e-4, abs=1e-11)
    assert fitted["cubic_per_v2"] == pytest.approx(-8e-4, abs=1e-9)
    assert fitted["previous"] == pytest.approx(3e-3, abs=1e-9)


def test_fit_refuses_levels_that_cannot_separate_the_terms():
    levels = np.full(9, 0.3)
    with pytest.raises(model.ModelError, match="separate"):
        model.fit_levels(levels, levels, levels)
    with pytest.raises(model.ModelError, match="can't fit"):
        model.fit_levels(LEVELS[:3], LEVELS[:3], LEVELS[:3])


def flat_holds(periods, values):
    # each period holds its value from 1 ns after its start to 50 ps before its end
    time, held = [], []
    for period, value in zip(periods, values):
        time += [period.start + 1e-9, period.end - 0.05e-9]
        held += [value, value]
    return {"time": np.array(time), "held": np.array(held)}


def test_level_fit_takes_each_previous_held_value_in_order():
    periods = model.schedule()
    fast, settled, _ = model.sections(periods)
    gain, offset, cubic, carried = 0.9985, 2e-4, -8e-4, 5e-3
    values, previous = [], 0.0
    for period in periods:
        previous = gain * period.level + offset + cubic * period.level ** 3 + carried * previous
        values.append(previous)
    fitted = model.level_fit(flat_holds(periods, values), periods)
    assert fitted["gain"] == pytest.approx(gain, abs=1e-9)
    assert fitted["offset_v"] == pytest.approx(offset, abs=1e-10)
    assert fitted["cubic_per_v2"] == pytest.approx(cubic, abs=1e-9)
    assert fitted["previous"] == pytest.approx(carried, abs=1e-9)


# held values and clock phases

def test_held_value_is_read_at_the_end_of_the_hold():
    periods = [model.Period(index * 50e-9, 50e-9, 25e-9, level)
               for index, level in enumerate((0.6, -0.45, 0.3))]
    # the output ramps through each hold and is back at zero in tracking
    time, held = [0.0], [0.0]
    for period in periods:
        time += [period.fall, period.end, period.end + 0.2e-9]
        held += [0.0, period.level, 0.0]
    wave = {"time": np.array(time), "held": np.array(held)}
    expected = [level * 24.9 / 25 for level in (0.6, -0.45, 0.3)]
    assert model.held_values(wave, periods) == pytest.approx(expected, abs=1e-12)


def test_held_value_outside_the_transient_fails():
    wave = {"time": np.array([0.0, 40e-9]), "held": np.array([0.0, 0.1])}
    with pytest.raises(model.ModelError, match="outside the transient"):
        model.held_values(wave, [model.Period(0.0, 50e-9, 25e-9, 0.1)])


def edge(points, at, low_to_high, vdd, ramp=0.05e-9):
    before, after = (0.0, vdd) if low_to_high else (vdd, 0.0)
    points += [(at, before), (at + ramp, after)]


def clock_wave(periods, vdd, sample, hold, release, lead):
    f1e, f2, f2e = [(0.0, vdd)], [(0.0, 0.0)], [(0.0, 0.0)]
    for period in periods:
        edge(f1e, period.fall + sample, False, vdd)
        edge(f2e, period.fall + hold - 0.1e-9, True, vdd)
        edge(f2, period.fall + hold, True, vdd)
        edge(f2e, period.end + release - lead, False, vdd)
        edge(f2, period.end + release, False, vdd)
        edge(f1e, period.end + release + 0.3e-9, True, vdd)
    time = np.arange(0.0, periods[-1].end + 25e-9, GRID)
    return {"time": time, **{name: np.interp(time, *zip(*points))
                             for name, points in (("f1e", f1e), ("f2", f2), ("f2e_phase", f2e))}}


def test_clock_timing_reads_the_falling_f1e_and_the_f2_edges():
    vdd = 1.8
    periods = [model.Period(index * 50e-9, 50e-9, 25e-9, 0.0) for index in range(3)]
    timing = model.clock_timing(clock_wave(periods, vdd, 0.35e-9, 1.5e-9, 0.6e-9, 0.45e-9),
                                periods, vdd)
    # each crossing sits halfway up its 50 ps edge
    assert timing["t_sample_s"] == pytest.approx(0.375e-9, abs=1e-13)
    assert timing["t_hold_s"] == pytest.approx(1.525e-9, abs=1e-13)
    assert timing["t_release_s"] == pytest.approx(0.625e-9, abs=1e-13)
    assert timing["t_f2e_lead_s"] == pytest.approx(0.45e-9, abs=1e-13)


def test_clock_timing_fails_without_an_edge():
    vdd = 1.8
    periods = [model.Period(0.0, 50e-9, 25e-9, 0.0)]
    wave = clock_wave(periods, vdd, 0.35e-9, 1.5e-9, 0.6e-9, 0.45e-9)
    wave["f1e"] = np.full_like(wave["time"], vdd)
    with pytest.raises(model.ModelError, match="f1e does not fall"):
        model.clock_timing(wave, periods, vdd)


# slew and settling

STEP = dict(previous=-0.6, origin=-0.1, start=-0.2, final=0.6, slew=1.5e8, knee=0.02, tau=2e-9)


def step_wave(period, t_hold, previous, origin, start, final, slew, knee, tau, jump=0.5e-9):
    # the hold jumps in 0.5 ns onto a slew line that starts at origin, slews until knee of its
    # distance is left, then settles with tau
    time = np.arange(period.start, period.end + GRID / 2, GRID)
    elapsed = time - (period.fall + t_hold)
    distance = abs(final - origin)
    sign = math.copysign(1.0, final - origin)
    knee_time = (1 - knee) * distance / slew
    line = origin + sign * slew * elapsed
    tail = final - sign * knee * distance * np.exp(-(elapsed - knee_time) / tau)
    held = np.where(elapsed < knee_time, line, tail)
    at_jump = origin + sign * slew * jump
    held = np.where(elapsed < jump, start + (at_jump - start) * elapsed / jump, held)
    held = np.where(elapsed < 0, previous, held)
    return {"time": time, "held": held}


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_of_a_known_slew_knee_and_tail(sign):
    period = model.Period(0.0, 100e-9, 25e-9, sign * 0.6)
    values = {name: sign * value if name in ("previous", "origin", "start", "final") else value
              for name, value in STEP.items()}
    wave = step_wave(period, 2.5e-9, **values)
    response = model.step_response(wave, period, values["previous"], 2.5e-9)
    assert response["start_share"] == pytest.approx(-0.1 / -0.6, rel=1e-3)
    assert response["slew_v_per_s"] == pytest.approx(1.5e8, rel=1e-3)
    assert response["tau_s"] == pytest.approx(2e-9, rel=1e-3)
    assert response["knee_share"] == pytest.approx(0.02, rel=1e-3)


def test_step_response_puts_the_knee_at_five_percent_when_the_tail_misses_the_slew_line():
    period = model.Period(0.0, 100e-9, 25e-9, 0.6)
    wave = step_wave(period, 2.5e-9, **{**STEP, "knee": 0.05, "tau": 3e-9})

    # below 0.5 % of the distance the error falls with 1 ns instead of 3 ns
    elapsed = wave["time"] - 27.5e-9
    distance = 0.7
    knee_time = 0.95 * distance / 1.5e8
    slow = 0.05 * distance * np.exp(-(elapsed - knee_time) / 3e-9)
    turn = knee_time + 3e-9 * math.log(10)
    fast = 0.005 * distance * np.exp(-(elapsed - turn) / 1e-9)
    late = elapsed > turn
    wave["held"] = np.where(late, 0.6 - fast, wave["held"])
    assert np.all(np.abs(wave["held"][~late & (elapsed > knee_time)] - (0.6 - slow[~late & (elapsed > knee_time)])) < 1e-9)

    response = model.step_response(wave, period, -0.6, 2.5e-9)
    assert response["tau_s"] == pytest.approx(1e-9, rel=1e-2)
    assert response["knee_share"] == model.SLOW_KNEE
    assert response["slew_v_per_s"] == pytest.approx(1.5e8, rel=1e-3)


def test_step_response_reads_from_the_hold_start():
    period = model.Period(0.0, 100e-9, 25e-9, 0.6)
    wave = step_wave(period, 2.5e-9, **STEP)
    late = model.step_response(wave, period, -0.6, 3.5e-9)
    assert late["start_share"] != pytest.approx(-0.1 / -0.6, rel=0.05)


def test_step_response_refuses_a_small_step_or_a_step_of_the_same_sign():
    period = model.Period(0.0, 100e-9, 25e-9, 0.1)
    wave = step_wave(period, 2.5e-9, previous=0.05, origin=0.05, start=0.05, final=0.1,
                     slew=1.5e8, knee=0.02, tau=2e-9)
    with pytest.raises(model.ModelError, match="too small"):
        model.step_response(wave, period, 0.05, 2.5e-9)
    period = model.Period(0.0, 100e-9, 25e-9, 0.6)
    wave = step_wave(period, 2.5e-9, **STEP)
    with pytest.raises(model.ModelError, match="other sign"):
        model.step_response(wave, period, 0.6, 2.5e-9)


def test_step_response_refuses_a_hold_that_does_not_settle():
    period = model.Period(0.0, 100e-9, 25e-9, 0.6)
    wave = step_wave(period, 2.5e-9, **STEP)
    # a ring that ends above the tail's window
    after = wave["time"] > 60e-9
    wave["held"][after] += 5e-3 * np.cos(2 * np.pi * wave["time"][after] / 2e-9)
    with pytest.raises(model.ModelError):
        model.step_response(wave, period, -0.6, 2.5e-9)


def response(start_share, slew, tau, knee):
    return {"start_share": start_share, "slew_v_per_s": slew, "tau_s": tau, "knee_share": knee}


@pytest.mark.parametrize("order", [1, -1])
def test_step_parameters_take_the_slowest_slew_and_the_slower_tail(order):
    fast_tail = response(0.12, 1.3e8, 1.0e-9, 0.031)
    slow_tail = response(0.14, 1.7e8, 2.2e-9, 0.017)
    parameters = model.step_parameters([fast_tail, slow_tail][::order])
    assert parameters["start_share"] == pytest.approx(0.13, rel=1e-9)
    assert parameters["slew_v_per_s"] == pytest.approx(1.3e8, rel=1e-9)
    assert parameters["tau_s"] == pytest.approx(2.2e-9, rel=1e-9)
    assert parameters["knee_share"] == pytest.approx(0.017, rel=1e-9)


def test_step_parameters_need_a_step():
    with pytest.raises(model.ModelError, match="no step"):
        model.step_parameters([])


# tracking delay

def write_delay_point(folder, index, level, delay, phases=(1.0, 0.0, 1.0, 0.0), lead=False):
    omega = 2 * np.pi * model.PROBE_FREQUENCY
    x = omega * delay
    real, imag = 1 / (1 + x * x), -x / (1 + x * x)
    if lead:
        imag = -imag
    (folder / f"op_{index}.txt").write_text(
        " level op_common op_difference f1_level f1b_level f1e_level f2_level\n"
        f" {level:.9e} 1e-4 -2e-5 {' '.join(f'{value:.6g}' for value in phases)}\n")
    (folder / f"ac_{index}.txt").write_text(f" transfer_real transfer_imag\n {real:.12e} {imag:.12e}\n")


LAGS = {-0.6: 0.62e-9, 0.0: 0.51e-9, 0.6: 0.71e-9}


def test_tracking_delays_of_a_known_single_pole(tmp_path):
    levels = sorted(LAGS)
    for index, level in enumerate(levels):
        write_delay_point(tmp_path, index, level, LAGS[level])
    delays = model.tracking_delays(tmp_path, levels)
    assert delays == pytest.approx([LAGS[level] for level in levels], rel=1e-6)


@pytest.mark.parametrize("fault, message", [
    ("lead", "not a lag"),
    ("phases", "not in tracking"),
    ("level", "expected"),
    ("missing", "can't be read"),
    ("garbled", "not a row of numbers"),
])
def test_tracking_delays_refuse_a_bad_point(tmp_path, fault, message):
    levels = sorted(LAGS)
    for index, level in enumerate(levels):
        write_delay_point(tmp_path, index, level, LAGS[level],
                          phases=(1.0, 0.0, 0.4, 0.0) if fault == "phases" and index == 1 else
                          (1.0, 0.0, 1.0, 0.0), lead=fault == "lead" and index == 2)
    if fault == "level":
        write_delay_point(tmp_path, 1, 0.1, LAGS[0.0])
    if fault == "missing":
        (tmp_path / "ac_2.txt").unlink()
    if fault == "garbled":
        (tmp_path / "ac_0.txt").write_text(" transfer_real transfer_imag\n 0.9 -0.x\n")
    with pytest.raises(model.ModelError, match=message):
        model.tracking_delays(tmp_path, levels)


# noise

def test_noise_parameter_is_in_volts(monkeypatch, tmp_path):
    monkeypatch.setattr(noise, "run_terms", lambda folder: {"noise_uv": 217.02})
    assert model.noise_parameter(tmp_path) == pytest.approx(217.02e-6, rel=1e-12)


def test_noise_parameter_fails_without_its_runs(tmp_path):
    with pytest.raises(model.ModelError, match="noise"):
        model.noise_parameter(tmp_path)


# transient comparisons

def test_tone_is_the_sfdr_benchs_tone():
    deck = (ROOT / "benches" / "sfdr.sp").read_text()
    leg = re.search(r"^vsigp sigp vcm sin\((.*)\)", deck, re.MULTILINE).group(1).split()
    assert float(leg[1]) == model.TONE_LEG
    assert float(leg[2].removesuffix("meg")) * 1e6 == model.TONE_FREQUENCY
    assert float(leg[5]) == model.TONE_PHASE_DEG
    assert f"repeat {model.TONE_SAMPLES}" in deck
    lead, read = re.search(r"let sample_time = \(k \+ (\d+)\)\*50n - ([\d.]+)n", deck).groups()
    assert int(lead) - 1 == model.TONE_LEAD_PERIODS
    assert float(read) * 1e-9 == pytest.approx(model.READ_BEFORE_END)
    lines = model.tone_lines(1.8)
    assert "alter @vsigp[sin] = [ 0 0.3 2.1875e+06 0 0 10 ]" in lines
    assert "alter @vsign[sin] = [ 0 -0.3 2.1875e+06 0 0 10 ]" in lines
    assert "tran 0.1n 3.8e-06" in lines


def test_tone_stimulus_for_the_model(tmp_path):
    path = tmp_path / "tone.stim"
    model.write_transient_tone_stimulus(path)
    text = path.read_text()
    assert "periods 76" in text and "record_from 12" in text
    amplitude, frequency, phase = (float(value) for value in
                                   re.search(r"^tone (\S+) (\S+) (\S+)$", text, re.MULTILINE).groups())
    assert (amplitude, frequency) == (0.6, 2.1875e6)
    assert phase == pytest.approx(math.radians(10), rel=1e-12)


def tone_wave(common=0.0):
    time = np.arange(0.0, 3800e-9 + GRID / 2, 0.1e-9)
    return {"time": time, "held": np.sin(2 * np.pi * 2.1875e6 * time) + 1e3 * time,
            "common": np.full_like(time, common)}


def test_tone_held_values_at_the_end_of_each_hold():
    held = model.tone_held(tone_wave())
    instants = (np.arange(64) + 13) * 50e-9 - 0.1e-9
    assert held == pytest.approx(np.sin(2 * np.pi * 2.1875e6 * instants) + 1e3 * instants, abs=1e-6)


def test_tone_with_its_common_mode_off_fails():
    with pytest.raises(model.ModelError, match="common mode"):
        model.tone_held(tone_wave(common=0.03))


def test_step_reads_into_the_hold():
    periods = model.schedule(transient=True)
    time = np.arange(0.0, periods[-1].end + GRID / 2, 0.1e-9)
    wave = {"time": time, "held": 1e6 * time}
    reads = model.step_reads(wave, periods, 2.0e-9)
    steps = model.transient_steps(periods)
    assert [period.level for period in steps] == list(model.TRANSIENT_LEVELS)
    for row, period in enumerate(steps):
        for column, after in enumerate(model.TRANSIENT_READS):
            assert reads[row, column] == pytest.approx(1e6 * (period.fall + 2.0e-9 + after), abs=1e-9)
    with pytest.raises(model.ModelError, match="next level comes in"):
        model.step_reads(wave, periods, 7e-9)


def test_step_stimulus_for_the_model(tmp_path):
    path = tmp_path / "step.stim"
    model.write_transient_step_stimulus(path, 40e-9)
    lines = path.read_text().splitlines()
    assert "periods 4" in lines and "record_from 2" in lines
    points = [float(field) for line in lines[lines.index("pwl 5") + 1:] for field in line.split()]
    assert points == pytest.approx([0.0, -0.6, 95e-9, -0.6, 96e-9, 0.6, 145e-9, 0.6, 146e-9, -0.6])


def test_agreement_takes_the_worst_difference_in_either_order():
    transistor = np.array([0.1, -0.2, 0.3])
    model_values = transistor + np.array([2e-4, -7e-4, 1e-4])
    assert model.agreement(transistor, model_values) == pytest.approx(7e-4)
    assert model.agreement(transistor[::-1], model_values[::-1]) == pytest.approx(7e-4)
    assert model.agreement(model_values, transistor) == pytest.approx(7e-4)


def test_agreement_refuses_unequal_or_missing_values():
    with pytest.raises(model.ModelError):
        model.agreement([0.1, 0.2], [0.1])
    with pytest.raises(model.ModelError):
        model.agreement([], [])
    with pytest.raises(model.ModelError, match="finite"):
        model.agreement([0.1, float("nan")], [0.1, 0.2])


# spectrum

def tone_with(third_dbc, noise_rms, samples=4096, cycles=491, seed=3):
    n = np.arange(samples)
    phase = 2 * np.pi * cycles * n / samples
    amplitude = model.TONE_AMPLITUDE
    held = amplitude * np.sin(phase + 0.1) + amplitude * 10 ** (third_dbc / 20) * np.sin(3 * phase)
    held += np.random.default_rng(seed).normal(0, noise_rms, samples)
    return held


def test_spectrum_figures_of_a_known_tone():
    noise_rms = 300e-6
    figures = model.spectrum_figures(tone_with(-70, noise_rms), 491)
    signal_power = model.TONE_AMPLITUDE ** 2 / 2
    distortion_power = signal_power * 10 ** (-70 / 10)
    expected_sndr = 10 * math.log10(signal_power / (distortion_power + noise_rms ** 2))
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(expected_sndr, abs=0.2)
    assert figures["snr_db"] == pytest.approx(10 * math.log10(signal_power / noise_rms ** 2), abs=0.2)
    floor = 10 * math.log10(noise_rms ** 2 / (2048 * signal_power))
    assert figures["noise_floor_dbfs"] == pytest.approx(floor, abs=0.3)


def test_spectrum_refuses_the_wrong_bin_and_bad_values():
    with pytest.raises(model.ModelError, match="bin 491"):
        model.spectrum_figures(tone_with(-70, 1e-4), 7)
    held = tone_with(-70, 1e-4)
    held[10] = float("inf")
    with pytest.raises(model.ModelError, match="finite"):
        model.spectrum_figures(held, 491)


# files

def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="can't be read"):
        model.read_table(tmp_path / "transient.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" time held\n 0 1\n 1e-9 x\n")
    with pytest.raises(model.ModelError, match="garbled.txt:3"):
        model.read_table(path)
    path.write_text(" time held\n 0 1 2\n")
    with pytest.raises(model.ModelError, match="3 values for 2 names"):
        model.read_table(path)
    path.write_text(" time held\n 0 nan\n")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_table(path)
    path.write_text(" time held\n")
    with pytest.raises(model.ModelError, match="no data"):
        model.read_table(path)


def test_read_row_needs_exactly_one_row_with_the_names(tmp_path):
    path = tmp_path / "op_0.txt"
    path.write_text(" vdd level op_common op_difference\n 1.8 0.3 1e-4 -2e-9\n")
    assert model.read_row(path, ("level", "op_common")) == [0.3, 1e-4]
    with pytest.raises(model.ModelError, match="expected one row"):
        model.read_row(path, ("level", "transfer_real"))
    path.write_text(" vdd level\n 1.8 0.3\n 1.8 0.4\n")
    with pytest.raises(model.ModelError, match="expected one row"):
        model.read_row(path, ("level",))


def test_deck_text_needs_each_marker_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.control\n{model.MARKER}\n{model.FURTHER_MARKER}\n.endc\n.end\n")
    text = model.deck_text(str(deck), header, "cells.spice", ["let a = 1"], ["tran 1n 2n"])
    lines = text.splitlines()
    assert lines.index("let a = 1") == lines.index(model.MARKER) + 1
    assert lines.index("tran 1n 2n") == lines.index(model.FURTHER_MARKER) + 1
    deck.write_text(f"title\n.control\n{model.MARKER}\n.endc\n.end\n")
    with pytest.raises(model.ModelError, match="expected one line"):
        model.deck_text(str(deck), header, "cells.spice", ["let a = 1"], ["tran 1n 2n"])


# the level order of the transfer bench

def transfer_levels():
    deck = (ROOT / "benches" / "transfer.sp").read_text()
    legs = {}
    for name in ("vsigp", "vsign"):
        values = re.search(rf"^{name} \S+ \S+ pwl\(([^)]*)\)", deck, re.MULTILINE).group(1).split()
        times = [float(value.removesuffix("n")) * (1e-9 if value.endswith("n") else 1)
                 for value in values[0::2]]
        legs[name] = (times, [float(value) for value in values[1::2]])
    instants = [float(value) * 1e-9 for value in re.findall(r"meas tran x\d find ind at=([\d.]+)n", deck)]
    assert len(instants) == len(model.LEVELS)
    return instants, [np.interp(instant, *legs["vsigp"]) - np.interp(instant, *legs["vsign"])
                      for instant in instants]


def test_levels_follow_the_transfer_benchs_order():
    instants, levels = transfer_levels()
    assert list(model.LEVELS) == pytest.approx(levels, abs=1e-9)
    periods = model.schedule()
    fast, settled, _ = model.sections(periods)
    assert [period.level for period in fast] == pytest.approx(levels, abs=1e-9)
    assert [period.level for period in settled] == pytest.approx(levels, abs=1e-9)
    assert fast[0].start == pytest.approx(600e-9)
    inputs = model.input_points(periods)
    assert [np.interp(instant, *zip(*inputs)) for instant in instants] == pytest.approx(levels, abs=1e-9)


# sampling instant

def ramp_wave(ramps, freeze, offset, gain=1.0):
    # the tracked charge follows each ramp until it freezes, then holds
    time = np.arange(ramps[0].start, ramps[-1].end + GRID / 2, GRID)
    tracked = np.zeros_like(time)
    for period in ramps:
        inside = (time >= period.start) & (time < period.end)
        moment = np.minimum(time[inside], period.fall + freeze)
        tracked[inside] = gain * period.input_at(moment) + offset
    return {"time": time, "tracked": tracked}


@pytest.mark.parametrize("slopes", [(12e6, -12e6), (-12e6, 12e6)])
def test_sample_instant_of_a_known_freeze(slopes):
    ramps = [model.Period(index * 50e-9, 50e-9, 25e-9, 0.0, model.RAMP_LEAD, slope, "ramp")
             for index, slope in enumerate(slopes)]
    # the charge freezes 0.62 ns after the clock falls and lags the input by 0.5 ns
    wave = ramp_wave(ramps, 0.12e-9, 3e-4)
    instant = model.sample_instant(wave, ramps, 0.5e-9, 0.7e-9)
    assert instant == pytest.approx(0.62e-9, abs=1e-13)


def test_sample_instant_refuses_ramps_of_one_sign_or_far_from_f1e():
    ramps = [model.Period(index * 50e-9, 50e-9, 25e-9, 0.0, model.RAMP_LEAD, 12e6, "ramp")
             for index in range(2)]
    with pytest.raises(model.ModelError, match="rising and a falling"):
        model.sample_instant(ramp_wave(ramps, 0.1e-9, 0.0), ramps, 0.5e-9, 0.6e-9)
    ramps[1].slope = -12e6
    with pytest.raises(model.ModelError, match="against"):
        model.sample_instant(ramp_wave(ramps, 0.1e-9, 0.0), ramps, 0.5e-9, 1.8e-9)
    with pytest.raises(model.ModelError, match="no tracked"):
        model.sample_instant({"time": np.array([0.0, 1e-7]), "held": np.zeros(2)}, ramps, 0.5e-9, 0.6e-9)


def test_ramps_cross_zero_as_the_clock_falls():
    periods = model.schedule()
    ramps = model.section(periods, "ramp")
    assert [period.slope for period in ramps] == list(model.RAMP_SLOPES)
    inputs = model.input_points(periods)
    times, values = zip(*inputs)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for period in ramps:
        assert np.interp(period.fall, times, values) == pytest.approx(0.0, abs=1e-9)
        around = period.fall + np.array([-5e-9, 5e-9])
        assert np.interp(around, times, values) == pytest.approx(period.slope * np.array([-5e-9, 5e-9]))


@pytest.mark.parametrize("sign", [1, -1])
def test_slewing_ends_where_the_slope_falls_below_half_its_peak(sign):
    period = model.Period(0.0, 100e-9, 25e-9, sign * 0.6, lead=20e-9)
    values = {name: sign * value if name in ("previous", "origin", "start", "final") else value
              for name, value in STEP.items()}
    wave = step_wave(period, 2.5e-9, **values)
    knee_time = (1 - STEP["knee"]) * abs(STEP["final"] - STEP["origin"]) / STEP["slew"]
    assert model.slewing_end(wave, period, 2.5e-9) == pytest.approx(knee_time, abs=2 * GRID)


def test_a_hold_that_slews_to_its_end_fails():
    period = model.Period(0.0, 100e-9, 25e-9, 0.6, lead=20e-9)
    values = dict(STEP, slew=1e7)
    wave = step_wave(period, 2.5e-9, **values)
    with pytest.raises(model.ModelError, match="slews until its end"):
        model.slewing_end(wave, period, 2.5e-9)
