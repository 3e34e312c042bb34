import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("thd", ROOT / "benches" / "pga" / "thd.py")
thd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(thd)

STEP = 1e-6
START = 5e-3
PEAK = 0.2
OFFSET = 3e-3


def waveform(harmonics=None, samples=4001, step=STEP, peak=PEAK, ripple=0.0) -> list:
    """The differential output from START on: a 1 kHz sine of peak V, each
    harmonic's share of it at its own phase, and a 50 kHz ripple of ripple V.
    4001 samples are 0 to 4 ms inclusive, as the deck writes them."""
    harmonics = harmonics or {}
    times = [START + index * step for index in range(samples)]
    values = []
    for time in times:
        angle = 2 * math.pi * 1e3 * time
        value = OFFSET + peak * math.sin(angle + 0.3)
        for harmonic, share in harmonics.items():
            value += share * peak * math.sin(harmonic * angle + 0.7 * harmonic)
        value += ripple * math.sin(2 * math.pi * 50e3 * time + 0.2)
        values.append(value)
    return [times, values]


def write(path: Path, columns) -> Path:
    path.write_text("".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(*columns)))
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Writes thd.txt and runs main."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def go(columns):
        write(tmp_path / "thd.txt", columns)
        return thd.main([])
    return go


def figures(capsys):
    captured = capsys.readouterr()
    return {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}, captured.err


def reading(run, capsys, columns) -> float:
    assert run(columns) == 0
    return figures(capsys)[0]["thd_db"]


def test_pure_tone(run, capsys):
    assert run(waveform()) == 0
    printed, err = figures(capsys)
    assert printed["thd_db"] < -100
    assert printed["swing_mvpp"] == pytest.approx(400, abs=0.01)
    assert "4 periods" in err and "fundamental 200.000 mV peak" in err


def test_second_harmonic_at_minus_40_dbc(run, capsys):
    assert reading(run, capsys, waveform({2: 0.01})) == pytest.approx(-40, abs=0.01)


def test_levels_of_each_harmonic_on_stderr(run, capsys):
    assert run(waveform({2: 0.01, 4: 0.001})) == 0
    err = figures(capsys)[1]
    assert "H2 -40.00 dBc" in err and "H4 -60.00 dBc" in err


def test_second_and_third_harmonics_add_as_root_sum_of_squares(run, capsys):
    # 2 mV and 1 mV on 200 mV: 20 log10(sqrt(5) / 200) = -39.031 dB
    assert reading(run, capsys, waveform({2: 0.01, 3: 0.005})) == pytest.approx(-39.031, abs=0.01)


@pytest.mark.parametrize("harmonic, counts", [(5, True), (6, False)])
def test_fifth_harmonic_counts_and_sixth_does_not(run, capsys, harmonic, counts):
    figure = reading(run, capsys, waveform({harmonic: 0.01}))
    if counts:
        assert figure == pytest.approx(-40, abs=0.01)
    else:
        assert figure < -100


def test_clock_ripple_drops_out(run, capsys):
    clean = reading(run, capsys, waveform({2: 0.01}))
    rippled = reading(run, capsys, waveform({2: 0.01}, ripple=0.01 * PEAK))
    assert rippled == pytest.approx(clean, abs=0.01)


def test_four_and_a_half_periods_are_cut_to_four(run, capsys):
    whole = reading(run, capsys, waveform({2: 0.01, 3: 0.003}))
    assert run(waveform({2: 0.01, 3: 0.003}, samples=4500)) == 0
    printed, err = figures(capsys)
    assert "4 periods" in err
    assert printed["thd_db"] == pytest.approx(whole, abs=1e-9)


def test_more_periods_are_all_read(run, capsys):
    assert run(waveform({2: 0.01}, samples=7000)) == 0
    printed, err = figures(capsys)
    assert "7 periods" in err and printed["thd_db"] == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("samples", [3077, 3847, 10001])
def test_a_step_that_does_not_divide_the_period_is_refused(run, capsys, samples):
    # 1.3 us up to 4, 5 and 13 ms. 3077 steps come within a tenth of a step
    # of 4 ms and 10000 steps are exactly 13 ms, yet the periods between do
    # not end on samples.
    assert run(waveform({2: 0.01}, samples=samples, step=1.3e-6)) == 1
    printed, err = figures(capsys)
    assert "does not divide the period" in err and printed == {}


def test_too_few_samples_a_period_are_refused(run, capsys):
    assert run(waveform(samples=41, step=100e-6)) == 1
    printed, err = figures(capsys)
    assert "10 samples a period" in err and printed == {}


@pytest.mark.parametrize("samples, periods", [(3001, 3), (3999, 3), (4000, 4)])
def test_fewer_than_four_periods_are_refused(run, capsys, samples, periods):
    assert run(waveform(samples=samples)) == (0 if periods >= 4 else 1)
    printed, err = figures(capsys)
    if periods < 4:
        assert f"{periods} whole periods" in err and printed == {}
    else:
        assert printed["thd_db"] < -100


@pytest.mark.parametrize("columns", ["zero", "offset and harmonic"])
def test_no_fundamental_is_refused(run, capsys, columns):
    times, values = waveform({2: 0.01})
    if columns == "zero":
        values = [0.0] * len(times)
    else:
        values = [value - PEAK * math.sin(2 * math.pi * 1e3 * time + 0.3) for time, value in zip(times, values)]
    assert run([times, values]) == 1
    printed, err = figures(capsys)
    assert "no fundamental" in err and printed == {}


def test_floor_of_the_figure():
    assert thd.distortion([0.2, 0.0, 0.0, 0.0, 0.0]) == thd.FLOOR_DB
    assert thd.distortion([0.2, 2e-3, 0.0, 0.0, 0.0]) == pytest.approx(-40, abs=1e-9)


@pytest.mark.parametrize("garble, message", [
    (None, "cannot be read"),
    ("0 1 2\n", "3 columns"),
    ("text", "not a number"),
    ("nan", "not a finite number"),
    ("falling", "does not rise"),
    ("uneven", "uniform step"),
    ("", "too few"),
])
def test_missing_or_garbled_files_are_refused(tmp_path, run, capsys, garble, message):
    run(waveform())
    capsys.readouterr()
    path = tmp_path / "thd.txt"
    lines = path.read_text().splitlines()
    if garble is None:
        path.unlink()
    elif garble == "text":
        lines[3] = "x x"
    elif garble == "nan":
        lines[3] = f"{START + 3 * STEP:.9e} nan"
    elif garble == "falling":
        lines[3] = f"{START + STEP:.9e} 0.0"
    elif garble == "uneven":
        lines[3] = f"{START + 3.1 * STEP:.9e} 0.0"
    else:
        lines = garble.splitlines()
    if garble is not None:
        path.write_text("\n".join(lines) + "\n")
    assert thd.main([]) == 1
    printed, err = figures(capsys)
    assert "thd.txt" in err and message in err and printed == {}
    if garble in ("text", "nan", "falling", "uneven"):
        assert "thd.txt:4:" in err


def test_arguments_are_refused(run, capsys):
    run(waveform())
    capsys.readouterr()
    assert thd.main(["12db"]) == 1
    assert figures(capsys)[0] == {}


def test_runs_as_a_script(tmp_path):
    write(tmp_path / "thd.txt", waveform({2: 0.01}))
    done = subprocess.run([sys.executable, "benches/pga/thd.py"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("thd_db = ")[1].split()[0]) == pytest.approx(-40, abs=0.01)
