import importlib.util
import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import KitError, kit
from .layout.tech import KIT, LABEL, LAYERS, read_cell

RULES = Path("libs.tech/magic/ihp-sg13g2-extract.tech")

# the stack from Metal1 up, with the cut above each metal
STACK = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
CUTS = ("via1", "via2", "via3", "via4", "topvia1", "topvia2")
GDS = {**LAYERS, "topvia2": (133, 0), "topmetal2": (134, 0)}

# magic's plane and type alias of each metal
MAGIC = {
    "metal1": ("metal1", "allm1"),
    "metal2": ("metal2", "allm2"),
    "metal3": ("metal3", "allm3"),
    "metal4": ("metal4", "allm4"),
    "metal5": ("metal5", "allm5"),
    "topmetal1": ("metal6", "allm6"),
    "topmetal2": ("metal7", "allm7"),
}

KPEX_PDK = "ihp_sg13g2"
KPEX_TIMEOUT = 3600
GROUND = {"0", "vsubs"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass(frozen=True)
class Engine:
    name: str
    reason: str
    command: tuple[str, ...] = ()


@dataclass
class Report:
    block: str
    engine: str
    reason: str
    nets: dict[str, float]
    total_ff: float
    seconds: float
    signoff_ff: float | None = None

    def largest(self, count: int = 10) -> list[tuple[str, float]]:
        return sorted(self.nets.items(), key=lambda item: (-item[1], item[0]))[:count]

    def text(self) -> str:
        lines = [f"engine: {self.engine} ({self.seconds:.1f} s)", f"  {self.reason}", "largest nets:"]
        width = max((len(name) for name, _ in self.largest()), default=0)
        lines += [f"  {name:<{width}}  {value:10.2f} fF" for name, value in self.largest()]
        lines.append(f"total wiring capacitance: {self.total_ff:.1f} fF in {len(self.nets)} nets")
        if self.signoff_ff is not None:
            lines.append(f"signoff {self.block}.wiring_fF: {self.signoff_ff:.1f} fF, "
                         f"ratio {self.total_ff / self.signoff_ff:.3f}")
        return "\n".join(lines)


def engines() -> Engine:
    """klayout-pex if it is installed and answers, else the own estimate, with
    the reason the other engine was not chosen."""
    command = shutil.which("kpex")
    if command:
        command = (command,)
    elif importlib.util.find_spec("kpex"):
        command = (sys.executable, "-m", "kpex")
    else:
        return Engine("estimate", "klayout-pex is not installed (no kpex command and no kpex module)")

    try:
        probe = subprocess.run([*command, "--version"], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        return Engine("estimate", f"klayout-pex is installed but does not run here: {error}")
    if probe.returncode:
        last = (probe.stderr or probe.stdout).strip().splitlines()[-1:] or ["no output"]
        return Engine("estimate", f"klayout-pex is installed but `kpex --version` failed: {last[0]}")
    return Engine("klayout-pex", "klayout-pex is installed and runs, so the own estimate was not used", command)


def rules_file() -> Path:
    return kit(KIT).folder / RULES


def layer_data(path: Path | str | None = None) -> dict:
    """Area (aF/um2) and perimeter (aF/um) capacitance to substrate of each
    metal, from the nominal variant of Magic's extraction rules."""
    path = Path(path) if path else rules_file()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"Magic extraction rules not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read the Magic extraction rules {path}: {error}") from None

    planes = {plane: (metal, alias) for metal, (plane, alias) in MAGIC.items()}
    keys = {"defaultareacap": "area", "defaultperimeter": "perimeter"}
    found = {metal: {} for metal in MAGIC}
    inside, nominal, units = False, True, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words == ["extract"]:
            inside = True
        elif not inside:
            continue
        elif words[0] == "end":
            break
        elif words[0] == "units":
            units = words[1:]
        elif words[0] == "variants":
            nominal = bool({"()", "*"} & set(re.split(r"[,\s]+", " ".join(words[1:]))))
        elif nominal and words[0] in keys and len(words) == 4 and words[2] in planes:
            metal, alias = planes[words[2]]
            if alias not in words[1].split(","):
                continue
            try:
                found[metal][keys[words[0]]] = float(words[3])
            except ValueError:
                raise KitError(f"{path}:{number}: {words[0]} of {metal} is not a number: {words[3]}") from None

    if not inside:
        raise KitError(f"{path}: no extract section")
    # values are aF/um2 and aF/um only with units microns, otherwise they are per lambda
    if units != ["microns"]:
        raise KitError(f"{path}: the extract section must give 'units microns', found {units}")
    for metal, values in found.items():
        for key in ("area", "perimeter"):
            if key not in values:
                word = next(word for word, name in keys.items() if name == key)
                raise KitError(f"{path}: no {word} for {metal} ({MAGIC[metal][1]} on plane {MAGIC[metal][0]})")
    return found


def estimate(gds: Path, cell: str, data: dict) -> dict[str, float]:
    """Capacitance to substrate of every net of the cell in fF.

    Each net is traced with KLayout from Metal1 to TopMetal2 through the vias
    between them, and named by the text labels of the top cell (datatype 25 of
    each metal). Labels in the cells below are not used, so an unlabelled net
    carries KLayout's own name ($N). Each metal of a net gives area times the
    area capacitance plus perimeter times the fringe capacitance, over its
    merged polygons. Nets that carry the same label are added together.

    Left out: the coupling between nets (Magic's sidewall and overlap
    capacitance), the shielding of a wire by the layers below it, which
    Magic counts as coupling in place of substrate capacitance, and every
    device with its own terminals below Metal1 (contacts, poly, diffusion).
    Vias add no capacitance.
    """
    missing = [metal for metal in STACK if metal not in data or {"area", "perimeter"} - set(data[metal])]
    if missing:
        raise KitError(f"the layer data lack {', '.join(missing)}")
    layout, top = read_cell(gds, cell)

    # top labels moved aside, because flattening brings up the labels of every cell below
    labels = {}
    for metal in STACK:
        labels[metal] = layout.insert_layer(db.LayerInfo())
        source = layout.find_layer(GDS[metal][0], LABEL)
        if source is not None:
            for shape in top.shapes(source).each(db.Shapes.STexts):
                top.shapes(labels[metal]).insert(shape)
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {metal: l2n.make_polygon_layer(layout.layer(*GDS[metal]), metal) for metal in STACK}
    for metal in STACK:
        text = l2n.make_text_layer(labels[metal], f"{metal}_label")
        l2n.connect(metals[metal])
        l2n.connect(metals[metal], text)
    for lower, cut, upper in zip(STACK, CUTS, STACK[1:]):
        via = l2n.make_polygon_layer(layout.layer(*GDS[cut]), cut)
        l2n.connect(via)
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise KitError(f"{gds}: no wiring found in {cell}")
    dbu = layout.dbu
    nets = {}
    for net in circuit.each_net():
        attofarads, drawn = 0.0, False
        for metal in STACK:
            shapes = l2n.shapes_of_net(net, metals[metal], True).merged()
            if shapes.is_empty():
                continue
            drawn = True
            attofarads += shapes.area() * dbu**2 * data[metal]["area"] + shapes.perimeter() * dbu * data[metal]["perimeter"]
        if drawn:
            name = net.name or net.expanded_name()
            nets[name] = nets.get(name, 0.0) + attofarads / 1000
    return nets


def _number(word: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def _capacitors(spice: Path) -> tuple[dict[str, float], float]:
    nets, total = {}, 0.0
    for line in spice.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        try:
            femtofarads = _number(words[3]) * 1e15
        except ValueError:
            raise KitError(f"{spice}: cannot read the value of {words[0]}: {words[3]}") from None
        total += femtofarads
        for node in words[1:3]:
            if node.lower() not in GROUND:
                nets[node] = nets.get(node, 0.0) + femtofarads
    if not total:
        raise KitError(f"{spice}: klayout-pex wrote no capacitance")
    return nets, total


def _kpex(engine: Engine, gds: Path, cell: str) -> tuple[dict[str, float], float]:
    with tempfile.TemporaryDirectory(prefix="bladesizer-kpex-") as folder:
        spice = Path(folder) / f"{cell}.pex.spice"
        command = [*engine.command, "extract", "--pdk", KPEX_PDK, "--gds", str(gds), "--cell", cell, "--2.5D",
                   "--threads", "1", "--out_dir", folder, "--out_spice", str(spice)]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=KPEX_TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise KitError(f"klayout-pex did not finish on {gds}: {error}") from None
        if run.returncode or not spice.is_file():
            tail = " / ".join((run.stderr or run.stdout).strip().splitlines()[-3:])
            raise KitError(f"klayout-pex failed on {gds} (exit {run.returncode}): {tail}")
        return _capacitors(spice)


def signoff_figure(path: Path, block: str) -> float:
    key = f"{block}.wiring_fF"
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        value = figures[key]
    except FileNotFoundError:
        raise KitError(f"signoff report not found: {path}") from None
    except (OSError, json.JSONDecodeError, TypeError) as error:
        raise KitError(f"cannot read the signoff report {path}: {error}") from None
    except KeyError:
        raise KitError(f"{path} holds no figure {key}") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise KitError(f"{path}: {key} is {value!r}, not a capacitance")
    return float(value)


def extract(block: str, root: Path, compare: Path | None = None) -> Report:
    gds = Path(root) / "build" / "gds" / f"{block}.gds"
    if not gds.is_file():
        raise KitError(f"no layout of {block}: {gds} does not exist (draw it with `bladesizer draw {block}`)")
    signoff = signoff_figure(compare, block) if compare else None

    engine = engines()
    start = time.monotonic()
    if engine.name == "klayout-pex":
        nets, total = _kpex(engine, gds, block)
    else:
        nets = estimate(gds, block, layer_data())
        total = sum(nets.values())
    if not nets:
        raise KitError(f"{gds}: {engine.name} found no wiring in {block}")
    return Report(block, engine.name, engine.reason, nets, total, time.monotonic() - start, signoff)
