import json
from pathlib import Path

import klayout.db as db
import pytest

from bladesizer.kit import KitError
from bladesizer.layout import draw, pga_ota

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "blocks" / "pga" / "design.toml"


def _ports() -> list[str]:
    for line in (ROOT / "blocks" / "pga" / "pga_ota.spice").read_text().splitlines():
        if line.startswith(".subckt pga_ota"):
            return line.split()[2:]
    raise AssertionError("no .subckt line for pga_ota")


def _copy(root: Path, text: str) -> Path:
    folder = root / "blocks" / "pga"
    folder.mkdir(parents=True)
    (folder / "design.toml").write_text(text)
    (folder / "sizing.json").write_text((ROOT / "blocks" / "pga" / "sizing.json").read_text())
    return root


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return draw("pga_ota", _copy(tmp_path_factory.mktemp("root"), DESIGN.read_text()))


def test_top_cell_labels_every_port(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "pga_ota"
    texts = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            texts |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert set(_ports()) <= texts


def test_input_pair_centroids_coincide():
    drawing = pga_ota.build(ROOT)
    centres = {}
    for slot, unit in drawing.grids["pair"].units:
        centres.setdefault(slot.name, []).append(unit.pin("activ").center())
    first, second = centres["xm1"], centres["xm2"]
    assert len(first) == len(second) > 1
    assert sum(point.x for point in first) == sum(point.x for point in second)
    assert sum(point.y for point in first) == sum(point.y for point in second)


def test_missing_layout_table(tmp_path):
    lines = DESIGN.read_text().splitlines()
    kept, skipping = [], False
    for line in lines:
        if line.startswith("["):
            skipping = line.startswith("[pga_ota.layout")
        if not skipping:
            kept.append(line)
    root = _copy(tmp_path, "\n".join(kept) + "\n")
    with pytest.raises(KitError, match="layout"):
        draw("pga_ota", root)


def test_unknown_cell(tmp_path):
    with pytest.raises(KitError):
        draw("pga_filter", tmp_path)


def test_transistors_follow_the_netlist():
    groups = json.loads((ROOT / "blocks" / "pga" / "sizing.json").read_text())["groups"]
    devices = pga_ota.transistors(ROOT)
    assert devices["xm1"] == ("inn", "n1p", "tail", groups["pair"]["fingers"] * groups["pair"]["units"])
    assert devices["xm7"][:2] == ("cmfb", "cmfb")
    assert devices["xm5p"] == ("outp", "cmfb", "ctailp", groups["cmfb_pair"]["fingers"])
    assert devices["xm6n"] == ("vcm", "cmo", "ctailn", groups["cmfb_pair"]["fingers"])
    assert devices["xmctailn"] == ("ibias", "ctailn", "vss", groups["sink"]["fingers"]["cmfb_tail"])
    assert set(devices) == set(pga_ota.GROUPS)


def test_transistor_unknown_to_the_layout(monkeypatch):
    groups = dict(pga_ota.GROUPS)
    del groups["xm9"]
    monkeypatch.setattr(pga_ota, "GROUPS", groups)
    with pytest.raises(KitError, match="xm9"):
        pga_ota.transistors(ROOT)


SIZES = {
    "narrow": {"pair": 1, "second": 1, "side_um": 33.0, "segments": 2},
    "wide": {"pair": 8, "second": 8, "side_um": 60.0, "segments": 120},
    "odd string": {"pair": 3, "second": 5, "side_um": 41.5, "segments": 9},
}


@pytest.mark.parametrize("sizes", SIZES.values(), ids=SIZES.keys())
def test_other_sizes_draw_and_pass_the_own_checks(tmp_path, sizes):
    """Sizes at the ends of the solver's ranges are drawn and keep their halves and centroids."""
    from bladesizer.checks import run
    from bladesizer.netlist import write

    root = _copy(tmp_path, DESIGN.read_text())
    path = root / "blocks" / "pga" / "sizing.json"
    values = json.loads(path.read_text())
    values["groups"]["pair"]["fingers"] = sizes["pair"]
    values["groups"]["second"]["fingers"] = sizes["second"]
    values["miller"]["side_um"] = sizes["side_um"]
    values["nulling"]["segments"] = sizes["segments"]
    path.write_text(json.dumps(values))
    write("pga_ota", root)
    assert draw("pga_ota", root).is_file()
    results = run("pga_ota", root)
    assert all(result.passed for result in results), [result.report("pga_ota") for result in results]


def test_kit_library_loads_with_the_shared_temporary_folder_taken(tmp_path):
    # The kit's library writes NAME_pre.py for each PCell module to the
    # temporary folder and deletes it; two drawing processes that start
    # together delete each other's file. A folder in each of those names makes
    # any write there fail, so this load passes only if it writes elsewhere.
    import os
    import subprocess
    import sys

    from bladesizer.kit import kit

    modules = kit("ihp-sg13g2").klayout_tech / "python" / "sg13g2_pycell_lib" / "ihp"
    names = [path.stem for path in modules.glob("*_code.py")]
    assert "bondpad_code" in names
    for name in names:
        (tmp_path / f"{name}_pre.py").mkdir()
    script = (
        "import tempfile\n"
        "from bladesizer.layout.tech import register\n"
        "register()\n"
        "print(tempfile.gettempdir())\n"
    )
    done = subprocess.run(
        [sys.executable, "-c", script], env={**os.environ, "TMPDIR": str(tmp_path)},
        capture_output=True, text=True, timeout=120,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1] == str(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}_pre.py" for name in names)
