import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import noise

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "noise.py"
PAIR = "msky130_fd_pr__nfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"

# devices that count, rms volts
SAMPLE_DEVICES = {f"xota.xinp.{PAIR}": 30e-6, f"xota.xinn.{PAIR}": 40e-6}
HOLD_DEVICES = {f"xota.xinp.{PAIR}": 60e-6, f"xring.xbias.xtsrc.{PFET}": 80e-6}

# entries that must be left out of both sums, each large enough to show up in any sum
LEFT_OUT = {
    "onoise_total": 1e-3,
    "inoise_total": 2.0,
    f"inoise_total.m.xota.xinp.{PAIR}": 0.5,
    f"onoise_total.m.xring.xclkgen.xf1e_n.{NFET}": 1e-3,
    f"onoise_total.m.xring.xcmfb.xs3pn.{PAIR}": 1e-3,
    f"onoise_total.m.xswp.{NFET}": 1e-3,
    "onoise_total_rsigp": 1e-3,
    "onoise_total_rsigp_thermal": 1e-3,
}

# sampler gates: counted in hold, where the flip gates sit inside the loop, and left out of the
# sampling-phase sum, where their noise is part of 2kT/CS
SAMPLER = {
    f"xring.xsampler.xflip_p_nmos.{PAIR}": 70e-6,
    f"xring.xsampler.xinput_p_nmos.{PAIR}": 1e-3,
    f"xring.xsampler.xfeedback_n_pmos.{PFET}": 1e-3,
}


def entries_text(devices, extra=LEFT_OUT):
    lines = []
    for path, value in devices.items():
        lines.append(f"onoise_total.m.{path} = {value:.10e}")
        lines.append(f"onoise_total.m.{path}.id = {0.9 * value:.10e}")
        lines.append(f"onoise_total.m.{path}.1overf = {0.4 * value:.10e}")
        lines.append(f"onoise_total.m.{path}.rbpb = 0.0000000000e+00")
    lines += [f"{name} = {value:.10e}" for name, value in extra.items()]
    return "\n".join(lines) + "\n"


def write_run(folder, sample=None, hold=None, log=None, deck=None):
    folder = Path(folder)
    files = {
        "noise_sample.txt": entries_text(SAMPLE_DEVICES) if sample is None else sample,
        "noise_hold.txt": entries_text(HOLD_DEVICES) if hold is None else hold,
        "run.log": ("op_valid_sample     =  2.000000e+05\ncs_pf = 1.0000000000e+00\n"
                    "beta                =  6.666667e-01\ncp_ratio = 5.0000000000e-01\n") if log is None else log,
        "run.sp": "* run at tt, 1.8 V, 85 C\n.option seed=1 \n.temp 85\n.param vdd=1.8\n" if deck is None else deck,
    }
    for name, text in files.items():
        if text is not False:
            (folder / name).write_text(text)
    return folder


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=SCRIPT.parent.parent,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def power(tmp_path, text, paths=noise.SAMPLE_PATHS):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return noise.noise_power(noise.read_entries(path), paths)


# known answer
# sample: sqrt(30^2 + 40^2) = 50 uV
# hold: sqrt(60^2 + 80^2) = 100 uV
# kT/C: sqrt(2 * 1.380649e-23 * 358.15 / 1e-12) = 99.446 uV
# total: sqrt(99.446^2 + 50^2 + 100^2) = 149.632 uV

def test_known_answer(tmp_path):
    terms = noise.run_terms(write_run(tmp_path))
    assert terms["noise_sample_uv"] == pytest.approx(50.0, abs=1e-6)
    assert terms["noise_hold_uv"] == pytest.approx(100.0, abs=1e-6)
    assert terms["noise_ktc_uv"] == pytest.approx(99.446, abs=0.001)
    assert terms["noise_uv"] == pytest.approx(149.632, abs=0.001)


# the flip gate adds 70 uV to the hold term, and the other sampler gates nothing
# hold: sqrt(100^2 + 70^2) = 122.066 uV, total sqrt(99.446^2 + 50^2 + 122.066^2) = 165.196 uV

def test_sampler_counts_in_hold_alone(tmp_path):
    sample = entries_text(SAMPLE_DEVICES, extra={}) + entries_text(SAMPLER, extra={})
    hold = entries_text({**HOLD_DEVICES, f"xring.xsampler.xflip_p_nmos.{PAIR}": 70e-6})
    terms = noise.run_terms(write_run(tmp_path, sample=sample, hold=hold))
    assert terms["noise_sample_uv"] == pytest.approx(50.0, abs=1e-6)
    assert terms["noise_hold_uv"] == pytest.approx(122.066, abs=0.001)
    assert terms["noise_uv"] == pytest.approx(165.196, abs=0.001)


def test_script_prints_each_term(tmp_path):
    result = run(write_run(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["noise_uv", "noise_ktc_uv", "noise_sample_uv", "noise_hold_uv"]
    assert printed["noise_uv"] == pytest.approx(149.632, abs=0.001)
    assert printed["noise_sample_uv"] == pytest.approx(50.0, abs=0.001)


def test_terms_from_arguments():
    terms = noise.noise_terms((50e-6) ** 2, (100e-6) ** 2, cs_pf=2.0, temp_c=27)
    assert terms["noise_ktc_uv"] == pytest.approx(1e6 * math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=1e-9)
    assert terms["noise_sample_uv"] == pytest.approx(50.0, abs=1e-6)
    assert terms["noise_hold_uv"] == pytest.approx(100.0, abs=1e-6)


# device sum

def test_order_does_not_matter(tmp_path):
    devices = {f"xota.xsnp.{NFET}": 17e-6, f"xota.xsrcn.{PFET}": 53e-6, f"xring.xbias.xndio.{NFET}": 2e-6}
    forward = power(tmp_path, entries_text(devices))
    backward = power(tmp_path, entries_text(dict(reversed(list(devices.items())))))
    assert forward == backward
    assert forward == pytest.approx((17e-6) ** 2 + (53e-6) ** 2 + (2e-6) ** 2, rel=1e-9)


@pytest.mark.parametrize("paths", [noise.SAMPLE_PATHS, noise.HOLD_PATHS])
@pytest.mark.parametrize("name", sorted(LEFT_OUT))
def test_entry_is_left_out(tmp_path, name, paths):
    alone = power(tmp_path, entries_text(SAMPLE_DEVICES, extra={}), paths)
    assert power(tmp_path, entries_text(SAMPLE_DEVICES, extra={name: LEFT_OUT[name]}), paths) == alone
    assert alone == pytest.approx((50e-6) ** 2, rel=1e-9)


@pytest.mark.parametrize("path", sorted(SAMPLER))
def test_sampler_gate_left_out_of_sampling_sum(tmp_path, path):
    alone = power(tmp_path, entries_text(SAMPLE_DEVICES, extra={}))
    with_gate = power(tmp_path, entries_text({**SAMPLE_DEVICES, path: SAMPLER[path]}, extra={}))
    assert with_gate == alone


def test_sub_generators_are_left_out(tmp_path):
    text = f"onoise_total.m.xota.xinp.{PAIR} = 3.0e-05\nonoise_total.m.xota.xinp.{PAIR}.id = 2.9e-05\n"
    assert power(tmp_path, text) == pytest.approx(9e-10, rel=1e-9)


def test_blank_lines_are_skipped(tmp_path):
    text = "\n" + entries_text(SAMPLE_DEVICES).replace("\n", "\n\n")
    assert power(tmp_path, text) == pytest.approx((50e-6) ** 2, rel=1e-9)


# failures

def assert_fails(folder, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.run_terms(folder)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise:" in result.stderr


@pytest.mark.parametrize("name", ["noise_sample.txt", "noise_hold.txt", "run.log", "run.sp"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, "can't be read")


def test_garbled_line(tmp_path):
    text = entries_text(HOLD_DEVICES) + "onoise_total.m.xota.xncp 4.1e-05\n"
    assert_fails(write_run(tmp_path, hold=text), "expected 'name = value'")


def test_value_that_is_not_a_number(tmp_path):
    text = entries_text(SAMPLE_DEVICES) + f"onoise_total.m.xota.xtail.{NFET} = 1.2e-0x5\n"
    assert_fails(write_run(tmp_path, sample=text), "is not a number")


@pytest.mark.parametrize("text", ["nan", "-nan", "inf"])
def test_not_finite_device(tmp_path, text):
    sample = entries_text(SAMPLE_DEVICES) + f"onoise_total.m.xota.xtail.{NFET} = {text}\n"
    assert_fails(write_run(tmp_path, sample=sample), "is not finite")


def test_not_finite_figure(tmp_path):
    log = "cs_pf = nan\ncp_ratio = 5.0000000000e-01\n"
    assert_fails(write_run(tmp_path, log=log), "is not finite")


def test_missing_figure(tmp_path):
    assert_fails(write_run(tmp_path, log="cp_ratio = 5.0000000000e-01\n"), "no cs_pf")


def test_no_ota_devices(tmp_path):
    hold = entries_text({f"xring.xbias.xtsrc.{PFET}": 80e-6})
    assert_fails(write_run(tmp_path, hold=hold), "no xota. devices")


def test_empty_noise_file(tmp_path):
    assert_fails(write_run(tmp_path, sample=""), "no xota. devices")


def test_missing_temperature(tmp_path):
    deck = "* run at tt, 1.8 V, 85 C\n.option seed=1 \n.param vdd=1.8\n"
    assert_fails(write_run(tmp_path, deck=deck), "no .temp line")


def test_nonpositive_capacitance(tmp_path):
    log = "cs_pf = -1.0000000000e+00\ncp_ratio = 5.0000000000e-01\n"
    assert_fails(write_run(tmp_path, log=log), "positive capacitance")
