import math
from dataclasses import dataclass, field

import klayout.db as db

from .tech import CUTS, LABEL, LIBRARY, METALS, PIN, WIRES, area, layer, nm, on_grid, rule


@dataclass
class Part:
    cell: db.Cell
    pins: dict = field(default_factory=dict)


def draw(cell: db.Cell, name: str, box: db.Box, purpose: int = 0) -> db.Box:
    cell.shapes(layer(cell.layout(), name, purpose)).insert(box)
    return box


def shapes(cell: db.Cell, name: str) -> list[db.Box]:
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    return sorted((polygon.bbox() for polygon in region.each_merged()), key=lambda box: (box.left, box.bottom))


def unique_name(layout: db.Layout, name: str) -> str:
    if not layout.has_cell(name):
        return name
    index = 1
    while layout.has_cell(f"{name}_{index}"):
        index += 1
    return f"{name}_{index}"


def _pcell(layout: db.Layout, device: str, **params) -> db.Cell:
    cell = layout.create_cell(device, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise ValueError(f"the PCell {device} could not be created with {params}")
    return cell


def _cuts(span: tuple[int, int], size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in span, centered."""
    low, high = span
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2
    start -= start % 5
    return [start + index * (size + space) for index in range(count)]


def cut_array(cell: db.Cell, name: str, box: db.Box, size: int, space: int) -> None:
    for x in _cuts((box.left, box.right), size, space):
        for y in _cuts((box.bottom, box.top), size, space):
            draw(cell, name, db.Box(x, y, x + size, y + size))


def wire(cell: db.Cell, metal: str, start: db.Point, end: db.Point, width: int) -> db.Box:
    """A straight horizontal or vertical wire, extended by half its width at both ends."""
    half = width // 2
    box = db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half, max(start.x, end.x) + half, max(start.y, end.y) + half)
    return draw(cell, metal, box)


# via stacks


def via_box(cell: db.Cell, bottom: str, top: str, box: db.Box) -> None:
    """Cuts from metal bottom up to metal top inside box, with every metal drawn over box."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        draw(cell, METALS[index], box)
    for index in range(low, high):
        name, size, space, below, above = CUTS[METALS[index]]
        margin = max(rule(below[1]), rule(above[1]))
        inner = box.enlarged(-margin, -margin)
        if inner.width() < rule(size) or inner.height() < rule(size):
            raise ValueError(f"{box} is too small for {name}")
        cut_array(cell, name, inner, rule(size), rule(space))


def pad_size(bottom: str, top: str) -> int:
    """The smallest square that holds one cut of every level and meets each metal's area."""
    low, high = METALS.index(bottom), METALS.index(top)
    size = 0
    for index in range(low, high):
        _, cut, _, below, above = CUTS[METALS[index]]
        size = max(size, rule(cut) + 2 * max(rule(below[1]), rule(above[1])))
    for index in range(low, high + 1):
        width, minimum = WIRES[METALS[index]]
        size = max(size, rule(width))
        if minimum:
            side = int(area(minimum) ** 0.5) + 1
            size = max(size, side)
    return on_grid(size)


def via_pad(cell: db.Cell, bottom: str, top: str, center: db.Point, size: int = 0) -> db.Box:
    size = size or pad_size(bottom, top)
    half = size // 2
    box = db.Box(center.x - half, center.y - half, center.x + half, center.y + half)
    via_box(cell, bottom, top, box)
    return box


# transistors


def mos(layout: db.Layout, kind: str, finger_um: float, length_um: float, fingers: int, style: dict, diode: bool = False) -> Part:
    """A kit transistor with its gates strapped below the channel.

    The sources (even strips) run up to a Metal1 rail above the channel, the drains (odd
    strips) join a Metal2 rail across the channel through one Via1 each. A diode also
    ties its drain strips down to the gate strap.
    """
    device = _pcell(layout, kind, w=f"{finger_um * fingers:.4g}u", l=f"{length_um:.4g}u", ng=fingers)
    name = f"{kind}_{finger_um:g}x{length_um:g}x{fingers}" + ("_diode" if diode else "")
    cell = layout.create_cell(unique_name(layout, name.replace(".", "p")))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    activ = shapes(device, "activ")[0]
    strips = [box for box in shapes(device, "metal1") if box.bottom <= activ.bottom]
    gates = [box for box in shapes(device, "gatpoly") if box.bottom < activ.bottom]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise ValueError(f"unexpected {kind} PCell: {len(strips)} strips, {len(gates)} gates")

    # gate strap
    space = rule("M1_e")
    strap = nm(style["gate_strap_um"])
    top = activ.bottom - space
    cont = rule("Cnt_a")
    margin = (strap - cont) // 2
    # short gates get a poly landing wide enough for one contact
    landing = cont // 2 + rule("Cnt_d")
    left = min(gates[0].left, gates[0].center().x - landing)
    right = max(gates[-1].right, gates[-1].center().x + landing)
    poly = db.Box(left, top - strap + margin - rule("Cnt_d"), right, gates[0].bottom)
    draw(cell, "gatpoly", poly)
    contacts = db.Box(poly.left + rule("Cnt_d"), top - margin - cont, poly.right - rule("Cnt_d"), top - margin)
    for x in _cuts((contacts.left, contacts.right), cont, rule("Cnt_b")):
        draw(cell, "cont", db.Box(x, contacts.bottom, x + cont, contacts.top))
    if diode:
        gate = draw(cell, "metal1", db.Box(strips[0].left, top - strap, strips[-1].right, top))
        for strip in strips[1::2]:
            draw(cell, "metal1", db.Box(strip.left, top - strap, strip.right, strip.top))
    else:
        gate = draw(cell, "metal1", db.Box(poly.left, top - strap, poly.right, top))

    # source rail
    rail = nm(style["source_rail_um"])
    low = activ.top + space
    sources = strips[0::2]
    source = draw(cell, "metal1", db.Box(min(strips[0].left, activ.left), low, max(strips[-1].right, activ.right), low + rail))
    for strip in sources:
        draw(cell, "metal1", db.Box(strip.left, strip.bottom, strip.right, source.top))

    # drain rail
    via = rule("V1_a")
    middle = activ.center().y
    half_pad = via // 2 + rule("V1_c1")
    half_rail = nm(style["drain_rail_um"]) // 2
    drain = draw(cell, "metal2", db.Box(activ.left, middle - half_rail, activ.right, middle + half_rail))
    # the strip of a narrow finger hides under its pad, so the pad grows along the strip to the Metal1 area
    half_height = half_pad
    x = strips[1].center().x
    pad = db.Region(db.Box(x - half_pad, middle - half_pad, x + half_pad, middle + half_pad))
    if (pad + db.Region(strips[1])).merged().area() < area("M1_d"):
        half_height = on_grid(math.ceil(area("M1_d") / (4 * half_pad)))
    for strip in strips[1::2]:
        x = strip.center().x
        draw(cell, "metal1", db.Box(x - half_pad, middle - half_height, x + half_pad, middle + half_height))
        draw(cell, "via1", db.Box(x - via // 2, middle - via // 2, x + via // 2, middle + via // 2))

    pins = {"gate": ("metal1", gate), "source": ("metal1", source), "drain": ("metal2", drain), "activ": ("activ", activ)}
    pins.update({f"strip{index}": ("metal1", strip) for index, strip in enumerate(strips)})
    return Part(cell, pins)


# taps and guard rings


def tap(cell: db.Cell, kind: str, box: db.Box, contacts: db.Box | None = None) -> db.Box:
    """A substrate (ptap) or well (ntap) tie over box; contacts only inside the given box."""
    draw(cell, "activ", box)
    draw(cell, "metal1", box)
    if kind == "ptap":
        margin = rule("pSD_c1")
        draw(cell, "psd", box.enlarged(margin, margin))
    inner = (contacts or box).enlarged(-rule("Cnt_c"), -rule("Cnt_c"))
    cut_array(cell, "cont", inner, rule("Cnt_a"), rule("Cnt_b"))
    return box


def ring(layout: db.Layout, kind: str, inner_width: int, inner_height: int, width: int) -> Part:
    """A closed tap ring around a clear area with its lower left corner at the origin."""
    cell = layout.create_cell(unique_name(layout, f"{kind}_ring"))
    outer = db.Box(-width, -width, inner_width + width, inner_height + width)
    bottom = db.Box(outer.left, outer.bottom, outer.right, 0)
    top = db.Box(outer.left, inner_height, outer.right, outer.top)
    for side in (bottom, top):
        tap(cell, kind, side)
    gap = rule("Cnt_b")
    for x in (outer.left, inner_width):
        side = db.Box(x, 0, x + width, inner_height)
        tap(cell, kind, side, db.Box(side.left, side.bottom + gap, side.right, side.top - gap))
    if kind == "ntap":
        margin = rule("NW_e")
        draw(cell, "nwell", outer.enlarged(margin, margin))
    return Part(cell, {"ring": ("metal1", outer)})


# labels


def label(cell: db.Cell, net: str, metal: str, box: db.Box) -> None:
    """A port: metal, its pin shape and the text, all over box."""
    draw(cell, metal, box)
    draw(cell, metal, box, PIN)
    text = db.Text(net, db.Trans(box.center().x, box.center().y))
    cell.shapes(layer(cell.layout(), metal, LABEL)).insert(text)


def ports(cell: db.Cell) -> dict:
    """Every label of the cell itself on a metal, as name to a list of (metal,
    pin box), the pin box being the metal's pin shape under the text."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        pins = [shape.box for shape in cell.shapes(layer(layout, metal, PIN)).each() if shape.is_box()]
        for shape in cell.shapes(layer(layout, metal, LABEL)).each(db.Shapes.STexts):
            point = db.Point(shape.text.x, shape.text.y)
            boxes = [box for box in pins if box.contains(point)]
            found.setdefault(shape.text.string, []).extend((metal, box) for box in boxes[:1])
    return found


# passives


def resistor_string(layout: db.Layout, kind: str, width_um: float, length_um: float, segments: int, pitch: int) -> Part:
    """Straight segments of a kit resistor side by side, joined in series at alternating ends by Metal1."""
    segment = _pcell(layout, kind, w=f"{width_um:g}u", l=f"{length_um:g}u", b=0)
    heads = shapes(segment, "metal1")
    cell = layout.create_cell(unique_name(layout, f"{kind}_{segments}x{length_um:g}"))
    for index in range(segments):
        cell.insert(db.CellInstArray(segment.cell_index(), db.Trans(index * pitch, 0)))
    for index in range(segments - 1):
        head = heads[1] if index % 2 == 0 else heads[0]
        draw(cell, "metal1", db.Box(head.left + index * pitch, head.bottom, head.right + (index + 1) * pitch, head.top))
    first = heads[0]
    last = heads[0] if segments % 2 == 0 else heads[1]
    last = last.moved(db.Vector((segments - 1) * pitch, 0))
    return Part(cell, {"start": ("metal1", first), "end": ("metal1", last)})


def mim(layout: db.Layout, side_um: float, reach: int) -> Part:
    """A MIM capacitor whose top plate reaches out to a TopVia1 landing beside the bottom plate.

    The landing is a Metal5 island a distance reach right of the bottom plate, level with the
    lower edge of the top plate.
    """
    capacitor = _pcell(layout, "cmim", w=f"{side_um:g}u", l=f"{side_um:g}u")
    cell = layout.create_cell(unique_name(layout, f"cmim_{side_um:g}".replace(".", "p")))
    cell.insert(db.CellInstArray(capacitor.cell_index(), db.Trans()))
    plate = shapes(capacitor, "topmetal1")[0]
    bottom = shapes(capacitor, "metal5")[0]
    width = rule("TM1_a")
    size = pad_size("metal5", "topmetal1")
    middle = plate.bottom + width // 2
    landing = db.Box(bottom.right + reach, middle - size // 2, bottom.right + reach + size, middle + size // 2)
    via_box(cell, "metal5", "topmetal1", landing)
    draw(cell, "topmetal1", db.Box(plate.right - width, plate.bottom, landing.right, plate.bottom + width))
    return Part(cell, {"top": ("metal5", landing), "bottom": ("metal5", bottom), "plate": ("topmetal1", plate)})
