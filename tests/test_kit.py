from pathlib import Path

import pytest

from bladesizer.kit import Corner, KitError, corners, kit, limits

ROOT = Path(__file__).resolve().parents[1]
PGA_LIMITS = ROOT / "signoff" / "pga.limits.toml"

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def toml_value(value) -> str:
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def write_limits(folder: Path, *rows: dict, kit_name: str = "ihp-sg13g2") -> Path:
    lines = ['kind = "analog"', f'kit = "{kit_name}"', ""]
    for row in rows:
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
        lines.append("")
    path = folder / "block.limits.toml"
    path.write_text("\n".join(lines))
    return path


def changed(**keys) -> dict:
    row = dict(CORNER, **keys)
    return {key: value for key, value in row.items() if value is not None}


# kit lookup

def test_unknown_kit_names_itself_and_known_kits():
    with pytest.raises(KitError) as error:
        kit("nokit")
    assert "nokit" in str(error.value)
    assert "ihp-sg13g2" in str(error.value)


def test_kit_paths(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    found = kit("ihp-sg13g2")
    assert found.folder == Path("/opt/pdk/ihp-sg13g2")
    assert found.spiceinit == Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    assert found.klayout_tech == Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout")


def test_pdk_root_default(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit("ihp-sg13g2").pdk_root == Path("/opt/pdk")


def test_missing_kit_folder_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path / "ihp-sg13g2")):
        kit("ihp-sg13g2").spiceinit


def test_missing_spiceinit_is_named(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"\.spiceinit"):
        kit("ihp-sg13g2").spiceinit


# the real pga table

def test_pga_corners():
    found = {corner.name: corner for corner in corners(PGA_LIMITS)}
    assert sorted(found) == ["fast", "slow", "tt"]

    assert found["tt"].model_lines() == [
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
    ]
    assert found["slow"].model_lines() == [
        ".lib cornerMOSlv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs",
    ]
    assert found["fast"].model_lines() == [
        ".lib cornerMOSlv.lib mos_ff",
        ".lib cornerRES.lib res_bcs",
        ".lib cornerCAP.lib cap_bcs",
    ]
    assert found["slow"].vdd == pytest.approx(1.08)
    assert found["slow"].temp == 85
    assert found["slow"].temp_line == ".temp 85"
    assert found["slow"].vdd_line == ".param vdd=1.08"
    assert found["fast"].temp_line == ".temp -40"


def test_pga_limits_rows():
    table = limits(PGA_LIMITS)
    names = [row["name"] for row in table["spec"]]
    assert "supply_current" in names
    assert table["kit"] == "ihp-sg13g2"


# broken tables

def test_missing_file(tmp_path):
    path = tmp_path / "absent.limits.toml"
    with pytest.raises(KitError, match="absent.limits.toml"):
        corners(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(KitError, match="not a TOML file"):
        corners(path)
    with pytest.raises(KitError, match="not a TOML file"):
        limits(path)


def test_no_corners(tmp_path):
    path = write_limits(tmp_path)
    with pytest.raises(KitError, match="no \\[\\[corner\\]\\]"):
        corners(path)
    assert len(corners(write_limits(tmp_path, CORNER))) == 1


def test_unknown_kit_key(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        corners(write_limits(tmp_path, CORNER, kit_name="nokit"))


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_missing_key(tmp_path, key):
    path = write_limits(tmp_path, changed(**{key: None}))
    with pytest.raises(KitError) as error:
        corners(path)
    assert key in str(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "keys",
    [
        {"process": "xx"},
        {"process": "TT"},
        {"res": "bcx"},
        {"cap": "typical"},
        {"hbt": "wc"},
        {"vdd": "abc"},
        {"vdd": 0.0},
        {"vdd": -1.2},
        {"vdd": float("nan")},
        {"temp": "hot"},
        {"temp": True},
        {"proces": "tt"},
    ],
    ids=str,
)
def test_corner_bad_value(tmp_path, keys):
    path = write_limits(tmp_path, changed(**keys))
    with pytest.raises(KitError, match=str(path)):
        corners(path)


@pytest.mark.parametrize(
    "keys",
    [
        {"process": "fs"},
        {"res": "bcs"},
        {"cap": "wcs"},
        {"hbt": "typ"},
        {"vdd": 1e-3},
        {"vdd": 1},
        {"temp": -40},
        {"temp": 0.0},
    ],
    ids=str,
)
def test_corner_good_value(tmp_path, keys):
    (corner,) = corners(write_limits(tmp_path, changed(**keys)))
    for key, value in keys.items():
        assert getattr(corner, key) == value


def test_repeated_corner_names(tmp_path):
    path = write_limits(tmp_path, CORNER, changed(process="ss"))
    with pytest.raises(KitError, match="repeat"):
        corners(path)


def test_corner_defaults_and_params():
    corner = Corner("hot", "sf", 1.2, 125, params={"vcm": 0.6})
    assert (corner.res, corner.cap, corner.hbt) == ("typ", "typ", None)
    assert len(corner.model_lines()) == 3
    assert corner.param_lines() == [".param vcm=0.6"]
    hash(corner)
