import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bladesizer.checks import centroid, dummies, run, symmetry
from bladesizer.kit import KitError
from bladesizer.layout import build
from bladesizer.layout.devices import mos
from bladesizer.layout.place import Block, Placed, Slot
from bladesizer.netlist import design, parse_subcircuit, read_subcircuit

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# a differential pair with steered loads, a tail and a resistor string a side
PAIR = """
.subckt amp vdd vss inp inn outp outn tail
xm1 outn inp tail vss sg13_lv_nmos w=4u l=1u ng=2
xm2 outp inn tail vss sg13_lv_nmos w=4u l=1u ng=2
xm3 outn cmfb vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xm4 outp cmfb vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmt tail tail vss vss sg13_lv_nmos w=2u l=8u ng=1
xrp0 outp rp1 vss rhigh w=0.5u l=10u
xrp1 rp1 rp2 vss rhigh w=0.5u l=10u
xrn0 outn rn1 vss rhigh w=0.5u l=10u
xrn1 rn1 rn2 vss rhigh w=0.5u l=10u
.ends amp
"""
HALVES = [["inp", "inn"], ["outp", "outn"], ["rp*", "rn*"]]


def amp(text: str = PAIR):
    return parse_subcircuit(text, "amp")


# netlist reader

def test_reader_takes_sizes_and_continuations():
    cell = parse_subcircuit(".subckt c a b\nxr a b\n+ vss rhigh w=0.5u\n+ l=2meg\n.ends\n", "c")
    device = cell.devices[0]
    assert device.nets == ("a", "b", "vss")
    assert device.model == "rhigh"
    assert device.param("w") == pytest.approx(0.5e-6)
    assert device.param("l") == pytest.approx(2e6)
    with pytest.raises(KitError, match="no parameter ng"):
        device.param("ng")


@pytest.mark.parametrize("text, message", [
    (".subckt other a\nxm a b sg13_lv_nmos\n.ends\n", "no .subckt amp"),
    (".subckt amp a\nxm a b sg13_lv_nmos w=1u\n", "no .ends"),
    (".subckt amp a\n.ends\n", "holds no device"),
    (".subckt amp a\nxm a b sg13_lv_nmos w=1q\n.ends\n", "not a number"),
    (".subckt amp a\nxm a b sg13_lv_nmos w={width}\n.ends\n", "not a number"),
    (".subckt amp a\nxm a w=1u b sg13_lv_nmos\n.ends\n", "follows a parameter"),
    (".subckt amp a\nxm sg13_lv_nmos\n.ends\n", "needs a name"),
    (".subckt amp a\nr1 a b 1k\n.ends\n", "only subcircuit instances"),
    ("+ w=1u\n.subckt amp a\n.ends\n", "continuation"),
])
def test_reader_refuses_garbled_netlists(text, message):
    with pytest.raises(KitError, match=message):
        parse_subcircuit(text, "amp")


def test_missing_netlist(tmp_path):
    with pytest.raises(KitError, match="not found"):
        read_subcircuit(tmp_path / "amp.spice", "amp")


# symmetry

def test_symmetric_cell_passes():
    result = symmetry.check(amp(), HALVES)
    assert result.passed, result.misses


@pytest.mark.parametrize("device, edited", [
    ("xm1 outn inp tail vss sg13_lv_nmos w=4u l=1u ng=2", "xm1 outn inp tail vss sg13_lv_nmos w=2u l=1u ng=1"),
    ("xm2 outp inn tail vss sg13_lv_nmos w=4u l=1u ng=2", "xm2 outp inn tail vss sg13_lv_nmos w=2u l=1u ng=1"),
])
def test_halved_device_on_either_side_fails(device, edited):
    result = symmetry.check(amp(PAIR.replace(device, edited)), HALVES)
    assert not result.passed
    assert any(miss.startswith(("xm1", "xm2")) for miss in result.misses)
    assert len(result.misses) == 2


def test_other_model_fails():
    result = symmetry.check(amp(PAIR.replace("xm4 outp cmfb vdd vdd sg13_lv_pmos", "xm4 outp outn vdd vdd sg13_hv_pmos")), HALVES)
    assert not result.passed


def test_extra_unit_on_one_side_fails():
    text = PAIR.replace(".ends amp", "xm1b outn inp tail vss sg13_lv_nmos w=4u l=1u ng=2\n.ends amp")
    result = symmetry.check(amp(text), HALVES)
    assert not result.passed
    assert len(result.misses) == 3


def test_wrong_string_net_fails():
    result = symmetry.check(amp(PAIR.replace("xrn1 rn1 rn2 vss", "xrn1 rn1 rn2 vdd")), HALVES)
    assert {miss.split()[0] for miss in result.misses} == {"xrp1", "xrn1"}


@pytest.mark.parametrize("halves, message", [
    ([["inp", "inx"]], "does not have"),
    ([["inp", "inn"], ["inn", "outp"]], "two pairs"),
    ([["inp", "inp"]], "onto itself"),
    ([["rp*", "outn"]], "one wildcard"),
    ([["rq*", "rz*"]], "match no net"),
    ([["rp*", "rn*"], ["outp", "outn"], ["inp"]], "not a pair"),
    ([], "list of net pairs"),
])
def test_bad_halves_fail(halves, message):
    with pytest.raises(KitError, match=message):
        symmetry.check(amp(), halves)


def test_wildcard_without_partner_fails():
    text = PAIR.replace("xrp1 rp1 rp2 vss", "xrp1 rp1 rp3 vss")
    with pytest.raises(KitError, match="no partner for rp3, rn2"):
        symmetry.check(amp(text), HALVES)


# centroid

def box(x_nm: int, y_nm: int, width: int = 1000, height: int = 1000) -> db.Box:
    return db.Box(x_nm - width // 2, y_nm - height // 2, x_nm + width // 2, y_nm + height // 2)


def test_centroid_weights_units_by_area():
    centres = centroid.centroids([("a", box(0, 0, 2000, 1000)), ("a", box(3000, 0, 1000, 1000))])
    assert centres["a"] == pytest.approx((1000, 0))


@pytest.mark.parametrize("offset_nm, passed", [(99, True), (100, True), (101, False)])
def test_centroid_limit(offset_nm, passed):
    units = [("a", box(0, 0)), ("a", box(4000, 0)), ("b", box(2000 + offset_nm, 0))]
    result = centroid.check(units, [["a", "b"]], 0.1)
    assert result.passed == passed


@pytest.mark.parametrize("groups", [[["a", "b"], ["c", "d"]], [["c", "d"], ["a", "b"]]])
def test_centroid_reports_the_worst_group(groups):
    units = [("a", box(0, 0)), ("b", box(50, 0)), ("c", box(0, 0)), ("d", box(0, 200))]
    result = centroid.check(units, groups, 0.1)
    assert not result.passed
    assert "0.200 um (c and d)" in result.summary
    assert result.misses == ["c and d: centroids 0.200 um apart, at most 0.1 um"]


@pytest.mark.parametrize("groups, limit, message", [
    ([["a", "x"]], 0.1, "does not draw"),
    ([["a"]], 0.1, "two or more"),
    ([], 0.1, "list of device groups"),
    ([["a", "b"]], 0, "positive number"),
    ([["a", "b"]], "0.1", "positive number"),
])
def test_centroid_refuses_bad_settings(groups, limit, message):
    with pytest.raises(KitError, match=message):
        centroid.check([("a", box(0, 0)), ("b", box(0, 0))], groups, limit)


# dummies, on the drawing of the design with one end changed

@pytest.fixture(scope="module")
def drawing():
    return build("pga_ota", ROOT)


def blocks_of(drawing) -> dict:
    return {block.name: block for block in drawing.grids.values()}


def with_end(drawing, group: str, row: int, end: int, entry) -> dict:
    """The drawing's blocks with one end of a row, top row 0, replaced."""
    blocks = blocks_of(drawing)
    block = blocks[group]
    rows = [list(cells) for cells in block.rows]
    rows[len(rows) - 1 - row][end] = entry
    blocks[group] = Block(block.part, block.units, rows, block.name)
    return blocks


def unit(drawing, kind="nmos", finger_um=4.0, length_um=2.0) -> Placed:
    style = design("pga_ota", ROOT)["layout"]
    return Placed(mos(drawing.layout, kind, finger_um, length_um, 1, style, True), db.Trans())


def test_dummies_of_the_design(drawing):
    result = dummies.check(blocks_of(drawing), ["pair", "cmfb_pair"])
    assert result.passed, result.misses
    assert result.summary == "2 groups, 4 rows, 8 ends"


def test_dummy_shape_read_from_the_drawing(drawing):
    shape = dummies.shape(unit(drawing, "pmos", 0.5, 11.3).part.cell)
    assert shape == dummies.Shape("pmos", 11300, 500, 1)
    assert dummies.shape(unit(drawing).part.cell) == dummies.Shape("nmos", 2000, 4000, 1)


@pytest.mark.parametrize("row, end, name", [(0, 0, "left"), (1, -1, "right")])
def test_missing_dummy_at_either_end(drawing, row, end, name):
    blocks = blocks_of(drawing)
    member = next(entry for entry in blocks["pair"].rows[0] if entry and entry[0].name == "xm2")
    result = dummies.check(with_end(drawing, "pair", row, end, member), ["pair", "cmfb_pair"])
    assert not result.passed
    assert result.misses == [f"pair row {row} (top row 0): no dummy at the {name} end, xm2 sits there"]


@pytest.mark.parametrize("kind, finger_um, length_um, what", [
    ("nmos", 4.0, 2.01, "length is 2.01 um, the matched devices' 2 um"),
    ("nmos", 4.0, 1.99, "length is 1.99 um, the matched devices' 2 um"),
    ("nmos", 4.01, 2.0, "finger width is 4.01 um, the matched devices' 4 um"),
    ("pmos", 4.0, 2.0, "type is pmos, the matched devices' nmos"),
])
def test_dummy_of_another_size_fails(drawing, kind, finger_um, length_um, what):
    entry = (Slot("dummy", None, "vss", "vss", "vss"), unit(drawing, kind, finger_um, length_um))
    result = dummies.check(with_end(drawing, "pair", 1, 0, entry), ["pair"])
    assert not result.passed
    assert result.misses == [f"pair row 1 (top row 0): the left dummy's {what}"]


@pytest.mark.parametrize("terminal, net", [("gate", "inp"), ("drain", "n1p"), ("source", "vdd")])
def test_dummy_not_tied_off_fails(drawing, terminal, net):
    nets = {"gate": "vss", "drain": "vss", "source": "vss", terminal: net}
    entry = (Slot("dummy", None, nets["gate"], nets["drain"], nets["source"]), unit(drawing))
    result = dummies.check(with_end(drawing, "pair", 0, -1, entry), ["pair"])
    assert result.misses == [f"pair row 0 (top row 0): the right dummy's {terminal} is on {net}, not tied to vss"]


@pytest.mark.parametrize("groups, message", [
    (["pair", "nosuch"], "names 'nosuch', which the layout does not draw"),
    ("pair", "must be a list of slot plans"),
    ([], "must be a list of slot plans"),
])
def test_dummy_rows_garbled(drawing, groups, message):
    with pytest.raises(KitError, match=message):
        dummies.check(blocks_of(drawing), groups)


# the cell as designed, and planted faults in a copy

def test_design_passes():
    results = run("pga_ota", ROOT)
    assert [result.check for result in results] == ["symmetry", "centroid", "dummies", "guard"]
    assert all(result.passed for result in results), [result.misses for result in results]


def copy_project(tmp_path: Path) -> Path:
    copy = tmp_path / "project"
    for folder in ("bladesizer", "blocks"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def bladesizer(copy: Path, *arguments: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "bladesizer", *arguments], cwd=copy, env=environment, capture_output=True, text=True)


def planted(tmp_path: Path, patch: str | None) -> subprocess.CompletedProcess:
    copy = copy_project(tmp_path)
    if patch:
        with (FAULTS / patch).open() as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True)
    written = bladesizer(copy, "netlist", "pga_ota")
    assert written.returncode == 0, written.stderr
    return bladesizer(copy, "check", "pga_ota")


def test_clean_copy_passes(tmp_path):
    result = planted(tmp_path, None)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pga_ota symmetry: pass" in result.stdout


@pytest.mark.parametrize(
    "patch, passed, failed, named",
    [
        ("halved_sink.patch", "centroid", "symmetry", "xmsinkp outp ibias vss vss"),
        ("aabb_pair.patch", "symmetry", "centroid", "xm1 and xm2: centroids"),
        ("no_pair_dummies.patch", "centroid", "dummies", "pair row 0 (top row 0): no dummy at the left end, xm1 sits there"),
        ("no_guard_ring.patch", "dummies", "guard", "inp device at (-8.640, 37.680) um lies inside no closed ptap ring"),
    ],
)
def test_planted_fault_fails_its_check(tmp_path, patch, passed, failed, named):
    result = planted(tmp_path, patch)
    assert result.returncode == 1
    assert f"pga_ota {passed}: pass" in result.stdout
    assert f"pga_ota {failed}: FAIL" in result.stdout
    assert f"\n  {named}" in result.stdout


def test_garbled_netlist_fails_the_command(tmp_path):
    copy = copy_project(tmp_path)
    netlist = copy / "blocks" / "pga" / "pga_ota.spice"
    netlist.write_text(netlist.read_text().replace("l=16u", "l=16uu", 1))
    result = bladesizer(copy, "check", "pga_ota")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_checks_table_fails(tmp_path):
    copy = copy_project(tmp_path)
    design = copy / "blocks" / "pga" / "design.toml"
    design.write_text(design.read_text().replace("[pga_ota.checks]", "[pga_ota.unchecked]"))
    result = bladesizer(copy, "check", "pga_ota")
    assert result.returncode == 1
    assert "no [pga_ota.checks] table" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (("dummy_rows = [\"pair\", \"cmfb_pair\"]\n", ""), "has no dummy_rows"),
    (("dummy_rows = [\"pair\", \"cmfb_pair\"]", "dummy_rows = [\"pair\", 3]"), "must be a list of slot plans"),
    (("[pga_ota.checks]", "[pga_ota.checks"), "is not valid TOML"),
])
def test_garbled_dummy_table_fails_the_command(tmp_path, edit, message):
    copy = copy_project(tmp_path)
    design_file = copy / "blocks" / "pga" / "design.toml"
    text = design_file.read_text()
    assert edit[0] in text
    design_file.write_text(text.replace(*edit))
    result = bladesizer(copy, "check", "pga_ota")
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_design_table_fails_the_command(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "blocks" / "pga" / "design.toml").unlink()
    result = bladesizer(copy, "check", "pga_ota")
    assert result.returncode == 1
    assert "design.toml not found" in result.stderr


def test_halved_cf_patch_halves_only_the_feedback_units(tmp_path):
    # signoff's faults check runs this patch through the tran bench; here it
    # must still apply and shrink the C_F units alone, in the netlist and the drawing
    copy = copy_project(tmp_path)
    with (FAULTS / "halved_cf.patch").open() as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True)
    written = bladesizer(copy, "netlist", "pga_caparray")
    assert written.returncode == 0, written.stderr
    sizes = {}
    for line in (copy / "blocks" / "pga" / "pga_caparray.spice").read_text().splitlines():
        if line.startswith("xc"):
            sizes.setdefault(line[:3], set()).add(line.split()[-2])
    assert sizes == {"xci": {"w=25.765u"}, "xcf": {"w=18.22u"}}
    drawn = bladesizer(copy, "draw", "pga_caparray")
    assert drawn.returncode == 0, drawn.stderr
    layout = db.Layout()
    layout.read(str(copy / "build" / "gds" / "pga_caparray.gds"))
    sides = sorted({cell.name for cell in layout.each_cell() if "cmim" in cell.name.lower()})
    assert len(sides) == 2, sides


def test_no_powerup_hold_patch_takes_out_only_the_hold_after_power_up(tmp_path):
    # signoff's faults check runs this patch through the startup bench; here it
    # must still apply, and leave the code step's holds as they were
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "benches", copy / "benches")
    with (FAULTS / "no_powerup_hold.patch").open() as handle:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=handle, check=True)
    before = (ROOT / "benches" / "pga" / "startup.sp").read_text().splitlines()
    after = (copy / "benches" / "pga" / "startup.sp").read_text().splitlines()
    changed = [line for line in after if line not in before and not line.startswith("*")]
    assert changed == ["vreset held 0 pwl(0 {vdd * powered} {hold} {vdd * powered} {hold + 1n} 0)"]
    assert [line for line in after if line.startswith("vchange")] == [line for line in before if line.startswith("vchange")]
    assert ".param hold=0.5m powered=$POWERED code=$CODE step=$STEP" in after
