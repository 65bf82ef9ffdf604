import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
DEVICE_PREFIX = "onoise_total.m."
# the flip gates conduct inside the hold loop, and the other sampler gates are off in hold
SAMPLE_PATHS = ("xota.", "xring.xbias.")
HOLD_PATHS = ("xota.", "xring.xbias.", "xring.xsampler.")
ENTRY = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE)


class NoiseError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: can't be read ({error.strerror})") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: '{text}' is not finite")
    return value


def read_entries(path):
    entries = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = ENTRY.match(line)
        if not match:
            raise NoiseError(f"{path}:{line_number}: expected 'name = value', got '{line.strip()}'")
        name, text = match.groups()
        entries[name] = number(text, f"{path}:{line_number}: {name}")
    return entries


def counted_devices(entries, paths):
    # a sub-generator (.id, .1overf, .rd) is an entry whose parent name is an entry too
    devices = {}
    for name, value in entries.items():
        if not name.startswith(DEVICE_PREFIX) or name.rsplit(".", 1)[0] in entries:
            continue
        path = name[len(DEVICE_PREFIX):]
        if path.startswith(paths):
            devices[path] = value
    if not any(path.startswith(paths[0]) for path in devices):
        raise NoiseError(f"no {paths[0]} devices among the {DEVICE_PREFIX} entries")
    return devices


def noise_power(entries, paths):
    return sum(value ** 2 for value in counted_devices(entries, paths).values())


def read_log_figures(path, names):
    found = {}
    for line in read_text(path).splitlines():
        match = ENTRY.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    return {name: number(found[name], f"{path}: {name}") for name in names}


def read_temperature(path):
    for line in read_text(path).splitlines():
        match = TEMPERATURE.match(line)
        if match:
            return number(match.group(1), f"{path}: .temp")
    raise NoiseError(f"{path}: no .temp line")


def noise_terms(sample_power, hold_power, cs_pf, temp_c):
    if cs_pf <= 0:
        raise NoiseError(f"cs_pf = {cs_pf}, expected a positive capacitance")
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")

    ktc = math.sqrt(2 * BOLTZMANN * kelvin / (cs_pf * 1e-12))
    sample = math.sqrt(sample_power)
    hold = math.sqrt(hold_power)
    total = math.sqrt(ktc ** 2 + sample ** 2 + hold ** 2)
    return {"noise_uv": 1e6 * total, "noise_ktc_uv": 1e6 * ktc,
            "noise_sample_uv": 1e6 * sample, "noise_hold_uv": 1e6 * hold}


def run_terms(folder):
    folder = Path(folder)
    sample_power = noise_power(read_entries(folder / "noise_sample.txt"), SAMPLE_PATHS)
    hold_power = noise_power(read_entries(folder / "noise_hold.txt"), HOLD_PATHS)
    figures = read_log_figures(folder / "run.log", ["cs_pf"])
    temp_c = read_temperature(folder / "run.sp")
    return noise_terms(sample_power, hold_power, figures["cs_pf"], temp_c)


def main():
    try:
        terms = run_terms(os.environ.get("SIGNOFF_DIR") or ".")
    except NoiseError as error:
        sys.exit(f"noise: {error}")

    for name, value in terms.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
