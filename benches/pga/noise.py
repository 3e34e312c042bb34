import math
import os
import sys
from pathlib import Path

import decks
import wrdata

SPECTRUM = "noise_spectrum.txt"
TRANSFER = "noise_transfer.txt"
STEP = "noise_step.txt"
DECKS = ("noise.sp", "noise_step.sp")

BOLTZMANN = 1.380649e-23
VG_LIMIT_MV = 20.0
FAILING_UVRMS = 1000000
FIT_DELAYS_S = (0.2e-3, 0.7e-3, 1.2e-3)


class NoiseError(Exception):
    pass


def read(path: Path, names: tuple) -> list:
    """The columns of a noise file, one list per name."""
    return wrdata.read(path, names, NoiseError)



def onset(currents: list) -> int:
    """Index of the first sample whose current is more than half the last one's."""
    if currents[-1] <= 0:
        raise NoiseError(f"{STEP}: the last sample's current of {currents[-1]:g} A is not positive")
    return next(index for index, current in enumerate(currents) if current > currents[-1] / 2)


def reff(times: list, outputs: list, currents: list) -> tuple[float, float]:
    """(R_eff in ohm, tau in s) from the clocked step response, one sample a
    period: the settled shift of the output over 2 I, its end found from an
    exponential through three samples after the step."""
    step = (times[-1] - times[0]) / (len(times) - 1)
    if any(abs(b - a - step) > 1e-3 * step for a, b in zip(times, times[1:])):
        raise NoiseError(f"{STEP}: the samples are not on a uniform time step")
    start = onset(currents)
    if start < 2:
        raise NoiseError(f"{STEP}: {start} samples before the step at {times[start]:g} s, two or more are needed")
    level = sum(outputs[:start]) / start

    picks = []
    for delay in FIT_DELAYS_S:
        target = times[start] + delay
        if target > times[-1] + 1e-3 * step:
            raise NoiseError(f"{STEP}: the file ends at {times[-1]:g} s, before {target:g} s, {delay * 1e3:g} ms after the step")
        picks.append(min(range(start, len(times)), key=lambda index: abs(times[index] - target)))
    (t1, t2, _), (v1, v2, v3) = ([times[index] for index in picks], [outputs[index] for index in picks])

    # a flat or rising output gives no ratio between 0 and 1
    d1, d2 = v2 - v1, v3 - v2
    ratio = d2 / d1 if d1 else math.inf
    if not 0 < ratio < 1:
        raise NoiseError(f"{STEP}: the output does not decay after the step (ratio {ratio:g} of its later to its earlier change)")
    settled = v1 + d1 / (1 - ratio)
    resistance = (settled - level) / (2 * currents[-1])
    if resistance <= 0:
        raise NoiseError(f"{STEP}: R_eff of {resistance:g} ohm, the output settles {settled - level:+g} V the wrong way")
    return resistance, (t2 - t1) / math.log(1 / ratio)


def kelvin(text) -> float:
    """SIGNOFF_TEMP in deg C as kelvin."""
    if text is None:
        raise NoiseError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not math.isfinite(celsius) or celsius + 273.15 <= 0:
        raise NoiseError(f"SIGNOFF_TEMP of {text!r} is not a temperature")
    return celsius + 273.15


def trapezoid(xs: list, ys: list) -> float:
    return sum((x2 - x1) * (y1 + y2) / 2 for x1, x2, y1, y2 in zip(xs, xs[1:], ys, ys[1:]))


def noise(spectrum: list, transfer: list, resistance: float, temperature: float) -> tuple[float, float]:
    """(amplifier and R_I part, switched strings' part) of the input noise in
    V^2: the spectrum as it stands, and 4kT/R_eff on each virtual ground
    through |Z| / |H|."""
    frequencies, densities = spectrum[:2]
    grid, gains, transimpedances = transfer[:3]
    if len(grid) != len(frequencies):
        raise NoiseError(f"{TRANSFER} has {len(grid)} frequencies, {SPECTRUM} {len(frequencies)}")
    for index, (ours, theirs) in enumerate(zip(grid, frequencies)):
        if abs(ours - theirs) > 1e-6 * abs(theirs):
            raise NoiseError(f"point {index + 1} lies at {ours:g} Hz in {TRANSFER} and at {theirs:g} Hz in {SPECTRUM}")
    for frequency, gain in zip(grid, gains):
        if gain <= 0:
            raise NoiseError(f"{TRANSFER}: the gain |H| at {frequency:g} Hz is {gain:g}")

    current = 4 * BOLTZMANN * temperature / resistance
    amplifier = trapezoid(frequencies, [density ** 2 for density in densities])
    switched = trapezoid(frequencies, [2 * current * (z / h) ** 2 for z, h in zip(transimpedances, gains)])
    return amplifier, switched


def simulate(folder: Path, environment=os.environ) -> None:
    """Runs the two decks side by side, each in its own folder, with the
    corner's header and netlist. .noise does not run with KLU, and the
    clocked step takes hours after extraction without it, so they are two
    runs."""
    written = {Path(name).stem: decks.write(name, environment, NoiseError) for name in DECKS}
    decks.run(written, folder, NoiseError)


def main(argv=None) -> int:
    """Reads the three noise files in SIGNOFF_DIR and prints vin_uvrms and
    reff_mohm; vin_uvrms is 1000000 when the virtual grounds sit more than
    20 mV from vcm. Input it cannot judge exits 1 and prints no figure.
    With --simulate it runs the decks first."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv not in ([], ["--simulate"]):
            raise NoiseError(f"unknown arguments {' '.join(argv)}")
        if argv:
            simulate(folder)
        temperature = kelvin(os.environ.get("SIGNOFF_TEMP"))
        spectrum = read(folder / SPECTRUM, ("frequency", "inoise"))
        transfer = read(folder / TRANSFER, ("frequency", "|H|", "|Z|", "vg_mv"))
        resistance, tau = reff(*read(folder / STEP, ("time", "output", "current")))
        amplifier, switched = noise(spectrum, transfer, resistance, temperature)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"noise: amplifier and R_I {math.sqrt(amplifier) * 1e6:.2f} uVrms, switched strings "
          f"{math.sqrt(switched) * 1e6:.2f} uVrms, tau {tau * 1e3:.3f} ms", file=sys.stderr)
    offset = max(transfer[3], key=abs)
    if abs(offset) > VG_LIMIT_MV:
        print(f"noise: the virtual grounds sit {offset:+.1f} mV from vcm, past {VG_LIMIT_MV:g} mV, "
              "so .noise linearised an operating point the circuit does not hold", file=sys.stderr)
        print(f"vin_uvrms = {FAILING_UVRMS}")
    else:
        print(f"vin_uvrms = {math.sqrt(amplifier + switched) * 1e6:.3f}")
    print(f"reff_mohm = {resistance / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
