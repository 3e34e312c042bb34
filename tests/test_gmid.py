import shutil
from pathlib import Path

import numpy as np
import pytest

from bladesizer import gmid
from bladesizer.kit import Corner, KitError, corners
from bladesizer.spice import run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pga.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
CASES = ROOT / "tests" / "cases" / "gmid"
NMOS = CASES / "ss_85C_sg13_lv_nmos.npz"
FAST = {device: CASES / f"ff_m40C_sg13_lv_{device}.npz" for device in ("nmos", "pmos")}

# the design review's point, between the table nodes in L and VSB
FINGER = 4.0
LENGTH = 5.0
DENSITY = 1.5e-9
VDS = 0.45
VSB = 0.5


@pytest.fixture(scope="module")
def table():
    return gmid.Table.load(NMOS)


def corner(name):
    return next(corner for corner in corners(LIMITS) if corner.name == name)


def test_review_point_against_ngspice(table, tmp_path):
    point = table.at_density(FINGER, LENGTH, DENSITY, VDS, VSB)
    deck = f"""review point of sg13_lv_nmos
{gmid.corner_header(corner("slow"))}{gmid.OPTIONS}
vg g 0 {point.vgs:.9g}
vd d 0 {VDS}
vs s 0 0
vb b 0 {-VSB}
xd0 d g s b sg13_lv_nmos w={FINGER}u l={LENGTH}u ng=1
.control
op
let drain = -vd#branch
let transconductance = @n.xd0.nsg13_lv_nmos[gm]
echo "id = $&drain"
echo "gm = $&transconductance"
.endc
.end
"""
    direct = run(deck, tmp_path / "review", figures=["id", "gm"])
    assert point.id * FINGER == pytest.approx(direct["id"], rel=0.02)
    assert point.gm * FINGER == pytest.approx(direct["gm"], rel=0.02)


def test_operating_point_fields(table):
    point = table.at_density(FINGER, LENGTH, DENSITY, VDS, VSB)
    assert point.id == pytest.approx(DENSITY, rel=1e-9)
    assert point.gm_id == pytest.approx(point.gm / point.id)
    assert point.gamma == pytest.approx(point.sid / (4 * gmid.BOLTZMANN * (85 + 273.15) * point.gm))
    assert point.flicker_corner == pytest.approx(point.sfl / point.sid)

    again = table.at_vgs(FINGER, LENGTH, point.vgs, VDS, VSB)
    assert again.id == pytest.approx(DENSITY, rel=0.02)


def test_grid_node_is_exact(table):
    vds = list(table.vds).index(0.3)
    node = (1, 1, 2, vds, 60)
    point = table.at_vgs(4.0, 5.6, float(table.vgs[60]), 0.3, 0.6)
    for name in gmid.QUANTITIES:
        assert getattr(point, name) * 4.0 == pytest.approx(float(table.quantities[name][node]), rel=1e-6)


def density_edges(table):
    # the rising range that every node around the review point shares; VDS 0.45 V is a
    # node, and the node above it takes part with no weight
    drain = list(table.vds).index(VDS)
    drains = [drain, drain + 1]
    currents = table.quantities["id"][0:2, 1, 1:3, drains] / FINGER
    return currents[..., 0].max(), currents[..., -1].min()


PAST = {
    "L below": dict(length_um=3.99),
    "L above": dict(length_um=16.01),
    "VDS below": dict(vds=0.049),
    "VDS above": dict(vds=1.201),
    "VSB below": dict(vsb=-0.001),
    "VSB above": dict(vsb=0.601),
    "width between": dict(finger_um=1.0),
    "width above": dict(finger_um=4.001),
}

INSIDE = {
    "L low edge": dict(length_um=4.0),
    "L high edge": dict(length_um=16.0),
    "VDS low edge": dict(vds=0.05),
    "VDS high edge": dict(vds=1.2),
    "VSB low edge": dict(vsb=0.0),
    "VSB high edge": dict(vsb=0.6),
    "narrow width": dict(finger_um=0.5),
}


def lookup(table, **changes):
    point = dict(finger_um=FINGER, length_um=LENGTH, vds=VDS, vsb=VSB)
    point.update(changes)
    density = point.pop("density", DENSITY)
    return table.at_density(density=density, **point)


@pytest.mark.parametrize("changes", PAST.values(), ids=PAST.keys())
def test_past_the_edge(table, changes):
    with pytest.raises(gmid.TableError, match="sg13_lv_nmos at ss, 85 C") as error:
        lookup(table, **changes)
    assert isinstance(error.value, KitError)
    value = next(iter(changes.values()))
    assert repr(value) in str(error.value)


@pytest.mark.parametrize("changes", INSIDE.values(), ids=INSIDE.keys())
def test_inside_the_edge(table, changes):
    lookup(table, **changes)


def test_density_edges(table):
    lowest, highest = density_edges(table)
    for density in (lowest * 0.99, highest * 1.01):
        with pytest.raises(gmid.TableError, match="outside the rising range"):
            lookup(table, density=density)
    for density in (lowest * 1.01, highest * 0.99):
        assert lookup(table, density=density).id == pytest.approx(density, rel=1e-6)


def test_vgs_edges(table):
    for vgs in (-0.401, 1.201):
        with pytest.raises(gmid.TableError, match="VGS"):
            table.at_vgs(FINGER, LENGTH, vgs, VDS, VSB)
    for vgs in (-0.4, 1.2):
        table.at_vgs(FINGER, LENGTH, vgs, VDS, VSB)


def test_find_table(tmp_path):
    found = gmid.load_table("nmos", corner("slow"), CASES)
    assert found.device == "sg13_lv_nmos" and found.process == "ss" and found.temp == 85
    with pytest.raises(gmid.TableError, match="run bladesizer gmid"):
        gmid.table_path("pmos", corner("tt"), tmp_path)

    # a crossing of the same process and temperature shares the corner's table
    crossing = Corner("slow_low_supply", "ss", 0.9, 85)
    assert gmid.table_path("nmos", crossing, CASES) == NMOS


def test_table_of_the_finger_widths_asked_for():
    narrow = gmid.Table.load(NMOS, fingers=[0.5])
    assert list(narrow.finger_um) == [0.5]
    whole = gmid.Table.load(NMOS)
    assert narrow.at_density(0.5, LENGTH, DENSITY, VDS, VSB) == whole.at_density(0.5, LENGTH, DENSITY, VDS, VSB)
    with pytest.raises(gmid.TableError, match="finger width 4.0 um is not tabulated"):
        narrow.at_density(4.0, LENGTH, DENSITY, VDS, VSB)
    with pytest.raises(gmid.TableError, match="finger width 1.0 um is not tabulated"):
        gmid.Table.load(NMOS, fingers=[0.5, 1.0])


def rewrite(path, change):
    with np.load(NMOS) as content:
        arrays = {name: content[name] for name in content.files}
    change(arrays)
    np.savez_compressed(path, **arrays)


def drop_vds_node(arrays, value=0.2):
    index = list(arrays["vds"]).index(value)
    arrays["vds"] = np.delete(arrays["vds"], index)
    for name in gmid.QUANTITIES:
        arrays[name] = np.delete(arrays[name], index, axis=3)


BROKEN = {
    "missing array": lambda arrays: arrays.pop("gm"),
    "wrong shape": lambda arrays: arrays.update(gm=arrays["gm"][..., :-1]),
    "not a number": lambda arrays: arrays["sid"].__setitem__((0, 0, 0, 0, 5), np.nan),
    "unknown version": lambda arrays: arrays.update(version=np.array(gmid.FORMAT_VERSION + 1)),
    "falling axis": lambda arrays: arrays.update(vds=arrays["vds"][::-1].copy()),
    "missing VDS node": drop_vds_node,
}


@pytest.mark.parametrize("change", BROKEN.values(), ids=BROKEN.keys())
def test_broken_table(tmp_path, change):
    path = tmp_path / "broken.npz"
    rewrite(path, change)
    with pytest.raises(KitError, match="broken.npz"):
        gmid.Table.load(path)


def test_missing_vds_node_is_named(tmp_path):
    path = tmp_path / "sparse.npz"
    rewrite(path, drop_vds_node)
    with pytest.raises(gmid.TableError, match=r"VDS nodes are missing between 0.1875 to 0.2125 V \(25 mV, at most 12.5 mV\)"):
        gmid.Table.load(path)


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(KitError, match="no such table file"):
        gmid.Table.load(tmp_path / "absent.npz")
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(bytes(range(256)) * 40)
    with pytest.raises(KitError, match="garbled.npz"):
        gmid.Table.load(garbled)
    cut = tmp_path / "cut.npz"
    cut.write_bytes(NMOS.read_bytes()[:50_000])
    with pytest.raises(KitError, match="cut.npz"):
        gmid.Table.load(cut)


# the VDS axis

def test_default_vds_nodes():
    assert gmid.VDS[0] == 0.05 and gmid.VDS[-1] == 1.2
    assert gmid.vds_gaps(gmid.VDS) == []
    assert len(gmid.VDS) == 35 and 0.2 in gmid.VDS and 0.3 in gmid.VDS and 0.6 in gmid.VDS


@pytest.mark.parametrize("nodes, gaps", [
    ((0.1, 0.1125), 0), ((0.1, 0.1126), 1),
    ((0.2375, 0.25, 0.275), 0), ((0.2375, 0.2626), 1),
    ((0.45, 0.475, 0.5, 0.55), 0), ((0.475, 0.5, 0.5501), 1),
    ((0.6, 0.7, 1.2001), 1), ((0.55, 0.6, 0.7), 0),
    ((0.1, 0.3, 0.6, 0.9), 3),
])
def test_vds_gaps_just_past_each_step(nodes, gaps):
    assert len(gmid.vds_gaps(nodes)) == gaps


def test_grid_refuses_a_sparse_vds_axis():
    with pytest.raises(gmid.TableError, match="0.1 to 0.3 V"):
        gmid.Grid(vds=(0.1, 0.3, 0.6, 0.9))
    gmid.Grid(vds=(0.3,))


# between the VDS nodes, against direct operating points

T1 = (0.5, 11.3, 30e-9, 0.2, 0.0)


@pytest.fixture(scope="module")
def fast_direct(tmp_path_factory):
    """The fast corner's small tables against ngspice between their nodes, with the review's
    case of finding T1 (sg13_lv_pmos, 0.5 um finger, L 11.3 um, 30 nA/um, VDS 0.2 V)."""
    folder = tmp_path_factory.mktemp("direct")
    found = {}
    for device, path in FAST.items():
        table = gmid.Table.load(path)
        points = [T1] + [(0.5, length, density, vds, vsb)
                         for length in (9.5, 11.3) for vsb in (0.0, 0.2) for density in (1e-9, 3e-8)
                         for vds in (0.06875, 0.14375, 0.19375, 0.2625, 0.3125, 0.4375, 0.575, 0.85)]
        found[device] = (table, gmid.compare(table, corner("fast"), points, folder / device))
    return found


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_between_nodes_within_ten_percent(fast_direct, device):
    _, worst = fast_direct[device]
    for figure in ("id", "gm", "gds"):
        assert abs(worst[figure].error) <= 0.10, worst[figure].line()


def test_review_case_of_t1(fast_direct, tmp_path):
    table, _ = fast_direct["pmos"]
    point = table.at_density(*T1)
    direct = gmid.direct("sg13_lv_pmos", -1, corner("fast"), [(0.5, 11.3, point.vgs, 0.2, 0.0)], tmp_path / "t1")

    # 1.85 nS/um in the review, where the first tables gave 14.6
    assert direct["gds"][0] == pytest.approx(1.85e-9, rel=0.01)
    assert point.gds == pytest.approx(direct["gds"][0], rel=0.10)
    assert point.gm_id == pytest.approx(direct["gm"][0] / direct["id"][0], rel=0.05)
    assert point.vgs == pytest.approx(0.367, abs=0.002)


def worst_of(errors):
    """The worst error of stand-in figures, with the table at 1 + error times ngspice's."""
    simulated = {quantity: np.ones(len(errors)) for quantity in gmid.QUANTITIES}
    tabulated = {quantity: 1 + np.array(errors) for quantity in gmid.QUANTITIES}
    points = [(0.5, 1.0, 0.3, 0.1 * index, 0.0) for index in range(len(errors))]
    return gmid.worst_errors(tabulated, simulated, points)


@pytest.mark.parametrize("errors, expected", [([0.05, -0.08], -0.08), ([-0.08, 0.05], -0.08), ([0.03, 0.0], 0.03)])
def test_worst_error_in_either_order(errors, expected):
    worst = worst_of(errors)
    assert worst["gds"].error == pytest.approx(expected)
    assert worst["gds"].point[3] == pytest.approx(0.1 * errors.index(expected))


@pytest.mark.parametrize("error, passed", [(0.1001, False), (-0.1001, False), (0.0999, True), (-0.0999, True)])
def test_tolerance_just_past_the_limit(error, passed):
    misses = gmid.misses({"table.npz": worst_of([0.0, error])})
    assert (misses == []) == passed


def test_simulated_figure_that_is_not_positive_fails():
    simulated = {quantity: np.array([1.0, 0.0]) for quantity in gmid.QUANTITIES}
    tabulated = {quantity: np.array([1.0, 1.0]) for quantity in gmid.QUANTITIES}
    worst = gmid.worst_errors(tabulated, simulated, [(0.5, 1.0, 0.3, 0.1, 0.0)] * 2)
    assert gmid.misses({"table.npz": worst})


def test_compare_refuses_a_point_outside(tmp_path):
    table = gmid.Table.load(FAST["nmos"])
    with pytest.raises(gmid.TableError, match="L 20.0 um is outside the table"):
        gmid.compare(table, corner("fast"), [T1, (0.5, 20.0, 1e-9, 0.2, 0.0)], tmp_path)
    with pytest.raises(gmid.TableError, match="no operating point to simulate"):
        gmid.compare(table, corner("fast"), [], tmp_path)
    with pytest.raises(gmid.TableError, match="not ss, 85 C"):
        gmid.compare(table, corner("slow"), [T1], tmp_path)


def test_direct_output_garbled(tmp_path, monkeypatch):
    def garble(jobs, workers=None, kit=None):
        for _, folder, _ in jobs:
            folder.mkdir(parents=True)
            (folder / "points.raw").write_bytes(bytes(range(256)) * 4)

    monkeypatch.setattr(gmid, "run_many", garble)
    with pytest.raises(gmid.TableError, match="points.raw"):
        gmid.direct("sg13_lv_nmos", 1, corner("fast"), [(0.5, 11.3, 0.3, 0.2, 0.0)], tmp_path / "garbled")


def test_points_between_vds_nodes(table):
    points = gmid.between_vds_nodes(table)
    middles = {round((low + high) / 2, 6) for low, high in zip(table.vds, table.vds[1:])}
    assert {round(point[3], 6) for point in points} == middles
    assert {point[1] for point in points} <= set(table.length_um)
    assert {point[4] for point in points} <= set(table.vsb)


# the tables to build

def test_plan_covers_the_corners_and_crossings():
    plans = gmid.plan(gmid.table_corners(LIMITS, CROSSINGS))
    names = sorted(name for _, _, _, name in plans)
    assert names == sorted(f"{condition}_{model}.npz" for condition in ("tt_27C", "ss_85C", "ff_m40C", "ss_m40C", "ff_85C")
                           for model in ("sg13_lv_nmos", "sg13_lv_pmos"))
    served = {name: [corner.name for corner in group] for group, _, _, name in plans}
    assert served["ff_85C_sg13_lv_pmos.npz"] == ["fast_hot_1v08", "fast_hot_1v32"]
    assert served["ss_85C_sg13_lv_nmos.npz"] == ["slow"]


def test_plan_without_crossings_and_of_one_device():
    plans = gmid.plan(gmid.table_corners(LIMITS, None), devices=["pmos"])
    assert sorted(name for _, _, _, name in plans) == ["ff_m40C_sg13_lv_pmos.npz", "ss_85C_sg13_lv_pmos.npz",
                                                       "tt_27C_sg13_lv_pmos.npz"]


def test_crossing_that_takes_a_corner_name(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[crossing]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n')
    with pytest.raises(gmid.TableError, match="takes the name of a corner: slow"):
        gmid.table_corners(LIMITS, path)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[[crossing]\nname =", "not a TOML file"),
    ("", "no \\[\\[crossing\\]\\] tables"),
    ('[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n', "unknown keys corner"),
    ('[[crossing]]\nname = "cold"\nprocess = "ss"\ntemp = -40\n', "crossing cold has no vdd"),
    ('[[crossing]]\nname = "cold"\nprocess = "xx"\nvdd = 1.08\ntemp = -40\n', "unknown process"),
])
def test_missing_or_garbled_crossings(tmp_path, text, message):
    path = tmp_path / "crossings.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitError, match=message):
        gmid.table_corners(LIMITS, path)


# building

TINY = gmid.Grid(lengths_um=(4.0, 16.0), fingers_um=(0.5,), vds=(0.3,), vsb=(0.0, 0.6), vgs_step=0.02)


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid") / "run"
    run(gmid.deck("sg13_lv_nmos", 1, corner("slow"), TINY), folder, figures=["sweeps"])
    return folder


def test_tiny_build_matches_committed_table(tiny_run, table, tmp_path):
    arrays = gmid.collect(tiny_run, "sg13_lv_nmos", 1, TINY)
    path = gmid.write_table(tmp_path / "ss_85C_sg13_lv_nmos.npz", arrays, TINY, "sg13_lv_nmos", corner("slow"),
                            "ihp-sg13g2")
    built = gmid.Table.load(path)
    assert built.process == "ss" and built.temp == 85

    # L 4 and 16 um, finger 0.5 um, VSB 0 and 0.6 V, VDS 0.3 V of the committed grid
    vds = list(table.vds).index(0.3)
    for name in gmid.QUANTITIES:
        committed = table.quantities[name][::2, 0:1, ::2, vds:vds + 1]
        assert np.allclose(built.quantities[name], committed, rtol=1e-6, atol=0)


def corrupt(folder, change):
    raw = folder / "sweep_1_0.raw"
    raw.write_bytes(change(raw.read_bytes()))


DAMAGED = {
    "truncated data": lambda content: content[:-8],
    "truncated header": lambda content: content[:300],
    "garbled": lambda content: bytes(range(256)) * 20,
    "point count": lambda content: content.replace(b"No. Points: 81", b"No. Points: 82"),
    "vector renamed": lambda content: content.replace(b"@n.xd1.nsg13_lv_nmos[gm]", b"@n.xd1.nsg13_lv_nmos[gx]"),
}


@pytest.mark.parametrize("change", DAMAGED.values(), ids=DAMAGED.keys())
def test_damaged_output(tiny_run, tmp_path, change):
    folder = tmp_path / "run"
    shutil.copytree(tiny_run, folder)
    corrupt(folder, change)
    with pytest.raises(gmid.TableError, match="sweep_1_0.raw"):
        gmid.collect(folder, "sg13_lv_nmos", 1, TINY)


def test_missing_output(tiny_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(tiny_run, folder)
    (folder / "sweep_0_0.raw").unlink()
    with pytest.raises(gmid.TableError, match="sweep_0_0.raw"):
        gmid.collect(folder, "sg13_lv_nmos", 1, TINY)


def test_check_fails_on_a_table_past_the_limit(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "compare", lambda table, corner, points, folder, workers=None: worst_of([0.0, 0.11]))
    with pytest.raises(gmid.TableError, match=r"ff_m40C_sg13_lv_nmos.npz: id \+11.0 %"):
        gmid.check([FAST["nmos"]], corners(LIMITS), tmp_path)
    monkeypatch.setattr(gmid, "compare", lambda table, corner, points, folder, workers=None: worst_of([0.0, 0.09]))
    [(path, found, worst)] = gmid.check([FAST["nmos"]], corners(LIMITS), tmp_path)
    assert found.name == "fast" and worst["gds"].error == pytest.approx(0.09)


def test_check_needs_a_corner_of_the_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no corner has ff at -40 C"):
        gmid.check([FAST["nmos"]], [corner("tt"), corner("slow")], tmp_path)
