import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "pga"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("gains", BENCHES / "gains.py")
gains = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gains)
decks = gains.decks

FLAT = ".subckt pga vdd vss\nX1 xota_n1p xota_zp vdd vdd sg13_lv_pmos w=4u l=2u\n.ends\n"
SCHEMATIC = ".subckt pga_ota n1p zp\n.ends\n.subckt pga vdd vss\nxota n1p zp pga_ota\n.ends\n"


class DeckError(Exception):
    pass


def stand_in_ngspice(folder: Path, body: str) -> str:
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return f"{folder}:/usr/bin:/bin"


def corner(tmp_path, netlist=FLAT):
    (tmp_path / "cells.spice").write_text(netlist)
    return {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def test_includes_under_root_and_beside_a_file_are_inlined():
    text = decks.inline(".include $ROOT/benches/pga/noise.inc\n", BENCHES, DeckError)
    assert "rdcp fbn x0.vgp {rdc} noisy=0" in text
    assert ".nodeset v(x0.rip)=0.6" in text
    assert ".include" not in text


def test_a_missing_or_endless_include_fails(tmp_path):
    with pytest.raises(DeckError, match="nowhere.inc: cannot be read"):
        decks.inline(".include nowhere.inc\n", tmp_path, DeckError)
    (tmp_path / "self.inc").write_text(".include self.inc\n")
    with pytest.raises(DeckError, match="more than 8 deep"):
        decks.inline(".include self.inc\n", tmp_path, DeckError)


def test_names_below_the_cell_follow_the_netlist():
    text = ".nodeset v(x0.xota.n1p)=0.88 v(x0.vgp)=0.6 v(x0.xota.zp)=0.88\n"
    assert decks.flatten(text, FLAT) == ".nodeset v(x0.xota_n1p)=0.88 v(x0.vgp)=0.6 v(x0.xota_zp)=0.88\n"
    assert decks.flatten(text, SCHEMATIC) == text


def test_a_deck_gets_its_corner_and_values(tmp_path):
    text = decks.write("gains.sp", corner(tmp_path), DeckError, {"NAME": "m6db", "BIT0": 1, "BIT1": 1, "BIT2": 0})
    assert ".include /corner/header.spice" in text and f".include {tmp_path / 'cells.spice'}" in text
    assert "vgain0 gain0 0 {vdd * 1}" in text and "vgain2 gain2 0 {vdd * 0}" in text
    assert "wrdata ../tones_m6db.txt vin vout" in text
    assert "v(x0.xota_n1p)" in text and "x0.xota." not in text
    assert "$ROOT" not in text and "$SIGNOFF" not in text


def test_a_deck_without_its_values_or_corner_fails(tmp_path):
    with pytest.raises(DeckError, match=r"\$BIT0 is given no value"):
        decks.write("gains.sp", corner(tmp_path), DeckError, {"NAME": "6db"})
    with pytest.raises(DeckError, match="SIGNOFF_NETLIST is not set"):
        decks.write("gains.sp", {"SIGNOFF_HEADER": "h"}, DeckError)
    with pytest.raises(DeckError, match="the netlist cannot be read"):
        decks.write("gains.sp", {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "none")}, DeckError,
                    {"NAME": "6db", "BIT0": 1, "BIT1": 0, "BIT2": 0})


def test_runs_go_side_by_side_each_in_its_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in_ngspice(tmp_path / "bin", 'sleep 1\necho "${PWD##*/}" >> ../ran.txt\n'))
    run = tmp_path / "run"
    run.mkdir()
    decks.run({"a": "deck a\n", "b": "deck b\n", "c": "deck c\n"}, run, DeckError)
    assert sorted((run / "ran.txt").read_text().split()) == ["a", "b", "c"]
    assert (run / "b" / "run.sp").read_text() == "deck b\n"


@pytest.mark.parametrize("body, message", [
    ('[ "${PWD##*/}" = b ] && exit 3\nexit 0\n', r"b: exit code 3; see .*b/run.log"),
    ('[ "${PWD##*/}" = a ] && echo "Error: no such vector vout"\nexit 0\n', "a: Error: no such vector vout"),
])
def test_one_failed_run_fails_them_all(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", stand_in_ngspice(tmp_path / "bin", body))
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(DeckError, match=message):
        decks.run({"a": "deck a\n", "b": "deck b\n"}, run, DeckError)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DeckError, match="ngspice cannot be started"):
        decks.run({"a": "deck a\n"}, tmp_path, DeckError)


def test_gains_runs_the_four_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stand_in_ngspice(tmp_path / "bin", 'grep "^vgain" run.sp | tr "\\n" " " > bits.txt\n'))
    gains.simulate(tmp_path, corner(tmp_path))
    found = {path.parent.name: path.read_text() for path in tmp_path.glob("code_*/bits.txt")}
    assert sorted(found) == ["code_0db", "code_6db", "code_m12db", "code_m6db"]
    assert "gain0 0 {vdd * 1}" in found["code_6db"] and "gain1 0 {vdd * 0}" in found["code_6db"]
    assert "gain0 0 {vdd * 0}" in found["code_0db"] and "gain1 0 {vdd * 1}" in found["code_0db"]
    assert "gain0 0 {vdd * 1}" in found["code_m6db"] and "gain1 0 {vdd * 1}" in found["code_m6db"]
    assert "gain2 0 {vdd * 1}" in found["code_m12db"] and "gain0 0 {vdd * 0}" in found["code_m12db"]


def test_gains_without_its_files_or_with_unknown_arguments_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gains.main(["--simulated"]) == 1
    assert "unknown arguments" in capsys.readouterr().err
    assert gains.main([]) == 1
    assert "tones_6db.txt: cannot be read" in capsys.readouterr().err
