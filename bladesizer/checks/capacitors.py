import klayout.db as db

from ..kit import KitError
from ..layout.tech import LAYERS, PIN, read_cell
from . import Result
from .centroid import distances, settings

# the cap_cmim's dielectric, whose top plate is the TopMetal1 over it
MIM = (36, 0)

# the layout package draws nothing above TopMetal1
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# metals and cuts from Metal1 up, each cut joining its neighbours
STACK = (LAYERS["metal1"], LAYERS["via1"], LAYERS["metal2"], LAYERS["via2"], LAYERS["metal3"], LAYERS["via3"],
         LAYERS["metal4"], LAYERS["via4"], LAYERS["metal5"], LAYERS["topvia1"], LAYERS["topmetal1"], TOPVIA2, TOPMETAL2)
METALS = STACK[::2]
TOPMETAL1 = LAYERS["topmetal1"]


def _region(cell: db.Cell, number: int, datatype: int) -> db.Region:
    layout = cell.layout()
    region = db.Region()
    for purpose in {datatype, PIN} if (number, datatype) in METALS else {datatype}:
        index = layout.find_layer(number, purpose)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def _moments(polygon: db.Polygon) -> tuple[float, float, float]:
    """Area and first moments of a polygon, holes taken out."""

    def ring(points):
        area = x = y = 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            x += (a.x + b.x) * cross
            y += (a.y + b.y) * cross
        sign = 1 if area >= 0 else -1
        return sign * area / 2, sign * x / 6, sign * y / 6

    area, x, y = ring(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        cut = ring(list(polygon.each_point_hole(hole)))
        area, x, y = area - cut[0], x - cut[1], y - cut[2]
    return area, x, y


def _inside(region: db.Region) -> db.Point:
    """A point inside the largest polygon of a region."""
    polygon = max(region.each(), key=lambda shape: shape.area())
    piece = max(polygon.decompose_convex(), key=lambda shape: shape.area())
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def _where(point) -> str:
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


def label_names(layout: db.Layout, top: db.Cell, extractor: db.LayoutToNetlist, metals: dict, cell: str) -> dict:
    """Net cluster to name of every label of the cell itself, on any purpose of a metal."""
    names = {}
    numbers = {key[0]: key for key in METALS}
    for index in layout.layer_indexes():
        key = numbers.get(layout.get_info(index).layer)
        if key is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            net = extractor.probe_net(metals[key], db.Point(text.x, text.y))
            if net is None:
                continue
            name = text.string.lower()
            other = names.setdefault(net.cluster_id, name)
            if other != name:
                raise KitError(f"{cell}: the labels {other} and {name} sit on one net")
    return names


def units(gds, cell: str) -> list[tuple[str, db.Polygon]]:
    """(net of the top plate, dielectric) of every MIM capacitor in the cell, named by the top cell's labels."""
    layout, top = read_cell(gds, cell)
    extractor = db.LayoutToNetlist(cell, layout.dbu)
    regions = {}
    for number, datatype in STACK:
        regions[number, datatype] = region = _region(top, number, datatype)
        extractor.register(region, f"l{number}_{datatype}")
        extractor.connect(region)
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    extractor.extract_netlist()

    names = label_names(layout, top, extractor, regions, cell)

    found = []
    plates = regions[TOPMETAL1]
    for polygon in _region(top, *MIM).each():
        plate = db.Region(polygon) & plates
        where = _where(polygon.bbox().center())
        if plate.is_empty():
            raise KitError(f"{cell}: the MIM capacitor at {where} has no TopMetal1 plate")
        net = extractor.probe_net(plates, _inside(plate))
        name = names.get(net.cluster_id) if net is not None else None
        if name is None:
            raise KitError(f"{cell}: the top plate of the MIM capacitor at {where} is on no labelled net")
        found.append((name, polygon))
    if not found:
        raise KitError(f"{cell} holds no MIM capacitor")
    return found


def centroids(found: list) -> dict:
    """Area-weighted centre of the units of every top-plate net, in database units (nm)."""
    sums = {}
    for name, polygon in found:
        area, x, y = _moments(polygon)
        total, sum_x, sum_y = sums.get(name, (0.0, 0.0, 0.0))
        sums[name] = (total + area, sum_x + x, sum_y + y)
    return {name: (x / area, y / area) for name, (area, x, y) in sums.items()}


def check(gds, cell: str, groups, limit_um) -> Result:
    settings(groups, limit_um, "capacitor", "nets")
    found = units(gds, cell)
    worst, misses = distances(centroids(found), groups, limit_um, f"which has no capacitor unit in {cell}")
    summary = (f"{len(found)} MIM units, {len(groups)} groups, largest distance {worst[0] / 1000:.3f} um ({worst[1]}),"
               f" at most {limit_um:g} um")
    return Result("centroid", not misses, summary, misses)
