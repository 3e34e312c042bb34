import cmath
import math
import os
import sys
from pathlib import Path

import wrdata

CODES = range(5)
NAMES = ("frequency", "real T", "imaginary T", "vg_mv")
STATES = ("closed", "open")
LOW_CODE = 4
VG_LIMIT_MV = 20.0
MIN_POINTS = 10
FAIL_DEG = -180.0


class LoopError(Exception):
    pass


def read(path: Path) -> tuple[list, list, float]:
    """Frequencies, return ratio T and vg_mv of loop_c{code}_{state}.txt."""
    frequencies, reals, imaginaries, offsets = wrdata.read(path, NAMES, LoopError)
    if len(frequencies) < MIN_POINTS:
        raise LoopError(f"{path}: {len(frequencies)} points, too few for a sweep")
    if frequencies[0] <= 0:
        raise LoopError(f"{path}: point 1: frequency {frequencies[0]:g} Hz is not positive")
    values = [complex(real, imaginary) for real, imaginary in zip(reals, imaginaries)]
    for number, (value, offset) in enumerate(zip(values, offsets), 1):
        if value == 0:
            raise LoopError(f"{path}: point {number}: T is zero, so it has no phase")
        if abs(offset - offsets[0]) > 1e-9 * max(1.0, abs(offsets[0])):
            raise LoopError(f"{path}: point {number}: vg_mv of {offset:g} differs from {offsets[0]:g} at the first point")
    return frequencies, values, offsets[0]


def phases(values: list) -> list:
    """Phase of T in degrees along the sweep, unwrapped from the bottom
    point's phase in (-180, 180]."""
    first = math.degrees(cmath.phase(values[0]))
    found = [180.0 if first == -180.0 else first]
    for before, value in zip(values, values[1:]):
        found.append(found[-1] + math.degrees(cmath.phase(value / before)))
    return found


def crossings(frequencies: list, values: list) -> list:
    """(frequency, unwrapped phase) at every falling unity crossing of |T|,
    both interpolated linearly in log frequency, the level in dB."""
    angles = phases(values)
    found = []
    for index in range(len(values) - 1):
        above, below = abs(values[index]), abs(values[index + 1])
        if above >= 1 > below:
            high, low = 20 * math.log10(above), 20 * math.log10(below)
            share = high / (high - low)
            frequency = math.exp(math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index]))
            found.append((frequency, angles[index] + share * (angles[index + 1] - angles[index])))
    return found


def judge(frequencies: list, values: list, vg_mv: float) -> tuple:
    """(unity-gain frequency in Hz or None, margin in deg, reason) of one run.
    The unity-gain frequency is that of the crossing with the least margin.
    A run it cannot pass reads FAIL_DEG with the reason, otherwise the reason is empty."""
    # a margin past 180 either way is an unstable loop, never one wrapped round
    found = [(frequency, 180 + phase) for frequency, phase in crossings(frequencies, values)]
    worst = min(found, key=lambda entry: entry[1] if -180 <= entry[1] <= 180 else FAIL_DEG, default=None)
    ugf = worst[0] if worst else None
    bottom = phases(values[:1])[0]
    if abs(vg_mv) > VG_LIMIT_MV:
        return ugf, FAIL_DEG, f"virtual grounds {vg_mv:.2f} mV from vcm, past {VG_LIMIT_MV:g} mV"
    if abs(bottom) > 90:
        return ugf, FAIL_DEG, f"phase of {bottom:.1f} deg at {frequencies[0]:g} Hz, positive feedback"
    if abs(values[0]) < 1:
        return ugf, FAIL_DEG, f"|T| of {abs(values[0]):.3g} at {frequencies[0]:g} Hz, below 1"
    if worst is None:
        return None, FAIL_DEG, "no falling unity crossing"
    if not -180 <= worst[1] <= 180:
        return ugf, FAIL_DEG, f"margin of {worst[1]:.1f} deg at {ugf / 1e3:.3f} kHz, unstable"
    return ugf, worst[1], ""


def main(argv=None) -> int:
    """Reads the ten loop_c{code}_{state}.txt in SIGNOFF_DIR and prints pm_deg,
    the lesser margin of the two states at the -12 dB code, and pm_min_deg, the
    least of all ten. A file it cannot read exits non-zero and prints no figure."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("loop: takes no arguments", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {}
    for code in CODES:
        for state in STATES:
            try:
                runs[code, state] = read(folder / f"loop_c{code}_{state}.txt")
            except LoopError as error:
                print(f"loop: {error}", file=sys.stderr)
                return 1

    margins = {}
    for (code, state), (frequencies, values, vg_mv) in runs.items():
        ugf, margin, reason = judge(frequencies, values, vg_mv)
        margins[code, state] = margin
        unity = "none" if ugf is None else f"{ugf / 1e3:.3f} kHz"
        note = f" ({reason})" if reason else ""
        print(f"loop: code {code}, strings {state}: vg {vg_mv:.2f} mV, ugf {unity}, margin {margin:.2f} deg{note}", file=sys.stderr)

    print(f"pm_deg = {min(margins[LOW_CODE, state] for state in STATES):.2f}")
    print(f"pm_min_deg = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
