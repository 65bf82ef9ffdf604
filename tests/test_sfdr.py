import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import sfdr

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "sfdr.py"
N = 64
n = np.arange(N)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def held_with_spurs(spurs, amplitude=0.55, offset=0.004):
    held = offset + tone(7, amplitude, 0.3)
    for bin_, dbc in spurs:
        held = held + tone(bin_, amplitude * 10 ** (dbc / 20), 1.1 * bin_)
    return held


def write_held(folder, values, lines=None):
    path = Path(folder, "held.dat")
    text = lines if lines is not None else "".join(f" {i:.8e}\t{v:.12e}\n" for i, v in enumerate(values))
    path.write_text(text)
    return path


def run(folder, cwd=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if cwd is None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=cwd or SCRIPT.parent.parent,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


# known answers

def test_one_harmonic():
    assert sfdr.sfdr_db(held_with_spurs([(14, -60)])) == pytest.approx(60, abs=0.1)
    assert sfdr.signal_and_sfdr(held_with_spurs([(14, -60)]))[0] == 7


@pytest.mark.parametrize("spurs", [[(14, -58), (21, -66)], [(14, -66), (21, -58)]])
def test_two_spurs_either_order(spurs):
    assert sfdr.sfdr_db(held_with_spurs(spurs)) == pytest.approx(58, abs=0.1)


def test_amplitude_and_sign():
    held = held_with_spurs([(14, -60), (21, -72)])
    assert sfdr.sfdr_db(0.25 * held) == pytest.approx(60, abs=0.1)
    assert sfdr.sfdr_db(-held) == pytest.approx(60, abs=0.1)


def test_spur_twice_as_large():
    once = sfdr.sfdr_db(held_with_spurs([(14, -60)]))
    twice = sfdr.sfdr_db(held_with_spurs([(14, -60 + 20 * math.log10(2))]))
    assert once - twice == pytest.approx(6.02, abs=0.05)


def test_dc_is_ignored():
    assert sfdr.sfdr_db(held_with_spurs([(14, -60)], offset=0.3)) == pytest.approx(60, abs=0.1)


def test_spur_at_nyquist():
    held = held_with_spurs([]) + 0.55 * 1e-3 * np.cos(np.pi * n)
    assert sfdr.sfdr_db(held) == pytest.approx(60 - 10 * math.log10(2), abs=0.1)


# script

def test_script_prints_figures(tmp_path):
    write_held(tmp_path, held_with_spurs([(14, -60), (21, -70)]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"sfdr_db", "sfdr_signal_bin"}
    assert float(printed["sfdr_db"]) == pytest.approx(60, abs=0.1)
    assert printed["sfdr_signal_bin"] == "7"


def test_script_reads_current_folder(tmp_path):
    write_held(tmp_path, held_with_spurs([(21, -55)]))
    result = run(tmp_path, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result.stdout)["sfdr_db"]) == pytest.approx(55, abs=0.1)


def test_script_wrong_bin(tmp_path):
    write_held(tmp_path, tone(9, 0.5) + tone(14, 0.5e-3))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "bin 9" in result.stderr


def test_script_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "held.dat" in result.stderr


def good_lines():
    return [f" {i:.8e}\t{v:.12e}\n" for i, v in enumerate(held_with_spurs([(14, -60)]))]


@pytest.mark.parametrize("case", ["empty", "garbled", "extra_field", "nan", "inf", "short", "long"])
def test_script_bad_file(tmp_path, case):
    lines = good_lines()
    if case == "empty":
        lines = []
    elif case == "garbled":
        lines[20] = " 2.00000000e+01\t0.12.5\n"
    elif case == "extra_field":
        lines[5] = lines[5].rstrip("\n") + "\t0.1\n"
    elif case == "nan":
        lines[33] = " 3.30000000e+01\tnan\n"
    elif case == "inf":
        lines[0] = " 0.00000000e+00\t-inf\n"
    elif case == "short":
        lines = lines[:63]
    elif case == "long":
        lines = lines + [" 6.40000000e+01\t0.1\n"]
    write_held(tmp_path, None, "".join(lines))
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sfdr:" in result.stderr


def test_read_held_counts(tmp_path):
    held = held_with_spurs([(14, -60)])
    path = write_held(tmp_path, held)
    assert np.allclose(sfdr.read_held(path), held, rtol=1e-11, atol=1e-14)
    write_held(tmp_path, held[:63])
    with pytest.raises(sfdr.HeldError):
        sfdr.read_held(path)
