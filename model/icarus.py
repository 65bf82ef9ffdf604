import math
import re
import subprocess
from collections import namedtuple
from collections.abc import Mapping
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODEL = HERE / "neesa.sv"
TESTBENCH = HERE / "tb_neesa.sv"

# a word standing alone, so that a folder called errors/ in a path is not taken for a report
PROBLEM = re.compile(r"(?<![\w/.-])(error|fatal)(?![\w/.-])", re.IGNORECASE)

PARAMETER_KEYS = ("gain", "offset_v", "cubic_per_v2", "previous", "start_share", "slew_v_per_s",
                  "tau_s", "knee_share", "noise_v", "t_sample_s", "t_hold_s", "t_release_s",
                  "t_f2e_lead_s")

Record = namedtuple("Record", "period sample_time_s tracked_v held_v")


class SimulationError(RuntimeError):
    pass


def build(out_dir, model=MODEL):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    vvp = out_dir.resolve() / "tb_neesa.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), str(model), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or PROBLEM.search(log) or not vvp.is_file():
        raise SimulationError(f"{' '.join(command)} failed:\n{log}")
    return vvp


def write_params(path, values, comment="neesa model parameters"):
    delays = values["delay"]
    lines = [f"# {comment}"]
    lines += [f"{key} {float(values[key]):.9e}" for key in PARAMETER_KEYS]
    lines.append(f"delay_points {len(delays)}")
    lines += [f"delay {float(level):.9e} {float(delay):.9e}" for level, delay in delays]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_stimulus(path, period_s, periods, record_from, measure_s, input_step_s, pwl=None, tone=None):
    if (pwl is None) == (tone is None):
        raise ValueError("a stimulus takes either a pwl or a tone")
    lines = [f"period_s {period_s:.12e}", f"periods {int(periods)}", f"record_from {int(record_from)}",
             f"measure_s {measure_s:.12e}", f"input_step_s {input_step_s:.12e}"]
    if pwl is not None:
        lines.append(f"pwl {len(pwl)}")
        lines += [f"{time:.12e} {value:.12e}" for time, value in pwl]
    else:
        amplitude, frequency, phase = tone
        lines.append(f"tone {amplitude:.12e} {frequency:.12e} {phase:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def expected_periods(stimulus):
    settings = {}
    for line in Path(stimulus).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("periods", "record_from"):
            settings[fields[0]] = int(float(fields[1]))
    return settings.get("record_from"), settings.get("periods")


def read_records(out, stimulus, log):
    out = Path(out)
    if not out.is_file():
        raise SimulationError(f"no output file {out}:\n{log}")
    first, periods = expected_periods(stimulus)
    records = []
    for number, line in enumerate(out.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError("four fields expected")
            record = Record(int(fields[0]), *(float(field) for field in fields[1:]))
            if not all(math.isfinite(value) for value in record[1:]):
                raise ValueError("value not finite")
        except ValueError as problem:
            raise SimulationError(f"{out} line {number} is malformed ({problem}): {line!r}\n{log}")
        if records and record.period != records[-1].period + 1:
            raise SimulationError(f"{out} line {number}: period {record.period} out of order\n{log}")
        records.append(record)
    if first is not None and periods is not None:
        count = max(periods - first, 0)
        if len(records) != count or (records and records[0].period != first):
            raise SimulationError(f"{out} has {len(records)} records, {count} expected from period {first}\n{log}")
    return records


def run(params, stimulus, out, noise=False, seed=1, vvp=None, wave=None):
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(params, Mapping):
        params = write_params(out.with_suffix(".params"), params)
    if isinstance(stimulus, Mapping):
        stimulus = write_stimulus(out.with_suffix(".stimulus"), **stimulus)
    if vvp is None:
        vvp = build(out.parent)
    if out.exists():
        out.unlink()

    command = ["vvp", "-n", str(Path(vvp).resolve()), f"+params={Path(params).resolve()}",
               f"+stimulus={Path(stimulus).resolve()}", f"+out={out}",
               f"+noise={1 if noise else 0}", f"+seed={int(seed)}"]
    if wave is not None:
        command.append(f"+wave={Path(wave).resolve()}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=out.parent)
    log = f"{' '.join(command)}\n{result.stdout}{result.stderr}"
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}:\n{log}")
    problems = [line for line in (result.stdout + result.stderr).splitlines() if PROBLEM.search(line)]
    if problems:
        raise SimulationError(f"vvp reported {problems[0].strip()}:\n{log}")
    return read_records(out, stimulus, log)
