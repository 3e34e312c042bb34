import klayout.db as db

from ..kit import KitError
from ..layout.tech import LAYERS, read_cell
from . import Result
from .capacitors import STACK, _region, _where, label_names

# marks of the kit's resistors, whose poly is neither gate nor wire
POLYRES = (128, 0)
RES = (24, 0)

# activ under it is neither nSD nor a well tie
NSD_BLOCK = (7, 21)

KINDS = ("ptap", "ntap")
KEYS = {"gates", "tap", "net"}


def groups_of(rings) -> list[tuple[list[str], str, str]]:
    """(gate nets, tap kind, tap net) of every group, lower case."""
    if not isinstance(rings, list) or not rings:
        raise KitError("guard_rings must be a list of groups such as {gates = [\"inp\", \"inn\"], tap = \"ptap\", net = \"vss\"}")
    groups = []
    for group in rings:
        if not isinstance(group, dict) or set(group) != KEYS:
            raise KitError(f"{group!r} in guard_rings is not a table of exactly gates, tap and net")
        gates, kind, net = group["gates"], group["tap"], group["net"]
        if not (isinstance(gates, list) and gates and all(isinstance(name, str) and name for name in gates)):
            raise KitError(f"the gates of {group!r} in guard_rings are not a list of net names")
        if kind not in KINDS:
            raise KitError(f"the tap of {group!r} in guard_rings is {kind!r}, not ptap or ntap")
        if not isinstance(net, str) or not net:
            raise KitError(f"the net of {group!r} in guard_rings is not a net name")
        groups.append(([name.lower() for name in gates], kind, net.lower()))
    return groups


def _point(polygon: db.Polygon) -> db.Point:
    """A point inside a polygon, which may have holes."""
    piece = max(polygon.decompose_convex(), key=lambda shape: shape.area())
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


class Extraction:
    """Channels, device activ and tap polygons of a cell, with their nets named by the cell's own labels."""

    def __init__(self, gds, cell: str):
        layout, top = read_cell(gds, cell)

        def get(name):
            return _region(top, *LAYERS[name])

        activ, gatpoly, psd, nwell = get("activ"), get("gatpoly"), get("psd"), get("nwell")
        resistors = _region(top, *POLYRES) + _region(top, *RES)

        # device and tap layers, simplified from the kit's LVS derivations
        self.channels = ((gatpoly & activ) - resistors).merged()
        self.taps = {
            "ptap": ((activ & psd) - nwell - gatpoly).merged(),
            "ntap": ((activ & nwell) - psd - _region(top, *NSD_BLOCK) - gatpoly).merged(),
        }
        self.devices = (activ - self.taps["ptap"] - self.taps["ntap"]).merged().interacting(self.channels)

        # nets from poly and diffusion up through the metal stack
        extractor = db.LayoutToNetlist(cell, layout.dbu)
        self.poly = gatpoly - resistors
        self.diffusion = activ - gatpoly
        contacts = get("cont")
        for name, region in (("poly", self.poly), ("diffusion", self.diffusion), ("cont", contacts)):
            extractor.register(region, name)
            extractor.connect(region)
        metals = {}
        for number, datatype in STACK:
            metals[number, datatype] = region = _region(top, number, datatype)
            extractor.register(region, f"l{number}_{datatype}")
            extractor.connect(region)
        extractor.connect(self.poly, contacts)
        extractor.connect(self.diffusion, contacts)
        extractor.connect(contacts, metals[LAYERS["metal1"]])
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            extractor.connect(metals[lower], metals[cut])
            extractor.connect(metals[cut], metals[upper])
        extractor.extract_netlist()
        self.extractor = extractor

        self.names = label_names(layout, top, extractor, metals, cell)

    def net(self, region: db.Region, polygon: db.Polygon) -> str | None:
        net = self.extractor.probe_net(region, _point(polygon))
        return self.names.get(net.cluster_id) if net is not None else None

    def gates(self, device: db.Polygon) -> list[str]:
        """The labelled gate nets of the channels inside a device's activ."""
        inside = self.channels.interacting(db.Region(device))
        return sorted({name for name in (self.net(self.poly, channel) for channel in inside.each()) if name})

    def rings(self, kind: str) -> list[tuple[db.Polygon, db.Region, str | None]]:
        """(tap polygon, its holes, its net) of every tap polygon of a kind that encloses anything."""
        found = []
        for polygon in self.taps[kind].each():
            if polygon.holes():
                found.append((polygon, db.Region(polygon).holes(), self.net(self.diffusion, polygon)))
        return found


def _span(box: db.Box) -> str:
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


def check(gds, cell: str, rings) -> Result:
    groups = groups_of(rings)
    extraction = Extraction(gds, cell)
    devices = [(device, extraction.gates(device)) for device in extraction.devices.each()]
    present = {name for _, gates in devices for name in gates}
    tap_rings = {kind: extraction.rings(kind) for kind in KINDS}

    misses = []
    counted = guarded = 0
    for gate_nets, kind, net in groups:
        absent = [name for name in gate_nets if name not in present]
        if absent:
            raise KitError(f"guard_rings names {', '.join(absent)}, which gates no channel in {cell}")
        for device, gates in devices:
            named = [name for name in gates if name in gate_nets]
            if not named:
                continue
            counted += 1
            where = f"{'/'.join(named)} device at {_where(device.bbox().center())}"
            single = db.Region(device)
            around = [(polygon, ring_net) for polygon, holes, ring_net in tap_rings[kind] if (single - holes).is_empty()]
            if any(ring_net == net for _, ring_net in around):
                guarded += 1
            elif around:
                # the innermost ring is named, being the one nearest the device
                polygon, ring_net = min(around, key=lambda item: item[0].bbox().area())
                misses.append(f"{where}: its {kind} ring, {_span(polygon.bbox())}, is on {ring_net or 'no labelled net'}, not {net}")
            else:
                misses.append(f"{where} lies inside no closed {kind} ring")

    summary = f"{len(groups)} groups, {guarded} of {counted} devices inside a ring on their net"
    return Result("guard", not misses, summary, misses)
