import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cmstep", ROOT / "benches" / "pga" / "cmstep.py")
cmstep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cmstep)

STEP = 0.5e-6
SIZE = 20e-3
DAMPING = 5e4
RING = 2 * math.pi / 40e-6


def waveform(step_at=300e-6, end=800e-6, size=SIZE, damping=DAMPING, ring=RING, drift=0.0, track=1.0,
             ripple=0.0, phase=0.0) -> list:
    """A target stepping by size at step_at and an ocm ringing after it.
    drift lifts ocm over the earlier half of the 100 us before the step, track
    scales its settled move, ripple is the amplitude of a 50 kHz sine on it."""
    start = round(step_at / STEP)
    times = [index * STEP for index in range(round(end / STEP) + 1)]
    target, ocm = [], []
    for index, time in enumerate(times):
        level = 0.6 + ripple * math.sin(2 * math.pi * 50e3 * time + phase)
        if start - 200 <= index < start - 100:
            level += drift
        if index >= start:
            elapsed = time - times[start]
            level += size * track * (1 - math.exp(-damping * elapsed) * math.cos(ring * elapsed))
        target.append(0.6 + (size if index >= start else 0.0))
        ocm.append(level)
    return [times, ocm, target]


def hand_overshoot(damping=DAMPING, ring=RING) -> float:
    # the first peak of 1 - exp(-a t) cos(w t) lies where tan(w t) = -a / w
    angle = math.atan(damping / ring)
    return 100 * math.exp(-damping * (math.pi - angle) / ring) * math.cos(angle)


def write(path: Path, columns) -> Path:
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns)))
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Writes the five files, the given codes' own waveforms and a plain one
    for the rest, and runs main."""
    def go(**runs):
        for code in cmstep.CODES:
            write(tmp_path / f"cmstep_c{code}.txt", runs.get(f"c{code}") or waveform())
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        return cmstep.main([])
    return go


def figures(capsys):
    captured = capsys.readouterr()
    return dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


def test_overshoot_of_a_damped_ring_by_hand():
    expected = hand_overshoot()
    assert expected == pytest.approx(38.67, abs=0.01)
    before, after, peak, overshoot, reason = cmstep.judge(*waveform())
    assert reason == ""
    assert before == pytest.approx(0, abs=1e-9) and after == pytest.approx(SIZE, rel=1e-6)
    assert overshoot == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("step_at", [120e-6, 300e-6, 555e-6])
def test_step_is_found_from_the_target(step_at):
    assert cmstep.judge(*waveform(step_at=step_at))[3] == pytest.approx(hand_overshoot(), abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_drift_before_the_step(sign, share, fails):
    *_, overshoot, reason = cmstep.judge(*waveform(drift=sign * share * SIZE))
    assert (overshoot == cmstep.FAILING_PCT) == fails
    assert ("drifts" in reason) == fails


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, math.pi, 3 * math.pi / 2])
def test_ripple_past_the_drift_limit_does_not_count_as_drift(phase):
    # 2 mV of ripple moves a mean over 50 us, two and a half clock periods, by up to 0.25 mV
    *_, overshoot, reason = cmstep.judge(*waveform(ripple=2e-3, phase=phase))
    assert reason == "" and overshoot < 60


@pytest.mark.parametrize("track, fails", [(1.095, False), (1.105, True), (0.905, False), (0.895, True)])
def test_tracking_of_the_step(track, fails):
    _, after, _, overshoot, reason = cmstep.judge(*waveform(track=track))
    assert after == pytest.approx(track * SIZE, rel=1e-6)
    assert (overshoot == cmstep.FAILING_PCT) == fails
    assert ("unsettled" in reason) == fails


@pytest.mark.parametrize("worst", ["c0", "c4"])
def test_the_worst_code_sets_the_figure_first_or_last(run, capsys, worst):
    ringing = waveform(damping=2e4)
    assert run(**{worst: ringing}) == 0
    printed, err = figures(capsys)
    expected = cmstep.judge(*ringing)[3]
    assert expected > hand_overshoot() + 10
    assert float(printed["overshoot_pct"]) == pytest.approx(expected, abs=0.005)
    assert err.count("cmstep: code") == 5


def test_a_run_not_settled_before_the_step_reads_the_failing_value(run, capsys):
    assert run(c2=waveform(drift=3e-3)) == 0
    printed, err = figures(capsys)
    assert printed == {"overshoot_pct": "1000.00"}
    assert "code 2" in err and "drifts" in err


@pytest.mark.parametrize("target", ["flat", "falling"])
def test_a_target_without_a_step_fails(run, capsys, target):
    times, ocm, levels = waveform()
    levels = [0.6] * len(times) if target == "flat" else [1.2 - level for level in levels]
    assert run(c3=[times, ocm, levels]) == 1
    printed, err = figures(capsys)
    assert "cmstep_c3.txt" in err and "no step" in err and printed == {}


@pytest.mark.parametrize("step_at, end, message", [
    (100e-6, 800e-6, None),
    (99.5e-6, 800e-6, "less than 100 us after the start"),
    (300e-6, 319.5e-6, None),
    (300e-6, 319e-6, "less than one clock period after the step"),
])
def test_room_before_and_after_the_step(run, capsys, step_at, end, message):
    assert run(c1=waveform(step_at=step_at, end=end)) == (1 if message else 0)
    printed, err = figures(capsys)
    if message:
        assert message in err and printed == {}
    else:
        assert "overshoot_pct" in printed


def test_a_step_that_does_not_divide_the_clock_period_fails():
    times, ocm, target = waveform()
    times = [time * 1.3 for time in times]
    with pytest.raises(cmstep.StepError, match="does not divide the clock period"):
        cmstep.judge(times, ocm, target)


@pytest.mark.parametrize("garble, message", [
    (None, "cannot be read"),
    ("0 1 2 3\n", "4 columns"),
    ("text", "not a number"),
    ("nan", "not a finite number"),
    ("", "too few"),
    ("repeated", "does not rise"),
    ("uneven", "uniform step"),
])
def test_missing_or_garbled_files_fail(tmp_path, run, capsys, garble, message):
    run()
    capsys.readouterr()
    path = tmp_path / "cmstep_c4.txt"
    lines = path.read_text().splitlines()
    if garble is None:
        path.unlink()
    elif garble == "text":
        lines[3] = "x x x"
    elif garble == "nan":
        lines[3] = "1.5e-06 nan 0.6"
    elif garble == "repeated":
        lines[3] = lines[2]
    elif garble == "uneven":
        lines[3] = "1.6e-06 0.6 0.6"
    else:
        lines = garble.splitlines()
    if garble is not None:
        path.write_text("\n".join(lines) + "\n")
    assert cmstep.main([]) == 1
    printed, err = figures(capsys)
    assert "cmstep_c4.txt" in err and message in err and printed == {}
    if garble in ("text", "nan", "repeated", "uneven"):
        assert "cmstep_c4.txt:4:" in err


def test_arguments_are_refused(run, capsys):
    run()
    capsys.readouterr()
    assert cmstep.main(["c0"]) == 1
    assert figures(capsys)[0] == {}
