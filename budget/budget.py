import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
HOT = 358.15

# MIM per side at typical, farads
SAMPLING_MIM = 1.0e-12
LOAD_MIM = 0.5e-12
SENSE_MIM = 0.1e-12

# other capacitance per side, farads
INPUT = 0.15e-12
OUTPUT_PARASITIC = 0.35e-12
F1_PARASITIC = 0.1e-12

# design targets
GAIN_ERROR_TARGET = 6e-4
TAU_TARGET = 1.5e-9
NOISE_TARGET = 244e-6
NOISE_LIMIT = 300e-6
NOISE_FACTOR = 2.2

CORNERS = {
    "typical": ("tt", "nom"),
    "slow_cold": ("ss", "high"),
    "slow_hot": ("ss", "high"),
    "fast_cold": ("ff", "low"),
    "fast_hot": ("ff", "low"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(Exception):
    pass


# flip-around without offset storage, after "Sample-and-Hold Circuits for High-Speed
# A/D Converters" (Gumenyuk and Bocharov, Russian Microelectronics, 2007), section
# "Estimating the Error of SHCs with Flip-Around Capacitors"

# the paper's expression carries +Cp*dC/(2C^2). solving its own charge equations, with
# C + dC on the N side, gives the minus sign, and the exact solution below agrees.
def uncompensated_k(c, cp, dc):
    return 1 + cp / c - cp * dc / (2 * c**2)


def uncompensated_output(dvin, vos, a0, c, cp, dc):
    k = uncompensated_k(c, cp, dc)
    return (dvin - vos * k) / (1 + k / a0)


def uncompensated_exact(vinp, vinn, vos, a0, c, cp, dc, vref=0.9):
    cn = c + dc
    charge_p = c * (vref - vinp) + cp * vref
    charge_n = cn * (vref - vinn) + cp * vref

    # paper nodes, xp faces c and vos sits at its inverting input
    matrix = np.array([
        [c + cp, 0, -c, 0],
        [0, cn + cp, 0, -cn],
        [1, -1, 1 / a0, -1 / a0],
        [0, 0, 1, 1],
    ])
    rhs = np.array([charge_p, charge_n, -vos, 2 * vref])
    xp, xn, outp, outn = np.linalg.solve(matrix, rhs)
    return outp, outn


# flip-around with offset storage

def compensated_gain(a0, c, cp):
    return 1 / (1 + (1 + cp / c) / a0)


def compensated_offset(vos, a0, c, cp):
    return vos * (1 + cp / c) / a0


def compensated_exact(vinp, vinn, vos, a0, c, cp, dc, vcm=0.9):
    cn = c + dc

    # F1, unity gain, unknowns xp, xn, outp, outn
    track = np.array([
        [0, 1, -1, 0],
        [1, 0, 0, -1],
        [-1, 1, 1 / a0, -1 / a0],
        [0, 0, 1, 1],
    ])
    xp, xn, _, _ = np.linalg.solve(track, np.array([0, 0, vos, 2 * vcm]))
    charge_n = c * (xn - vinp) + cp * xn
    charge_p = cn * (xp - vinn) + cp * xp

    # F2, each capacitor flipped onto its own output
    hold = np.array([
        [0, c + cp, -c, 0],
        [cn + cp, 0, 0, -cn],
        [-1, 1, 1 / a0, -1 / a0],
        [0, 0, 1, 1],
    ])
    _, _, outp, outn = np.linalg.solve(hold, np.array([charge_n, charge_p, vos, 2 * vcm]))
    return outp, outn


def gain_and_offset(circuit, vos, a0, c, cp, dc, swing=0.6, vcm=0.9):
    def held(dvin):
        outp, outn = circuit(vcm + dvin / 2, vcm - dvin / 2, vos, a0, c, cp, dc, vcm)
        return outp - outn

    offset = held(0.0)
    gain = (held(swing) - held(-swing)) / (2 * swing)
    return gain, offset


def a0_for_gain_error(error, c, cp):
    return (1 + cp / c) * (1 - error) / error


# kT/C noise, differential, rms volts

def noise_factor(gm_in, gm_p, gm_n):
    return 1 + (gm_p + gm_n) / gm_in


def feedback_factor(cs, cin):
    return cs / (cs + cin)


def switch_noise(cs, temp=HOT):
    return np.sqrt(2 * BOLTZMANN * temp / cs)


def frozen_ota_noise(nf, c_f1, cs, cp, temp=HOT):
    return np.sqrt(2 * BOLTZMANN * temp * nf / c_f1) * (1 + cp / cs)


def hold_ota_noise(nf, beta, c_f2, temp=HOT):
    return np.sqrt(2 * BOLTZMANN * temp * nf / (beta * c_f2))


def root_sum_square(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))


def total_noise(nf, cs, cp, c_f1, beta, c_f2, temp=HOT):
    return root_sum_square(switch_noise(cs, temp),
                           frozen_ota_noise(nf, c_f1, cs, cp, temp),
                           hold_ota_noise(nf, beta, c_f2, temp))


def nf_for_noise(limit, cs, cp, c_f1, beta, c_f2, temp=HOT):
    ota_per_nf = frozen_ota_noise(1, c_f1, cs, cp, temp)**2 + hold_ota_noise(1, beta, c_f2, temp)**2
    return (limit**2 - switch_noise(cs, temp)**2) / ota_per_nf


# settling, same paper, section "Dynamic and Noise Characteristics of SHCs",
# table row for flip-around capacitors

def settling_tau(gm, cs, cl, cin):
    return (cin * cl + cin * cs + cs * cl) / (gm * cs)


def gm_for_tau(tau, cs, cl, cin):
    return (cin * cl + cin * cs + cs * cl) / (tau * cs)


def settling_error(window, tau):
    return np.exp(-window / tau)


# kit

def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")


def read_kit_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: can't be read ({error.strerror})") from error


def corner_factor(library, section):
    text = read_kit_file(library)
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if body is None:
        raise KitError(f"{library}: no section {section}")
    match = re.search(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", body[1], re.M)
    if match is None:
        raise KitError(f"{library}: section {section} sets no corner_factor")
    return float(match[1])


# cap_mim_m3_1 takes sw_cap_mim_ca from the continuous parameter files, not from rescap/.
# the Monte Carlo term after the braces is zero outside mismatch runs.
def mim_area_capacitance(parameters, factor):
    text = read_kit_file(parameters)
    match = re.search(rf"^\.param\s+sw_cap_mim_ca\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                      text, re.M)
    if match is None:
        raise KitError(f"{parameters}: no readable sw_cap_mim_ca")
    value = float(match[1]) + factor * float(match[2])
    if not 0.5e-15 < value < 5e-15:
        raise KitError(f"{parameters}: sw_cap_mim_ca = {value:g} F/um2 is not a MIM capacitance")
    return value


def corner_mim(process, cap, folder=None):
    folder = Path(folder) if folder else kit_folder()
    factor = corner_factor(folder / "sky130.lib.spice", process)
    return mim_area_capacitance(folder / f"continuous/parameters_cap_{cap}.spice", factor)


# corners

def corner_capacitances(mim_scale):
    cs = mim_scale * SAMPLING_MIM
    cl = mim_scale * (LOAD_MIM + SENSE_MIM) + OUTPUT_PARASITIC
    c_f1 = mim_scale * (SAMPLING_MIM + SENSE_MIM) + F1_PARASITIC
    return {"cs": cs, "cl": cl, "cin": INPUT, "cp": INPUT, "c_f1": c_f1, "c_f2": cl,
            "beta": feedback_factor(cs, INPUT)}


def corner_targets(caps):
    noise_caps = (caps["cs"], caps["cp"], caps["c_f1"], caps["beta"], caps["c_f2"])
    return {
        "a0_db": 20 * np.log10(a0_for_gain_error(GAIN_ERROR_TARGET, caps["cs"], caps["cp"])),
        "gm": gm_for_tau(TAU_TARGET, caps["cs"], caps["cl"], caps["cin"]),
        "nf_target": nf_for_noise(NOISE_TARGET, *noise_caps),
        "nf_limit": nf_for_noise(NOISE_LIMIT, *noise_caps),
        "noise": total_noise(NOISE_FACTOR, *noise_caps),
    }


def budget_table():
    typical = corner_mim(*CORNERS["typical"])
    rows = []
    for name, (process, cap) in CORNERS.items():
        caps = corner_capacitances(corner_mim(process, cap) / typical)
        rows.append((name, caps, corner_targets(caps)))
    return rows


def main():
    try:
        rows = budget_table()
    except KitError as error:
        sys.exit(f"budget: {error}")

    print(f"{'corner':<10} {'cs_pf':>6} {'cl_pf':>6} {'cin_pf':>6} {'a0_db':>6} {'gm_ms':>6} "
          f"{'nf_244uv':>8} {'nf_300uv':>8} {'noise_uv_nf2.2':>14}")
    for name, caps, targets in rows:
        print(f"{name:<10} {caps['cs'] * 1e12:6.3f} {caps['cl'] * 1e12:6.3f} {caps['cin'] * 1e12:6.3f} "
              f"{targets['a0_db']:6.1f} {targets['gm'] * 1e3:6.3f} {targets['nf_target']:8.2f} "
              f"{targets['nf_limit']:8.2f} {targets['noise'] * 1e6:14.0f}")


if __name__ == "__main__":
    main()
