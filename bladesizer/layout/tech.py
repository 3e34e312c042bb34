import json
import os
import sys
import tempfile
from contextlib import contextmanager
from functools import cache
from pathlib import Path

import klayout.db as db

from ..kit import KitError, kit

DBU = 0.001

# gds layer and datatype
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
PIN = 2
LABEL = 25

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")

# the cut above each metal, its size, space, and the enclosures below and above
# as (side, endcap)
CUTS = {
    "metal1": ("via1", "V1_a", "V1_b1", ("V1_c", "V1_c1"), ("Mn_c", "Mn_c1")),
    "metal2": ("via2", "Vn_a", "Vn_b1", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "metal3": ("via3", "Vn_a", "Vn_b1", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "metal4": ("via4", "Vn_a", "Vn_b1", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "metal5": ("topvia1", "TV1_a", "TV1_b", ("TV1_c", "TV1_c"), ("TV1_d", "TV1_d")),
}

# width and area of each metal
WIRES = {
    "metal1": ("M1_a", "M1_d"),
    "metal2": ("Mn_a", "Mn_d"),
    "metal3": ("Mn_a", "Mn_d"),
    "metal4": ("Mn_a", "Mn_d"),
    "metal5": ("Mn_a", "Mn_d"),
    "topmetal1": ("TM1_a", None),
}

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"


@cache
def rules() -> dict:
    path = kit(KIT).klayout_tech / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise KitError(f"cannot read the PCell rules {path}: {error}") from None


def rule(name: str) -> int:
    """A length rule of the kit in database units."""
    return nm(rules()[name])


def area(name: str) -> float:
    """An area rule of the kit in square database units."""
    return rules()[name] * 1e6


def nm(um: float) -> int:
    return round(um / DBU)


def on_grid(value: int) -> int:
    """Rounds up to the kit's manufacturing grid."""
    step = rule("grid")
    return -(-value // step) * step


@contextmanager
def _quiet():
    # stdout is closed while the PCell library loads, because it prints a warning
    # for every module when psutil is missing
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(os.devnull, "w") as devnull:
            os.dup2(devnull.fileno(), 1)
            yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


@cache
def register() -> None:
    folder = kit(KIT).klayout_tech / "python"
    for path in (folder, folder / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The kit's library writes each PCell module, preprocessed, to a fixed name
    # in the temporary folder and deletes it after the import, so two drawing
    # processes that start together delete each other's file. Each import gets
    # a temporary folder of its own.
    shared = tempfile.tempdir
    try:
        with tempfile.TemporaryDirectory(prefix="bladesizer-kit-") as own, _quiet():
            tempfile.tempdir = own
            import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise KitError(f"cannot load the kit's PCell library from {folder}: {error}") from None
    finally:
        tempfile.tempdir = shared
    if LIBRARY not in db.Library.library_names():
        raise KitError(f"the PCell library {LIBRARY} did not register")


def read_cell(gds, cell: str) -> tuple[db.Layout, db.Cell]:
    """The layout of a GDS file and its cell; a missing or unreadable file or
    cell raises KitError."""
    path = Path(gds)
    if not path.is_file():
        raise KitError(f"{path} not found; `bladesizer draw {cell}` writes it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path} cannot be read as GDS: {error}") from None
    if not layout.has_cell(cell):
        raise KitError(f"{path} holds no cell {cell}")
    return layout, layout.cell(cell)


def new_layout() -> db.Layout:
    register()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    return layout


def layer(layout: db.Layout, name: str, purpose: int = 0) -> int:
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)
