import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import icarus

PERIOD = 50e-9
MEASURE = 49.9e-9

# delays must be positive, so 1 fs stands in for no tracking lag
NO_LAG = [(0.0, 1e-15)]

BASE = dict(gain=1.0, offset_v=0.0, cubic_per_v2=0.0, previous=0.0, start_share=0.0,
            slew_v_per_s=1e12, tau_s=1e-11, knee_share=0.5, noise_v=0.0, t_sample_s=0.35e-9, t_hold_s=1.5e-9,
            t_release_s=0.6e-9, t_f2e_lead_s=0.5e-9, delay=NO_LAG)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return icarus.build(tmp_path_factory.mktemp("build"))


def params(**changes):
    values = dict(BASE)
    values.update(changes)
    return values


def stimulus(periods, record_from=0, measure_s=MEASURE, input_step_s=1e-11, pwl=None, tone=None):
    return dict(period_s=PERIOD, periods=periods, record_from=record_from, measure_s=measure_s,
                input_step_s=input_step_s, pwl=pwl, tone=tone)


def sample_instant(period, values):
    return (period + 0.5) * PERIOD + values["t_sample_s"]


def patched_model(folder, old, new):
    text = icarus.MODEL.read_text()
    assert text.count(old) == 1
    path = Path(folder) / "neesa.sv"
    path.write_text(text.replace(old, new))
    return icarus.build(folder, model=path)


# known answers

RAMP = [(0.0, -0.6), (600e-9, 0.6)]


def ramp_error(records, values):
    times, levels = zip(*RAMP)
    expected = np.interp([sample_instant(record.period, values) for record in records], times, levels)
    return np.max(np.abs(np.array([record.held_v for record in records]) - expected))


def run_ramp(folder, vvp):
    values = params()
    records = icarus.run(values, stimulus(12, record_from=2, pwl=RAMP), folder / "ramp.out", vvp=vvp)
    return records, values


def test_unity_ramp_holds_its_sampled_value(tmp_path, vvp):
    records, values = run_ramp(tmp_path, vvp)
    assert [record.period for record in records] == list(range(2, 12))
    for record in records:
        assert record.sample_time_s == pytest.approx(sample_instant(record.period, values), abs=1e-15)
    assert ramp_error(records, values) < 1e-6


def expected_held(values, times, levels, periods):
    delay_levels, delays = zip(*values["delay"])
    tracked, held = [], []
    previous = 0.0
    for period in range(periods):
        instant = sample_instant(period, values)
        lag = lambda v: v - np.interp(instant - np.interp(v, delay_levels, delays), times, levels)
        x = brentq(lag, min(levels) - 0.1, max(levels) + 0.1, xtol=1e-14)
        previous = (values["gain"] * x + values["offset_v"] + values["cubic_per_v2"] * x ** 3
                    + values["previous"] * previous)
        tracked.append(x)
        held.append(previous)
    return np.array(tracked), np.array(held)


def test_cubic_previous_and_level_delay(tmp_path, vvp):
    values = params(gain=0.99, offset_v=2e-3, cubic_per_v2=-0.05, previous=0.03, start_share=0.3,
                    delay=[(-0.6, 2.0e-9), (0.0, 0.5e-9), (0.6, 1.5e-9)])
    triangle = [(0.0, -0.6), (520e-9, 0.6), (1040e-9, -0.6)]
    records = icarus.run(values, stimulus(21, pwl=triangle), tmp_path / "terms.out", vvp=vvp)
    times, levels = zip(*triangle)
    tracked, held = expected_held(values, times, levels, 21)
    assert np.max(np.abs([record.tracked_v for record in records] - tracked)) < 1e-6
    assert np.max(np.abs([record.held_v for record in records] - held)) < 1e-6

    # each term moves the answer by far more than the tolerance
    plain = np.interp([sample_instant(period, values) for period in range(21)], times, levels)
    assert np.max(np.abs(tracked - plain)) > 1e-3
    assert np.max(np.abs(held - (0.99 * tracked + 2e-3))) > 1e-2


# test bugs, made in tmp_path only: the same known answer must reject them

def test_rising_edge_sampler_is_caught(tmp_path, vvp):
    wrong = patched_model(tmp_path, "always @(negedge clk) begin", "always @(posedge clk) begin")
    records, values = run_ramp(tmp_path, wrong)
    assert ramp_error(records, values) > 1e-3


def test_swapped_outputs_are_caught(tmp_path):
    wrong = patched_model(tmp_path, "assign outp = vcm + y / 2;\n  assign outn = vcm - y / 2;",
                          "assign outp = vcm - y / 2;\n  assign outn = vcm + y / 2;")
    records, values = run_ramp(tmp_path, wrong)
    assert ramp_error(records, values) > 1e-3


# valid outputs from time zero

def test_outputs_valid_from_time_zero(tmp_path, vvp):
    wave = tmp_path / "wave.txt"
    icarus.run(params(tau_s=1e-9), stimulus(4, record_from=1, pwl=RAMP), tmp_path / "wave.out",
               vvp=vvp, wave=wave)
    samples = np.loadtxt(wave)
    assert samples[0, 0] == 0.0
    assert len(samples) == 2001
    assert np.all(np.isfinite(samples))
    assert np.max(np.abs(samples[:, 1])) > 0.1


@pytest.mark.parametrize("old, new, signal", [
    ("output logic f2e = 1'b0", "output logic f2e", "f2e"),
    ("real y = 0.0;", "real y = 0.0 / 0.0;", "outp"),
])
def test_invalid_output_is_caught(tmp_path, old, new, signal):
    # test bug, made in tmp_path only
    wrong = patched_model(tmp_path, old, new)
    with pytest.raises(icarus.SimulationError, match=signal):
        icarus.run(params(), stimulus(3, pwl=RAMP), tmp_path / "bad.out", vvp=wrong)


# hold settling

def settled_value(origin, target, elapsed, slew, tau, knee_share):
    distance = target - origin
    knee = knee_share * abs(distance)
    slew_time = (abs(distance) - knee) / slew
    if elapsed < slew_time:
        return origin + math.copysign(slew * elapsed, distance)
    return target - math.copysign(knee, distance) * math.exp(-(elapsed - slew_time) / tau)


@pytest.mark.parametrize("after_hold_s", [2e-9, 6e-9, 9e-9])
def test_settling_matches_closed_form(tmp_path, vvp, after_hold_s):
    values = params(start_share=0.5, slew_v_per_s=1e8, tau_s=2e-9, knee_share=0.02)
    levels = [0.4 * (-1) ** period for period in range(8)]
    pwl = [(0.0, levels[0])]
    for period in range(7):
        pwl += [(period * PERIOD + 40e-9, levels[period]), (period * PERIOD + 41e-9, levels[period + 1])]
    measure_s = PERIOD / 2 + values["t_hold_s"] + after_hold_s
    records = icarus.run(values, stimulus(8, measure_s=measure_s, input_step_s=1e-10, pwl=pwl),
                         tmp_path / "settle.out", vvp=vvp)
    for record in records:
        previous = levels[record.period - 1] if record.period > 0 else 0.0
        expected = settled_value(0.5 * previous, levels[record.period], after_hold_s, 1e8, 2e-9, 0.02)
        assert record.tracked_v == pytest.approx(levels[record.period], abs=1e-9)
        assert record.held_v == pytest.approx(expected, abs=1e-6)


# noise

def test_noise_seed_and_rms(tmp_path, vvp):
    values = params(gain=0.998, offset_v=1e-4, previous=4e-4, noise_v=2.4e-4)
    flat = stimulus(2002, record_from=2, input_step_s=1e-9, pwl=[(0.0, 0.3)])
    first = icarus.run(values, flat, tmp_path / "first.out", noise=True, seed=5, vvp=vvp)
    again = icarus.run(values, flat, tmp_path / "again.out", noise=True, seed=5, vvp=vvp)
    other = icarus.run(values, flat, tmp_path / "other.out", noise=True, seed=6, vvp=vvp)
    quiet = icarus.run(values, flat, tmp_path / "quiet.out", noise=False, seed=5, vvp=vvp)
    assert first == again
    assert first != other

    steady = (0.998 * 0.3 + 1e-4) / (1 - 4e-4)
    assert np.max(np.abs([record.held_v - steady for record in quiet])) < 1e-9
    difference = np.array([a.held_v - b.held_v for a, b in zip(first, quiet)])
    assert len(difference) == 2000
    assert np.sqrt(np.mean(difference ** 2)) == pytest.approx(2.4e-4, rel=0.05)


# parameter file errors

def edited_file(tmp_path, edit):
    path = icarus.write_params(tmp_path / "model.params", params())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(key, text):
    return lambda lines: [text if line.split()[0] == key else line for line in lines]


CASES = {
    "missing key": (lambda lines: [line for line in lines if not line.startswith("tau_s ")],
                    r"key tau_s missing"),
    "repeated key": (lambda lines: lines + ["gain 1.0"], r"line 17: key gain repeated from line 2"),
    "unknown key": (lambda lines: lines + ["gian 1.0"], r"line 17: unknown key gian"),
    "not a number": (replace_line("offset_v", "offset_v 0.1x"), r"line 3: value of offset_v is not a finite number"),
    "nan": (replace_line("gain", "gain nan"), r"line 2: value of gain is not a finite number"),
    "infinite": (replace_line("previous", "previous 1e999"), r"line 5: value of previous is not a finite number"),
    "two values": (replace_line("gain", "gain 1.0 2.0"), r"line 2: key gain takes one value"),
    "delay count": (replace_line("delay_points", "delay_points 2"), r"1 delay lines for delay_points 2"),
    "delay levels": (lambda lines: replace_line("delay_points", "delay_points 2")(lines) + ["delay 0.0 1e-9"],
                     r"line 17: delay level 0 does not exceed"),
    "zero tau": (replace_line("tau_s", "tau_s 0"), r"line 8: tau_s must be positive"),
    "negative slew": (replace_line("slew_v_per_s", "slew_v_per_s -1e8"), r"slew_v_per_s must be positive"),
    "zero delay": (replace_line("delay", "delay 0.0 0.0"), r"line 16: delay must be positive"),
    "knee at the step": (replace_line("knee_share", "knee_share 1"), r"line 9: knee_share must lie in \[0, 1\)"),
    "negative knee": (replace_line("knee_share", "knee_share -0.01"), r"line 9: knee_share must lie in \[0, 1\)"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_bad_parameter_file(tmp_path, vvp, case):
    edit, message = CASES[case]
    path = edited_file(tmp_path, edit)
    with pytest.raises(icarus.SimulationError) as failure:
        icarus.run(path, stimulus(3, pwl=RAMP), tmp_path / "bad.out", vvp=vvp)
    assert re.search(f"neesa: {re.escape(str(path))}[ :].*?{message}", str(failure.value))


def test_missing_parameter_file(tmp_path, vvp):
    missing = tmp_path / "absent.params"
    with pytest.raises(icarus.SimulationError, match=f"cannot open parameter file {missing}"):
        icarus.run(missing, stimulus(3, pwl=RAMP), tmp_path / "bad.out", vvp=vvp)


def test_missing_plusarg(tmp_path, vvp):
    result = subprocess.run(["vvp", "-n", str(vvp), "+params=x", "+out=y", "+noise=0", "+seed=1"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "+stimulus=FILE missing" in result.stdout + result.stderr


# the model alone, with its file named by PARAMS

def test_model_on_its_own(tmp_path):
    icarus.write_params(tmp_path / "neesa.params", params(gain=0.5))
    bench = tmp_path / "bench.sv"
    bench.write_text("""module bench;
  timeunit 1s;
  timeprecision 1fs;
  real inp = 1.1, inn = 0.7, vcm = 0.9;
  logic clk = 1'b1;
  wire real outp, outn;
  wire f2e;
  neesa dut (.inp(inp), .inn(inn), .vcm(vcm), .clk(clk), .outp(outp), .outn(outn), .f2e(f2e));
  initial begin
    #25e-9 clk = 1'b0;
    #20e-9 $display("held %.9f f2e %b", outp - outn, f2e);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", str(icarus.MODEL), str(bench)],
                   cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout
    assert "held 0.200000000 f2e 1" in result.stdout


# long record

def test_long_tone_run(tmp_path, vvp):
    values = params(gain=0.9987, offset_v=1.2e-5, cubic_per_v2=-1e-4, previous=4e-4, start_share=0.35,
                    slew_v_per_s=4e8, tau_s=0.3e-9, noise_v=2.4e-4,
                    delay=[(-0.6, 1.1e-9), (0.0, 1.6e-9), (0.6, 1.1e-9)])
    tone = (0.6, 491 / (4096 * PERIOD), 0.0)
    records = icarus.run(values, stimulus(4100, record_from=4, input_step_s=0.5e-9, tone=tone),
                         tmp_path / "tone.out", noise=True, vvp=vvp)
    held = np.array([record.held_v for record in records])
    assert len(held) == 4096
    assert np.all(np.isfinite(held))
    assert 0.55 < np.max(np.abs(held)) < 0.65
