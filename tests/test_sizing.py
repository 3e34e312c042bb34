import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

from bladesizer.gmid import Table
from bladesizer.kit import KitError, corners, limits
from bladesizer.netlist import design_table
from bladesizer.sizing import pga

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"
LIMITS = ROOT / "signoff" / "pga.limits.toml"

# figures of the kit at the slow corner, as `passives` measures them
SLOW_PASSIVES = {"segment_ohm": 34023.5, "segment_f": 5.8067e-15, "cmim_f_per_um2": 1.6504e-15, "cmim_f_per_um": 4.0e-17}


def small_design() -> dict:
    """The OTA's design table cut down to the lengths and widths of the committed small table."""
    design = copy.deepcopy(design_table("pga_ota", ROOT))
    groups = design["sizing"]["groups"]
    groups["pair"]["lengths_um"] = [4, 5.6]
    groups["pair"]["fingers"] = [1, 4]
    groups["load"]["lengths_um"] = [5.6, 16]
    groups["second"]["lengths_um"] = [4, 5.6]
    groups["second"]["fingers"] = [1, 4]
    groups["cmfb_pair"]["finger_um"] = 0.5
    groups["cmfb_pair"]["lengths_um"] = [16]
    groups["cmfb_pair"]["fingers"] = [1, 2]
    design["sizing"]["search"] = {"seed": 1, "iterations": 12, "population": 8}
    return design


def slow_limits(edit=None) -> dict:
    table = limits(LIMITS)
    table = copy.deepcopy(table)
    table["corner"] = [corner for corner in table["corner"] if corner["name"] == "slow"]
    if edit:
        edit(table)
    return table


@pytest.fixture(scope="module")
def small_tables():
    return {kind: Table.load(CASES / f"ss_85C_sg13_lv_{kind}.npz") for kind in ("nmos", "pmos")}


def small_ota(small_tables, edit=None, design=None, passives=None) -> pga.Ota:
    design = design or small_design()
    return pga.Ota(design, slow_limits(edit), {"slow": small_tables}, passives or {"slow": SLOW_PASSIVES}, pga.layout_slots(design))


def supply(table: dict, limit: float) -> None:
    for row in table["spec"]:
        if row["name"] == "supply_current":
            row["max"] = limit


# the solver on the small table

@pytest.fixture(scope="module")
def feasible(small_tables):
    ota = small_ota(small_tables)
    choice = pga.search(ota, 1, 12, 8)
    return ota, choice


def test_feasible_case(feasible):
    ota, choice = feasible
    assert pga.infeasible(ota, choice) == []
    figures = ota.evaluate(choice, "slow")
    assert all(short == 0 for _, short in figures.rows.values())
    assert ota.blocked(choice) == []

    result = pga.sizing(ota, choice)
    assert set(result["predicted"]) == {"slow"}
    assert result["groups"]["pair"]["length_um"] in (4, 5.6)
    assert result["miller"]["side_um"] == choice.miller_um


def nominal(ota, choice) -> float:
    """Supply current of a choice with every mirror at its nominal ratio, which the
    mirrors' drain voltages, all above the reference's, only ever raise."""
    return ota.supply_fingers(choice) * 10.0 + 2 * ota.settings["load_na"]


def test_infeasible_just_below_the_least_current(small_tables, feasible):
    """A supply limit just under the least current found leaves no sizing, and the error names the rows."""
    ota, choice = feasible
    settings = ota.settings
    limit = (nominal(ota, choice) - 1) / (1 - settings["supply_margin"]) + settings["other_supply_na"]
    tight = small_ota(small_tables, lambda table: supply(table, limit))
    missed = pga.infeasible(tight, pga.search(tight, 1, 12, 8))
    assert missed
    assert all(" short" in line for line in missed)


def test_limit_just_past_the_table(small_tables):
    """Lengths past the table's 16 um make every point fail on the lookups, never clamp."""
    design = small_design()
    design["sizing"]["groups"]["load"]["lengths_um"] = [16.5]
    ota = small_ota(small_tables, design=design)
    choice = pga.search(ota, 1, 2, 4)
    missed = pga.infeasible(ota, choice)
    assert missed and missed[0].startswith("tables:")
    assert "16.5" in missed[0]


# the worst corner

@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 61.0, "slow": 58.0}, "min", ("slow", 58.0)),
    ({"slow": 58.0, "tt": 61.0}, "min", ("slow", 58.0)),
    ({"tt": 390.0, "slow": 402.0}, "max", ("slow", 402.0)),
    ({"slow": 402.0, "tt": 390.0}, "max", ("slow", 402.0)),
])
def test_worst_in_both_orders(values, sense, expected):
    assert pga.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [({}, "min"), ({"tt": math.nan}, "min"), ({"tt": "1"}, "max"), ({"tt": 1.0}, "least")])
def test_worst_refuses(values, sense):
    with pytest.raises(KitError):
        pga.worst(values, sense)


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_shortfalls_keep_the_worst_corner(small_tables, order):
    """Two corners on the same tables, one with a quarter of the nulling resistance: the
    phase margin row reports the corner with the lower margin, whichever comes first."""
    design = small_design()
    base = slow_limits()
    slow = base["corner"][0]
    base["corner"] = [dict(slow, name=name) for name in order]
    figures = {"strong": SLOW_PASSIVES, "weak": dict(SLOW_PASSIVES, segment_ohm=SLOW_PASSIVES["segment_ohm"] / 4)}
    ota = pga.Ota(design, base, {name: small_tables for name in order}, figures, pga.layout_slots(design))
    choice = pga.Choice(ctail=3, ratio=2, sink=6, pair_length=4.0, pair_fingers=4, load_length=16.0, diode_fingers=1,
                        second_length=4.0, second_fingers=3, cmfb_length=16.0, cmfb_fingers=2, miller_um=36.5, segments=8)
    margins = {name: ota.evaluate(choice, name).figures["pm_deg"] for name in order}
    assert margins["weak"] < margins["strong"]

    ota.rows = [row if row.name != "phase_margin" else pga.Row(row.name, row.figure, "min", 90.0, row.unit, row.why) for row in ota.rows]
    short, corner, value = ota.shortfalls(choice)["phase_margin"]
    assert corner == "weak"
    assert value == pytest.approx(margins["weak"])
    assert short == pytest.approx(90.0 - margins["weak"])


# rows and the loop model

@pytest.mark.parametrize("sense, limit, value, short", [
    ("min", 60.0, 59.9, 0.1), ("min", 60.0, 60.0, 0.0), ("max", 400.0, 400.1, 0.1), ("max", 400.0, 399.9, 0.0),
])
def test_row_shortfall(sense, limit, value, short):
    row = pga.Row("row", "figure", sense, limit, "", "")
    assert row.shortfall(value) == pytest.approx(short)


def test_row_shortfall_of_nan():
    assert pga.Row("row", "figure", "min", 1.0, "", "").shortfall(math.nan) == math.inf


def test_overshoot_margin():
    # a two-pole loop with damping 0.5 overshoots by 16.3 % at a phase margin of 51.8 deg
    overshoot = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert pga.overshoot_margin(overshoot) == pytest.approx(51.83, abs=0.01)
    assert pga.overshoot_margin(20) == pytest.approx(48.1, abs=0.1)
    for value in (0, 100, -1):
        with pytest.raises(KitError):
            pga.overshoot_margin(value)


def two_pole(gain, first, second, sign=1.0):
    s = 1j * pga.FREQUENCIES
    return sign * gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_two_poles():
    # a gain of 1e4 with its first pole at 10 sqrt(2) Hz falls to unity at the second
    # pole, 100 kHz, where the first pole's 90 deg and the second's 45 deg leave 45 deg
    loop = two_pole(1e4, 10 * math.sqrt(2), 1e5)
    frequency, margin = pga.margin(loop)
    assert frequency == pytest.approx(1e5, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.3)


def test_margin_refuses_positive_feedback_and_no_crossing():
    assert pga.margin(two_pole(1e4, 100, 1e5, sign=-1))[1] == -180
    assert pga.margin(two_pole(0.5, 100, 1e5))[1] == -180


def test_stages_gain_by_hand():
    stages = pga.Stages(gm1=2e-6, r1=1e9, c1=0.3e-12, gm2=2.5e-6, r2=5e8, cc=1e-12, rz=1 / 2.5e-6)
    load = lambda frequency: 2j * math.pi * frequency * 1e-12
    low = stages.gain([1e-3], load(1e-3))[0]
    assert low.real == pytest.approx(2e-6 * 2.5e-6 * 1e9 * 5e8, rel=1e-3)

    # between the poles the gain is gm1 / (2 pi f cc)
    middle = stages.gain([1e3], load(1e3))[0]
    assert abs(middle) == pytest.approx(2e-6 / (2 * math.pi * 1e3 * 1e-12), rel=0.02)


def ladder(frequency, rz, cz, cc, sections):
    """(y11, y12) of rz and cz as sections of r with c/2 at both ends, then cc to a
    grounded output, by nodal analysis."""
    import numpy as np
    s = 2j * math.pi * frequency
    r, c = rz / sections, cz / sections
    nodes = sections + 1
    matrix = np.zeros((nodes, nodes), dtype=complex)
    for index in range(sections):
        for a, b in ((index, index + 1), (index + 1, index)):
            matrix[a, a] += 1 / r + s * c / 2
            matrix[a, b] -= 1 / r
    matrix[-1, -1] += s * cc
    drive = np.zeros(nodes, dtype=complex)
    drive[0] = 1.0
    # n1 at 1 V: its node is held, the rest follow
    inner = np.linalg.solve(matrix[1:, 1:], -matrix[1:, 0])
    y11 = matrix[0, 0] + matrix[0, 1:] @ inner
    y12 = -s * cc * inner[-1]
    return y11, y12


@pytest.mark.parametrize("frequency", [1e4, 1e5, 1e6, 1e7])
def test_miller_line_against_a_ladder(frequency):
    """The nulling resistor as a uniform line against 400 lumped sections, and a line
    without capacitance against rz in series with cc."""
    rz, cz, cc = 1.68e6, 320e-15, 1.64e-12
    y11, y12, y22 = pga.Stages(1, 1, 1, 1, 1, cc, rz, cz).miller([frequency])
    by_hand = ladder(frequency, rz, cz, cc, 400)
    assert abs(y11[0] / by_hand[0] - 1) < 1e-3
    assert abs(y12[0] / by_hand[1] - 1) < 1e-3

    bare = pga.Stages(1, 1, 1, 1, 1, cc, rz).miller([frequency])
    series = 2j * math.pi * frequency * cc / (1 + 2j * math.pi * frequency * rz * cc)
    assert bare[0][0] == pytest.approx(series) and bare[1][0] == pytest.approx(-series) and bare[2][0] == pytest.approx(series)
    thin = pga.Stages(1, 1, 1, 1, 1, cc, rz, 1e-21).miller([frequency])
    assert abs(thin[0][0] / series - 1) < 1e-4


def test_miller_line_against_ngspice(tmp_path):
    """y11 and y12 of a string of 55 kit rppd segments and 1.64 pF from ngspice's .ac,
    against the line of the segment's resistance and capacitance that passives measures."""
    from bladesizer.spice import run
    corner = corners(LIMITS)[0]
    figures, _ = pga.passives([corner], {"kind": "rppd", "width_um": 0.5, "length_um": 60.0}, tmp_path / "passives")
    segments, cc = 55, 1.64e-12
    chain = "".join(f"x{side}{index} {side}{index} {side}{index + 1} 0 rppd w=0.5u l=60u\n"
                    for side in ("a", "b") for index in range(segments))
    deck = f"""miller branch
.lib cornerRES.lib res_typ
va a0 0 dc 0 ac 1
{chain}ca a{segments} 0 {cc}
vb b0 0 dc 0
cb b{segments} out {cc}
vo out 0 dc 0 ac 1
.control
ac lin 1 100k 100k
let point = real(-i(va))
echo "y11_re = $&point"
let point = imag(-i(va))
echo "y11_im = $&point"
let point = real(-i(vb))
echo "y12_re = $&point"
let point = imag(-i(vb))
echo "y12_im = $&point"
ac lin 1 1meg 1meg
let point = real(-i(va))
echo "y11_re = $&point"
let point = imag(-i(va))
echo "y11_im = $&point"
let point = real(-i(vb))
echo "y12_re = $&point"
let point = imag(-i(vb))
echo "y12_im = $&point"
.endc
.end
"""
    printed = run(deck, tmp_path / "ac")
    stages = pga.Stages(1, 1, 1, 1, 1, cc, segments * figures["tt"]["segment_ohm"], segments * figures["tt"]["segment_f"])
    y11, y12, _ = stages.miller([1e5, 1e6])
    for index in range(2):
        for name, model in (("y11", y11), ("y12", y12)):
            simulated = complex(printed.every(f"{name}_re")[index], printed.every(f"{name}_im")[index])
            assert abs(simulated / model[index] - 1) < 0.02, (name, index, simulated, model[index])


def test_network_by_hand(small_tables):
    """Far above the upper corner r_i is open: at -12 dB (c_i 4 pF, 12 pF parked, c_f 16 pF)
    the virtual ground sees 3 pF in series, so beta is 16/19 and the output carries 16 x 3/19 pF."""
    ota = small_ota(small_tables)
    beta, load = ota.network_at([1e8], 4, 16, 0.0)
    assert beta[0].real == pytest.approx(16 / 19, rel=1e-3)
    assert (load[0] / (2j * math.pi * 1e8)).real == pytest.approx(16e-12 * 3 / 19, rel=1e-3)
    assert ota.network_capacitance(4, 16, 0.0) == pytest.approx(16e-12 * 3 / 19)

    # far below the lower corner the switched resistor closes the loop in full
    beta, _ = ota.network_at([1e-3], 4, 16, 0.0)
    assert abs(beta[0]) == pytest.approx(1.0, rel=1e-3)


# design table inputs

def test_blocked_fingers(small_tables):
    ota = small_ota(small_tables)
    choice = pga.Choice(ctail=3, ratio=2, sink=6, pair_length=4.0, pair_fingers=4, load_length=16.0, diode_fingers=1,
                        second_length=4.0, second_fingers=3, cmfb_length=16.0, cmfb_fingers=1, miller_um=36.5, segments=8)
    assert ota.blocked(choice) == ["cmfb_pair"]
    assert "not shared evenly" in pga.infeasible(ota, choice)[0]


def test_layout_slots_count_the_plans():
    slots = pga.layout_slots(design_table("pga_ota", ROOT))
    assert slots["tail"] == 6 and slots["sink"] == 3 and slots["pair"] == 4


@pytest.mark.parametrize("edit, message", [
    (lambda design: design["sizing"].pop("network"), "network"),
    (lambda design: design["sizing"]["groups"]["pair"].update(fingers=[4, 1]), "least, most"),
    (lambda design: design["sizing"]["groups"]["pair"].update(lengths_um="4"), "list of numbers"),
    (lambda design: design["sizing"].update(headroom_mv="50"), "headroom_mv"),
])
def test_garbled_design(small_tables, edit, message):
    design = small_design()
    edit(design)
    with pytest.raises(KitError, match=message):
        ota = small_ota(small_tables, design=design)
        ota.bounds()


def test_missing_row(small_tables):
    def drop(table):
        table["spec"] = [row for row in table["spec"] if row["name"] != "noise"]

    with pytest.raises(KitError, match="no row noise"):
        small_ota(small_tables, drop)


def test_missing_tables_of_a_corner(small_tables):
    design = small_design()
    with pytest.raises(KitError, match="no device tables"):
        pga.Ota(design, limits(LIMITS), {"slow": small_tables}, {"slow": SLOW_PASSIVES}, pga.layout_slots(design))


# the command on a copy of the project

def project(tmp_path: Path, edit=None, crossings=None) -> Path:
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "blocks" / "pga").mkdir(parents=True)
    text = LIMITS.read_text()
    start = text.index("[[corner]]\nname = \"tt\"")
    end = text.index("[[corner]]\nname = \"slow\"")
    text = text[:start] + text[end:]
    start = text.index("[[corner]]\nname = \"fast\"")
    end = text.index("# binding rows")
    text = text[:start] + text[end:]
    (root / "signoff" / "pga.limits.toml").write_text(edit(text) if edit else text)
    design = (ROOT / "blocks" / "pga" / "design.toml").read_text()
    for group, lengths in (("pair", "[4, 5.6]"), ("load", "[5.6, 16]"), ("second", "[4, 5.6]"), ("cmfb_pair", "[16]")):
        header = f"[pga_ota.sizing.groups.{group}]"
        before, _, after = design.partition(header)
        line = next(line for line in after.splitlines() if line.startswith("lengths_um"))
        design = before + header + after.replace(line, f"lengths_um = {lengths}", 1)
    design = design.replace("finger_um = 0.3", "finger_um = 0.5")
    design = design.replace("iterations = 60\npopulation = 12", "iterations = 12\npopulation = 8")
    (root / "blocks" / "pga" / "design.toml").write_text(design)

    # the small table holds ss at 85 C alone, which a crossing at a lower supply shares
    (root / "signoff" / "crossings.toml").write_text(crossings or SLOW_CROSSING)
    return root


SLOW_CROSSING = '[[crossing]]\nname = "slow_low"\nprocess = "ss"\nvdd = 1.0\ntemp = 85\nres = "wcs"\ncap = "wcs"\n'


def test_size_writes_and_refuses(tmp_path):
    root = project(tmp_path)
    assert len(corners(root / "signoff" / "pga.limits.toml")) == 1
    result, lines, evaluations, runs = pga.size(root, CASES)
    written = json.loads((root / "blocks" / "pga" / "sizing.json").read_text())
    assert written == json.loads(json.dumps(result))
    assert runs == 2 and evaluations > 0
    assert lines[0].split() == ["figure", "slow", "slow_low"]
    assert set(written["crossings"]) == {"slow_low"}

    # a supply limit under the least current writes nothing
    fingers = result["groups"]["sink"]["fingers"]
    settings = tomllib.loads((root / "blocks" / "pga" / "design.toml").read_text())["pga_ota"]["sizing"]
    least = 10.0 * (fingers["ref"] + fingers["tail"] + 2 * fingers["sink"] + 2 * fingers["cmfb_tail"]) + 2 * settings["load_na"]
    limit = (least - 1) / (1 - settings["supply_margin"]) + settings["other_supply_na"]
    tight = project(tmp_path / "tight", lambda text: text.replace("max = 450", f"max = {limit:.4f}"))
    with pytest.raises(KitError, match="no sizing meets"):
        pga.size(tight, CASES)
    assert not (tight / "blocks" / "pga" / "sizing.json").exists()


def test_size_without_tables(tmp_path):
    root = project(tmp_path)
    with pytest.raises(KitError, match="run bladesizer gmid"):
        pga.size(root, tmp_path / "nowhere")


# sheet resistance and width offset of the kit's resistors at the typical corner (the
# kit applies its offset in the subcircuit and again in the model card), the plate
# capacitances, and the head length that each end adds to the plates
KIT_RESISTORS = {"rhigh": (1360, -0.08), "rppd": (260, 0.012)}
AREA_F_PER_UM2, EDGE_F_PER_UM, HEAD_UM = 90e-18, 25e-18, 0.86


@pytest.mark.parametrize("kind", KIT_RESISTORS)
def test_passives_against_the_kit_by_hand(tmp_path, kind):
    """A segment's resistance from its sheet resistance and effective width, its
    capacitance to the substrate from the plates that the kit's model puts at each
    end, and cmim at 1.5 fF/um2, at the typical corner."""
    corner = corners(LIMITS)[0]
    assert corner.name == "tt"
    width, length = 0.5, 60.0
    figures, runs = pga.passives([corner], {"kind": kind, "width_um": width, "length_um": length}, tmp_path)
    assert runs == 1
    sheet, offset = KIT_RESISTORS[kind]
    assert figures["tt"]["segment_ohm"] == pytest.approx(sheet * length / (width + offset), rel=0.03)
    plate = AREA_F_PER_UM2 * (length + HEAD_UM) * width / 2 + EDGE_F_PER_UM * (length + HEAD_UM + width)
    assert figures["tt"]["segment_f"] == pytest.approx(2 * plate, rel=0.02)
    assert figures["tt"]["cmim_f_per_um2"] == pytest.approx(1.5e-15, rel=0.05)


@pytest.mark.parametrize("nulling", [{"width_um": 0.5, "length_um": 60.0}, {"kind": "nokit", "width_um": 0.5, "length_um": 60.0}])
def test_passives_refuse_an_unknown_resistor(tmp_path, nulling):
    with pytest.raises(KitError, match="kind must be one of rhigh, rppd"):
        pga.passives(corners(LIMITS)[:1], nulling, tmp_path)


@pytest.mark.parametrize("name", ["segment_ohm", "segment_f"])
def test_passives_refuse_a_figure_that_makes_no_sense(tmp_path, monkeypatch, name):
    from bladesizer import spice
    printed = {"segment_ohm": 30608.8, "segment_f": 5.8e-15, "small_f": 6.8e-13, "large_f": 3.76e-12}
    monkeypatch.setattr(spice, "run_many", lambda jobs, workers=None: [dict(printed, **{name: 0.0}) for _ in jobs])
    with pytest.raises(KitError, match="make no sense"):
        pga.passives(corners(LIMITS)[:1], {"kind": "rppd", "width_um": 0.5, "length_um": 60.0}, tmp_path)


def test_command_knows_only_the_pga(capsys):
    from bladesizer.cli import main

    assert main(["size", "nokit"]) == 1
    assert "no solver for block 'nokit'" in capsys.readouterr().err


def test_crossings_hold_the_loops_only(small_tables):
    """A crossing on the same tables holds the loop, headroom and slew rows and leaves supply and noise to the corners."""
    design = small_design()
    base = slow_limits()
    hot = corners(LIMITS)[2]
    crossing = type(hot)(name="slow_again", process="ss", vdd=1.08, temp=85, res="wcs", cap="wcs")
    ota = pga.Ota(design, base, {"slow": small_tables, "slow_again": small_tables},
                  {"slow": SLOW_PASSIVES, "slow_again": SLOW_PASSIVES}, pga.layout_slots(design), [crossing])
    choice = pga.Choice(ctail=3, ratio=2, sink=6, pair_length=4.0, pair_fingers=4, load_length=16.0, diode_fingers=1,
                        second_length=4.0, second_fingers=3, cmfb_length=16.0, cmfb_fingers=2, miller_um=36.5, segments=8)
    rows = ota.evaluate(choice, "slow_again").rows
    assert "supply_current" not in rows and "noise" not in rows and "f_high" not in rows
    assert {"phase_margin", "phase_margin_codes", "cm_overshoot", "headroom", "slew", "dc_gain"} <= set(rows)
    assert set(ota.evaluate(choice, "slow").rows) == {row.name for row in ota.rows}

    result = pga.sizing(ota, choice)
    assert set(result["predicted"]) == {"slow"} and set(result["crossings"]) == {"slow_again"}


def test_crossing_may_not_take_a_corner_name(small_tables):
    design = small_design()
    slow = corners(LIMITS)[1]
    with pytest.raises(KitError, match="takes the name of a corner"):
        pga.Ota(design, slow_limits(), {"slow": small_tables}, {"slow": SLOW_PASSIVES}, pga.layout_slots(design), [slow])


@pytest.mark.parametrize("text, message", [
    ('[[crossing]]\nname = "cold"\nprocess = "xx"\nvdd = 1.08\ntemp = -40\n', "unknown process"),
    ('[[crossing]]\nname = "cold"\nprocess = "ss"\ntemp = -40\n', "crossing cold has no vdd"),
    ("[[crossing]\n", "not a TOML file"),
])
def test_garbled_crossing(tmp_path, text, message):
    root = project(tmp_path, crossings=text)
    with pytest.raises(KitError, match=message):
        pga.crossing_corners(root)


def test_missing_crossings(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / "crossings.toml").unlink()
    with pytest.raises(KitError, match="crossings.toml: no such file"):
        pga.size(root, CASES)


def test_follower_that_never_settles_fails():
    """A source that keeps moving between lookups is an error, never the last guess."""

    class Swinging:
        def __init__(self):
            self.calls = 0

        def at_density(self, finger_um, length_um, density, vds, vsb):
            self.calls += 1
            return type("Point", (), {"vgs": 0.1 if self.calls % 2 else 0.3})()

    devices = pga.Devices({"nmos": Swinging()}, "tt")
    with pytest.raises(KitError, match="does not settle"):
        devices.follower("nmos", 4.0, 4.0, 1e-9, 0.3, 0.6)
    with pytest.raises(KitError, match="does not settle"):
        devices.diode("nmos", 4.0, 4.0, 1e-9)


@pytest.mark.parametrize("value, before, settled", [(100.0, 100.09, True), (100.0, 99.91, True), (100.0, 100.11, False), (100.0, 99.89, False)])
def test_settled_currents(value, before, settled):
    if settled:
        pga._settled("tail", value, before, "tt")
    else:
        with pytest.raises(KitError, match="does not settle"):
            pga._settled("tail", value, before, "tt")
