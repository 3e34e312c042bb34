import os
import sys
from pathlib import Path

import decks
import wrdata

RUNS = (("powerup", "startup_powerup.txt"), ("code", "startup_code.txt"))
SETTINGS = {"powerup": {"POWERED": 0, "CODE": 0, "STEP": 1, "STOP": "15m"},
            "code": {"POWERED": 1, "CODE": 1, "STEP": "0.6m", "STOP": "7.6m"}}
NAMES = ("time", "outp", "outn", "vgp", "vgn", "vcm", "gain2")
TERMS = ("outp - vcm", "outn - vcm", "outp - outn", "vg - vcm")
LIMIT_V = 20e-3
WINDOW_S = 100e-6
TAIL_S = 1e-3
FAILING_MS = 15.0


class StartupError(Exception):
    pass


def read(path: Path) -> list:
    """The seven columns of a startup file."""
    return wrdata.read(path, NAMES, StartupError, uniform=True)



def errors(outp: list, outn: list, vgp: list, vgn: list, vcm: list) -> list:
    """The four error terms in V at each sample, in the order of TERMS."""
    return [(abs(p - c), abs(n - c), abs(p - n), abs((gp + gn) / 2 - c))
            for p, n, gp, gn, c in zip(outp, outn, vgp, vgn, vcm)]


def reference(gain2: list) -> int:
    """Index of the first sample at which gain2 falls below half its first sample's value."""
    if gain2[0] <= 0:
        raise StartupError(f"gain2 starts at {gain2[0]:g} V, so it has no fall to find")
    found = next((index for index, value in enumerate(gain2) if value < gain2[0] / 2), None)
    if found is None:
        raise StartupError(f"gain2 never falls below half its first sample's {gain2[0]:g} V")
    if found == len(gain2) - 1:
        raise StartupError("gain2 falls at the last sample, which leaves nothing to judge")
    return found


def settle(times: list, terms: list, start: int = 0, settled_before: bool = False) -> tuple:
    """(settling time in ms from sample start, term last past the limit or
    None, greatest error in V over the last 1 ms, reason). A run past the limit
    at its last sample, or within 100 us before start when settled_before is
    asked for, reads FAILING_MS with the reason."""
    tolerance = 1e-3 * (times[1] - times[0])
    worst = [max(row) for row in terms]
    tail = max(error for time, error in zip(times, worst) if time >= times[-1] - TAIL_S - tolerance)

    def named(index):
        return TERMS[max(range(len(TERMS)), key=lambda term: terms[index][term])]

    if settled_before:
        if times[start] - times[0] < WINDOW_S - tolerance:
            raise StartupError(f"the step at {times[start]:g} s comes less than {WINDOW_S * 1e6:g} us after the start")
        early = [index for index in range(start)
                 if times[index] >= times[start] - WINDOW_S - tolerance and worst[index] > LIMIT_V]
        if early:
            last = early[-1]
            return FAILING_MS, named(last), tail, f"not settled before the step, {worst[last] * 1e3:.2f} mV at {times[last] * 1e3:.3f} ms"

    late = [index for index in range(start, len(times)) if worst[index] > LIMIT_V]
    if not late:
        return 0.0, None, tail, ""
    last = late[-1]
    if last == len(times) - 1:
        return FAILING_MS, named(last), tail, f"never settled, {worst[last] * 1e3:.2f} mV at the last sample"
    return (times[last] - times[start]) * 1e3, named(last), tail, ""


def judge(columns: list, stepped: bool) -> tuple:
    """settle() of one run's columns, from the first sample or, when stepped, from gain2's fall."""
    times, outp, outn, vgp, vgn, vcm, gain2 = columns
    start = reference(gain2) if stepped else 0
    return settle(times, errors(outp, outn, vgp, vgn, vcm), start, stepped)


def simulate(folder: Path, environment=os.environ) -> None:
    """Runs the power-up and the code step side by side, each in its own
    folder, and leaves startup_powerup.txt and startup_code.txt in folder."""
    written = {name: decks.write("startup.sp", environment, StartupError, {**values, "RUN": name})
               for name, values in SETTINGS.items()}
    decks.run(written, folder, StartupError)


def main(argv=None) -> int:
    """Reads startup_powerup.txt and startup_code.txt in SIGNOFF_DIR and prints
    settle_ms once for each, power-up first, after running the decks with
    --simulate. A failed run or a file it cannot read or judge exits 1 and
    prints no figure."""
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--simulate"]):
        print(f"startup: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 1
    if argv:
        try:
            simulate(Path(os.environ.get("SIGNOFF_DIR", ".")))
        except StartupError as error:
            print(f"startup: {error}", file=sys.stderr)
            return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = []
    for name, file in RUNS:
        path = folder / file
        try:
            columns = read(path)
        except StartupError as error:
            print(f"startup: {error}", file=sys.stderr)
            return 1
        try:
            found.append((name, judge(columns, stepped=name == "code")))
        except StartupError as error:
            print(f"startup: {path}: {error}", file=sys.stderr)
            return 1

    for name, (milliseconds, term, tail, reason) in found:
        last = f"{term} last past {LIMIT_V * 1e3:g} mV" if term else f"nothing past {LIMIT_V * 1e3:g} mV"
        note = f" ({reason})" if reason else ""
        print(f"startup: {name}: {milliseconds:.3f} ms, {last}, at most {tail * 1e3:.2f} mV over the last "
              f"{TAIL_S * 1e3:g} ms{note}", file=sys.stderr)
    for name, (milliseconds, *_) in found:
        print(f"settle_ms = {milliseconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
