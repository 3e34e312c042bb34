import cmath
import math
import os
import sys
from pathlib import Path

TONES_HZ = (100, 200, 300, 500, 800, 1300, 2000, 3200, 5000, 8000, 12800, 20000)


class ToneError(Exception):
    pass


def read(path: Path) -> tuple[list, list, list]:
    """Time, differential input and differential output of tones.txt, which
    the deck writes with wrdata on one scale column."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ToneError(f"{path}: cannot be read ({error})") from None
    times, inputs, outputs = [], [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise ToneError(f"{path}:{number}: {len(words)} columns, expected time, input and output")
        try:
            time, source, result = (float(word) for word in words)
        except ValueError:
            raise ToneError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in (time, source, result)):
            raise ToneError(f"{path}:{number}: not a finite number: {line.strip()}")
        times.append(time)
        inputs.append(source)
        outputs.append(result)
    if len(times) < 16:
        raise ToneError(f"{path}: {len(times)} samples, too few for a window")
    return times, inputs, outputs


def gains(times: list, inputs: list, outputs: list, tones=TONES_HZ) -> list:
    """Gain in dB at each tone over the longest run of the samples, on their
    uniform step, that holds whole periods of every tone."""
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs(b - a - step) > 1e-3 * step for a, b in zip(times, times[1:])):
        raise ToneError("the samples are not on a uniform time step")
    common = 1 / math.gcd(*tones)
    periods = math.floor((times[-1] - times[0] + step) / common + 1e-6)
    if periods < 1:
        raise ToneError(f"the samples span {times[-1] - times[0] + step:g} s, less than the tones' common period of {common:g} s")
    count = round(periods * common / step)
    if abs(count * step - periods * common) > 1e-3 * step:
        raise ToneError(f"a step of {step:g} s does not divide the window of {periods * common:g} s")
    times, inputs, outputs = times[:count], inputs[:count], outputs[:count]
    found = []
    for tone in tones:
        source = sum(value * cmath.exp(-2j * math.pi * tone * (time - times[0])) for time, value in zip(times, inputs))
        result = sum(value * cmath.exp(-2j * math.pi * tone * (time - times[0])) for time, value in zip(times, outputs))
        if abs(source) == 0:
            raise ToneError(f"no input at {tone} Hz")
        if abs(result) == 0:
            raise ToneError(f"no output at {tone} Hz")
        found.append(20 * math.log10(abs(result) / abs(source)))
    return found


def _crossing(low: tuple, high: tuple, level: float) -> float:
    """Frequency where the gain passes level between two (frequency, dB) points, linear in log frequency."""
    (f1, g1), (f2, g2) = low, high
    share = (level - g1) / (g2 - g1)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))


def band(tones, levels) -> tuple[float, float, float]:
    """(gain at the centre in dB, lower and upper -3 dB frequencies) of a band-pass
    response sampled at the tones."""
    if len(tones) != len(levels) or len(tones) < 3:
        raise ToneError("a band needs three tones or more, one gain each")
    peak = max(range(len(levels)), key=lambda index: (levels[index], -index))
    level = levels[peak] - 3
    lower = [index for index in range(peak) if levels[index] < level]
    upper = [index for index in range(peak + 1, len(levels)) if levels[index] < level]
    if not lower:
        raise ToneError(f"no tone below {tones[peak]} Hz falls 3 dB under the peak of {levels[peak]:.2f} dB")
    if not upper:
        raise ToneError(f"no tone above {tones[peak]} Hz falls 3 dB under the peak of {levels[peak]:.2f} dB")
    first, last = lower[-1], upper[0]
    f_low = _crossing((tones[first], levels[first]), (tones[first + 1], levels[first + 1]), level)
    f_high = _crossing((tones[last - 1], levels[last - 1]), (tones[last], levels[last]), level)
    centre = math.sqrt(f_low * f_high)
    for index in range(len(tones) - 1):
        if tones[index] <= centre <= tones[index + 1]:
            share = math.log(centre / tones[index]) / math.log(tones[index + 1] / tones[index])
            return levels[index] + share * (levels[index + 1] - levels[index]), f_low, f_high
    raise ToneError(f"the centre at {centre:.1f} Hz lies outside the tones")


def report(gain: float, f_low: float, f_high: float, suffix: str = "") -> None:
    """Prints a band's three figures, their names carrying the suffix."""
    print(f"gain{suffix or '_db'} = {gain:.4f}")
    print(f"f_low{suffix}_hz = {f_low:.2f}")
    print(f"f_high{suffix}_hz = {f_high:.1f}")


def main(argv=None) -> int:
    """With no argument, reads tones.txt in SIGNOFF_DIR and prints gain_db,
    f_low_hz and f_high_hz; with names, reads tones_NAME.txt for each and
    prints gain_NAME, f_low_NAME_hz and f_high_NAME_hz. A file it cannot read
    or a band whose edges it cannot find exits non-zero."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = [(f"tones_{name}.txt", f"_{name}") for name in argv] or [("tones.txt", "")]
    found = []
    for file, suffix in runs:
        try:
            times, inputs, outputs = read(folder / file)
            found.append((suffix, band(TONES_HZ, gains(times, inputs, outputs))))
        except ToneError as error:
            print(f"tones: {error}", file=sys.stderr)
            return 1
    for suffix, figures in found:
        report(*figures, suffix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
