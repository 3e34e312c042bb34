from pathlib import Path

from ..kit import KitError

CELLS = ("pga_ota",)


def draw(block: str, root: Path) -> Path:
    if block not in CELLS:
        raise KitError(f"no layout generator for {block!r}, known cells: {', '.join(CELLS)}")
    from . import pga_ota

    try:
        drawing = pga_ota.build(root)
    except ValueError as error:
        raise KitError(f"{block}: {error}") from None
    path = root / "build" / "gds" / f"{block}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    return path
