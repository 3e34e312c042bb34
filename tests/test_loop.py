import cmath
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "pga" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def sweep(per_decade=20, start=0.1, decades=9):
    return [start * 10 ** (index / per_decade) for index in range(decades * per_decade + 1)]


def poles(gain=1e4, first=10.0, others=(1e5,)):
    """T = gain / ((1 + jf/first)(1 + jf/other)...), the poles in Hz."""
    def response(frequency):
        value = gain / (1 + 1j * frequency / first)
        for other in others:
            value /= 1 + 1j * frequency / other
        return value
    return response


def by_hand(gain=1e4, first=10.0, others=(1e5,)) -> tuple[float, float]:
    """(unity-gain frequency, margin) of poles(), the crossing found by bisection in log frequency."""
    response = poles(gain, first, others)
    low, high = math.log(1e-3), math.log(1e9)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(response(math.exp(middle))) >= 1 else (low, middle)
    crossing = math.exp(low)
    phase = -math.degrees(math.atan(crossing / first)) - sum(math.degrees(math.atan(crossing / other)) for other in others)
    return crossing, 180 + phase


def shaped(knots, per_decade=10):
    """A response whose dB level and phase run linearly in log frequency
    between knots of (decade, dB, deg), sampled on the decades' grid."""
    frequencies, values = [], []
    start, stop = knots[0][0], knots[-1][0]
    for index in range(round((stop - start) * per_decade) + 1):
        x = start + index / per_decade
        for (x0, level0, phase0), (x1, level1, phase1) in zip(knots, knots[1:]):
            if x0 <= x <= x1:
                share = (x - x0) / (x1 - x0)
                level, phase = level0 + share * (level1 - level0), phase0 + share * (phase1 - phase0)
                break
        frequencies.append(10 ** x)
        values.append(10 ** (level / 20) * cmath.exp(1j * math.radians(phase)))
    return frequencies, values


def sampled(response, per_decade=20):
    frequencies = sweep(per_decade)
    return frequencies, [response(frequency) for frequency in frequencies]


def write(path: Path, frequencies, values, vg_mv=0.0) -> Path:
    path.write_text("".join(f"{f:.9e} {t.real:.9e} {t.imag:.9e} {vg_mv:.6e}\n" for f, t in zip(frequencies, values)))
    return path


def write_all(folder: Path, special=None, worse=None):
    """Ten runs of the plain two-pole loop, special replacing the one at its (code, state)."""
    for code in loop.CODES:
        for state in loop.STATES:
            response = worse if special == (code, state) else poles()
            write(folder / f"loop_c{code}_{state}.txt", *sampled(response))


def figures(capsys) -> dict:
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_two_pole_margin_matches_the_hand_value():
    ugf, margin, reason = loop.judge(*sampled(poles(), per_decade=40), 0.0)
    crossing, expected = by_hand()
    assert reason == ""
    assert margin == pytest.approx(expected, abs=0.1)
    assert ugf == pytest.approx(crossing, rel=0.01)
    assert 40 < margin < 60


def test_three_pole_loop_past_instability_reads_a_negative_margin():
    # the phase passes -180 before the crossing and must not be wrapped back
    ugf, margin, reason = loop.judge(*sampled(poles(others=(3e4, 3e4)), per_decade=40), 0.0)
    _, expected = by_hand(others=(3e4, 3e4))
    assert -180 < expected < 0
    assert margin == pytest.approx(expected, abs=0.1)
    assert reason == ""


def test_negated_loop_is_positive_feedback():
    frequencies, values = sampled(poles())
    ugf, margin, reason = loop.judge(frequencies, [-value for value in values], 0.0)
    assert margin == loop.FAIL_DEG
    assert "positive feedback" in reason


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("turn, passes", [(89.9, True), (90.1, False)])
def test_bottom_phase_just_inside_and_past_90_deg(sign, turn, passes):
    frequencies, values = sampled(poles())
    rotation = cmath.exp(1j * math.radians(sign * turn - math.degrees(cmath.phase(values[0]))))
    ugf, margin, reason = loop.judge(frequencies, [value * rotation for value in values], 0.0)
    _, plain = by_hand()
    if passes:
        assert margin == pytest.approx(plain + sign * turn - math.degrees(cmath.phase(values[0])), abs=0.2)
    else:
        assert margin == loop.FAIL_DEG and "positive feedback" in reason


@pytest.mark.parametrize("vg_mv, passes", [(19.5, True), (-19.5, True), (20.5, False), (-20.5, False)])
def test_virtual_grounds_just_inside_and_past_20_mv(vg_mv, passes):
    ugf, margin, reason = loop.judge(*sampled(poles()), vg_mv)
    if passes:
        assert margin > 40 and reason == ""
    else:
        assert margin == loop.FAIL_DEG and "virtual grounds" in reason
        assert ugf is not None


@pytest.mark.parametrize("gain, passes", [(1.01, True), (0.99, False)])
def test_bottom_level_just_above_and_below_unity(gain, passes):
    ugf, margin, reason = loop.judge(*sampled(poles(gain, first=1e3, others=())), 0.0)
    if passes:
        crossing, expected = by_hand(gain, first=1e3, others=())
        assert margin == pytest.approx(expected, abs=0.1)
    else:
        assert margin == loop.FAIL_DEG and "below 1" in reason


def test_a_loop_that_never_falls_through_unity_fails():
    ugf, margin, reason = loop.judge(*sampled(poles(1e12, first=1.0, others=())), 0.0)
    assert ugf is None and margin == loop.FAIL_DEG and "no falling unity crossing" in reason


@pytest.mark.parametrize("first, second", [(-100.0, -130.0), (-130.0, -100.0)])
def test_the_smaller_of_two_crossings_is_taken_in_either_order(first, second):
    # falls through unity at 10^1.5 Hz, rises again and falls at 10^3.5 Hz
    knots = [(-1, 60, 0), (1, 10, first + 5), (2, -10, first - 5), (3, 10, second + 5), (4, -10, second - 5), (6, -40, second - 20)]
    ugf, margin, reason = loop.judge(*shaped(knots), 0.0)
    assert margin == pytest.approx(50.0, abs=1e-6)
    assert ugf == pytest.approx(10 ** (1.5 if first < second else 3.5), rel=1e-6)
    assert len(loop.crossings(*shaped(knots))) == 2


@pytest.mark.parametrize("phase, expected", [
    (-0.05, 179.95),
    (0.05, -180.0),
    (-359.95, -179.95),
    (-360.05, -180.0),
])
def test_margins_just_inside_and_past_180_deg(phase, expected):
    # the phase runs from 0 to twice the given value, so reaches it at the crossing
    knots = [(-1, 20, 0), (1, -20, 2 * phase)]
    ugf, margin, reason = loop.judge(*shaped(knots), 0.0)
    assert ugf == pytest.approx(1.0, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)
    assert ("unstable" in reason) == (expected == -180.0)


def test_phase_is_unwrapped_step_by_step():
    values = [cmath.exp(1j * math.radians(-170 * index)) for index in range(5)]
    assert loop.phases(values) == pytest.approx([0, -170, -340, -510, -680])
    assert loop.phases([complex(-1, -0.0)])[0] == 180.0


def test_script_on_ten_runs(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    captured = capsys.readouterr()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    _, expected = by_hand()
    assert set(printed) == {"pm_deg", "pm_min_deg"}
    assert printed["pm_deg"] == pytest.approx(expected, abs=0.1)
    assert printed["pm_min_deg"] == pytest.approx(expected, abs=0.1)
    lines = captured.err.splitlines()
    assert len(lines) == 10
    assert "code 4, strings open" in lines[-1] and "kHz" in lines[-1]


@pytest.mark.parametrize("special, follows", [((4, "closed"), True), ((4, "open"), True), ((2, "closed"), False)])
def test_the_worst_run_sets_the_figures_where_it_lies(tmp_path, monkeypatch, capsys, special, follows):
    write_all(tmp_path, special, poles(others=(4e4,)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    printed = figures(capsys)
    _, good = by_hand()
    _, bad = by_hand(others=(4e4,))
    assert bad < good - 5
    assert printed["pm_min_deg"] == pytest.approx(bad, abs=0.2)
    assert printed["pm_deg"] == pytest.approx(bad if follows else good, abs=0.2)


def test_a_failing_run_reads_the_failing_figure(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    write(tmp_path / "loop_c1_open.txt", *sampled(poles()), vg_mv=25.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    printed = figures(capsys)
    assert printed["pm_min_deg"] == -180.0 and printed["pm_deg"] > 40


def test_script_fails_when_one_run_is_missing(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    (tmp_path / "loop_c2_open.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 1
    captured = capsys.readouterr()
    assert "loop_c2_open.txt" in captured.err and "cannot be read" in captured.err
    assert captured.out == ""


def replace(number, text):
    return lambda lines: lines[:number - 1] + [text] + lines[number:]


@pytest.mark.parametrize("edit, message", [
    (replace(5, "1e0 2 3"), ":5: 3 columns"),
    (replace(5, "1e0 2 3 0 0"), ":5: 5 columns"),
    (replace(5, "1e0 2 x 0"), ":5: not a number"),
    (replace(5, "1e0 nan 3 0"), ":5: not a finite number"),
    (replace(5, "1e0 2 3 inf"), ":5: not a finite number"),
    (replace(5, "1e-9 2 3 0"), ":5: frequency 1e-09 does not rise"),
    (replace(1, "0 2 3 0"), ": point 1: frequency 0 Hz is not positive"),
    (replace(5, "1.7e-1 0 0 0"), ": point 5: T is zero"),
    (replace(5, "1.7e-1 2 3 1"), ": point 5: vg_mv of 1 differs"),
    (lambda lines: lines[:9], ": 9 points, too few"),
    (lambda lines: [], ": 0 lines, too few"),
])
def test_garbled_run_fails(tmp_path, monkeypatch, capsys, edit, message):
    write_all(tmp_path)
    path = tmp_path / "loop_c3_open.txt"
    path.write_text("".join(line + "\n" for line in edit(path.read_text().splitlines())))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 1
    captured = capsys.readouterr()
    assert "loop_c3_open.txt" + message in captured.err
    assert captured.out == ""
