import math

import numpy as np
import pytest

from budget import budget

C = 1e-12
CP = 0.15e-12
VOS = 10e-3
A0 = 2000


def uv(volts):
    return volts * 1e6


# limits of the exact solutions

@pytest.mark.parametrize("dc", [0.0, 0.02 * C, -0.02 * C])
def test_compensated_ideal_with_infinite_gain(dc):
    gain, offset = budget.gain_and_offset(budget.compensated_exact, VOS, math.inf, C, CP, dc)
    assert gain == pytest.approx(1, abs=1e-12)
    assert abs(offset) < 1e-12


@pytest.mark.parametrize("a0", [1e3, 1e4, 1e5, 1e6])
def test_compensated_error_falls_as_one_over_a0(a0):
    gain, offset = budget.gain_and_offset(budget.compensated_exact, VOS, a0, C, CP, 0.0)
    assert (1 - gain) * a0 == pytest.approx(1 + CP / C, rel=2e-3)
    assert offset * a0 == pytest.approx(VOS * (1 + CP / C), rel=3e-3)


def test_compensated_without_parasitic():
    gain, offset = budget.gain_and_offset(budget.compensated_exact, VOS, A0, C, 0.0, 0.0)
    assert gain == pytest.approx(1 / (1 + 1 / A0), rel=1e-12)
    assert offset == pytest.approx(VOS / (1 + A0) / (1 + 1 / A0), rel=1e-9)


def test_uncompensated_offset_with_infinite_gain():
    dc = 0.02 * C
    gain, offset = budget.gain_and_offset(budget.uncompensated_exact, VOS, math.inf, C, CP, dc)
    assert gain == pytest.approx(1, abs=1e-12)
    assert offset < 0
    assert offset == pytest.approx(-VOS * budget.uncompensated_k(C, CP, dc), rel=1e-4)


def test_uncompensated_without_parasitic_or_mismatch():
    gain, offset = budget.gain_and_offset(budget.uncompensated_exact, VOS, A0, C, 0.0, 0.05 * C)
    assert gain == pytest.approx(1 / (1 + 1 / A0), rel=1e-12)
    assert offset == pytest.approx(-VOS / (1 + 1 / A0), rel=1e-9)

    gain, offset = budget.gain_and_offset(budget.uncompensated_exact, VOS, A0, C, CP, 0.0)
    k = 1 + CP / C
    assert gain == pytest.approx(1 / (1 + k / A0), rel=1e-12)
    assert offset == pytest.approx(-VOS * k / (1 + k / A0), rel=1e-9)


# capacitor mismatch

def test_mismatch_drops_out_of_compensated_gain():
    plus, _ = budget.gain_and_offset(budget.compensated_exact, VOS, A0, C, CP, 0.02 * C)
    minus, _ = budget.gain_and_offset(budget.compensated_exact, VOS, A0, C, CP, -0.02 * C)
    assert abs(plus - minus) < 1e-5


def test_mismatch_moves_uncompensated_offset():
    _, plus = budget.gain_and_offset(budget.uncompensated_exact, VOS, A0, C, CP, 0.02 * C)
    _, minus = budget.gain_and_offset(budget.uncompensated_exact, VOS, A0, C, CP, -0.02 * C)
    expected = VOS * CP * 0.04 * C / (2 * C**2)
    assert plus - minus == pytest.approx(expected, rel=0.02)
    assert uv(plus - minus) == pytest.approx(30, abs=0.5)


# closed forms against the exact solutions

def test_compensated_closed_form():
    gain, offset = budget.gain_and_offset(budget.compensated_exact, VOS, A0, C, CP, 0.0)
    assert gain == pytest.approx(budget.compensated_gain(A0, C, CP), rel=1e-9)
    assert offset == pytest.approx(budget.compensated_offset(VOS, A0, C, CP), rel=2e-3)
    assert uv(offset) == pytest.approx(5.75, abs=0.02)


@pytest.mark.parametrize("dc", [0.02 * C, -0.02 * C])
def test_compensated_closed_form_with_mismatch(dc):
    gain, offset = budget.gain_and_offset(budget.compensated_exact, VOS, A0, C, CP, dc)
    assert gain == pytest.approx(budget.compensated_gain(A0, C, CP), abs=2e-6)
    assert offset == pytest.approx(budget.compensated_offset(VOS, A0, C, CP), rel=0.01)


@pytest.mark.parametrize("dc", [0.0, 0.02 * C, -0.02 * C])
def test_uncompensated_closed_form(dc):
    _, offset = budget.gain_and_offset(budget.uncompensated_exact, VOS, A0, C, CP, dc)
    for dvin in (-0.6, 0.3, 0.6):
        outp, outn = budget.uncompensated_exact(0.9 + dvin / 2, 0.9 - dvin / 2, VOS, A0, C, CP, dc)
        closed = budget.uncompensated_output(dvin, VOS, A0, C, CP, dc)
        assert uv(outp - outn) == pytest.approx(uv(closed), abs=0.5)
    assert offset == pytest.approx(budget.uncompensated_output(0.0, VOS, A0, C, CP, dc), rel=1e-4)


def test_required_a0():
    a0 = budget.a0_for_gain_error(6e-4, C, CP)
    assert 1 - budget.compensated_gain(a0, C, CP) == pytest.approx(6e-4, rel=1e-9)
    assert 20 * math.log10(a0) == pytest.approx(65.65, abs=0.05)


# noise at 85 C

def test_noise_terms():
    assert uv(budget.switch_noise(1e-12)) == pytest.approx(99, abs=1)
    assert uv(budget.frozen_ota_noise(2.5, 1.2e-12, 1e-12, 0.15e-12)) == pytest.approx(165, abs=1)
    assert uv(budget.hold_ota_noise(2.5, 0.88, 0.95e-12)) == pytest.approx(172, abs=1)


@pytest.mark.parametrize("nf, expected", [(2.5, 258), (2.2, 244)])
def test_noise_total(nf, expected):
    total = budget.total_noise(nf, 1e-12, 0.15e-12, 1.2e-12, 0.88, 0.95e-12)
    assert uv(total) == pytest.approx(expected, abs=1)


def test_noise_factor_inverts():
    assert budget.noise_factor(1e-3, 0.8e-3, 0.7e-3) == pytest.approx(2.5)
    caps = (1e-12, 0.15e-12, 1.2e-12, 0.88, 0.95e-12)
    nf = budget.nf_for_noise(300e-6, *caps)
    assert uv(budget.total_noise(nf, *caps)) == pytest.approx(300, rel=1e-9)
    assert 3.5 < nf < 3.7


def test_noise_falls_with_temperature():
    assert budget.switch_noise(1e-12, 300.15) < budget.switch_noise(1e-12)


# settling

def test_settling_gm():
    gm = budget.gm_for_tau(1.5e-9, 1e-12, 0.95e-12, 0.15e-12)
    assert gm * 1e3 == pytest.approx(0.83, abs=0.005)
    assert budget.settling_tau(gm, 1e-12, 0.95e-12, 0.15e-12) == pytest.approx(1.5e-9, rel=1e-12)
    assert budget.settling_tau(2 * gm, 1e-12, 0.95e-12, 0.15e-12) == pytest.approx(0.75e-9, rel=1e-12)


def test_settling_error():
    assert budget.settling_error(9 * 1.5e-9, 1.5e-9) == pytest.approx(math.exp(-9))
    assert budget.settling_error(22e-9, 1.5e-9) < 1e-4
    assert budget.settling_error(9 * 1.5e-9, 1.5e-9) > 1e-4


# kit

def test_kit_mim_corners():
    typical = budget.corner_mim("tt", "nom")
    assert typical == pytest.approx(2.0e-15, rel=1e-3)
    assert budget.corner_mim("ss", "high") == pytest.approx(2.23e-15, rel=1e-3)
    assert budget.corner_mim("ff", "low") == pytest.approx(1.78e-15, rel=1e-3)


def test_kit_missing_file(tmp_path):
    with pytest.raises(budget.KitError):
        budget.mim_area_capacitance(tmp_path / "parameters_cap_nom.spice", 1.0)
    with pytest.raises(budget.KitError):
        budget.corner_factor(tmp_path / "sky130.lib.spice", "tt")


@pytest.mark.parametrize("text", [
    "",
    ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*}\n",
    ".param sw_cap_mim_ca = {two+corner_factor*0.0}\n",
    ".param sw_cap_mim_ca = {2e-12+corner_factor*0.0}\n",
])
def test_kit_garbled_parameter(tmp_path, text):
    path = tmp_path / "parameters_cap_nom.spice"
    path.write_text(text)
    with pytest.raises(budget.KitError):
        budget.mim_area_capacitance(path, 1.0)


def test_kit_parameter_read(tmp_path):
    path = tmp_path / "parameters_cap_high.spice"
    path.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n")
    assert budget.mim_area_capacitance(path, 1.0) == pytest.approx(2.23e-15)
    assert budget.mim_area_capacitance(path, 0.0) == pytest.approx(2.0e-15)


@pytest.mark.parametrize("text", [
    ".lib ss\n.param corner_factor=1\n.endl ss\n",
    ".lib tt\n.param corner_factor=\n.endl tt\n",
    ".lib tt\n.param MC_PR_SWITCH=0\n.endl tt\n",
])
def test_kit_garbled_library(tmp_path, text):
    path = tmp_path / "sky130.lib.spice"
    path.write_text(text)
    with pytest.raises(budget.KitError):
        budget.corner_factor(path, "tt")


def test_kit_missing_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(budget.KitError):
        budget.corner_mim("tt", "nom")


# corner table

def test_corner_capacitances_at_typical():
    caps = budget.corner_capacitances(1.0)
    assert caps["cs"] == pytest.approx(1e-12)
    assert caps["cl"] == pytest.approx(0.95e-12)
    assert caps["c_f1"] == pytest.approx(1.2e-12)
    assert caps["beta"] == pytest.approx(1 / 1.15)


def test_budget_table_orders_corners():
    rows = {name: (caps, targets) for name, caps, targets in budget.budget_table()}
    assert list(rows) == ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert rows["slow_hot"][0]["cs"] > rows["typical"][0]["cs"] > rows["fast_hot"][0]["cs"]
    assert rows["slow_hot"][1]["gm"] > rows["typical"][1]["gm"] > rows["fast_hot"][1]["gm"]
    assert rows["slow_hot"][1]["noise"] < rows["typical"][1]["noise"] < rows["fast_hot"][1]["noise"]
    assert np.isclose(rows["typical"][1]["gm"], 0.828e-3, rtol=2e-3)
