import shutil
from pathlib import Path

import numpy as np
import pytest

from bladesizer import gmid
from bladesizer.kit import KitError, corners
from bladesizer.spice import corner_header, run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pga.limits.toml"
CASES = ROOT / "tests" / "cases" / "gmid"
NMOS = CASES / "slow_sg13_lv_nmos.npz"

# the design review's point, between the table nodes on every axis
FINGER = 4.0
LENGTH = 5.0
DENSITY = 1.5e-9
VDS = 0.45
VSB = 0.5


@pytest.fixture(scope="module")
def table():
    return gmid.Table.load(NMOS)


def slow():
    return next(corner for corner in corners(LIMITS) if corner.name == "slow")


def test_review_point_against_ngspice(table, tmp_path):
    point = table.at_density(FINGER, LENGTH, DENSITY, VDS, VSB)
    deck = f"""review point of sg13_lv_nmos
{corner_header(slow())}{gmid.OPTIONS}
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
    node = (1, 1, 2, 1, 60)
    point = table.at_vgs(4.0, 5.6, float(table.vgs[60]), 0.3, 0.6)
    for name in gmid.QUANTITIES:
        assert getattr(point, name) * 4.0 == pytest.approx(table.quantities[name][node], rel=1e-9)


def density_edges(table):
    # the rising range that every node around the review point shares
    currents = table.quantities["id"][0:2, 1, 1:3, 1:3] / FINGER
    return currents[..., 0].max(), currents[..., -1].min()


PAST = {
    "L below": dict(length_um=3.99),
    "L above": dict(length_um=16.01),
    "VDS below": dict(vds=0.099),
    "VDS above": dict(vds=0.901),
    "VSB below": dict(vsb=-0.001),
    "VSB above": dict(vsb=0.601),
    "width between": dict(finger_um=1.0),
    "width above": dict(finger_um=4.001),
}

INSIDE = {
    "L low edge": dict(length_um=4.0),
    "L high edge": dict(length_um=16.0),
    "VDS low edge": dict(vds=0.3),
    "VDS high edge": dict(vds=0.6),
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
    with pytest.raises(gmid.TableError, match="sg13_lv_nmos at corner slow") as error:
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
        assert lookup(table, density=density).id == pytest.approx(density, rel=1e-9)


def test_vgs_edges(table):
    for vgs in (-0.401, 1.201):
        with pytest.raises(gmid.TableError, match="VGS"):
            table.at_vgs(FINGER, LENGTH, vgs, VDS, VSB)
    for vgs in (-0.4, 1.2):
        table.at_vgs(FINGER, LENGTH, vgs, VDS, VSB)


def test_find_table(tmp_path):
    found = gmid.load_table("nmos", "slow", CASES)
    assert found.device == "sg13_lv_nmos" and found.corner == "slow" and found.process == "ss"
    with pytest.raises(gmid.TableError, match="run bladesizer gmid"):
        gmid.table_path("pmos", "tt", tmp_path)


def rewrite(path, change):
    with np.load(NMOS) as content:
        arrays = {name: content[name] for name in content.files}
    change(arrays)
    np.savez_compressed(path, **arrays)


BROKEN = {
    "missing array": lambda arrays: arrays.pop("gm"),
    "wrong shape": lambda arrays: arrays.update(gm=arrays["gm"][..., :-1]),
    "not a number": lambda arrays: arrays["sid"].__setitem__((0, 0, 0, 0, 5), np.nan),
    "unknown version": lambda arrays: arrays.update(version=np.array(gmid.FORMAT_VERSION + 1)),
    "falling axis": lambda arrays: arrays.update(vds=arrays["vds"][::-1].copy()),
}


@pytest.mark.parametrize("change", BROKEN.values(), ids=BROKEN.keys())
def test_broken_table(tmp_path, change):
    path = tmp_path / "broken.npz"
    rewrite(path, change)
    with pytest.raises(KitError, match="broken.npz"):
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


# building

TINY = gmid.Grid(lengths_um=(4.0, 16.0), fingers_um=(0.5,), vds=(0.3,), vsb=(0.0, 0.6), vgs_step=0.02)


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid") / "run"
    run(gmid.deck("sg13_lv_nmos", 1, slow(), TINY), folder, figures=["sweeps"])
    return folder


def test_tiny_build_matches_committed_table(tiny_run, table, tmp_path):
    arrays = gmid.collect(tiny_run, "sg13_lv_nmos", 1, TINY)
    path = gmid.write_table(tmp_path / "slow_sg13_lv_nmos.npz", arrays, TINY, "sg13_lv_nmos", slow(), "ihp-sg13g2")
    built = gmid.Table.load(path)
    assert built.corner == "slow" and built.temp == 85

    # L 4 and 16 um, finger 0.5 um, VSB 0 and 0.6 V, VDS 0.3 V of the committed grid
    for name in gmid.QUANTITIES:
        committed = table.quantities[name][::2, 0:1, ::2, 1:2]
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
