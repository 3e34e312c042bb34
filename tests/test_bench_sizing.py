import shutil
from pathlib import Path

import pytest

from bladesizer.gmid import Table
from bladesizer.kit import KitError, limits
from bladesizer.netlist import design_table
from bladesizer.sizing import bench, pga

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"
SLOW_PASSIVES = {"segment_ohm": 34023.5, "segment_f": 5.8067e-15, "cmim_f_per_um2": 1.6504e-15, "cmim_f_per_um": 4.0e-17}


class Stand:
    """Stand-in for the OTA's model: three current variables, two others, and
    one row held at every corner."""

    def __init__(self, current, meets):
        self.current = current
        self.meets = meets
        self.corners = {"tt": None, "slow": None, "fast": None}
        self.evaluations = 0

    def bounds(self):
        return [(1, 2), (1, 2), (1, 2), (0, 2), (0, 2)]

    def choice(self, vector):
        return tuple(int(round(value)) for value in vector)

    def supply_fingers(self, choice):
        return self.current(choice[:3])

    def area(self, choice):
        return 100 * choice[0] + 10 * choice[3] + choice[4]

    def shortfalls(self, choice):
        found = {}
        for name in self.corners:
            self.evaluations += 1
            found.setdefault("row", (0.0 if self.meets(choice) else 1.0, name, 0.0))
        return found


def weighted(vector):
    return vector[0] + 2 * vector[1] + vector[2]


# level ordering

def test_levels_rise_with_current():
    found = bench.levels(Stand(weighted, lambda choice: False))
    assert [level.fingers for level in found] == [4, 5, 6, 7, 8]
    assert found[1].settings == ((1, 1, 2), (2, 1, 1))
    assert found[2].settings == ((1, 2, 1), (2, 1, 2))


def test_levels_follow_current_against_the_enumeration():
    found = bench.levels(Stand(lambda vector: 40 - 9 * vector[0] - 3 * vector[1] - vector[2], lambda choice: False))
    assert [level.fingers for level in found] == [14, 15, 17, 18, 23, 24, 26, 27]
    assert [level.settings for level in found][0] == ((2, 2, 2),)
    assert [level.settings for level in found][-1] == ((1, 1, 1),)


def test_ties_keep_the_enumeration_order():
    found = bench.levels(Stand(lambda vector: 1, lambda choice: False))
    assert len(found) == 1
    assert found[0].settings == ((1, 1, 1), (1, 1, 2), (1, 2, 1), (1, 2, 2), (2, 1, 1), (2, 1, 2), (2, 2, 1), (2, 2, 2))


# counts

def test_count_of_a_small_grid():
    # 2 values of the first, 4 of the second and 1 of the third
    assert bench.count([(1, 2), (0, 3), (5, 5)]) == 8
    assert bench.count([(30, 120), (2, 16)]) == 91 * 15


def test_points_through_a_level():
    stand = Stand(weighted, lambda choice: False)
    assert bench.points_through(stand, 4) == 9
    assert bench.points_through(stand, 6) == 5 * 9
    assert bench.points_through(stand, 8) == 8 * 9


# the sweep

def test_bound_stops_the_sweep_at_its_count():
    stand = Stand(weighted, lambda choice: True)
    result = bench.sweep(stand, 12)
    assert result.stopped
    assert result.evaluations == stand.evaluations == 12
    assert result.points == 4
    assert result.finished == 0
    assert result.vector is None


def test_bound_is_never_passed():
    stand = Stand(weighted, lambda choice: True)
    result = bench.sweep(stand, 14)
    assert result.stopped
    assert result.evaluations == 12


def test_sweep_finds_least_current_then_least_area():
    # feasible from 6 fingers up, with the two last variables summing to 2 or more
    stand = Stand(weighted, lambda choice: weighted(choice) >= 6 and choice[3] + choice[4] >= 2)
    result = bench.sweep(stand, 10_000)
    assert not result.stopped
    assert result.vector == (1, 2, 1, 0, 2)
    assert result.fingers == 6
    assert result.area == 102
    assert result.finished == 3
    assert result.points == 5 * 9
    assert result.evaluations == 5 * 9 * 3
    assert "first feasible level finished, at 6 reference fingers" in "\n".join(bench.sweep_lines(result, 9))


def test_sweep_that_stops_in_the_feasible_level_reports_no_choice():
    stand = Stand(weighted, lambda choice: weighted(choice) >= 6 and choice[3] + choice[4] >= 2)
    result = bench.sweep(stand, 5 * 9 * 3 - 3)
    assert result.stopped
    assert result.vector is None and result.choice is None
    assert result.finished == 2
    text = "\n".join(bench.sweep_lines(result, 9))
    assert "stopped at its bound in level 3 (6 reference fingers) after 17 of its 18 points" in text
    assert "did not finish within its bound" in text


def test_sweep_without_a_feasible_point():
    stand = Stand(weighted, lambda choice: False)
    result = bench.sweep(stand, 10_000)
    assert not result.stopped
    assert result.vector is None and result.choice is None and result.fingers is None
    assert result.finished == 5
    assert result.evaluations == 8 * 9 * 3
    text = "\n".join(bench.sweep_lines(result, 9))
    assert "no point of the grid meets every row" in text
    assert "choice " not in text


# missing device tables

def test_missing_tables_fail_with_an_error(tmp_path, monkeypatch, capsys):
    for part in ("signoff/pga.limits.toml", "signoff/crossings.toml", "blocks/pga/design.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    monkeypatch.chdir(tmp_path)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "no gm/ID table" in captured.err
    assert captured.out == ""
    assert not (tmp_path / "build").exists()


def test_missing_tables_raise(tmp_path):
    with pytest.raises(KitError, match="no gm/ID table"):
        bench.assemble(ROOT, tmp_path)


def test_interrupted_sweep_keeps_its_count():
    stand = Stand(weighted, lambda choice: True)
    original = stand.shortfalls

    def shortfalls(choice):
        if stand.evaluations >= 6:
            raise KeyboardInterrupt
        return original(choice)

    stand.shortfalls = shortfalls
    result = bench.sweep(stand, 10_000)
    assert result.interrupted and not result.stopped
    assert result.evaluations == 6 and result.points == 2
    assert result.vector is None
    assert "was interrupted in level 1" in "\n".join(bench.sweep_lines(result, 9))


# the OTA's own model on the committed slow-corner table

@pytest.fixture(scope="module")
def small_ota():
    design = design_table("pga_ota", ROOT)
    groups = design["sizing"]["groups"]
    groups["pair"]["lengths_um"] = [4, 5.6]
    groups["load"]["lengths_um"] = [5.6, 16]
    groups["second"]["lengths_um"] = [4, 5.6]
    groups["cmfb_pair"]["finger_um"] = 0.5
    groups["cmfb_pair"]["lengths_um"] = [16]
    table = limits(ROOT / "signoff" / "pga.limits.toml")
    table["corner"] = [corner for corner in table["corner"] if corner["name"] == "slow"]
    tables = {kind: Table.load(CASES / f"ss_85C_sg13_lv_{kind}.npz") for kind in ("nmos", "pmos")}
    return pga.Ota(design, table, {"slow": tables}, {"slow": SLOW_PASSIVES}, pga.layout_slots(design))


def test_levels_of_the_ota(small_ota):
    found = bench.levels(small_ota)
    assert sum(len(level.settings) for level in found) == bench.count(small_ota.bounds()[:3])
    assert [level.fingers for level in found] == sorted(level.fingers for level in found)
    assert found[0].settings == ((1, 1, 1),)
    top = [high for _, high in small_ota.bounds()]
    for level in found:
        for setting in level.settings:
            assert small_ota.supply_fingers(small_ota.choice(setting + tuple(top[3:]))) == level.fingers


def test_vector_of_a_choice(small_ota):
    vector = [2, 3, 4, 1, 5, 0, 2, 1, 6, 0, 3, 77, 9]
    assert bench.vector_of(small_ota, small_ota.choice(vector)) == vector


def test_sweep_of_the_ota_counts_its_evaluations(small_ota):
    start = small_ota.evaluations
    result = bench.sweep(small_ota, 30)
    assert result.stopped
    assert result.evaluations == small_ota.evaluations - start == 30
    assert result.vector is None
