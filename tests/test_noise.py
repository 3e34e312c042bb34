import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise", ROOT / "benches" / "pga" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

K = 1.380649e-23
C_I = 16e-12
R_EFF = 196e6
PERIOD = 20e-6


def log_grid(count, low=300.0, high=6800.0):
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def transfer_of(frequencies, vg_mv=0.0):
    # |H| = 4 and |Z| = |H| / (2 pi f C_I)
    gains = [4.0] * len(frequencies)
    transimpedances = [4.0 / (2 * math.pi * f * C_I) for f in frequencies]
    return [frequencies, gains, transimpedances, [vg_mv] * len(frequencies)]


def step_response(resistance=R_EFF, tau=0.8e-3, current=100e-12, before=10, after=80, offset=0.0):
    times = [index * PERIOD for index in range(before + after)]
    start = times[before]
    outputs, currents = [], []
    for time in times:
        if time < start - PERIOD / 2:
            outputs.append(offset)
            currents.append(0.0)
        else:
            outputs.append(offset + 2 * current * resistance * (1 - math.exp(-(time - start) / tau)))
            currents.append(current)
    return [times, outputs, currents]


def write(path: Path, columns) -> Path:
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns)))
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Writes the three files and SIGNOFF_TEMP, runs main and returns its status."""
    def go(spectrum=None, transfer=None, step=None, temp="27"):
        frequencies = log_grid(200)
        write(tmp_path / noise.SPECTRUM, spectrum or [frequencies, [100e-9] * len(frequencies)])
        write(tmp_path / noise.TRANSFER, transfer or transfer_of(frequencies))
        write(tmp_path / noise.STEP, step or step_response())
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        if temp is None:
            monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_TEMP", temp)
        return noise.main([])
    return go


def figures(capsys):
    captured = capsys.readouterr()
    return dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


def test_hand_calculation_on_a_dense_grid():
    frequencies = log_grid(2000)
    spectrum = [frequencies, [100e-9] * len(frequencies)]
    amplifier, switched = noise.noise(spectrum, transfer_of(frequencies), R_EFF, 300.15)
    assert math.sqrt(amplifier) == pytest.approx(100e-9 * math.sqrt(6500), rel=1e-9)
    closed = 2 * 4 * K * 300.15 / R_EFF / (4 * math.pi ** 2 * C_I ** 2) * (1 / 300 - 1 / 6800)
    assert switched == pytest.approx(closed, rel=0.01)


def test_script_adds_the_parts_in_power(run, capsys):
    assert run() == 0
    printed, err = figures(capsys)
    assert set(printed) == {"vin_uvrms", "reff_mohm"}
    closed = 2 * 4 * K * 300.15 / R_EFF / (4 * math.pi ** 2 * C_I ** 2) * (1 / 300 - 1 / 6800)
    total = math.sqrt((100e-9) ** 2 * 6500 + closed) * 1e6
    assert float(printed["vin_uvrms"]) == pytest.approx(total, rel=0.01)
    assert float(printed["reff_mohm"]) == pytest.approx(196, rel=0.005)
    assert "uVrms" in err and "tau 0.800 ms" in err


def test_the_switched_part_follows_the_temperature(run, capsys):
    frequencies = log_grid(200)
    silent = [frequencies, [0.0] * len(frequencies)]
    results = []
    for temp in ("27", "-40.5"):
        assert run(spectrum=silent, temp=temp) == 0
        results.append(float(figures(capsys)[0]["vin_uvrms"]))
    assert results[1] / results[0] == pytest.approx(math.sqrt(232.65 / 300.15), rel=1e-3)


@pytest.mark.parametrize("offset", [0.0, 5e-3])
def test_reff_and_tau_of_a_synthetic_step(offset):
    resistance, tau = noise.reff(*step_response(resistance=150e6, tau=0.6e-3, offset=offset))
    assert resistance == pytest.approx(150e6, rel=0.005)
    assert tau == pytest.approx(0.6e-3, rel=0.005)


def test_step_time_needs_more_than_half_the_last_current():
    assert noise.onset([0.0, 0.5, 0.50001, 1.0]) == 2
    assert noise.onset([0.0, 0.49, 1.0, 1.0]) == 2
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.onset([0.0, 1.0, 0.0])


@pytest.mark.parametrize("vg_mv, fails", [(20.5, True), (-20.5, True), (19.5, False), (-19.5, False)])
def test_virtual_grounds_off_vcm(run, capsys, vg_mv, fails):
    assert run(transfer=transfer_of(log_grid(200), vg_mv)) == 0
    printed, err = figures(capsys)
    assert (printed["vin_uvrms"] == "1000000") == fails
    assert ("from vcm" in err) == fails
    assert float(printed["reff_mohm"]) == pytest.approx(196, rel=0.005)


@pytest.mark.parametrize("last", [False, True])
def test_the_worst_vg_line_counts_in_either_place(run, capsys, last):
    transfer = transfer_of(log_grid(200), 1.0)
    transfer[3][-1 if last else 0] = -20.5
    assert run(transfer=transfer) == 0
    assert figures(capsys)[0]["vin_uvrms"] == "1000000"


@pytest.mark.parametrize("shift, fails", [(0.5e-6, False), (2e-6, True)])
def test_frequency_grids_agree_within_a_millionth(run, capsys, shift, fails):
    frequencies = log_grid(200)
    moved = list(frequencies)
    moved[50] *= 1 + shift
    assert run(transfer=transfer_of(moved)) == (1 if fails else 0)
    printed, err = figures(capsys)
    assert ("point 51" in err and printed == {}) == fails


def test_grids_of_unequal_length_fail(run, capsys):
    assert run(transfer=transfer_of(log_grid(199))) == 1
    assert "199 frequencies" in capsys.readouterr().err


@pytest.mark.parametrize("after, fails", [(61, False), (60, True)])
def test_step_file_ending_at_or_before_the_last_fit_sample(after, fails):
    # 1.2 ms is 60 periods after the step, which is sample 0 of after
    step = step_response(after=after)
    if fails:
        with pytest.raises(noise.NoiseError, match="the file ends"):
            noise.reff(*step)
    else:
        assert noise.reff(*step)[0] == pytest.approx(R_EFF, rel=0.005)


@pytest.mark.parametrize("before, fails", [(2, False), (1, True)])
def test_two_samples_before_the_step(before, fails):
    step = step_response(before=before)
    if fails:
        with pytest.raises(noise.NoiseError, match="two or more"):
            noise.reff(*step)
    else:
        assert noise.reff(*step)[0] == pytest.approx(R_EFF, rel=0.005)


@pytest.mark.parametrize("shape, message", [
    ("growing", "does not decay"),
    ("ringing", "does not decay"),
    ("flat", "does not decay"),
    ("wrong way", "wrong way"),
])
def test_responses_that_do_not_settle_fail(run, capsys, shape, message):
    times, outputs, currents = step_response()
    start = 10
    for index in range(start, len(times)):
        t = times[index] - times[start]
        outputs[index] = {
            "growing": 1e-3 * math.exp(t / 0.8e-3),
            "ringing": 1e-3 * math.exp(-t / 0.8e-3) * math.cos(2 * math.pi * t / 1e-3),
            "flat": 0.0,
            "wrong way": -outputs[index],
        }[shape]
    assert run(step=[times, outputs, currents]) == 1
    printed, err = figures(capsys)
    assert message in err and printed == {}


def test_uneven_time_steps_fail(run, capsys):
    times, outputs, currents = step_response()
    times[30] += 0.1 * PERIOD
    assert run(step=[times, outputs, currents]) == 1
    assert "uniform time step" in capsys.readouterr().err


def test_a_step_file_with_no_current_fails(run, capsys):
    times, outputs, currents = step_response()
    assert run(step=[times, outputs, [0.0] * len(times)]) == 1
    assert "not positive" in capsys.readouterr().err


@pytest.mark.parametrize("temp, message", [
    (None, "not set"),
    ("warm", "not a number"),
    ("nan", "not a temperature"),
    ("-273.15", "not a temperature"),
])
def test_missing_or_garbled_temperature_fails(run, capsys, temp, message):
    assert run(temp=temp) == 1
    printed, err = figures(capsys)
    assert message in err and printed == {}


def test_a_zero_gain_fails(run, capsys):
    transfer = transfer_of(log_grid(200))
    transfer[1][7] = 0.0
    assert run(transfer=transfer) == 1
    assert "the gain |H|" in capsys.readouterr().err


@pytest.mark.parametrize("file", [noise.SPECTRUM, noise.TRANSFER, noise.STEP])
@pytest.mark.parametrize("garble, message", [
    (None, "cannot be read"),
    ("1 2 3 4 5\n", "5 columns"),
    ("text", "not a number"),
    ("nan", "not a finite number"),
    ("", "too few"),
    ("descending", "does not rise"),
])
def test_missing_or_garbled_files_fail(tmp_path, capsys, run, file, garble, message):
    run()
    capsys.readouterr()
    path = tmp_path / file
    lines = path.read_text().splitlines()
    width = len(lines[0].split())
    if garble is None:
        path.unlink()
    elif garble == "text":
        lines[3] = " ".join(["x"] * width)
    elif garble == "nan":
        lines[3] = " ".join(["1"] + ["nan"] * (width - 1))
    elif garble == "descending":
        lines[3], lines[4] = lines[4], lines[3]
    else:
        lines = garble.splitlines()
    if garble is not None:
        path.write_text("\n".join(lines) + "\n")
    assert noise.main([]) == 1
    printed, err = figures(capsys)
    assert file in err and message in err and printed == {}
    if garble in ("text", "nan", "descending"):
        assert f"{file}:{5 if garble == 'descending' else 4}:" in err


def stand_in_ngspice(folder: Path, body: str) -> str:
    """A PATH whose ngspice is a shell script of the given body."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return f"{folder}:/usr/bin:/bin"


def simulation(tmp_path, monkeypatch, body):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", stand_in_ngspice(tmp_path / "bin", body))
    (tmp_path / "cells.spice").write_text(".subckt pga vdd vss\n.ends\n")
    environment = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    return run, environment


def test_simulate_writes_both_decks_with_the_corner_and_runs_them(tmp_path, monkeypatch):
    run, environment = simulation(tmp_path, monkeypatch, 'echo "ran $2 in ${PWD##*/}" >> ../ran.txt\n')
    noise.simulate(run, environment)
    assert sorted((run / "ran.txt").read_text().split("\n")[:2]) == ["ran run.sp in noise", "ran run.sp in noise_step"]
    for name in ("noise", "noise_step"):
        text = (run / name / "run.sp").read_text()
        assert ".include /corner/header.spice" in text and f".include {tmp_path / 'cells.spice'}" in text
        assert "$SIGNOFF" not in text and "$ROOT" not in text and ".include start" not in text
        assert "rdcp fbn x0.vgp {rdc} noisy=0" in text and ".nodeset v(x0.rip)=0.6" in text
        assert "v(x0.xota_n1p)" in text and "x0.xota." not in text
    assert ".options klu" in (run / "noise_step" / "run.sp").read_text()
    assert ".options klu" not in (run / "noise" / "run.sp").read_text()


@pytest.mark.parametrize("body, message", [
    ("exit 1\n", "exit code 1"),
    ('echo "Error: no such vector inoise_spectrum"\n', "Error: no such vector"),
])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, body, message):
    run, environment = simulation(tmp_path, monkeypatch, body)
    with pytest.raises(noise.NoiseError, match=message):
        noise.simulate(run, environment)


def test_missing_ngspice_or_corner_fails(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    (tmp_path / "cells.spice").write_text(".subckt pga vdd vss\n.ends\n")
    with pytest.raises(noise.NoiseError, match="ngspice cannot be started"):
        noise.simulate(run, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    with pytest.raises(noise.NoiseError, match="the netlist cannot be read"):
        noise.simulate(run, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    with pytest.raises(noise.NoiseError, match="SIGNOFF_NETLIST is not set"):
        noise.simulate(run, {"SIGNOFF_HEADER": "h"})


def test_unknown_arguments_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--simulated"]) == 1
    assert "unknown arguments" in capsys.readouterr().err
