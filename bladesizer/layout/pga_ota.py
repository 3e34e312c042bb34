import re
from dataclasses import dataclass

import klayout.db as db

from ..kit import KitError
from ..netlist import design, parse_subcircuit, render
from .devices import draw, label, mim, mos, pad_size, rhigh_string, wire
from .place import Placed, Slot, grid, place_at
from .route import Lanes, stack, trunk
from .tech import nm, new_layout, rule

CELL = "pga_ota"

# the block each transistor is drawn in; its nets and fingers come from the netlist
GROUPS = {
    "xmref": "sink", "xmtail": "sink", "xmsinkp": "sink", "xmsinkn": "sink", "xmctail": "sink",
    "xm1": "pair", "xm2": "pair",
    "xm3": "load", "xm4": "load", "xm7": "load", "xm8": "load",
    "xm9": "second", "xm10": "second",
    "xm5": "cmfb_pair", "xm6": "cmfb_pair",
    "xmpr1": "pseudo", "xmpr2": "pseudo", "xmpr3": "pseudo", "xmpr4": "pseudo",
}

# pseudo-resistor wells from left to right, each tied to its own net
WELLS = (
    ("outn", ["xmpr3"], {"top": [["midn"]]}),
    ("cms", ["xmpr4", "xmpr2"], {"top": [["midn"]], "bottom": [["midp"]]}),
    ("outp", ["xmpr1"], {"bottom": [["midp"]]}),
)

# bus tracks beside each block, nearest the ring first
BUSES = {
    "sink": {"top": [["tail"], ["outn", "ctail", "outp"]], "bottom": [["ibias"]]},
    "cmfb_pair": {"top": [["cmfb"], ["cmo"]], "bottom": [["cms"], ["vcm"]]},
    "pair": {"top": [["n1p"], ["n1n"]], "bottom": [["inn"], ["inp"]]},
    "load": {"bottom": [["outn", "outp"], ["n1p"], ["cmfb"], ["cmo"], ["n1n"]]},
}

# nets of the left half and their mirror images
HALVES = {"n1": ("n1p", "n1n"), "out": ("outn", "outp"), "mid": ("midn", "midp")}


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


def _lanes(placed: Placed) -> list[int]:
    """The Metal3 lanes of a placed block in top cell coordinates."""
    return [(placed.trans * db.Point(x, 0)).x for x in placed.part.lanes]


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
        "cmfb": grid(layout, "cmfb_pair", units.slots(_table(plans, "cmfb_pair"), "cmfb_pair"), "ptap", "vss", BUSES["cmfb_pair"], style, tap_columns=False),
        "pair": grid(layout, "pair", units.slots(_table(plans, "pair"), "pair"), "ptap", "vss", BUSES["pair"], style, tap_columns=False, flips=[False, True]),
        "load": grid(layout, "load", units.slots(_table(plans, "load")), "ntap", "vdd", BUSES["load"], style),
    }
    for net, names, buses in WELLS:
        row = [Slot(name, units.get("pseudo", devices[name][3], True), *devices[name][:3]) for name in names]
        grids[f"well_{net}"] = grid(layout, f"well_{net}", [row], "ntap", net, buses, style, tap_columns=False)

    reach = nm(style["landing_reach_um"])
    nulling = _table(values, "nulling")
    parts = {
        "miller": mim(layout, _table(values, "miller", "side_um"), reach),
        "sense": mim(layout, _table(values, "sense", "side_um"), reach),
        "string": rhigh_string(layout, nulling["width_um"], nulling["length_um"], nulling["segments"], nm(style["resistor_pitch_um"])),
    }
    return grids, parts


def _place(top: db.Cell, grids: dict, parts: dict, style: dict) -> dict:
    gap = nm(style["block_gap_um"])
    well_gap = nm(style["well_gap_um"])
    wells = [grids[f"well_{net}"] for net, _, _ in WELLS]
    placed = {}

    # central column, bottom up: a row of wells, then sinks, cmfb pair, input pair and loads
    sense_box = parts["sense"].cell.bbox()
    bottom_row = max([sense_box.height()] + [well.part.cell.bbox().height() for well in wells])
    y = bottom_row + gap
    for name in ("sink", "cmfb", "pair", "load"):
        box = grids[name].part.cell.bbox()
        placed[name] = place_at(top, grids[name].part, -box.width() // 2, y)
        y += box.height() + gap
    column = [placed[name].bbox for name in ("sink", "cmfb", "pair", "load")]

    # wells with their rings level, the right half mirrored, and a sense capacitor at each end
    rings = [well.part.pins["ring"][1] for well in wells]
    ring_bottom = (bottom_row - max(ring.height() for ring in rings)) // 2
    x = -(sum(well.part.cell.bbox().width() for well in wells) + well_gap * (len(wells) - 1)) // 2
    for index, ((net, _, _), well, ring_box) in enumerate(zip(WELLS, wells, rings)):
        box = well.part.cell.bbox()
        placed[f"well_{net}"] = place_at(top, well.part, x, ring_bottom - (ring_box.bottom - box.bottom), mirror=2 * index > len(wells) - 1)
        x += box.width() + well_gap
    first, last = placed[f"well_{WELLS[0][0]}"].bbox, placed[f"well_{WELLS[-1][0]}"].bbox
    sense_y = (bottom_row - sense_box.height()) // 2
    placed["sense"] = (
        place_at(top, parts["sense"], first.left - well_gap - sense_box.width(), sense_y),
        place_at(top, parts["sense"], last.right + well_gap, sense_y, mirror=True),
    )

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

    # miller capacitors outside the strings, landings level with the heads
    miller = parts["miller"]
    box = miller.cell.bbox()
    miller_y = head_y - (miller.pins["top"][1].transformed(flipped).center().y - box.transformed(flipped).bottom)
    placed["miller"] = (
        place_at(top, miller, placed["string"][0].bbox.left - gap - box.width(), miller_y, flip=True),
        place_at(top, miller, placed["string"][1].bbox.right + gap, miller_y, flip=True, mirror=True),
    )
    return placed


def _tie_rings(top: db.Cell, placed: dict, style: dict) -> None:
    """Joins the substrate rings of the sinks, the cmfb pair and the input pair beside the cmfb pair."""
    width = nm(style["tap_um"])
    middle = placed["cmfb"].pin("ring")
    for lower, upper in (("sink", "cmfb"), ("cmfb", "pair")):
        low, high = placed[lower].pin("ring"), placed[upper].pin("ring")
        for side in ("left", "right"):
            strip = _side_of(middle, side, width)
            draw(top, "metal1", db.Box(strip.left, low.top - width, strip.right, high.bottom + width))


def _wire(top: db.Cell, placed: dict, style: dict) -> None:
    width = nm(style["wire_um"])
    tap_width = nm(style["tap_um"])
    trunk_width = nm(style["trunk_um"])
    tracks = Lanes(nm(style["trunk_pitch_um"]))

    def lanes(*names):
        return [x for name in names for x in _lanes(placed[name])]

    buses = [placed[name].pin(key) for name, item in placed.items() if isinstance(item, Placed) for key in item.part.pins if key.startswith("bus:")]
    space = rule("Mn_b")

    def run(near, ends, avoid, down_to=None):
        """A Metal4 trunk through ends on the free track nearest to near, optionally running on down."""
        ys = [box.center().y for _, box in ends] + ([down_to] if down_to is not None else [])
        fixed = [box for metal, box in ends if metal == "metal1"]
        half = pad_size("metal1", "metal4") // 2
        within = (max(box.left for box in fixed) + half, min(box.right for box in fixed) - half) if fixed else None
        x = tracks.free(near, min(ys), max(ys), avoid, within)
        for metal, box in ends:
            stretched = box + db.Box(x - half, box.bottom, x + half, box.top)
            if metal == "metal2" and any(other != box and other.overlaps(stretched.enlarged(space, space)) for other in buses):
                raise ValueError(f"a bus at y={box.center().y * 0.001:.2f} um would run into another on its way to x={x * 0.001:.2f} um")
        tracks.take(x, min(ys), max(ys))
        trunk(top, "metal4", x, ends, trunk_width)
        if down_to is not None:
            wire(top, "metal4", db.Point(x, min(ys)), db.Point(x, max(ys)), trunk_width)
        return x

    # tails, and the cmfb pair's drains up to the loads
    tail = placed["pair"].pin("rail:tail")
    ctail = placed["cmfb"].pin("rail:ctail")
    beside = placed["cmfb"].bbox.width() // 2 + nm(style["block_gap_um"])
    for sign in (-1, 1):
        run(sign * beside, [("metal2", placed["sink"].pin("bus:tail")), ("metal1", tail)], lanes("sink", "pair"))
    run(ctail.center().x, [("metal2", placed["sink"].pin("bus:ctail")), ("metal1", ctail)], lanes("sink", "cmfb"))
    for net in ("cmfb", "cmo"):
        bus = placed["cmfb"].pin(f"bus:{net}")
        run(bus.center().x, [("metal2", bus), ("metal2", placed["load"].pin(f"bus:{net}"))], lanes("cmfb", "load"))

    # cms from the cmfb pair down through its well to the line between the sense landings
    well = placed["well_cms"]
    landings = [sense.pin("top") for sense in placed["sense"]]
    line_y = landings[0].center().y
    ring = _side_of(well.pin("ring"), "bottom", tap_width)
    run(ring.center().x, [("metal2", placed["cmfb"].pin("bus:cms")), ("metal1", ring)], lanes("cmfb") + _lanes(well), line_y)
    # the Via4 sits off the TopVia1 in the middle of each landing
    offset = pad_size("metal5", "topmetal1") // 4
    ends = [db.Point(landings[0].center().x + offset, line_y), db.Point(landings[1].center().x - offset, line_y)]
    for point in ends:
        stack(top, "metal4", "metal5", point)
    wire(top, "metal4", ends[0], ends[1], trunk_width)

    # the two halves, the right one mirroring the trunks of the left where it can
    left = {}
    for index, sign in enumerate((-1, 1)):
        n1, out, mid = (HALVES[key][index] for key in ("n1", "out", "mid"))
        miller, string, sense = placed["miller"][index], placed["string"][index], placed["sense"][index]
        well = placed[f"well_{out}"]

        # output: sinks up to the second stage, over to the miller plate and down to the sense plate
        sink_bus = placed["sink"].pin(f"bus:{out}")
        sense_plate = sense.pin("bottom")
        ear_y = sense_plate.top + pad_size("metal4", "metal5")
        near = sink_bus.center().x if sign < 0 else -left["out"]
        out_x = run(near, [("metal2", sink_bus), ("metal2", placed["load"].pin(f"bus:{out}"))], lanes("sink", "load"), ear_y)
        ear_x = min(max(out_x, sense_plate.left + width), sense_plate.right - width)
        wire(top, "metal4", db.Point(out_x, ear_y), db.Point(ear_x, ear_y), trunk_width)
        stack(top, "metal4", "metal5", db.Point(ear_x, ear_y))
        wire(top, "metal5", db.Point(ear_x, sense_plate.top - width), db.Point(ear_x, ear_y), trunk_width)

        plate, landing = miller.pin("bottom"), miller.pin("top")
        y_out = sink_bus.center().y
        if not plate.bottom < y_out < plate.top:
            raise KitError(f"{CELL}: the {out} bus misses the miller plate")
        via = db.Point(landing.center().x, y_out)
        stack(top, "metal4", "metal5", via)
        wire(top, "metal4", db.Point(out_x, y_out), via, trunk_width)
        edge = plate.right if sign < 0 else plate.left
        wire(top, "metal5", db.Point(edge + sign * width, y_out), via, trunk_width)

        side = _side_of(well.pin("ring"), "left" if sign < 0 else "right", tap_width)
        stack(top, "metal1", "metal5", side.center())
        edge = sense_plate.right if sign < 0 else sense_plate.left
        wire(top, "metal5", db.Point(edge + sign * width, side.center().y), side.center(), trunk_width)

        # first stage: input pair up to the loads, over to the string and through it to the landing
        bus = placed["pair"].pin(f"bus:{n1}")
        near = -bus.width() // 2 if sign < 0 else -left["n1"]
        n1_x = run(near, [("metal2", bus), ("metal2", placed["load"].pin(f"bus:{n1}"))], lanes("pair", "load"))
        start, end = string.pin("start"), string.pin("end")
        stack(top, "metal4", "metal5", db.Point(n1_x, start.center().y))
        stack(top, "metal1", "metal5", start.center())
        wire(top, "metal5", db.Point(n1_x, start.center().y), start.center(), trunk_width)
        stack(top, "metal1", "metal5", end.center())
        wire(top, "metal5", end.center(), landing.center(), trunk_width)
        left.update(out=out_x, n1=n1_x)

        # pseudo-resistor middles
        wire(top, "metal2", well.pin(f"bus:{mid}").center(), placed["well_cms"].pin(f"bus:{mid}").center(), width)


def _label(top: db.Cell, placed: dict, style: dict) -> None:
    for net, block in (("ibias", "sink"), ("outp", "sink"), ("outn", "sink"), ("inp", "pair"), ("inn", "pair"), ("vcm", "cmfb"), ("cms", "cmfb")):
        label(top, net, "metal2", placed[block].pin(f"bus:{net}"))
    width = nm(style["tap_um"])
    for net, block in (("vss", "sink"), ("vdd", "load")):
        ring = placed[block].pin("ring")
        label(top, net, "metal1", db.Box(ring.left, ring.bottom, ring.left + width, ring.bottom + width))
