import cmath
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tones", ROOT / "benches" / "pga" / "tones.py")
tones = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tones)

TONES = tones.TONES_HZ


def band_pass(frequency, gain=4.0, low=200.0, high=9000.0):
    """A first-order high-pass at low times a first-order low-pass at high."""
    s = 1j * frequency
    return gain * (s / low) / ((1 + s / low) * (1 + s / high))


def waveform(response, step=1e-6, window=10e-3, amplitude=1e-3) -> tuple[list, list, list]:
    times = [index * step for index in range(round(window / step))]
    inputs = [sum(amplitude * math.sin(2 * math.pi * tone * time) for tone in TONES) for time in times]
    outputs = []
    for time in times:
        value = 0.0
        for tone in TONES:
            h = response(tone)
            value += amplitude * abs(h) * math.sin(2 * math.pi * tone * time + cmath.phase(h))
        outputs.append(value)
    return times, inputs, outputs


def write(path: Path, columns) -> Path:
    path.write_text("".join(f"{t:.9e} {a:.9e} {b:.9e}\n" for t, a, b in zip(*columns)))
    return path


@pytest.fixture(scope="module")
def two_pole():
    return waveform(band_pass)


def test_gains_of_a_two_pole_response(two_pole):
    found = tones.gains(*two_pole)
    expected = [20 * math.log10(abs(band_pass(tone))) for tone in TONES]
    assert found == pytest.approx(expected, abs=1e-6)


def test_band_of_tones_from_the_response_itself():
    """Corners and centre of a band sampled exactly: the first-order corners of
    a wide band lie within the tones' interpolation error of the true ones."""
    levels = [20 * math.log10(abs(band_pass(tone))) for tone in TONES]
    gain, low, high = tones.band(TONES, levels)
    peak = max(levels)
    assert low == pytest.approx(200, rel=0.06)
    assert high == pytest.approx(9000, rel=0.06)
    centre = math.sqrt(low * high)
    assert gain == pytest.approx(20 * math.log10(abs(band_pass(centre))), abs=0.05)
    assert gain <= peak


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("drop, found", [(2.99, False), (3.01, True)])
def test_tone_just_inside_and_just_past_the_3_db_point(side, drop, found):
    # a flat band that falls far at one end, and at the other end only by drop
    levels = [12.0] * len(TONES)
    index, other = (0, len(TONES) - 1) if side == "low" else (len(TONES) - 1, 0)
    levels[index] = 12.0 - drop
    levels[other] = 5.0
    if found:
        _, low, high = tones.band(TONES, levels)
        # the crossing lies a hair inside the falling tone
        if side == "low":
            assert TONES[0] < low < TONES[1] and low == pytest.approx(TONES[0], rel=0.01)
        else:
            assert TONES[-2] < high < TONES[-1] and high == pytest.approx(TONES[-1], rel=0.01)
    else:
        with pytest.raises(tones.ToneError, match="falls 3 dB under the peak"):
            tones.band(TONES, levels)


@pytest.mark.parametrize("swap", [False, True])
def test_the_greater_of_two_peaks_sets_the_edges_in_either_order(swap):
    # peaks of 12.0 and 12.2 dB at the 1.3 and 5 kHz tones, in either order;
    # the edges lie 3 dB under the greater, between the same tones
    levels = [0, 6, 10, 11.0, 11.5, 12.0, 11.6, 11.4, 12.2, 9.0, 6, 0]
    if swap:
        levels[5], levels[8] = levels[8], levels[5]
    _, low, high = tones.band(TONES, levels)
    reference = 12.2 - 3
    assert low == pytest.approx(tones._crossing((TONES[1], levels[1]), (TONES[2], levels[2]), reference))
    assert high == pytest.approx(tones._crossing((TONES[8], levels[8]), (TONES[9], levels[9]), reference))


def test_script_on_a_written_waveform(tmp_path, two_pole, monkeypatch, capsys):
    write(tmp_path / "tones.txt", two_pole)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tones.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain_db", "f_low_hz", "f_high_hz"}
    assert float(printed["f_low_hz"]) == pytest.approx(200, rel=0.06)


def test_script_on_named_waveforms_reads_each_file(tmp_path, monkeypatch, capsys):
    # two codes of unequal gain, in both orders of the names
    write(tmp_path / "tones_6db.txt", waveform(lambda f: band_pass(f, gain=2.0)))
    write(tmp_path / "tones_m6db.txt", waveform(lambda f: band_pass(f, gain=0.5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for names in (["6db", "m6db"], ["m6db", "6db"]):
        assert tones.main(names) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert set(printed) == {f"{key}_{name}{unit}" for name in names for key, unit in (("gain", ""), ("f_low", "_hz"), ("f_high", "_hz"))}
        centre = 20 * math.log10(abs(band_pass(math.sqrt(200 * 9000))))
        assert float(printed["gain_6db"]) == pytest.approx(centre + 20 * math.log10(0.5), abs=0.05)
        assert float(printed["gain_m6db"]) == pytest.approx(centre + 20 * math.log10(0.125), abs=0.05)


def test_script_fails_when_one_named_waveform_is_missing(tmp_path, two_pole, monkeypatch, capsys):
    write(tmp_path / "tones_6db.txt", two_pole)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tones.main(["6db", "0db"]) == 1
    captured = capsys.readouterr()
    assert "tones_0db.txt" in captured.err and captured.out == ""


@pytest.mark.parametrize("garble, message", [
    (None, "cannot be read"),
    ("0 1 2 3\n", "4 columns"),
    ("0 1 x\n", "not a number"),
    ("0 1 nan\n", "not a finite number"),
    ("", "too few"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, capsys, garble, message):
    if garble is not None:
        (tmp_path / "tones.txt").write_text(garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tones.main([]) == 1
    assert message in capsys.readouterr().err


def test_a_window_shorter_than_the_common_period_fails(two_pole):
    times, inputs, outputs = two_pole
    with pytest.raises(tones.ToneError, match="less than the tones' common period"):
        tones.gains(times[:-7], inputs[:-7], outputs[:-7])


def test_samples_past_the_window_are_left_out(two_pole):
    # the deck writes the window's closing sample too, and a few more
    times, inputs, outputs = (list(column) for column in two_pole)
    step = times[1] - times[0]
    for extra in range(5):
        times.append(times[-1] + step)
        inputs.append(0.5)
        outputs.append(-0.5)
    assert tones.gains(times, inputs, outputs) == pytest.approx(tones.gains(*two_pole), abs=1e-9)


def test_uneven_steps_fail(two_pole):
    times, inputs, outputs = (list(column) for column in two_pole)
    times[100] += 3e-7
    with pytest.raises(tones.ToneError, match="uniform time step"):
        tones.gains(times, inputs, outputs)
