import math
import re
from pathlib import Path

import numpy as np
import pytest

from bladesizer.kit import corners
from bladesizer.spice import SpiceError, corner_header, run

ROOT = Path(__file__).resolve().parents[1]
TT = corners(ROOT / "signoff" / "pga.limits.toml")[0]

# the feedback network of the benches at codes 0 (12 dB) to 4 (-12 dB)
CODES = [(16e-12, 4e-12), (16e-12, 8e-12), (8e-12, 8e-12), (8e-12, 16e-12), (4e-12, 16e-12)]
R_I = 1.105e6

# a differential amplifier of two real poles, outputs about vcm
TWO_POLE = """
.subckt pga_ota vdd vss inp inn outp outn vcm cms ibias
rbias ibias vss 1meg
isupply vdd vss 300n
gin vss a inp inn 1u
rfirst a vss {gain / 1u}
cfirst a vss {1 / (6.283185307 * pole1 * gain / 1u)}
ebuffer b vss a vss 1
rsecond b c 1k
csecond c vss {1 / (6.283185307 * pole2 * 1k)}
eoutp outp vcm c vss 0.5
eoutn outn vcm c vss -0.5
rcms cms vcm 1k
.ends
"""

# outputs that follow vcm through a second-order low-pass
SECOND_ORDER = """
.subckt pga_ota vdd vss inp inn outp outn vcm cms ibias
rbias ibias vss 1meg
rdamp vcm m {damping * 2 * sqrt(1 / 6.333e-11)}
lfilter m f 1
cfilter f vss 6.333e-11
eoutp outp vss f vss 1
eoutn outn vss f vss 1
rcms cms vcm 1k
.ends
"""


def bench(name: str, stand_in: str, **parameters) -> str:
    title, body = (ROOT / "benches" / "pga" / f"{name}.sp").read_text().split("\n", 1)
    values = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    return f"{title}\n{corner_header(TT)}{values}{stand_in}{body}"


def printed(folder: Path, name: str) -> list[float]:
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$", re.MULTILINE)
    return [float(value) for value in pattern.findall((folder / "run.log").read_text())]


def loop_gain(frequency, gain, pole1, pole2, c_i, c_f):
    s = 2j * math.pi * frequency
    amplifier = gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    parked = 16e-12 - c_i + 1e-15
    source = 1 / s / c_i + R_I / (1 + s * R_I * parked)
    feedback = 1 / (1 / (199e6 * 4e-12 / c_f) + s * c_f)
    return amplifier * source / (source + feedback)


def margin(gain, pole1, pole2, c_i, c_f):
    frequency = np.logspace(2, 7, 200001)
    loop = loop_gain(frequency, gain, pole1, pole2, c_i, c_f)
    index = np.argmax(np.abs(loop) < 1)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return frequency[index], 180 + phase[index]


def test_ota_bench_against_two_pole_model(tmp_path):
    folder = tmp_path / "ota"
    model = dict(gain=1e4, pole1=10, pole2=150e3)
    figures = run(bench("ota", TWO_POLE, **model), folder, figures=["idd_na", "dc_gain_db", "ugf_khz", "pm_deg"])

    assert figures["idd_na"] == pytest.approx(310, abs=0.5)
    expected_gain = 1e4 / abs((1 + 1j / 10) * (1 + 1j / 150e3))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(expected_gain), abs=0.05)

    ugf, phase_margin = margin(**model, c_i=4e-12, c_f=16e-12)
    assert figures["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.5)

    # one margin a code, in code order
    expected = [margin(**model, c_i=c_i, c_f=c_f)[1] for c_i, c_f in CODES]
    assert printed(folder, "pm_codes_deg") == pytest.approx(expected, abs=0.5)
    assert len(set(round(value) for value in expected)) > 1


def test_ota_bench_margin_falls_with_second_pole(tmp_path):
    high = run(bench("ota", TWO_POLE, gain=1e4, pole1=10, pole2=300e3), tmp_path / "high")
    low = run(bench("ota", TWO_POLE, gain=1e4, pole1=10, pole2=60e3), tmp_path / "low")
    assert low["pm_deg"] < high["pm_deg"] - 10


def test_ota_bench_without_crossover_fails(tmp_path):
    with pytest.raises(SpiceError):
        run(bench("ota", TWO_POLE, gain=0.5, pole1=10, pole2=150e3), tmp_path / "flat")


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_cmstep_overshoot_of_second_order_response(tmp_path, damping):
    folder = tmp_path / "cmstep"
    run(bench("ota_cmstep", SECOND_ORDER, damping=damping), folder, figures=["overshoot_pct"])
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    values = printed(folder, "overshoot_pct")
    assert len(values) == 5
    assert values == pytest.approx([expected] * 5, abs=0.5)


def test_cmstep_without_overshoot(tmp_path):
    folder = tmp_path / "cmstep"
    run(bench("ota_cmstep", SECOND_ORDER, damping=1.5), folder)
    assert max(printed(folder, "overshoot_pct")) == pytest.approx(0, abs=0.2)


def test_cmstep_without_a_step_fails(tmp_path):
    # outputs stuck at vss give no step to divide by
    stuck = SECOND_ORDER.replace("f vss 1", "f vss 0")
    with pytest.raises(SpiceError):
        run(bench("ota_cmstep", stuck, damping=0.5), tmp_path / "stuck")


def control(name: str) -> str:
    text = (ROOT / "benches" / "pga" / f"{name}.sp").read_text()
    return text[text.index(".control"):]


def waveform(level_before: float, level_after: float, change_ms: float) -> str:
    return f"pwl(0 {level_before} {change_ms}m {level_before} {change_ms + 0.001}m {level_after})"


def settle_deck(nodes: dict) -> str:
    """Both duts at vcm, with the given sources in place of some of their nodes."""
    lines = ["gain step settle metric", "vcm vcm 0 0.6"]
    for dut in (0, 1):
        for node in ("op", "on", "sp", "sn"):
            name = f"{node}{dut}"
            lines.append(f"v{name} {name} 0 {nodes.get(name, '0.6')}")
    return "\n".join(lines) + "\n" + control("ota_gain_step")


def settle(tmp_path, nodes: dict) -> dict:
    return run(settle_deck(nodes), tmp_path / "settle", figures=["settle_ms", "settle_unheld_ms"])


def test_settle_on_virtual_ground_error(tmp_path):
    # 30 mV of common mode on both virtual grounds until 4 ms, then 10 mV
    ground = waveform(0.63, 0.61, 4.0)
    figures = settle(tmp_path, {"sp0": ground, "sn0": ground})
    assert figures["settle_ms"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_unheld_ms"] == 0


def test_settle_just_inside_and_just_past_the_limit(tmp_path):
    inside = settle(tmp_path, {"op0": "0.619", "on0": "0.581"})
    assert inside["settle_ms"] == pytest.approx(15.0, abs=0.01)
    assert settle(tmp_path, {"op1": "0.619"})["settle_unheld_ms"] == 0
    assert settle(tmp_path, {"op1": "0.621"})["settle_unheld_ms"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("output_ms, ground_ms", [(5.0, 4.0), (4.0, 5.0)])
def test_settle_takes_the_latest_of_the_conditions(tmp_path, output_ms, ground_ms):
    ground = waveform(0.65, 0.6, ground_ms)
    figures = settle(tmp_path, {"on1": waveform(0.55, 0.6, output_ms), "sp1": ground, "sn1": ground})
    assert figures["settle_unheld_ms"] == pytest.approx(2.0, abs=0.01)


def test_settle_before_the_step_is_ignored(tmp_path):
    figures = settle(tmp_path, {"op0": waveform(0.8, 0.6, 2.0)})
    assert figures["settle_ms"] == 0


def test_settle_without_a_node_fails(tmp_path):
    deck = settle_deck({}).replace("vsn1 sn1 0 0.6\n", "")
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "missing")
