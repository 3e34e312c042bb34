import json
import re

import klayout.db as db
import pytest

from bladesizer import extract as pex
from bladesizer.kit import KitError

WIDTH, LENGTH, SPACE = 0.5, 20.0, 1.0


@pytest.fixture(scope="module")
def data():
    return pex.layer_data()


@pytest.fixture
def no_kpex(monkeypatch):
    monkeypatch.setattr(pex.shutil, "which", lambda name: None)
    monkeypatch.setattr(pex.importlib.util, "find_spec", lambda name: None)


def draw(path, cell, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*pex.GDS[name])).insert(db.DBox(*box))
    for name, text, x, y in labels:
        top.shapes(layout.layer(pex.GDS[name][0], pex.LABEL)).insert(db.DText(text, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def wire(data, metal, width, length):
    return (width * length * data[metal]["area"] + 2 * (width + length) * data[metal]["perimeter"]) / 1000


def pair(path):
    return draw(path, "pair",
                [("metal2", (0, 0, LENGTH, WIDTH)), ("metal2", (0, WIDTH + SPACE, LENGTH, 2 * WIDTH + SPACE))],
                [("metal2", "a", LENGTH / 2, WIDTH / 2), ("metal2", "b", LENGTH / 2, 1.5 * WIDTH + SPACE)])


def test_parallel_wires_match_hand_calculation(tmp_path, data):
    nets = pex.estimate(pair(tmp_path / "pair.gds"), "pair", data)

    assert set(nets) == {"a", "b"}
    for name in "ab":
        assert nets[name] == pytest.approx(wire(data, "metal2", WIDTH, LENGTH), rel=0.01)


@pytest.mark.parametrize("with_via", [True, False])
def test_via_joins_metal2_and_metal3(tmp_path, data, with_via):
    shapes = [("metal2", (0, 0, 10, 0.5)), ("metal3", (9.5, 0, 10, 8))]
    if with_via:
        shapes.append(("via2", (9.655, 0.155, 9.845, 0.345)))
    nets = pex.estimate(draw(tmp_path / "via.gds", "via", shapes, [("metal2", "x", 1, 0.25)]), "via", data)

    lower, upper = wire(data, "metal2", 0.5, 10), wire(data, "metal3", 0.5, 8)
    if with_via:
        assert nets == {"x": pytest.approx(lower + upper, rel=1e-6)}
    else:
        assert nets.pop("x") == pytest.approx(lower, rel=1e-6)
        assert list(nets.values()) == [pytest.approx(upper, rel=1e-6)]


def test_only_top_labels_name_nets(tmp_path, data):
    layout = db.Layout()
    layout.dbu = 0.001
    top, inner = layout.create_cell("top"), layout.create_cell("inner")
    inner.shapes(layout.layer(*pex.GDS["metal2"])).insert(db.DBox(0, 0, LENGTH, WIDTH))
    inner.shapes(layout.layer(10, pex.LABEL)).insert(db.DText("inner", 1, 0.25))
    for y in (0, 5):
        top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(0, y))))
    top.shapes(layout.layer(10, pex.LABEL)).insert(db.DText("outer", 1, 5.25))
    layout.write(str(tmp_path / "top.gds"))

    nets = pex.estimate(tmp_path / "top.gds", "top", data)

    assert len(nets) == 2 and "outer" in nets and "inner" not in nets
    assert all(value == pytest.approx(wire(data, "metal2", WIDTH, LENGTH)) for value in nets.values())


def test_nominal_variant_is_read(tmp_path):
    lines = ["extract", " units microns", "variants ()"]
    for metal, (plane, alias) in pex.MAGIC.items():
        lines += [f" defaultareacap {alias} {plane} 10", f" defaultperimeter {alias} {plane} 20"]
    lines += ["variants (hrhc)", " defaultareacap allm2 metal2 99", "end"]
    (tmp_path / "rules.tech").write_text("\n".join(lines))

    assert pex.layer_data(tmp_path / "rules.tech")["metal2"] == {"area": 10.0, "perimeter": 20.0}


def test_missing_rules_file_raises(tmp_path):
    with pytest.raises(KitError, match="nothing.tech"):
        pex.layer_data(tmp_path / "nothing.tech")


def test_missing_metal_value_raises(tmp_path):
    text = pex.rules_file().read_text()
    # only the nominal line goes, the corner variants still hold metal3
    cut, count = re.subn(r"^\s*defaultperimeter\s+allm3\s+metal3\s+\S+\s*$", "", text, count=1, flags=re.M)
    assert count == 1
    (tmp_path / "cut.tech").write_text(cut)

    with pytest.raises(KitError, match=r"cut\.tech.*defaultperimeter for metal3"):
        pex.layer_data(tmp_path / "cut.tech")


def test_missing_gds_raises(tmp_path, data):
    with pytest.raises(KitError, match="bladesizer draw pga"):
        pex.extract("pga", tmp_path)
    with pytest.raises(KitError, match="not found"):
        pex.estimate(tmp_path / "pga.gds", "pga", data)


def test_missing_cell_raises(tmp_path, data):
    with pytest.raises(KitError, match="no cell other"):
        pex.estimate(pair(tmp_path / "pair.gds"), "other", data)


def test_report_compares_with_signoff(tmp_path, data, no_kpex):
    pair(tmp_path / "build" / "gds" / "pair.gds")
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": {"pair.wiring_fF": 4.0}}))

    report = pex.extract("pair", tmp_path, compare=signoff)

    assert report.engine == "estimate" and "not installed" in report.reason
    assert report.total_ff == pytest.approx(2 * wire(data, "metal2", WIDTH, LENGTH))
    text = report.text()
    assert "total wiring capacitance" in text and "pair.wiring_fF: 4.0 fF" in text
    assert f"ratio {report.total_ff / 4:.3f}" in text


def test_report_without_signoff_figure_raises(tmp_path, no_kpex):
    pair(tmp_path / "build" / "gds" / "pair.gds")
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": {"pga.wiring_fF": 4.0}}))

    with pytest.raises(KitError, match="no figure pair.wiring_fF"):
        pex.extract("pair", tmp_path, compare=signoff)


def fake_kpex(folder, body):
    script = folder / "kpex"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


def test_broken_kpex_falls_back(tmp_path, monkeypatch):
    command = fake_kpex(tmp_path, "echo 'no module named klayout_pex' >&2\nexit 1\n")
    monkeypatch.setattr(pex.shutil, "which", lambda name: command)

    engine = pex.engines()

    assert engine.name == "estimate" and "no module named klayout_pex" in engine.reason


def test_working_kpex_is_chosen_and_read(tmp_path, monkeypatch):
    body = """[ "$1" = --version ] && exit 0
while [ $# -gt 0 ]; do [ "$1" = --out_spice ] && out=$2; shift; done
printf '.subckt pair a b\\nC1 a VSUBS 1.5f\\nC2 a b 0.5e-15\\n.ends\\n' > "$out"
"""
    command = fake_kpex(tmp_path, body)
    monkeypatch.setattr(pex.shutil, "which", lambda name: command)
    pair(tmp_path / "build" / "gds" / "pair.gds")

    report = pex.extract("pair", tmp_path)

    assert report.engine == "klayout-pex"
    assert report.nets == {"a": pytest.approx(2.0), "b": pytest.approx(0.5)}
    assert report.total_ff == pytest.approx(2.0)
