import json
import re
from pathlib import Path

import pytest

from bladesizer import characterise as char
from bladesizer.kit import KitError, corners, crossings
from bladesizer.netlist import read_subcircuit
from bladesizer.spice import corner_header, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZING = CASES / "pga_ota_sizing.json"
NETLIST = ROOT / "blocks" / "pga" / "pga_ota.spice"
CORNERS = corners(ROOT / "signoff" / "pga.limits.toml")
TT = CORNERS[0]
NAMES = [corner.name for corner in CORNERS]
CROSSINGS = [corner.name for corner in crossings(ROOT / "signoff" / "crossings.toml")]


# comparison

@pytest.mark.parametrize("scale, passed", [(1.101, False), (0.899, False), (1.099, True), (0.901, True)])
def test_branch_tolerance(scale, passed):
    predicted = {"xmtail": 120, "xm9": 80}
    simulated = {"xmtail": 120 * scale, "xm9": 80}
    result = char.verdict(char.compare_branches("tt", predicted, simulated))
    assert result.passed == passed
    assert result.worst.name == "xmtail"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_branch_in_either_order(reverse):
    simulated = {"xm9": 80 * 1.12, "xmtail": 120 * 0.85}
    predicted = {"xm9": 80, "xmtail": 120}
    if reverse:
        simulated = dict(reversed(simulated.items()))
        predicted = dict(reversed(predicted.items()))
    result = char.verdict(char.compare_branches("slow", predicted, simulated))
    assert not result.passed and len(result.failed) == 2
    assert (result.worst.name, result.worst.corner) == ("xmtail", "slow")
    assert result.line("pga_ota").endswith("worst xmtail at slow -15.0 %")


@pytest.mark.parametrize(
    "predicted, simulated, message",
    [
        ({"xm9": 80, "xm10": 80}, {"xm9": 80}, "xm10 predicted but not simulated"),
        ({"xm9": 80}, {"xm9": 80, "xm10": 80}, "xm10 simulated but not predicted"),
    ],
)
def test_missing_branch_fails(predicted, simulated, message):
    with pytest.raises(KitError, match=message):
        char.compare_branches("tt", predicted, simulated)


def test_units_summed_into_their_device():
    printed = {"idd_na": 350, "branch_na.xm1_0": 15, "branch_na.xm1_1": 16, "branch_na.xm9": 80}
    assert char.simulated_branches(printed) == {"xm1": 31, "xm9": 80}


# sizing.json

def test_sizing_read():
    predictions = char.read_sizing(SIZING, "pga_ota", NAMES, CROSSINGS)
    assert sorted(predictions) == sorted(NAMES + CROSSINGS)
    assert predictions["slow"].branches["xmtail"] == 120
    assert predictions["fast"].figures["noise_uvrms"] == 14
    assert predictions["slow_cold"].figures["pm_deg"] == 75


def test_sizing_missing(tmp_path):
    with pytest.raises(KitError, match="not found; `bladesizer size pga` writes it"):
        char.read_sizing(tmp_path / "sizing.json", "pga_ota", NAMES)


def test_sizing_garbled():
    with pytest.raises(KitError, match="is not a sizing file"):
        char.read_sizing(CASES / "pga_ota_sizing_truncated.json", "pga_ota", NAMES)


@pytest.mark.parametrize("part, name, message", [
    ("predicted", "slow", "no prediction for corner slow"),
    ("crossings", "fast_hot_1v08", "no prediction for crossing fast_hot_1v08"),
    ("crossings", None, "no 'crossings' object"),
])
def test_sizing_without_a_point(tmp_path, part, name, message):
    data = json.loads(SIZING.read_text())
    if name:
        del data[part][name]
    else:
        del data[part]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match=message):
        char.read_sizing(path, "pga_ota", NAMES, CROSSINGS)


def test_sizing_with_a_crossing_the_project_lacks(tmp_path):
    with pytest.raises(KitError, match="predicts crossing fast_hot_1v32, which the crossings file does not have"):
        char.read_sizing(SIZING, "pga_ota", NAMES, CROSSINGS[:2])


# decks

def test_deck_assembly():
    bench = (ROOT / "benches" / "pga" / "ota_noise.sp").read_text()
    lines = char.assemble(bench, TT, NETLIST).splitlines()
    header = corner_header(TT).splitlines()
    assert lines[0] == "pga_ota input-referred differential noise from 300 Hz to 6.8 kHz, open loop"
    assert lines[1 : 1 + len(header)] == header
    assert ".lib cornerMOSlv.lib mos_tt" in header and ".temp 27" in header and ".param vdd=1.2" in header
    assert lines[1 + len(header)] == f".include {NETLIST}"
    assert "\n".join(lines[2 + len(header) :]) == bench.split("\n", 1)[1].rstrip("\n")


def fake_runs(failed_bench=None):
    """Stands in for the simulator: every figure at its tt prediction, every unit at its share of its branch."""
    predicted = json.loads(SIZING.read_text())["predicted"]["tt"]

    def fake(jobs, workers=None, kit=None):
        outcomes = []
        for deck, folder, figures in jobs:
            values = {name: predicted["figures"].get(name, 0.0) for name in figures}
            units = re.findall(r'echo "branch_na\.(\w+) = ', deck)
            for unit in units:
                branch = char.branch_of(unit)
                share = sum(char.branch_of(other) == branch for other in units)
                values[f"branch_na.{unit}"] = predicted["branches_na"][branch] / share
            if folder.name.endswith(f"_{failed_bench}"):
                marker, value = char.FAILED[failed_bench]
                values[marker] = value
            outcomes.append(values)
        return outcomes

    return fake


@pytest.fixture
def tree(tmp_path):
    for folder in ("signoff", "blocks", "benches"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    return tmp_path


def test_run_with_every_branch_on_its_prediction(tree, monkeypatch):
    monkeypatch.setattr(char, "run_many", fake_runs())
    report = char.characterise("pga_ota", tree, sizing=SIZING)
    assert report.passed
    written = json.loads((tree / "build" / "char" / "pga_ota" / "report.json").read_text())
    assert sorted(written["corners"]) == sorted(NAMES + CROSSINGS)
    assert len(written["corners"]["fast"]["branches_na"]) == 18
    assert len(written["corners"]["fast_hot_1v08"]["branches_na"]) == 18
    assert report.text().splitlines()[-1].startswith("pga_ota branch currents: pass, all 108 within 10 %")


@pytest.mark.parametrize("bench", ["ota", "ota_loop", "ota_noise"])
def test_failed_operating_point_is_no_figure(tree, monkeypatch, bench):
    monkeypatch.setattr(char, "run_many", fake_runs(failed_bench=bench))
    with pytest.raises(KitError, match=f"operating point of benches/pga/{bench}.sp failed"):
        char.characterise("pga_ota", tree, sizing=SIZING)
    assert not (tree / "build" / "char" / "pga_ota" / "report.json").exists()


def test_branch_currents_of_the_netlist_at_tt(tmp_path):
    devices = char.transistors(read_subcircuit(NETLIST, "pga_ota"))
    bench = char.add_branches((ROOT / "benches" / "pga" / "ota.sp").read_text(), char.branch_lines(devices))
    printed = run(char.assemble(bench, TT, NETLIST), tmp_path / "ota", figures=["idd_na"])
    assert printed["idd_na"] != 1e6
    assert sorted(name[len(char.BRANCH) :] for name in printed if name.startswith(char.BRANCH)) == sorted(
        device.name for device in devices
    )

    # the reference carries the 10 nA source, and the inner nets obey kirchhoff
    branches = char.simulated_branches(printed)
    assert branches["xmref"] == pytest.approx(10, rel=0.01)
    assert branches["xm1"] + branches["xm2"] == pytest.approx(branches["xmtail"], rel=0.005)
    assert branches["xm9"] == pytest.approx(branches["xmsinkp"] + 20, rel=0.005)
    assert branches["xm5p"] + branches["xm5n"] == pytest.approx(branches["xm7"], rel=0.005)
