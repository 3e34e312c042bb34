from dataclasses import dataclass, field

import klayout.db as db

from .devices import via_pad, wire
from .tech import METALS, rule


@dataclass
class Lanes:
    """Vertical tracks taken on one metal, to keep new trunks clear of them."""

    pitch: int
    taken: list = field(default_factory=list)

    def take(self, x: int, low: int, high: int) -> None:
        self.taken.append((x, low, high))

    def free(self, near: int, low: int, high: int, avoid: list[int] = (), within: tuple | None = None, clearance: int = 0, first: int = 1, step: int = 100) -> int:
        """The x nearest to near, inside within, that clears every taken track overlapping low..high, and every x in avoid by clearance.

        Of two tracks equally near, the one on the side of first is taken.
        """
        clearance = clearance or self.pitch
        for offset in range(0, 1000 * step, step):
            for x in (near + first * offset, near - first * offset):
                if within and not within[0] <= x <= within[1]:
                    continue
                if any(abs(x - other) < clearance for other in avoid):
                    continue
                if any(abs(x - other) < self.pitch and top > low and bottom < high for other, bottom, top in self.taken):
                    continue
                return x
        raise ValueError(f"no free track near {near}")


def stack(cell: db.Cell, bottom: str, top: str, point: db.Point) -> db.Box:
    if bottom == top:
        return db.Box(point, point)
    low, high = sorted((bottom, top), key=METALS.index)
    return via_pad(cell, low, high, point)


def reach(cell: db.Cell, metal: str, box: db.Box, x: int, width: int) -> None:
    """Extends a horizontal wire in its own metal until it covers x."""
    y = box.center().y
    if x < box.left:
        wire(cell, metal, db.Point(x, y), db.Point(box.left, y), width)
    elif x > box.right:
        wire(cell, metal, db.Point(box.right, y), db.Point(x, y), width)


def trunk(cell: db.Cell, metal: str, x: int, ends: list, width: int) -> db.Box:
    """A vertical wire at x through every end (metal, box), each joined by a via stack."""
    ys = []
    for layer, box in ends:
        if layer in ("metal2", "metal3") and not box.left <= x <= box.right:
            reach(cell, layer, box, x, box.height())
        stack(cell, layer, metal, db.Point(x, box.center().y))
        ys.append(box.center().y)
    return wire(cell, metal, db.Point(x, min(ys)), db.Point(x, max(ys)), width)


# sorted closed intervals


def subtract(intervals: list, low: int, high: int) -> list:
    """Closed intervals less the open interval low..high."""
    kept = []
    for start, end in intervals:
        if end <= low or start >= high:
            kept.append((start, end))
            continue
        if start <= low:
            kept.append((start, low))
        if end >= high:
            kept.append((high, end))
    return kept


def snap(intervals: list) -> list:
    step = rule("grid")
    snapped = [(-(-low // step) * step, high // step * step) for low, high in intervals]
    return sorted((low, high) for low, high in snapped if low <= high)


def nearest(intervals: list, target: int) -> int:
    """The point of the intervals nearest target, the lower one of a tie."""
    points = [min(max(target, low), high) for low, high in intervals]
    return min(points, key=lambda x: (abs(x - target), x))
