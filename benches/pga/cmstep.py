import os
import sys
from pathlib import Path

import wrdata

CODES = range(5)
NAMES = ("time", "ocm", "target")
PERIOD_S = 20e-6
WINDOW_PERIODS = 5
DRIFT_PERIODS = 2
DRIFT_SHARE = 0.01
TRACK_SHARE = 0.10
FAILING_PCT = 1000.0


class StepError(Exception):
    pass


def read(path: Path) -> list:
    """Time, ocm and target of cmstep_c{code}.txt."""
    return wrdata.read(path, NAMES, StepError, uniform=True)



def mean(values: list) -> float:
    return sum(values) / len(values)


def judge(times: list, ocm: list, target: list) -> tuple:
    """(before, after and peak of ocm in V above the initial target, overshoot
    in %, reason) of one run. A run that drifts before the step or does not
    track it reads FAILING_PCT with the reason, otherwise the reason is empty."""
    initial = target[0]
    size = target[-1] - initial
    if size <= 0:
        raise StepError(f"no step, the target moves {size * 1e3:+.3f} mV from the first sample to the last")
    start = next(index for index, value in enumerate(target) if value > initial + size / 2)

    step = times[1] - times[0]
    period = round(PERIOD_S / step)
    if period < 1 or abs(period * step - PERIOD_S) > 1e-3 * step:
        raise StepError(f"a step of {step:g} s does not divide the clock period of {PERIOD_S:g} s")
    window = WINDOW_PERIODS * period
    if start < window:
        raise StepError(f"the step at {times[start]:g} s comes less than {WINDOW_PERIODS * PERIOD_S * 1e6:g} us after the start")
    if len(times) - start < period:
        raise StepError(f"the file ends less than one clock period after the step at {times[start]:g} s")

    # the halves of the window are cut to whole clock periods, its first two
    # and its last two, so the clock's ripple drops out of both means
    before = mean(ocm[start - window:start])
    early = mean(ocm[start - window:start - window + DRIFT_PERIODS * period])
    late = mean(ocm[start - DRIFT_PERIODS * period:start])
    after = mean(ocm[-period:])
    peak = max(ocm[start:])

    reasons = []
    if abs(late - early) > DRIFT_SHARE * size:
        reasons.append(f"drifts {(late - early) * 1e3:+.3f} mV before the step")
    if abs(after - before - size) > TRACK_SHARE * size:
        reasons.append(f"unsettled, moves {(after - before) * 1e3:+.3f} mV for a step of {size * 1e3:.3f} mV")
    overshoot = FAILING_PCT if reasons else 100 * (peak - after) / (after - before)
    return before - initial, after - initial, peak - initial, overshoot, ", ".join(reasons)


def main(argv=None) -> int:
    """Reads the five cmstep_c{code}.txt in SIGNOFF_DIR and prints
    overshoot_pct, the greatest of the five codes. A file it cannot read or
    judge exits 1 and prints no figure."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("cmstep: takes no arguments", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = {}
    for code in CODES:
        path = folder / f"cmstep_c{code}.txt"
        try:
            columns = read(path)
        except StepError as error:
            print(f"cmstep: {error}", file=sys.stderr)
            return 1
        try:
            runs[code] = judge(*columns)
        except StepError as error:
            print(f"cmstep: {path}: {error}", file=sys.stderr)
            return 1

    for code, (before, after, peak, overshoot, reason) in runs.items():
        note = f" ({reason})" if reason else ""
        print(f"cmstep: code {code}: before {before * 1e3:+.3f} mV, after {after * 1e3:+.3f} mV, "
              f"peak {peak * 1e3:+.3f} mV, overshoot {overshoot:.2f} %{note}", file=sys.stderr)
    print(f"overshoot_pct = {max(run[3] for run in runs.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
