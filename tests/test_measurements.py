import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?=\s|$)", re.I)


# the bench's own measurement lines: .tran, .save, .meas and the .control block, exactly as written

def bench_lines(bench):
    text = (BENCHES / bench).read_text()
    tran = re.findall(r"^\.tran\b.*$", text, re.M | re.I)
    saves = re.findall(r"^\.save\b.*$", text, re.M | re.I)
    meas = re.findall(r"^\.meas\b.*(?:\n\+.*)*", text, re.M | re.I)
    controls = re.findall(r"^\.control[ \t]*\n.*?^\.endc[ \t]*$", text, re.M | re.S | re.I)
    assert len(tran) == 1, f"{bench} must hold one .tran line"
    assert len(controls) <= 1, f"{bench} holds more than one .control block"
    assert meas or controls, f"{bench} holds no measurement"
    return [*tran, *saves, *meas, *controls]


# runs and printed figures

def simulate(folder, case, params, measurement, replace=None):
    folder.mkdir(parents=True, exist_ok=True)
    title, *netlist = (CASES / case).read_text().splitlines()
    for element, line in (replace or {}).items():
        found = [index for index, text in enumerate(netlist) if text.split()[:1] == [element]]
        assert len(found) == 1, f"{case} must hold one element {element}"
        end = found[0] + 1
        while end < len(netlist) and netlist[end].startswith("+"):
            end += 1
        netlist[found[0]:end] = [line]
    params = [f".param {name}={value}" for name, value in params.items()]
    (folder / "case.sp").write_text("\n".join([title, *params, *netlist, *measurement, ".end", ""]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    # HOME is the run folder too, so no other .spiceinit is read
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    return result.stdout, result.stderr


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figures(stdout, names):
    found = printed(stdout)
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"not printed: {', '.join(missing)}\n{stdout[-3000:]}")
    return {name: found[name] for name in names}


def errors(stderr):
    return [line for line in stderr.splitlines() if line.startswith("Error")]


def test_ngspice_45():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    assert "ngspice-45" in result.stdout


# transfer

LEVELS = (0, 0.6, -0.45, 0.3, -0.6, 0.45, -0.15, 0.15, -0.3)


def transfer(folder, gain, bow, cm, replace=None):
    params = {"gain": gain, "bow": bow, "cm": cm}
    return simulate(folder, "transfer.spice", params, bench_lines("transfer.sp"), replace)


def pwl_at(deck, source, times):
    text = re.sub(r"\n\+", " ", deck)
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.M | re.I)
    assert match, f"no pwl source {source}"
    words = match.group(1).split()
    seconds = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words[::2]]
    points = list(zip(seconds, map(float, words[1::2])))
    values = []
    for time in times:
        before = [point for point in points if point[0] <= time][-1]
        after = next((point for point in points if point[0] > time), before)
        share = 0 if after is before else (time - before[0]) / (after[0] - before[0])
        values.append(before[1] + share * (after[1] - before[1]))
    return values


def test_levels_are_symmetric():
    # the fit below relies on it
    assert sum(LEVELS) == pytest.approx(0, abs=1e-12)
    assert sum(x ** 3 for x in LEVELS) == pytest.approx(0, abs=1e-12)
    assert sum(x * x for x in LEVELS) / 9 == pytest.approx(0.15)


@pytest.mark.parametrize("deck", [BENCHES / "transfer.sp", CASES / "transfer.spice"])
def test_transfer_levels_in_order(deck):
    # read where the bench reads its inputs, 620 ns and every 50 ns after
    times = [620e-9 + 50e-9 * k for k in range(9)]
    text = deck.read_text()
    positive, negative = pwl_at(text, "vsigp", times), pwl_at(text, "vsign", times)
    assert [p - n for p, n in zip(positive, negative)] == pytest.approx(LEVELS, abs=1e-12)


# the third case is an INL of 0.021 mV, below what signoff reads without as_printed, in mV as printed
@pytest.mark.parametrize("gain, bow, cm", [(1.004, 0.01, 0.015), (0.997, -0.02, -0.015),
                                           (1.0005, 0.0001, 0.0)])
def test_transfer_gain_and_bow(tmp_path, gain, bow, cm):
    # with levels symmetric about zero, a bow y = bow*x^2 leaves the slope alone, lifts the line
    # by bow*mean(x^2) = 0.15*bow and is furthest from it at the ends, by 0.36 - 0.15 = 0.21 times bow
    stdout, stderr = transfer(tmp_path, gain, bow, cm)
    found = figures(stdout, [f"x{k}" for k in range(9)])
    assert list(found.values()) == pytest.approx(LEVELS, abs=1e-9)
    found = figures(stdout, ["gain_error_pct", "inl_mv", "intercept_mv", "cm_first_mv"])
    assert found["gain_error_pct"] == pytest.approx(100 * abs(gain - 1), abs=1e-4)
    assert found["inl_mv"] == pytest.approx(1000 * 0.21 * abs(bow), abs=1e-4)
    assert found["intercept_mv"] == pytest.approx(1000 * 0.15 * bow, abs=1e-4)
    assert found["cm_first_mv"] == pytest.approx(1000 * cm, abs=1e-4)
    assert not errors(stderr)


@pytest.mark.parametrize("cm", [0.025, -0.025])
def test_transfer_common_mode_voids(tmp_path, cm):
    stdout, stderr = transfer(tmp_path, 1.004, 0.01, cm)
    found = printed(stdout)
    assert "gain_error_pct" not in found and "inl_mv" not in found
    assert any("cm_valid" in line for line in errors(stderr))


def test_transfer_missing_output(tmp_path):
    stdout, stderr = transfer(tmp_path, 1.004, 0.01, 0.0, replace={"eoutn": ""})
    assert "gain_error_pct" not in printed(stdout)
    assert errors(stderr)


# function

def function(folder, end_errors, load_errors, cm, replace=None):
    params = {f"end_error{k + 1}": f"{value}m" for k, value in enumerate(end_errors)}
    params.update({f"load_error{k + 1}": f"{value}m" for k, value in enumerate(load_errors)})
    params["cm"] = cm
    return simulate(folder, "function.spice", params, bench_lines("function.sp"), replace)


# errors in mV; in the first case the load reading is worse, in the second the end of hold
FUNCTION_CASES = [
    ((0.3, -0.5, 0.8, -0.2), (-1.2, 0.4, 0.1, 0.6), 0.015, {"end": 0.8, "load": 1.2, "held": 1.2}),
    ((-0.9, 0.2, 0.4, -1.5), (0.5, -1.1, 0.3, 0.2), -0.015, {"end": 1.5, "load": 1.1, "held": 1.5}),
]


@pytest.mark.parametrize("end_errors, load_errors, cm, worst", FUNCTION_CASES)
def test_function_held_error(tmp_path, end_errors, load_errors, cm, worst):
    stdout, stderr = function(tmp_path, end_errors, load_errors, cm)
    found = figures(stdout, ["held_error_mv", "end_error_mv", "load_error_mv", "idd_ma", "cm_first_mv"])
    assert found["end_error_mv"] == pytest.approx(worst["end"], abs=1e-4)
    assert found["load_error_mv"] == pytest.approx(worst["load"], abs=1e-4)
    assert found["held_error_mv"] == pytest.approx(worst["held"], abs=1e-4)
    assert found["idd_ma"] == pytest.approx(1.25, abs=1e-5)
    assert found["cm_first_mv"] == pytest.approx(1000 * cm, abs=1e-4)
    assert not errors(stderr)


@pytest.mark.parametrize("cm", [0.025, -0.025])
def test_function_common_mode_voids(tmp_path, cm):
    end_errors, load_errors = FUNCTION_CASES[0][:2]
    stdout, stderr = function(tmp_path, end_errors, load_errors, cm)
    found = printed(stdout)
    assert not {"held_error_mv", "end_error_mv", "load_error_mv"} & set(found)
    assert any("cm_valid" in line for line in errors(stderr))


def test_function_missing_far_plate(tmp_path):
    end_errors, load_errors = FUNCTION_CASES[0][:2]
    stdout, stderr = function(tmp_path, end_errors, load_errors, 0, replace={"efarn": ""})
    assert any("loadd" in line for line in errors(stderr))


# offset

def offset(folder, held1, held2, cm):
    return simulate(folder, "offset.spice", {"held1": held1, "held2": held2, "cm": cm},
                    bench_lines("offset.sp"))


@pytest.mark.parametrize("held1, held2, cm, expected", [
    ("0.8m", "0.4m", 0.015, 0.6),
    ("-1.1m", "0.3m", -0.015, -0.4),
])
def test_offset_mean_of_two_holds(tmp_path, held1, held2, cm, expected):
    stdout, stderr = offset(tmp_path, held1, held2, cm)
    found = figures(stdout, ["offset_mv", "cm_first_mv"])
    assert found["offset_mv"] == pytest.approx(expected, abs=1e-5)
    assert found["cm_first_mv"] == pytest.approx(1000 * cm, abs=1e-4)
    assert not errors(stderr)


def test_offset_common_mode_voids(tmp_path):
    stdout, stderr = offset(tmp_path, "0.8m", "0.4m", -0.025)
    assert "offset_mv" not in printed(stdout)
    assert any("cm_valid" in line for line in errors(stderr))


# clkgen

PHASES = ("f1", "f1b", "f1e", "f1eb", "f2", "f2b", "f2e", "f2eb")

# crossings of vdd/2 in ns, after clk falls at 130 ns and after it rises at 155 ns; f1b lags f1 on
# its first edge and leads on its second in the first case, and the other way round in the second
CLOCK_CASES = [
    {
        "f1": (131.0, 156.9), "f1b": (131.02, 156.865), "f1e": (130.5, 156.6), "f1eb": (130.52, 156.55),
        "f2": (131.8, 155.7), "f2b": (131.79, 155.74), "f2e": (131.6, 155.3), "f2eb": (131.63, 155.26),
    },
    {
        "f1": (131.1, 156.8), "f1b": (131.06, 156.825), "f1e": (130.2, 156.6), "f1eb": (130.17, 156.61),
        "f2": (131.45, 156.2), "f2b": (131.47, 156.185), "f2e": (131.5, 155.9), "f2eb": (131.48, 155.915),
    },
]
CLOCK_ANSWERS = [
    {
        "f1e_lead_ns": 0.5, "f1_to_f2_gap_ns": 0.8, "f1_to_f2e_gap_ns": 0.6, "f2e_lead_ns": 0.4,
        "f2_to_f1_gap_ns": 1.2, "f2_to_f1e_gap_ns": 0.9, "hold_ns": 23.9, "gap_max_ns": 1.2,
        "skew_f1_ps": 35, "skew_f1e_ps": 50, "skew_f2_ps": 40, "skew_f2e_ps": 40,
    },
    {
        "f1e_lead_ns": 0.9, "f1_to_f2_gap_ns": 0.35, "f1_to_f2e_gap_ns": 0.4, "f2e_lead_ns": 0.3,
        "f2_to_f1_gap_ns": 0.6, "f2_to_f1e_gap_ns": 0.4, "hold_ns": 24.75, "gap_max_ns": 0.9,
        "skew_f1_ps": 40, "skew_f1e_ps": 30, "skew_f2_ps": 20, "skew_f2e_ps": 20,
    },
]
# first edge of f1, f1e, f2b and f2eb falls, of the others rises
FALLS_FIRST = ("f1", "f1e", "f2b", "f2eb")


def ramps(case):
    # each phase and edge has its own ramp, 100 ps to 290 ps, first and second edges swapped in
    # the second case
    first = {phase: 100 + 20 * k for k, phase in enumerate(PHASES)}
    second = {phase: 150 + 20 * k for k, phase in enumerate(PHASES)}
    return (first, second) if case == 0 else (second, first)


def clkgen(folder, case, replace=None):
    first_ramp, second_ramp = ramps(case)
    params = {"vdd": 1.8}
    for phase, (first, second) in CLOCK_CASES[case].items():
        params[f"{phase}_first"] = f"{first}n"
        params[f"{phase}_second"] = f"{second}n"
        params[f"{phase}_ramp1"] = f"{first_ramp[phase]}p"
        params[f"{phase}_ramp2"] = f"{second_ramp[phase]}p"
    return simulate(folder, "clkgen.spice", params, bench_lines("clkgen.sp"), replace)


@pytest.mark.parametrize("case", [0, 1])
def test_clkgen_timing(tmp_path, case):
    stdout, stderr = clkgen(tmp_path, case)
    answers = CLOCK_ANSWERS[case]
    found = figures(stdout, list(answers))
    for name, value in answers.items():
        assert found[name] == pytest.approx(value, abs=2e-4 if name.endswith("_ns") else 0.05), name

    # crossing instants, which the leads are taken from
    crossings = CLOCK_CASES[case]
    found = figures(stdout, [f"t_{phase}_{edge}" for phase in PHASES for edge in ("fall", "rise")])
    for phase in PHASES:
        first, second = crossings[phase]
        falls, rises = (first, second) if phase in FALLS_FIRST else (second, first)
        assert found[f"t_{phase}_fall"] == pytest.approx(falls * 1e-9, abs=1e-14), phase
        assert found[f"t_{phase}_rise"] == pytest.approx(rises * 1e-9, abs=1e-14), phase

    # 10-90 % edges, 0.8 of each linear ramp
    first_ramp, second_ramp = ramps(case)
    found = figures(stdout, [f"{phase}_{edge}_ps" for phase in PHASES for edge in ("fall", "rise")])
    for phase in PHASES:
        falls, rises = (first_ramp, second_ramp) if phase in FALLS_FIRST else (second_ramp, first_ramp)
        assert found[f"{phase}_fall_ps"] == pytest.approx(0.8 * falls[phase], abs=0.05), phase
        assert found[f"{phase}_rise_ps"] == pytest.approx(0.8 * rises[phase], abs=0.05), phase

    assert figures(stdout, ["idd_ma"])["idd_ma"] == pytest.approx(0.75, abs=1e-5)
    assert not errors(stderr)


def test_clkgen_missing_phase(tmp_path):
    stdout, stderr = clkgen(tmp_path, 0, replace={"vf2e": "vf2e f2e 0 0"})
    found = printed(stdout)
    assert not {"f1_to_f2e_gap_ns", "f2e_lead_ns"} & set(found)
    assert "f1e_lead_ns" in found


# stability

# loop gain g*R/((1 + s/p1)(1 + s/p2)), R = 20k || 20k, p1 from R and 8 + 8 pF, p2 from 1k and 1 pF
RESISTANCE = 10e3
P1 = 1 / (RESISTANCE * 16e-12)
P2 = 1 / (1e3 * 1e-12)
INPUTS = (0, 0.3, -0.3)


def two_pole(dc_gain):
    # |T(jw)| = 1 is a quadratic in w^2
    a, b = P1 * P1, P2 * P2
    u = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain * dc_gain))) / 2
    crossing = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(crossing / P1)) - math.degrees(math.atan(crossing / P2))
    w = 2 * math.pi * 1e5
    gain_db = 20 * math.log10(dc_gain / math.sqrt((1 + (w / P1) ** 2) * (1 + (w / P2) ** 2)))
    return margin, crossing / (2 * math.pi), gain_db


def dc_loop_gain(loop, leg):
    transconductance = loop["gd"] if leg["mode"] < 0 else loop["gc"]
    if leg["phase"] == "hold":
        transconductance *= loop["hold_d"] if leg["mode"] < 0 else loop["hold_c"]
    return transconductance * (1 + loop["slope"] * leg["input"]) * RESISTANCE


def stability(folder, loop, op_cm=0, op_diff=0, op_hold_only=0, replace=None):
    params = dict(loop, op_cm=op_cm, op_diff=op_diff, op_hold_only=op_hold_only)
    return simulate(folder, "stability.spice", params, bench_lines("stability.sp"), replace)


def loops_printed(stdout):
    # the figures printed right after each loop's echo line
    lines = stdout.splitlines()
    loops = {}
    for index, line in enumerate(lines):
        match = re.match(r"^input (\S+) phase (\S+) mode (\S+)$", line)
        if match:
            found = {}
            for following in lines[index + 1:index + 4]:
                figure = FIGURE.match(following)
                if not figure:
                    break
                found[figure.group(1)] = float(figure.group(2))
            loops[(float(match.group(1)), match.group(2), int(match.group(3)))] = found
    return loops


def op_errors(stdout, name):
    return [float(match) for match in re.findall(rf"^{name} = (\S+)$", stdout, re.M)]


LOOPS = [
    {"gd": 0.02, "gc": 0.008, "hold_d": 0.6, "hold_c": 1.8, "slope": 1.0},
    {"gd": 0.01, "gc": 0.025, "hold_d": 1.5, "hold_c": 0.5, "slope": -0.8},
]
ALL_LEGS = [{"input": leg, "phase": phase, "mode": mode}
            for leg in INPUTS for phase in ("sample", "hold") for mode in (-1, 1)]
LEAST = {"pm_sample_deg": ("sample", -1), "pm_hold_deg": ("hold", -1),
         "pm_cm_sample_deg": ("sample", 1), "pm_cm_hold_deg": ("hold", 1)}


@pytest.mark.parametrize("case, op_cm, op_diff", [(0, 0.008, 0), (1, 0, -0.0008)])
def test_stability_margins(tmp_path, case, op_cm, op_diff):
    loop = LOOPS[case]
    stdout, stderr = stability(tmp_path, loop, op_cm, op_diff)
    loops = loops_printed(stdout)
    for leg in ALL_LEGS:
        key = (leg["input"], leg["phase"], leg["mode"])
        assert set(loops.get(key, {})) == {"pm_deg", "gain_db", "ugf_hz"}, key
        margin, ugf_hz, gain_db = two_pole(dc_loop_gain(loop, leg))
        assert loops[key]["pm_deg"] == pytest.approx(margin, abs=0.1), key
        assert loops[key]["ugf_hz"] == pytest.approx(ugf_hz, rel=0.01), key
        assert loops[key]["gain_db"] == pytest.approx(gain_db, abs=0.01), key

    # least of the three inputs: +0.3 V in the first case, -0.3 V in the second
    found = figures(stdout, list(LEAST))
    for name, (phase, mode) in LEAST.items():
        legs = [{"input": leg, "phase": phase, "mode": mode} for leg in INPUTS]
        margins = [two_pole(dc_loop_gain(loop, leg))[0] for leg in legs]
        assert found[name] == pytest.approx(min(margins), abs=0.1), name
        assert margins.index(min(margins)) == (1 if case == 0 else 2)
    assert len(set(round(value) for value in found.values())) == 4

    # operating points off the transient by the offset times T/(1 + T) of the loop at dc
    order = [(leg, phase) for leg in INPUTS for phase in ("sample", "hold")]
    for name, offset, mode in (("op_cm_error", op_cm, 1), ("op_diff_error", op_diff, -1)):
        values = op_errors(stdout, name)
        assert len(values) == len(order), name
        for value, (leg, phase) in zip(values, order):
            gain = dc_loop_gain(loop, {"input": leg, "phase": phase, "mode": mode})
            assert value == pytest.approx(abs(offset) * gain / (1 + gain), abs=2e-6), (name, leg, phase)
    assert not errors(stderr)


@pytest.mark.parametrize("op_cm, op_diff", [(0.012, 0), (-0.012, 0), (0, 0.0012), (0, -0.0012)])
def test_stability_operating_point_gate(tmp_path, op_cm, op_diff):
    stdout, stderr = stability(tmp_path, LOOPS[0], op_cm, op_diff)
    loops = loops_printed(stdout)
    assert len(loops) == 12
    assert not any("pm_deg" in found for found in loops.values())
    assert any("op_valid" in line for line in errors(stderr))


def test_stability_operating_point_gate_in_hold_only(tmp_path):
    stdout, stderr = stability(tmp_path, LOOPS[0], op_cm=0.012, op_hold_only=1)
    loops = loops_printed(stdout)
    assert len(loops) == 12
    for (leg, phase, mode), found in loops.items():
        assert ("pm_deg" in found) == (phase == "sample"), (leg, phase, mode)
    assert any("op_valid" in line for line in errors(stderr))


def test_stability_missing_probe(tmp_path):
    stdout, stderr = stability(tmp_path, LOOPS[0], replace={"vampn": "ramp otan jn 0.001"})
    assert not any("pm_deg" in found for found in loops_printed(stdout).values())
    assert errors(stderr)


# powerdown

WAKE_LEVELS = (0.6, -0.6, 0.3, -0.3)


def held_line(name, values):
    # sample n is held from 326 + 50(n - 1) ns to 375 + 50(n - 1) ns
    points, previous = ["0 0"], 0
    for n, value in enumerate(values):
        start = 325.5 + 50 * n
        points += [f"{start}n {previous}", f"{start + 0.1}n {value}"]
        previous = value
    return f"{name} {name[1:]} 0 pwl({' '.join(points)})"


def powerdown(folder, end_errors, load_errors=None):
    # errors in mV of the 22 samples after pd falls
    load_errors = load_errors or end_errors
    levels = [WAKE_LEVELS[n % 4] for n in range(22)]
    held = [level + error / 1000 for level, error in zip(levels, end_errors)]
    far = [(end - load) / 1000 for end, load in zip(end_errors, load_errors)]
    replace = {"vheld": held_line("vheld", held), "vfar": held_line("vfar", far)}
    return simulate(folder, "powerdown.spice", {}, bench_lines("powerdown.sp"), replace)


def test_powerdown_standby_and_wakeup(tmp_path):
    stdout, stderr = powerdown(tmp_path, [20] * 6 + [-6, 3] + [1] * 14)
    found = figures(stdout, ["standby_na", "vcm_standby_na", "wakeup_periods", "last_error_mv"])
    assert found["standby_na"] == pytest.approx(37, rel=1e-4)
    assert found["vcm_standby_na"] == pytest.approx(0.2, rel=1e-4)
    assert found["wakeup_periods"] == 7
    assert found["last_error_mv"] == pytest.approx(1, abs=1e-3)


def test_powerdown_counts_the_load_reading(tmp_path):
    load = [1] * 22
    load[11] = 5.5
    stdout, stderr = powerdown(tmp_path, [1] * 22, load)
    assert figures(stdout, ["wakeup_periods"])["wakeup_periods"] == 12


def test_powerdown_undecided(tmp_path):
    stdout, stderr = powerdown(tmp_path, [1] * 21 + [8])
    assert "wakeup_periods" not in printed(stdout)
    assert any("decided" in line for line in errors(stderr))
