import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bladesizer.kit import KitError
from bladesizer.views.symbol import DIRECTIONS, ports, symbol, write

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "pga"

PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(in|out|inout)\}")

# pin labels rather than lab_pin, because xschem's check then finds every input
# net undriven and exits with status 10
LABELS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def xschem() -> str:
    path = shutil.which("xschem")
    if path is None:
        raise FileNotFoundError("xschem is not on PATH, and the symbol test needs it")
    return path


def test_netlisted_pins_follow_ports(tmp_path):
    expected = ports((BLOCK / "pga.spice").read_text(), "pga")

    # one label a pin, placed on the pin
    places = []
    for line in (BLOCK / "pga.sym").read_text().splitlines():
        if line.startswith("B 5 "):
            match = PIN.fullmatch(line)
            assert match, f"unparsed pin line in pga.sym: {line}"
            x = (float(match[1]) + float(match[3])) / 2
            y = (float(match[2]) + float(match[4])) / 2
            places.append(f"C {{{LABELS[match[6]]}}} {x:g} {y:g} 0 0 {{name=p{len(places)} lab={match[5]}}}")
    assert len(places) == len(expected)

    schematic = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    schematic.append("C {pga.sym} 0 0 0 0 {name=x1}")
    (tmp_path / "top.sch").write_text("\n".join(schematic + places) + "\n")
    (tmp_path / "xschemrc").write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
        f"append XSCHEM_LIBRARY_PATH :{BLOCK}\n"
    )
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)

    command = [xschem(), "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "-o", str(tmp_path), "top.sch"]
    result = subprocess.run(
        command, cwd=tmp_path, env={**os.environ, "HOME": str(home)},
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr

    netlist = (tmp_path / "top.spice").read_text()
    instances = [line.split() for line in netlist.splitlines() if line.split()[:1] == ["x1"]]
    assert len(instances) == 1, netlist
    assert instances[0][-1] == "pga"
    assert instances[0][1:-1] == expected


def test_committed_symbol_is_current():
    text = symbol("pga", ports((BLOCK / "pga.spice").read_text(), "pga"), DIRECTIONS["pga"])
    assert (BLOCK / "pga.sym").read_text() == text


def test_ports_with_continuation_lines():
    netlist = (
        "* two cells\n"
        ".subckt amp_bias vdd vss out\n"
        ".ends amp_bias\n"
        ".SUBCKT amp vdd vss\n"
        "+ inp inn\n"
        "* the outputs\n"
        "+ outp outn params: gain=2\n"
        "m1 outp inp vss vss nmos\n"
        "+ w=1u\n"
        ".ends amp\n"
    )
    assert ports(netlist, "amp") == ["vdd", "vss", "inp", "inn", "outp", "outn"]
    assert ports(netlist, "amp_bias") == ["vdd", "vss", "out"]


def test_ports_of_missing_cell_raise():
    with pytest.raises(KitError, match="no .subckt line for cell 'pga'"):
        ports(".subckt pga_ota vdd vss inp inn outp outn vcm ibias\n.ends\n", "pga")


def test_symbol_needs_every_direction():
    with pytest.raises(KitError, match="no direction"):
        symbol("amp", ["vdd", "inp", "out"], {"vdd": "inout", "inp": "in"})


def test_write_into_folder(tmp_path):
    path = write(ROOT, out=tmp_path)
    assert path == tmp_path / "pga.sym"
    assert path.read_text() == (BLOCK / "pga.sym").read_text()
    assert [entry.name for entry in tmp_path.iterdir()] == ["pga.sym"]


def test_failed_write_keeps_old_symbol(tmp_path):
    root = tmp_path / "root"
    (root / "blocks" / "pga").mkdir(parents=True)
    out = tmp_path / "out"
    out.mkdir()
    (out / "pga.sym").write_text("earlier symbol\n")

    with pytest.raises(KitError, match="pga.spice not found"):
        write(root, out=out)
    assert (out / "pga.sym").read_text() == "earlier symbol\n"
    assert [entry.name for entry in out.iterdir()] == ["pga.sym"]


def test_views_without_a_gds_fail_and_leave_every_view_as_it_was(tmp_path):
    # bladesizer views makes all three in a scratch folder first
    from bladesizer import views

    root = tmp_path / "root"
    shutil.copytree(ROOT / "blocks" / "pga", root / "blocks" / "pga")
    (root / "signoff").mkdir()
    out = tmp_path / "views"
    out.mkdir()
    for name in views.VIEWS:
        (out / name).write_text(f"earlier {name}\n")
    with pytest.raises(KitError, match="gds"):
        views.write("pga", root, out)
    assert sorted(path.name for path in out.iterdir()) == sorted(views.VIEWS)
    for name in views.VIEWS:
        assert (out / name).read_text() == f"earlier {name}\n"
