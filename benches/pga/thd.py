import cmath
import math
import os
import sys
from pathlib import Path

import wrdata

FILE = "thd.txt"
NAMES = ("time", "vout")
FUNDAMENTAL_HZ = 1000
HARMONICS = range(2, 6)
MIN_PERIODS = 4
COHERENCE_STEPS = 0.1
SILENT_SHARE = 1e-6
FLOOR_DB = -200.0


class DistortionError(Exception):
    pass


def read(path: Path) -> list:
    """Time and differential output of thd.txt."""
    return wrdata.read(path, NAMES, DistortionError, uniform=True)


def window(times: list) -> tuple[int, int]:
    """(periods, samples a period) of the longest run of whole fundamental
    periods from the first sample. Every period must be a whole number of
    steps, so that the window is coherent."""
    period = 1 / FUNDAMENTAL_HZ
    step = (times[-1] - times[0]) / (len(times) - 1)
    samples = round(period / step)
    if samples <= 2 * HARMONICS[-1]:
        raise DistortionError(f"a step of {step:g} s gives {samples} samples a period, "
                              f"too few for harmonic {HARMONICS[-1]}")
    periods = len(times) // samples

    # the error of one period adds up over the window
    miss = periods * abs(samples * step - period)
    if miss > COHERENCE_STEPS * step:
        raise DistortionError(f"a step of {step:g} s does not divide the period of {period:g} s, "
                              f"{periods} periods of {samples} samples miss the window by {miss / step:.3f} steps")
    if periods < MIN_PERIODS:
        raise DistortionError(f"the samples hold {periods} whole periods of {FUNDAMENTAL_HZ} Hz, "
                              f"{MIN_PERIODS} or more are needed")
    return periods, samples


def amplitudes(values: list, periods: int, samples: int) -> list:
    """Peak amplitude in V of the fundamental and of each of HARMONICS, from a
    single-bin DFT over the first periods * samples values."""
    count = periods * samples
    found = []
    for harmonic in (1, *HARMONICS):
        turn = -2j * math.pi * harmonic / samples
        total = sum(value * cmath.exp(turn * index) for index, value in enumerate(values[:count]))
        found.append(2 * abs(total) / count)
    return found


def decibels(ratio: float) -> float:
    if ratio <= 10 ** (FLOOR_DB / 20):
        return FLOOR_DB
    return 20 * math.log10(ratio)


def distortion(found: list) -> float:
    """THD in dB of the amplitudes of the fundamental and the harmonics."""
    fundamental, *harmonics = found
    return decibels(math.sqrt(sum(amplitude ** 2 for amplitude in harmonics)) / fundamental)


def judge(times: list, values: list) -> tuple[int, list]:
    """(periods, amplitudes) of one file."""
    periods, samples = window(times)
    found = amplitudes(values, periods, samples)

    # below a millionth of the largest sample the fundamental is rounding
    # left over from an offset or the clock's ripple, not a tone
    largest = max(abs(value) for value in values[:periods * samples])
    if found[0] <= SILENT_SHARE * largest:
        raise DistortionError(f"no fundamental at {FUNDAMENTAL_HZ} Hz, {found[0] * 1e3:.3g} mV "
                              f"against samples of up to {largest * 1e3:.3g} mV")
    return periods, found


def main(argv=None) -> int:
    """Reads thd.txt in SIGNOFF_DIR and prints thd_db and swing_mvpp. A file
    it cannot read or judge exits 1 and prints no figure."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("thd: takes no arguments", file=sys.stderr)
        return 1
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE
    try:
        columns = read(path)
    except DistortionError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    try:
        periods, found = judge(*columns)
    except DistortionError as error:
        print(f"thd: {path}: {error}", file=sys.stderr)
        return 1

    fundamental, *harmonics = found
    levels = ", ".join(f"H{harmonic} {decibels(amplitude / fundamental):.2f} dBc"
                       for harmonic, amplitude in zip(HARMONICS, harmonics))
    print(f"thd: {periods} periods, fundamental {fundamental * 1e3:.3f} mV peak, {levels}", file=sys.stderr)
    print(f"thd_db = {distortion(found):.3f}")
    print(f"swing_mvpp = {2 * fundamental * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
