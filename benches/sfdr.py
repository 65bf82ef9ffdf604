import math
import os
import sys
from pathlib import Path

import numpy as np

SAMPLES = 64
SIGNAL_BIN = 7


class HeldError(Exception):
    pass


def read_held(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HeldError(f"{path}: can't be read ({error.strerror})") from error

    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise HeldError(f"{path}:{number}: expected 'index value', got '{line.strip()}'")
        try:
            values.append(float(fields[1]))
        except ValueError:
            raise HeldError(f"{path}:{number}: '{fields[1]}' is not a number") from None

    held = np.array(values)
    if held.size != SAMPLES:
        raise HeldError(f"{path}: {held.size} samples, expected {SAMPLES}")
    if not np.all(np.isfinite(held)):
        raise HeldError(f"{path}: sample {int(np.argmin(np.isfinite(held)))} is not finite")
    return held


def power_spectrum(held):
    spectrum = np.abs(np.fft.rfft(held)) ** 2
    spectrum[1:(len(held) + 1) // 2] *= 2
    return spectrum


def signal_and_sfdr(held):
    spectrum = power_spectrum(np.asarray(held, dtype=float))[1:]
    signal = int(np.argmax(spectrum))
    if spectrum[signal] == 0:
        raise HeldError("no signal away from DC")
    spur = np.max(np.delete(spectrum, signal))
    sfdr = math.inf if spur == 0 else 10 * math.log10(spectrum[signal] / spur)
    return signal + 1, sfdr


def sfdr_db(held):
    return signal_and_sfdr(held)[1]


def main():
    path = Path(os.environ.get("SIGNOFF_DIR") or ".", "held.dat")
    try:
        signal, sfdr = signal_and_sfdr(read_held(path))
    except HeldError as error:
        sys.exit(f"sfdr: {error}")

    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sfdr_signal_bin = {signal}")

    # a tone in any other bin means the deck did not sample coherently and the figure is void
    if signal != SIGNAL_BIN:
        sys.exit(f"sfdr: the signal is in bin {signal}, expected {SIGNAL_BIN}")


if __name__ == "__main__":
    main()
