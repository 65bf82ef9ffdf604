import math

import numpy as np
import pytest

from benches import model

LEVELS = np.array(model.LEVELS)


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


def settling_wave(period, start_value, final, t_hold, slew, tau):
    time = np.arange(period.start, period.end, 0.01e-9)
    start = period.fall + t_hold
    elapsed = np.clip(time - start, 0, None)
    step = final - start_value
    knee = max(abs(step) - slew * tau, 0) / slew
    linear = start_value + np.sign(step) * slew * np.minimum(elapsed, knee)
    tail = final - np.sign(step) * min(abs(step), slew * tau) * np.exp(-(elapsed - knee) / tau)
    held = np.where(elapsed < knee, linear, tail)
    return {"time": time, "held": held}


def test_step_response_of_a_known_slew_and_time_constant():
    period = model.Period(0.0, 100e-9, 25e-9, 0.6)
    wave = settling_wave(period, -0.18, 0.6, 2.5e-9, slew=1.5e8, tau=2e-9)
    response = model.step_response(wave, period, -0.6, 2.5e-9)
    assert response["start_share"] == pytest.approx(0.3, rel=1e-3)
    assert response["slew_v_per_s"] == pytest.approx(1.5e8, rel=0.02)
    assert response["tau_s"] == pytest.approx(2e-9, rel=0.02)


def test_step_response_refuses_a_small_step():
    period = model.Period(0.0, 100e-9, 25e-9, 0.1)
    wave = settling_wave(period, 0.05, 0.1, 2.5e-9, slew=1.5e8, tau=2e-9)
    with pytest.raises(model.ModelError, match="too small"):
        model.step_response(wave, period, 0.1, 2.5e-9)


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


def test_stimulus_follows_the_transfer_order():
    periods = model.schedule()
    fast, settled, steps = model.sections(periods)
    assert [period.level for period in fast] == list(model.LEVELS)
    assert [period.level for period in settled] == list(model.LEVELS)
    assert fast[0].start == pytest.approx(600e-9)
    assert fast[-1].end == pytest.approx(1050e-9)
    points = model.input_points(periods)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1] == (pytest.approx(630e-9), 0.0)
    assert points[2] == (pytest.approx(631e-9), 0.6)
