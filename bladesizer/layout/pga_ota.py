import re
from dataclasses import dataclass

import klayout.db as db

from ..kit import KitError
from ..netlist import design, parse_subcircuit, render
from .devices import draw, label, mim, mos, pad_size, resistor_string, shapes, wire
from .place import Placed, Slot, grid, place_at
from .route import Lanes, nearest, snap, stack, subtract, trunk
from .tech import nm, new_layout, rule

CELL = "pga_ota"

# the block each transistor is drawn in; its nets and fingers come from the netlist
GROUPS = {
    "xmref": "sink", "xmtail": "sink", "xmsinkp": "sink", "xmsinkn": "sink", "xmctailp": "sink", "xmctailn": "sink",
    "xm1": "pair", "xm2": "pair",
    "xm3": "load", "xm4": "load", "xm7": "load", "xm8": "load",
    "xm9": "second", "xm10": "second",
    "xm5p": "cmfb_pair", "xm6p": "cmfb_pair", "xm5n": "cmfb_pair", "xm6n": "cmfb_pair",
}

# bus tracks beside each block, nearest the ring first
BUSES = {
    "sink": {"top": [["tail"], ["outn", "outp"], ["ctailn", "ctailp"]], "bottom": [["ibias"]]},
    "cmfb_pair": {"top": [["cmfb"], ["cmo"]], "bottom": [["outn", "outp"], ["vcm"]]},
    "pair": {"top": [["n1p"], ["n1n"]], "bottom": [["inn"], ["inp"]]},
    "load": {"bottom": [["outn", "outp"], ["n1p"], ["cmfb"], ["cmo"], ["n1n"]]},
}

# nets of the left half and their mirror images
HALVES = {"n1": ("n1p", "n1n"), "out": ("outn", "outp"), "ctail": ("ctailn", "ctailp")}


class _Layout(dict):
    def __missing__(self, key):
        raise KitError(f"blocks/pga/design.toml: [{CELL}.layout] has no {key}")


def _table(values: dict, *keys: str):
    table = values
    for key in keys:
        if not isinstance(table, dict) or key not in table:
            raise KitError(f"blocks/pga/design.toml has no [{'.'.join((CELL,) + keys)}] table")
        table = table[key]
    return table


def transistors(root) -> dict:
    """Gate, drain, source and fingers of every transistor of the netlist, units merged."""
    devices = {}
    for device in parse_subcircuit(render(CELL, root), CELL).devices:
        if not device.model.startswith("sg13_lv_"):
            continue
        name = re.sub(r"_\d+$", "", device.name)
        drain, gate, source = device.nets[:3]
        gate_, drain_, source_, count = devices.get(name, (gate, drain, source, 0))
        if (gate_, drain_, source_) != (gate, drain, source):
            raise KitError(f"{CELL}: the units of {name} differ in their nets")
        devices[name] = (gate, drain, source, count + int(device.param("ng")))
    if set(devices) != set(GROUPS):
        raise KitError(f"{CELL}: the layout knows {sorted(set(GROUPS) - set(devices))} beyond the netlist"
                       f" and lacks {sorted(set(devices) - set(GROUPS))}")
    return devices


class Units:
    """Drawn transistors, one cell for every distinct size."""

    def __init__(self, layout: db.Layout, groups: dict, devices: dict, style: dict):
        self.layout, self.groups, self.devices, self.style = layout, groups, devices, style
        self.cells = {}

    def get(self, group_name: str, fingers: int, diode: bool):
        key = (group_name, fingers, diode)
        if key not in self.cells:
            group = _table(self.groups, group_name)
            self.cells[key] = mos(self.layout, group["kind"], group["finger_um"], group["length_um"], fingers, self.style, diode)
        return self.cells[key]

    def slots(self, plan: list, dummy_group: str | None = None) -> list:
        """The slots of a plan written top row first, returned bottom row first."""
        counts = {}
        for row in plan:
            for name in row:
                if name and name != "dummy":
                    if name not in GROUPS:
                        raise KitError(f"design.toml: unknown device {name!r} in a slot plan")
                    counts[name] = counts.get(name, 0) + 1
        shares = {}
        for name, count in counts.items():
            total = self.devices[name][3]
            if total % count:
                raise KitError(f"design.toml: {count} slots cannot share the {total} fingers of {name}")
            shares[name] = total // count
        rows = []
        for row in reversed(plan):
            slots = []
            for name in row:
                if not name:
                    slots.append(None)
                elif name == "dummy":
                    part = self.get(dummy_group, self.style["dummy_fingers"], True)
                    slots.append(Slot("dummy", part, "vss", "vss", "vss"))
                else:
                    gate, drain, source, _ = self.devices[name]
                    slots.append(Slot(name, self.get(GROUPS[name], shares[name], gate == drain), gate, drain, source))
            rows.append(slots)
        return rows


def _crossing(placed: Placed, ys: list[int]) -> list[int]:
    """The Metal3 lanes of a placed block that pass a via stack at any of the heights ys."""
    margin = pad_size("metal2", "metal4") // 2
    boxes = [box.transformed(placed.trans) for box in shapes(placed.part.cell, "metal3")]
    return [box.center().x for box in boxes if any(box.bottom - margin < y < box.top + margin for y in ys)]


def _side_of(box: db.Box, side: str, width: int) -> db.Box:
    """The strip of a ring's outer box on one side."""
    return {
        "left": db.Box(box.left, box.bottom, box.left + width, box.top),
        "right": db.Box(box.right - width, box.bottom, box.right, box.top),
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + width),
        "top": db.Box(box.left, box.top - width, box.right, box.top),
    }[side]


@dataclass
class Drawing:
    layout: db.Layout
    top: db.Cell
    grids: dict
    placed: dict


def build(root) -> Drawing:
    values = design(CELL, root)
    style = _Layout(_table(values, "layout"))
    layout = new_layout()
    top = layout.create_cell(CELL)

    grids, parts = _devices(layout, values, transistors(root), style)
    placed = _place(top, grids, parts, style)
    _tie_rings(top, placed, style)
    _wire(top, placed, style)
    _label(top, placed, style)
    return Drawing(layout, top, grids, placed)


def _devices(layout: db.Layout, values: dict, devices: dict, style: dict) -> tuple[dict, dict]:
    groups = _table(values, "groups")
    plans = _table(values, "layout", "rows")
    units = Units(layout, groups, devices, style)
    grids = {
        "sink": grid(layout, "sink", units.slots(_table(plans, "sink")), "ptap", "vss", BUSES["sink"], style),
        "cmfb": grid(layout, "cmfb_pair", units.slots(_table(plans, "cmfb_pair"), "cmfb_pair"), "ptap", "vss", BUSES["cmfb_pair"], style, tap_columns=False, flips=[False, True]),
        "pair": grid(layout, "pair", units.slots(_table(plans, "pair"), "pair"), "ptap", "vss", BUSES["pair"], style, tap_columns=False, flips=[False, True]),
        "load": grid(layout, "load", units.slots(_table(plans, "load")), "ntap", "vdd", BUSES["load"], style),
    }

    reach = nm(style["landing_reach_um"])
    nulling = _table(values, "nulling")
    parts = {
        "miller": mim(layout, _table(values, "miller", "side_um"), reach),
        "string": resistor_string(layout, nulling["kind"], nulling["width_um"], nulling["length_um"], nulling["segments"],
                                  nm(style["resistor_pitch_um"])),
    }
    return grids, parts


def _place(top: db.Cell, grids: dict, parts: dict, style: dict) -> dict:
    gap = nm(style["block_gap_um"])
    placed = {}

    # central column, bottom up: sinks, cmfb pairs, input pair and loads
    y = 0
    for name in ("sink", "cmfb", "pair", "load"):
        box = grids[name].part.cell.bbox()
        placed[name] = place_at(top, grids[name].part, -box.width() // 2, y)
        y += box.height() + gap
    column = [placed[name].bbox for name in ("sink", "cmfb", "pair", "load")]

    # nulling strings beside the column, heads up and level with the middle of the n1 trunks
    head_y = (placed["pair"].pin("bus:n1p").center().y + placed["load"].pin("bus:n1p").center().y) // 2
    flipped = db.Trans(db.Trans.M0, 0, 0)
    string = parts["string"]
    box = string.cell.bbox()
    string_y = head_y - (string.pins["start"][1].transformed(flipped).center().y - box.transformed(flipped).bottom)
    placed["string"] = (
        place_at(top, string, min(b.left for b in column) - gap - box.width(), string_y, flip=True, mirror=True),
        place_at(top, string, max(b.right for b in column) + gap, string_y, flip=True),
    )

    # miller capacitors outside the strings, each landing level with the end of its string,
    # which is at the foot of the string when it has an odd number of segments
    miller = parts["miller"]
    box = miller.cell.bbox()
    end_y = placed["string"][0].pin("end").center().y
    flip = end_y > placed["string"][0].bbox.center().y
    rotated = db.Trans(db.Trans.M0 if flip else db.Trans.R0, 0, 0)
    miller_y = end_y - (miller.pins["top"][1].transformed(rotated).center().y - box.transformed(rotated).bottom)
    placed["miller"] = (
        place_at(top, miller, placed["string"][0].bbox.left - gap - box.width(), miller_y, flip=flip),
        place_at(top, miller, placed["string"][1].bbox.right + gap, miller_y, flip=flip, mirror=True),
    )
    return placed


def _tie_rings(top: db.Cell, placed: dict, style: dict) -> None:
    """Joins the substrate rings of the sinks, the cmfb pair and the input pair in Metal1, up the sides of the narrower of each two."""
    width = nm(style["tap_um"])
    for lower, upper in (("sink", "cmfb"), ("cmfb", "pair")):
        low, high = placed[lower].pin("ring"), placed[upper].pin("ring")
        narrower = min(low, high, key=lambda box: box.width())
        for side in ("left", "right"):
            strip = _side_of(narrower, side, width)
            draw(top, "metal1", db.Box(strip.left, low.top - width, strip.right, high.bottom + width))


def _wire(top: db.Cell, placed: dict, style: dict) -> None:
    width = nm(style["wire_um"])
    trunk_width = nm(style["trunk_um"])
    tracks = Lanes(nm(style["trunk_pitch_um"]))

    buses = [placed[name].pin(key) for name, item in placed.items() if isinstance(item, Placed) for key in item.part.pins if key.startswith("bus:")]
    blocks = [placed[name] for name in ("sink", "cmfb", "pair", "load")]
    space = rule("Mn_b")
    half = pad_size("metal1", "metal4") // 2
    clearance = half + space + pad_size("metal1", "metal3") // 2

    def run(near, ends, side=-1):
        """A Metal4 trunk through ends on the free track nearest to near, clear of every lane that passes one of its via stacks.

        side is the half the trunk belongs to, whose inner tracks are tried first.
        """
        ys = [box.center().y for _, box in ends]
        fixed = [box for metal, box in ends if metal == "metal1"]
        within = (max(box.left for box in fixed) + half, min(box.right for box in fixed) - half) if fixed else None
        avoid = [x for block in blocks for x in _crossing(block, [box.center().y for metal, box in ends if metal != "metal5"])]
        x = tracks.free(near, min(ys), max(ys), avoid, within, clearance, -side)
        for metal, box in ends:
            stretched = box + db.Box(x - half, box.bottom, x + half, box.top)
            if metal == "metal2" and any(other != box and other.overlaps(stretched.enlarged(space, space)) for other in buses):
                raise ValueError(f"a bus at y={box.center().y * 0.001:.2f} um would run into another on its way to x={x * 0.001:.2f} um")
        tracks.take(x, min(ys), max(ys))
        trunk(top, "metal4", x, ends, trunk_width)
        return x

    # tails, and the cmfb pairs' drains up to the loads
    tail = placed["pair"].pin("rail:tail")
    beside = placed["cmfb"].bbox.width() // 2 + nm(style["block_gap_um"])
    for sign in (-1, 1):
        run(sign * beside, [("metal2", placed["sink"].pin("bus:tail")), ("metal1", tail)], sign)
    for net in ("cmfb", "cmo"):
        bus = placed["cmfb"].pin(f"bus:{net}")
        run(bus.center().x, [("metal2", bus), ("metal2", placed["load"].pin(f"bus:{net}"))])

    # the two halves, the right one mirroring the trunks of the left where it can
    left = {}
    for index, sign in enumerate((-1, 1)):
        n1, out, ctail = (HALVES[key][index] for key in ("n1", "out", "ctail"))
        miller, string = placed["miller"][index], placed["string"][index]

        # cmfb tail: its sink up to the rail of its sense pair
        rail = placed["cmfb"].pin(f"rail:{ctail}")
        near = rail.center().x if sign < 0 else -left["ctail"]
        ctail_x = run(near, [("metal2", placed["sink"].pin(f"bus:{ctail}")), ("metal1", rail)], sign)

        # output: sinks up past the cmfb gates to the second stage, and over to the miller plate
        sink_bus = placed["sink"].pin(f"bus:{out}")
        near = sink_bus.center().x if sign < 0 else -left["out"]
        sense_bus = placed["cmfb"].pin(f"bus:{out}")
        ends = [("metal2", sink_bus), ("metal2", sense_bus), ("metal2", placed["load"].pin(f"bus:{out}"))]

        # the run out to the plate is in Metal5, because the tail trunk may stand between it and the miller
        # in Metal4; it keeps clear of the string's ends, and the trunk is drawn on to it should it miss the buses
        plate, landing = miller.pin("bottom"), miller.pin("top")
        start, end = string.pin("start"), string.pin("end")
        band = [(plate.bottom + trunk_width // 2, plate.top - trunk_width // 2)]
        for box in (landing, start, end):
            clear = max(box.height(), pad_size("metal1", "metal5")) // 2 + space + max(trunk_width, pad_size("metal4", "metal5")) // 2
            band = subtract(band, box.center().y - clear, box.center().y + clear)
        band = snap(band)
        if not band:
            raise KitError(f"{CELL}: no height is left for {out} to reach the miller plate past the ends of the string")
        y_out = nearest(band, sink_bus.center().y)
        out_x = run(near, ends + [("metal5", db.Box(plate.left, y_out, plate.right, y_out))], sign)
        edge = plate.right if sign < 0 else plate.left
        wire(top, "metal5", db.Point(edge + sign * width, y_out), db.Point(out_x, y_out), trunk_width)

        # first stage: input pair up to the loads, over to the string and through it to the landing
        bus = placed["pair"].pin(f"bus:{n1}")
        near = -bus.width() // 2 if sign < 0 else -left["n1"]
        n1_x = run(near, [("metal2", bus), ("metal2", placed["load"].pin(f"bus:{n1}"))], sign)
        stack(top, "metal4", "metal5", db.Point(n1_x, start.center().y))
        stack(top, "metal1", "metal5", start.center())
        wire(top, "metal5", db.Point(n1_x, start.center().y), start.center(), trunk_width)
        stack(top, "metal1", "metal5", end.center())
        wire(top, "metal5", end.center(), landing.center(), trunk_width)
        left.update(ctail=ctail_x, out=out_x, n1=n1_x)


def _label(top: db.Cell, placed: dict, style: dict) -> None:
    for net, block in (("ibias", "sink"), ("outp", "sink"), ("outn", "sink"), ("inp", "pair"), ("inn", "pair"), ("vcm", "cmfb")):
        label(top, net, "metal2", placed[block].pin(f"bus:{net}"))
    width = nm(style["tap_um"])
    for net, block in (("vss", "sink"), ("vdd", "load")):
        ring = placed[block].pin("ring")
        label(top, net, "metal1", db.Box(ring.left, ring.bottom, ring.left + width, ring.bottom + width))
