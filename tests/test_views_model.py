import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bladesizer.kit import KitError
from bladesizer.spice import ERROR_LINE, parse
from bladesizer.views import model

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pga"

# the extracted pga at tt and 12 dB, as signoff's tran bench read it in CI's
# run of commit 4ca67f3. The model bench must read
# them within 0.2 dB and 10 %.
EXTRACTED = {"gain_db": 11.7749, "f_low_hz": 196.31, "f_high_hz": 7362.2}
F_HIGH_HZ = [7362.2, 8122.6, 8579.5, 8882.5, 8939.7]

# the model's pins with every port driven as the benches drive the pga
PINS = """
n0 vdd 0 inp inn outp outn outp outn vcm ib phi gain0 gain1 gain2 pga_model
.model pga_model pga
vdd vdd 0 1.2
vcm vcm 0 {vcm}
ibias vdd ib 10n
vin din 0 dc {offset} ac 1
einp inp vcm din 0 0.5
einn inn vcm din 0 -0.5
vphi phi 0 0
.param bit0=0 bit1=0 bit2=0 vcm=0.6 offset=0
vgain0 gain0 0 {1.2 * bit0}
vgain1 gain1 0 {1.2 * bit1}
vgain2 gain2 0 {1.2 * bit2}
iloadp outp 0 20n
iloadn outn 0 20n
"""


def parameters(text: str) -> dict:
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = (\S+) from", text)}


def ngspice(folder: Path, osdi: Path, deck: Path | str) -> str:
    """Runs a deck in folder with the model loaded; an error line or a
    failed run fails the test."""
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    if isinstance(deck, str):
        (folder / "deck.sp").write_text(deck)
        deck = folder / "deck.sp"
    done = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    log = done.stdout + done.stderr
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    assert done.returncode == 0 and not errors, log[-3000:]
    return log


@pytest.fixture(scope="module")
def rendered() -> str:
    return model.render(ROOT)


@pytest.fixture(scope="module")
def osdi(rendered, tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("model")
    (folder / "pga.va").write_text(rendered)
    model.compile(folder / "pga.va", folder / "pga.osdi")
    return folder / "pga.osdi"


def test_render_holds_the_design_files(rendered):
    design = tomllib.loads((ROOT / "blocks" / "pga" / "design.toml").read_text())
    capacitors = design["pga_ota"]["sizing"]["network"]
    network = json.loads((ROOT / "blocks" / "pga" / "network.json").read_text())
    tt = network["predicted"]["tt"]["figures"]
    found = parameters(rendered)

    assert rendered.splitlines()[0] == f"// {model.GENERATED}"
    for code, (ci, cf) in enumerate(zip(capacitors["ci_pf"], capacitors["cf_pf"])):
        assert found[f"ratio{code}"] == pytest.approx(ci / cf, rel=1e-5)
        assert found[f"f_high{code}"] == F_HIGH_HZ[code]
    string_pf = design["pga_network"]["units"]["cf_string_pf"]
    assert found["f_low"] == pytest.approx(1 / (2 * math.pi * tt["reff_mohm"] * 1e6 * string_pf * 1e-12), rel=1e-5)
    assert found["r_in"] == pytest.approx(tt["r_i_mohm"] * 1e6, rel=1e-5)
    assert found["c_in"] == pytest.approx(capacitors["ci_bank_pf"] * 1e-12, rel=1e-5)
    low, high = design["pga_ota"]["sizing"]["noise_band_hz"]
    assert found["vnoise"] * math.sqrt(high - low) == pytest.approx(25.03e-6, rel=1e-5)


def test_compile_makes_an_osdi_library(osdi):
    assert osdi.read_bytes()[:4] == b"\x7fELF"


def test_compile_refuses_a_broken_file(rendered, tmp_path):
    (tmp_path / "broken.va").write_text(rendered.replace("endmodule", ""))
    with pytest.raises(KitError, match="expected 'endmodule'"):
        model.compile(tmp_path / "broken.va", tmp_path / "broken.osdi")


def test_compile_without_openvaf(rendered, tmp_path, monkeypatch):
    (tmp_path / "pga.va").write_text(rendered)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="openvaf not found"):
        model.compile(tmp_path / "pga.va", tmp_path / "pga.osdi")


def test_write_keeps_the_earlier_model_when_the_compile_fails(tree, tmp_path, monkeypatch):
    out = tmp_path / "out"
    path = model.write(tree, out)
    assert path == out / "pga.va"
    assert path.read_text().splitlines()[0] == f"// {model.GENERATED}"
    assert (tree / "build" / "views" / "pga.osdi").is_file()

    path.write_text("// earlier\n")
    library = (tree / "build" / "views" / "pga.osdi").read_bytes()
    monkeypatch.setattr(model, "render", lambda root: f"// {model.GENERATED}\nmodule pga(vdd);\n")
    with pytest.raises(KitError, match=re.escape(f"--> {path}:")):
        model.write(tree, out)
    assert path.read_text() == "// earlier\n"
    assert (tree / "build" / "views" / "pga.osdi").read_bytes() == library
    assert sorted(file.name for file in out.iterdir()) == ["pga.va"]
    assert sorted(file.name for file in (tree / "build" / "views").iterdir()) == ["pga.osdi"]


def test_ac_gain_and_corners_at_every_code(rendered, osdi, tmp_path):
    found = parameters(rendered)
    runs = ""
    for code in range(5):
        bits = "".join(f"alterparam bit{bit} = {code >> bit & 1}\n" for bit in range(3))
        runs += f"{bits}reset\nac dec 200 10 1meg\nlet gain = db(v(outp) - v(outn))\nwrdata ac{code}.txt gain\ndestroy all\n"
    ngspice(tmp_path, osdi, f"model .ac\n{PINS}\n.control\nset wr_singlescale\n{runs}.endc\n.end\n")

    for code in range(5):
        frequencies, gains = np.loadtxt(tmp_path / f"ac{code}.txt", unpack=True)
        ratio, f_low, f_high = found[f"ratio{code}"], found["f_low"], found[f"f_high{code}"]

        # the two first-order sections take about 0.2 dB off at the centre
        centre = math.sqrt(f_low * f_high)
        sections = 20 * math.log10(abs(1j * centre / f_low / (1 + 1j * centre / f_low) / (1 + 1j * centre / f_high)))
        at_centre = np.interp(math.log(centre), np.log(frequencies), gains)
        assert at_centre - sections == pytest.approx(20 * math.log10(ratio), abs=0.05)

        level = 20 * math.log10(ratio) - 10 * math.log10(2)
        peak = int(np.argmax(gains))
        lower = np.interp(level, gains[:peak + 1], np.log(frequencies[:peak + 1]))
        upper = np.interp(-level, -gains[peak:], np.log(frequencies[peak:]))
        assert math.exp(lower) == pytest.approx(f_low, rel=0.02)
        assert math.exp(upper) == pytest.approx(f_high, rel=0.02)


def test_model_bench_matches_the_extracted_pga(osdi, tmp_path):
    ngspice(tmp_path, osdi, BENCH / "model.sp")
    done = subprocess.run([sys.executable, str(BENCH / "tones.py")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures, unparsed = parse(done.stdout)
    assert not unparsed and set(figures) == set(EXTRACTED), done.stdout

    assert figures["gain_db"] == pytest.approx(EXTRACTED["gain_db"], abs=0.2)
    assert figures["f_low_hz"] == pytest.approx(EXTRACTED["f_low_hz"], rel=0.1)
    assert figures["f_high_hz"] == pytest.approx(EXTRACTED["f_high_hz"], rel=0.1)


def test_model_bench_takes_the_stimulus_of_the_tran_bench():
    # both include the same supply, loads and tones
    bench = (BENCH / "model.sp").read_text().splitlines()
    tones = (BENCH / "tones.inc").read_text().splitlines()
    for name in ("supply.inc", "twelve_tones.inc"):
        assert f".include {name}" in bench
        assert f".include $ROOT/benches/pga/{name}" in tones


@pytest.fixture(scope="module")
def operating_point(rendered, osdi, tmp_path_factory) -> dict:
    # vcm off its usual 0.6 V and a differential input offset, both of which
    # the outputs must ignore at DC
    deck = f"model op\n{PINS}\n.control\nalterparam vcm = 0.55\nalterparam offset = 0.01\nreset\nop\n"
    deck += 'let vocm = (v(outp) + v(outn)) / 2 - v(vcm)\necho "vocm = $&vocm"\n'
    deck += 'let vod = v(outp) - v(outn)\necho "vod = $&vod"\n'
    deck += 'let idd = -i(vdd)\necho "idd = $&idd"\n.endc\n.end\n'
    log = ngspice(tmp_path_factory.mktemp("op"), osdi, deck)
    figures, unparsed = parse(log)
    assert not unparsed, log
    return {name: figures[name] for name in ("vocm", "vod", "idd")}


def test_output_common_mode_is_vcm_at_dc(operating_point):
    assert abs(operating_point["vocm"]) < 10e-6
    assert abs(operating_point["vod"]) < 10e-6


def test_supply_current_is_the_parameter(rendered, operating_point):
    assert operating_point["idd"] == pytest.approx(parameters(rendered)["idd"], rel=1e-4)


def test_input_noise_over_the_band(rendered, osdi, tmp_path):
    found = parameters(rendered)
    log = ngspice(
        tmp_path,
        osdi,
        f"model .noise\n{PINS}\n.control\nnoise v(outp,outn) vin lin 651 300 6800\n"
        'setplot noise2\nlet total = inoise_total\necho "total = $&total"\n.endc\n.end\n',
    )
    figures, unparsed = parse(log)
    assert not unparsed, log
    assert figures["total"] == pytest.approx(found["vnoise"] * math.sqrt(6800 - 300), rel=0.01)
    assert figures["total"] == pytest.approx(25.03e-6, rel=0.01)
