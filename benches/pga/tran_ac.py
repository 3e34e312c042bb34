"""A second simulation for the tran bench's figures: an .ac of the pga's
schematic at 12 dB with each switched string replaced by a resistor of the
swres bench's R_eff, read at the tran bench's twelve tones and passed through
the same band() as the transient.

    .venv/bin/python benches/pga/tran_ac.py REFF_MOHM [CORNER]

It runs ngspice outside signoff, in build/tran_ac, at a corner of
signoff/pga.limits.toml (tt if none is named), and prints gain_db, f_low_hz
and f_high_hz. It is run by hand, once, to compare; nothing gates on it.
"""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bladesizer.kit import corners  # noqa: E402
from bladesizer.spice import corner_header, run  # noqa: E402

SPEC = importlib.util.spec_from_file_location("tones", ROOT / "benches" / "pga" / "tones.py")
tones = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tones)

CELLS = ("pga_ota", "pga_switch", "pga_ri", "pga_caparray", "pga_decoder", "pga")

BODY = """
.subckt pga_swres a b phi phib vdd vss
r0 a b {reff}
.ends pga_swres
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias vdd ib 10n
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5
vphi phi 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n
.nodeset v(outp)=0.6 v(outn)=0.6 v(x0.vgp)=0.6 v(x0.vgn)=0.6
.control
ac dec 400 50 50k
let gain = db(v(outp) - v(outn))
"""


def deck(reff_ohm: float, corner) -> str:
    includes = "".join(f".include {ROOT / 'blocks' / 'pga' / cell}.spice\n" for cell in CELLS)
    lines = [f"meas ac g{index} find gain at={tone}" for index, tone in enumerate(tones.TONES_HZ)]
    lines += [f'echo "tone{index}_db = $&g{index}"' for index in range(len(tones.TONES_HZ))]
    body = BODY.replace("{reff}", f"{reff_ohm:.6g}")
    return f"pga at 12 dB by .ac, strings as resistors\n{corner_header(corner)}{includes}{body}" + "\n".join(lines) + "\n.endc\n.end\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    reff = float(argv[0]) * 1e6
    name = argv[1] if len(argv) == 2 else "tt"
    found = [corner for corner in corners(ROOT / "signoff" / "pga.limits.toml") if corner.name == name]
    if not found:
        print(f"tran_ac: no corner {name} in signoff/pga.limits.toml", file=sys.stderr)
        return 2
    printed = run(deck(reff, found[0]), ROOT / "build" / "tran_ac" / name)
    levels = [printed[f"tone{index}_db"] for index in range(len(tones.TONES_HZ))]
    tones.report(*tones.band(tones.TONES_HZ, levels))
    return 0


if __name__ == "__main__":
    sys.exit(main())
