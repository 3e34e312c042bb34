from collections import defaultdict
from pathlib import Path

import klayout.db as db

from ..kit import KitError
from . import publish
from ..layout import tech
from ..netlist import read_subcircuit
from .symbol import DIRECTIONS

# lef name, gds layer and spacing rule, bottom up
METALS = (
    ("Metal1", tech.LAYERS["metal1"], "M1_b"),
    ("Metal2", tech.LAYERS["metal2"], "Mn_b"),
    ("Metal3", tech.LAYERS["metal3"], "Mn_b"),
    ("Metal4", tech.LAYERS["metal4"], "Mn_b"),
    ("Metal5", tech.LAYERS["metal5"], "Mn_b"),
    ("TopMetal1", tech.LAYERS["topmetal1"], "TM1_b"),
    ("TopMetal2", (134, 0), "TM2_b"),
)

USES = {"vdd": "POWER", "vss": "GROUND"}
LEF_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


def abstract(gds: Path, cell: str, ports: list[str], directions: dict[str, str] | None = None) -> str:
    """The LEF text of CELL in GDS, a PIN for each of PORTS in their order.

    DIRECTIONS maps a port to in, out or inout; a port that it leaves out is INOUT.
    """
    gds = Path(gds)
    layout, top = tech.read_cell(gds, cell)
    scale = db.ICplxTrans(layout.dbu / tech.DBU)
    grid = tech.rule("grid")
    outline = _outward(top.bbox().transformed(scale), grid)
    metals = {name: _metal(layout, top, layer, scale) for name, layer, _ in METALS}
    merged = {name: region.merged() for name, region in metals.items()}
    spacings = {name: tech.rule(rule) for name, _, rule in METALS}
    labels = _labels(layout, top, scale)

    # landings under the labels
    landings = {}
    for port in ports:
        if port.lower() not in labels:
            raise KitError(f"port {port} of {cell} has no label on metal in the top cell of {gds}")
        for name, point in labels[port.lower()]:
            found = [polygon for polygon in metals[name].each() if polygon.inside(point)]
            if not found:
                raise KitError(f"the label of port {port} at {_um(point.x)} {_um(point.y)} lies on no {name} in {gds}")
            landings.setdefault(port, []).append((name, point, db.Region(found).merged()))

    # Every metal in use is obstructed over its extent but for a channel from
    # each landing to the nearest side, one spacing wider than the landing, so
    # that a router reaches the pin on its own layer. The pin takes the metal
    # joined to its landing on the same layer inside the channel, because a
    # rail of its own net often crosses the channel, and the rest of the metal
    # in a channel is obstructed shape by shape.
    channels = defaultdict(db.Region)
    pins = {}
    for port, pieces in landings.items():
        shapes = defaultdict(db.Region)
        for name, point, landing in pieces:
            around = db.Region([_channel(polygon, outline, spacings[name]) for polygon in landing.each()])
            channels[name] += around
            joined = [polygon for polygon in merged[name].each() if polygon.inside(point)]
            shapes[name] += db.Region(joined) & around
        pins[port] = {name: _rectangles(region, grid, inner=True) for name, region in shapes.items()}
        if not any(pins[port].values()):
            raise KitError(f"the landing of port {port} holds no rectangle on the {_um(grid)} um grid")

    obstructions = {}
    for name, metal in merged.items():
        if metal.is_empty():
            continue
        taken = db.Region([box for boxes in pins.values() for box in boxes.get(name, [])])
        blocked = (db.Region(metal.bbox()) - channels[name]) + ((metal & channels[name]) - taken)
        obstructions[name] = _rectangles(blocked, grid, inner=False)

    # the shapes keep the layout's coordinates, and ORIGIN moves the lower
    # left corner of its bounding box to the placement point
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_um(-outline.left)} {_um(-outline.bottom)} ;",
        f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports:
        use = USES.get(port.lower(), "SIGNAL")
        direction = "inout" if use != "SIGNAL" else (directions or {}).get(port, "inout")
        if direction not in LEF_DIRECTIONS:
            raise KitError(f"port {port} of {cell} has the direction {direction!r}, not in, out or inout")
        lines += [f"  PIN {port}", f"    DIRECTION {LEF_DIRECTIONS[direction]} ;", f"    USE {use} ;", "    PORT"]
        lines += _layers(pins[port], "      ")
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines += ["  OBS", *_layers(obstructions, "    "), "  END"]
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(root: Path, cell: str = "pga", out: Path | None = None) -> Path:
    """Write CELL.lef from build/gds/CELL.gds and blocks/pga/CELL.spice and return its path."""
    root = Path(root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    ports = list(read_subcircuit(root / "blocks" / "pga" / f"{cell}.spice", cell).ports)
    text = abstract(gds, cell, ports, DIRECTIONS.get(cell))
    text = f"# generated by bladesizer views {cell} from {gds.relative_to(root)}\n{text}"

    folder = Path(out) if out is not None else root / "blocks" / "pga"
    return publish(folder, f"{cell}.lef", text)


def _metal(layout: db.Layout, top: db.Cell, layer: tuple, scale: db.ICplxTrans) -> db.Region:
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index), scale)


def _labels(layout: db.Layout, top: db.Cell, scale: db.ICplxTrans) -> dict:
    """{text: [(lef name, point)]} of the top cell's labels on metal."""
    found = defaultdict(list)
    for name, (number, datatype), _ in METALS:
        for purpose in (datatype, tech.PIN, tech.LABEL):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found[shape.text.string.lower()].append((name, scale * shape.text.position()))
    return found


def _channel(pin: db.Polygon, outline: db.Box, spacing: int) -> db.Box:
    """The pin's box with one spacing around it, drawn out to the nearest side of the outline."""
    box = pin.bbox().enlarged(spacing, spacing)
    gaps = {
        "left": box.left - outline.left,
        "bottom": box.bottom - outline.bottom,
        "right": outline.right - box.right,
        "top": outline.top - box.top,
    }
    side = min(gaps, key=gaps.get)
    if side == "left":
        box.left = outline.left
    elif side == "bottom":
        box.bottom = outline.bottom
    elif side == "right":
        box.right = outline.right
    else:
        box.top = outline.top
    return box


def _rectangles(region: db.Region, grid: int, inner: bool) -> list[db.Box]:
    """Rectangles on the grid, inside the region's trapezoids for a pin, around them otherwise."""
    boxes = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if inner:
            bottom, top = piece.bbox().bottom, piece.bbox().top
            ends = [[point.x for point in piece.each_point_hull() if point.y == y] for y in (bottom, top)]
            box = _inward(max(min(xs) for xs in ends), bottom, min(max(xs) for xs in ends), top, grid)
        else:
            box = _outward(piece.bbox(), grid)
        if box:
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _inward(left: int, bottom: int, right: int, top: int, grid: int) -> db.Box | None:
    # db.Box swaps reversed corners, so a sliver is dropped before it is made
    left, bottom, right, top = -(-left // grid) * grid, -(-bottom // grid) * grid, right // grid * grid, top // grid * grid
    return db.Box(left, bottom, right, top) if left < right and bottom < top else None


def _outward(box: db.Box, grid: int) -> db.Box:
    return db.Box(box.left // grid * grid, box.bottom // grid * grid, -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def _layers(shapes: dict, indent: str) -> list[str]:
    lines = []
    for name, _, _ in METALS:
        if shapes.get(name):
            lines.append(f"{indent}LAYER {name} ;")
            lines += [f"{indent}  RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;" for box in shapes[name]]
    return lines


def _um(value: int) -> str:
    whole, part = divmod(abs(value), round(1 / tech.DBU))
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if value < 0 else text
