import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("startup", ROOT / "benches" / "pga" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

STEP = 5e-6
TERMS = startup.TERMS


def waveform(end=15e-3, fall=None, excursions=()) -> list:
    """Seven columns with every node on a vcm that ramps up over 10 us, and
    gain2 high until fall. Each excursion (term, time, error in V) moves one
    sample so that the named term reads the error and the others less."""
    times = [index * STEP for index in range(round(end / STEP) + 1)]
    vcm = [0.6 * min(time / 10e-6, 1.0) for time in times]
    outp, outn, vgp, vgn = list(vcm), list(vcm), list(vcm), list(vcm)
    gain2 = [1.2 if fall is not None and time < fall - STEP / 2 else 0.0 for time in times]
    for term, time, error in excursions:
        index = round(time / STEP)
        if term == "outp - vcm":
            outp[index] += error
        elif term == "outn - vcm":
            outn[index] -= error
        elif term == "outp - outn":
            outp[index] += error / 2
            outn[index] -= error / 2
        else:
            # a difference between the virtual grounds does not count
            vgp[index] += error + 0.1
            vgn[index] += error - 0.1
    return [times, outp, outn, vgp, vgn, vcm, gain2]


def write(path: Path, columns) -> Path:
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns)))
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Writes both files, a quiet run for either unless given, and runs main."""
    def go(powerup=None, code=None):
        write(tmp_path / "startup_powerup.txt", powerup or waveform())
        write(tmp_path / "startup_code.txt", code or waveform(end=10e-3, fall=1e-3))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        return startup.main([])
    return go


def figures(capsys) -> tuple:
    captured = capsys.readouterr()
    lines = [line.split(" = ") for line in captured.out.splitlines()]
    assert all(name == "settle_ms" for name, _ in lines)
    return [float(value) for _, value in lines], captured.err


def test_quiet_runs_settle_at_once(run, capsys):
    assert run() == 0
    values, err = figures(capsys)
    assert values == [0.0, 0.0]
    assert "powerup: 0.000 ms, nothing past 20 mV" in err and "code: 0.000 ms" in err


@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("error, settles_ms", [(19.9e-3, 0.0), (20.1e-3, 2.0)])
def test_each_term_just_inside_and_just_past_the_limit(run, capsys, term, error, settles_ms):
    assert run(powerup=waveform(excursions=[(term, 2e-3, error)])) == 0
    values, err = figures(capsys)
    assert values == [pytest.approx(settles_ms, abs=1e-9), 0.0]
    assert (f"{term} last past" in err) == (settles_ms > 0)


@pytest.mark.parametrize("error, settles_ms", [(19.9e-3, 0.0), (20.1e-3, startup.FAILING_MS)])
def test_an_error_at_the_last_sample(run, capsys, error, settles_ms):
    assert run(powerup=waveform(excursions=[("outp - vcm", 15e-3, error)])) == 0
    values, err = figures(capsys)
    assert values[0] == settles_ms
    assert ("never settled" in err) == (settles_ms == startup.FAILING_MS)


def test_an_error_one_sample_before_the_last(run, capsys):
    assert run(powerup=waveform(excursions=[("outn - vcm", 15e-3 - STEP, 30e-3)])) == 0
    assert figures(capsys)[0][0] == pytest.approx(15 - STEP * 1e3, abs=1e-9)


@pytest.mark.parametrize("first, second", [
    ("outp - vcm", "vg - vcm"),
    ("vg - vcm", "outp - vcm"),
    ("outn - vcm", "outp - outn"),
    ("outp - outn", "outn - vcm"),
])
def test_the_later_excursion_sets_the_time_and_the_term(run, capsys, first, second):
    # the earlier excursion is the greater, in both runs
    excursions = [(first, 2e-3, 80e-3), (second, 3.5e-3, 25e-3)]
    assert run(powerup=waveform(excursions=excursions),
               code=waveform(end=10e-3, fall=1e-3, excursions=excursions)) == 0
    values, err = figures(capsys)
    assert values == [pytest.approx(3.5, abs=1e-9), pytest.approx(2.5, abs=1e-9)]
    assert err.count(f"{second} last past") == 2 and f"{first} last past" not in err


def test_worst_error_over_the_last_millisecond(run, capsys):
    excursions = [("outp - outn", 13.9e-3, 19e-3), ("vg - vcm", 14.5e-3, 7e-3)]
    assert run(powerup=waveform(excursions=excursions)) == 0
    assert "powerup: 0.000 ms, nothing past 20 mV, at most 7.00 mV" in figures(capsys)[1]


def test_the_code_run_counts_from_the_fall_of_gain2(run, capsys):
    excursions = [("outp - vcm", 2.2e-3, 40e-3)]
    assert run(code=waveform(end=10e-3, fall=1.7e-3, excursions=excursions)) == 0
    assert figures(capsys)[0] == [0.0, pytest.approx(0.5, abs=1e-9)]


@pytest.mark.parametrize("time, settled", [(0.895e-3, True), (0.9e-3, False), (0.995e-3, False)])
def test_the_code_run_must_be_settled_over_the_100_us_before_the_step(run, capsys, time, settled):
    assert run(code=waveform(end=10e-3, fall=1e-3, excursions=[("outp - outn", time, 25e-3)])) == 0
    values, err = figures(capsys)
    assert values[1] == (0.0 if settled else startup.FAILING_MS)
    assert ("not settled before the step" in err) == (not settled)


@pytest.mark.parametrize("fall, message", [
    (None, "gain2 starts at 0 V"),
    (20e-3, "never falls"),
    (10e-3, "last sample"),
    (95e-6, "less than 100 us after the start"),
])
def test_a_gain2_that_cannot_be_judged_fails(run, capsys, fall, message):
    assert run(code=waveform(end=10e-3, fall=fall)) == 1
    values, err = figures(capsys)
    assert "startup_code.txt" in err and message in err and values == []


def test_a_fall_exactly_100_us_after_the_start_is_judged(run, capsys):
    assert run(code=waveform(end=10e-3, fall=100e-6, excursions=[("outp - vcm", 0.3e-3, 30e-3)])) == 0
    assert figures(capsys)[0] == [0.0, pytest.approx(0.2, abs=1e-9)]


@pytest.mark.parametrize("file", ["startup_powerup.txt", "startup_code.txt"])
@pytest.mark.parametrize("garble, message", [
    (None, "cannot be read"),
    ("0 1 2 3 4 5\n", "6 columns"),
    ("text", "not a number"),
    ("nan", "not a finite number"),
    ("", "too few"),
    ("repeated", "does not rise"),
    ("uneven", "uniform step"),
])
def test_missing_or_garbled_files_fail(tmp_path, run, capsys, file, garble, message):
    run()
    capsys.readouterr()
    path = tmp_path / file
    lines = path.read_text().splitlines()
    if garble is None:
        path.unlink()
    elif garble == "text":
        lines[3] = " ".join(["x"] * 7)
    elif garble == "nan":
        lines[3] = "1.5e-05 " + " ".join(["nan"] * 6)
    elif garble == "repeated":
        lines[3] = lines[2]
    elif garble == "uneven":
        lines[3] = "1.6e-05" + lines[3][lines[3].index(" "):]
    else:
        lines = garble.splitlines()
    if garble is not None:
        path.write_text("\n".join(lines) + "\n")
    assert startup.main([]) == 1
    values, err = figures(capsys)
    assert file in err and message in err and values == []
    if garble in ("text", "nan", "repeated", "uneven"):
        assert f"{file}:4:" in err


def test_arguments_are_refused(run, capsys):
    run()
    capsys.readouterr()
    assert startup.main(["powerup"]) == 1
    assert figures(capsys)[0] == []


def test_simulate_runs_power_up_and_code_step_side_by_side(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text('#!/bin/sh\ngrep -E "^\\.param hold|^tran|^wrdata" run.sp > settings.txt\n')
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    (tmp_path / "cells.spice").write_text(".subckt pga vdd vss\n.ends\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    startup.simulate(run_folder, {"SIGNOFF_HEADER": "/corner/header.spice",
                                  "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    powerup = (run_folder / "powerup" / "settings.txt").read_text().splitlines()
    code = (run_folder / "code" / "settings.txt").read_text().splitlines()
    assert powerup == [".param hold=0.5m powered=0 code=0 step=1", "tran 5u 15m",
                       "wrdata ../startup_powerup.txt v(outp) v(outn) v(x0.vgp) v(x0.vgn) v(vcm) v(gain2)"]
    assert code == [".param hold=0.5m powered=1 code=1 step=0.6m", "tran 5u 7.6m",
                    "wrdata ../startup_code.txt v(outp) v(outn) v(x0.vgp) v(x0.vgn) v(vcm) v(gain2)"]
    assert "v(x0.xota_n1p)" in (run_folder / "code" / "run.sp").read_text()


def test_a_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    assert startup.main(["--simulate"]) == 1
    assert figures(capsys)[0] == []
