import math
import os
import re
import time
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import CROSSINGS, Corner, KitError
from .kit import corners as read_corners
from .kit import crossings as read_crossings
from .kit import kit as find_kit
from .spice import DEFAULT_KIT, corner_header, run_many

FORMAT_VERSION = 3
DEFAULT_FOLDER = Path("build/gmid")
DEFAULT_LIMITS = Path("signoff/pga.limits.toml")
DEFAULT_CROSSINGS = CROSSINGS
BOLTZMANN = 1.380649e-23

VGS_START = -0.4
VGS_STOP = 1.2
VGS_STEP = 0.01
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.3, 16.0)
FINGERS_UM = (0.3, 0.5, 1.0, 2.0, 4.0)

# the widest step allowed between two VDS nodes, by the upper end of its range.
# Below saturation gds falls by a decade every few thermal voltages and the
# drain capacitance moves with it, so a step of 25 mV misses both by up to 20 %
# below 0.15 V; the steps below keep every quantity within 10 % between nodes
VDS_START = 0.05
VDS_STEPS = ((0.25, 0.0125), (0.5, 0.025), (0.6, 0.05), (math.inf, 0.1))
VDS_STOP = 1.2

DEVICES = ("nmos", "pmos")
AXES = ("length_um", "finger_um", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "sid", "sfl")
PSP_NAMES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg",
             "cgd": "cgd", "cdd": "cdd", "cgsol": "cgsol", "cgdol": "cgdol", "cjd": "cjd", "sid": "sid", "sfl": "sfl"}
METADATA = ("device", "process", "temp", "kit", "version")

# quantities that grow exponentially in weak inversion are interpolated in log
EXPONENTIAL = ("id", "gm", "gds", "gmb", "sid", "sfl")
_LOGARITHMIC = np.array([index for index, name in enumerate(QUANTITIES) if name in EXPONENTIAL])
_TINY = 1e-300
_PAIR = np.array([0, 1])
_ROWS = np.arange(8)

# every node of the deck is driven by a source, so tolerances only steer the solver;
# abstol below 1e-14 sends each sweep point through gmin and source stepping.
# gmin stays at ngspice's default, which the benches use too, because the cold
# slow PMOS sweeps hang in the transient operating point with a smaller one
OPTIONS = ".option gmin=1e-12 abstol=1e-14"


class TableError(KitError):
    pass


def _vds_nodes() -> tuple[float, ...]:
    nodes, value = [VDS_START], VDS_START
    for end, step in VDS_STEPS:
        while value + step <= min(end, VDS_STOP) + 1e-9:
            value = round(value + step, 6)
            nodes.append(value)
    return tuple(nodes)


VDS = _vds_nodes()


def vds_gaps(values) -> list[str]:
    """Each pair of neighbouring VDS nodes further apart than VDS_STEPS allows."""
    gaps = []
    for low, high in zip(values, values[1:]):
        allowed = next(step for end, step in VDS_STEPS if low < end - 1e-9)
        if high - low > allowed + 1e-9:
            gaps.append(f"{low:g} to {high:g} V ({1e3 * (high - low):g} mV, at most {1e3 * allowed:g} mV)")
    return gaps


@dataclass(frozen=True)
class Grid:
    lengths_um: tuple[float, ...] = LENGTHS_UM
    fingers_um: tuple[float, ...] = FINGERS_UM
    vds: tuple[float, ...] = VDS
    vsb: tuple[float, ...] = VSB
    vgs_step: float = VGS_STEP

    def __post_init__(self):
        for name in ("lengths_um", "fingers_um", "vds", "vsb"):
            values = tuple(float(value) for value in getattr(self, name))
            if not values:
                raise TableError(f"grid {name} is empty")
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"grid {name} holds a value that is not finite: {values}")
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise TableError(f"grid {name} must rise strictly: {values}")
            if name in ("lengths_um", "fingers_um", "vds") and values[0] <= 0:
                raise TableError(f"grid {name} must be positive: {values}")
            if name == "vsb" and values[0] < 0:
                raise TableError(f"grid vsb must not be negative: {values}")
            object.__setattr__(self, name, values)
        gaps = vds_gaps(self.vds)
        if gaps:
            raise TableError(f"grid vds leaves gaps too wide to interpolate: {'; '.join(gaps)}")
        steps = (VGS_STOP - VGS_START) / self.vgs_step if self.vgs_step > 0 else math.nan
        if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-6 or round(steps) < 2:
            raise TableError(f"VGS step {self.vgs_step} V does not divide {VGS_START} to {VGS_STOP} V")

    @property
    def vgs(self) -> np.ndarray:
        count = round((VGS_STOP - VGS_START) / self.vgs_step) + 1
        return np.round(VGS_START + self.vgs_step * np.arange(count), 9)

    @property
    def shape(self) -> tuple[int, ...]:
        return (len(self.lengths_um), len(self.fingers_um), len(self.vsb), len(self.vds), len(self.vgs))


# building

def _number(value: float) -> str:
    return f"{value + 0.0:.9g}"


def _model(device: str, kit) -> str:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return getattr(kit, device)


def _inner(index: int, model: str) -> str:
    return f"n.xd{index}.n{model}"


def _vector(index: int, model: str, quantity: str) -> str:
    return f"@{_inner(index, model)}[{PSP_NAMES[quantity]}]"


def _saves(count: int, model: str) -> list[str]:
    # one save line a device, because ngspice drops a save line that is too long
    return ["save " + " ".join(_vector(index, model, quantity) for quantity in QUANTITIES) for index in range(count)]


def _sweep_file(vsb_index: int, vds_index: int) -> str:
    return f"sweep_{vsb_index}_{vds_index}.raw"


def condition(corner: Corner) -> str:
    """Process and temperature of a corner, which alone set a transistor's table."""
    return f"{corner.process}, {corner.temp:g} C"


def deck(model: str, polarity: int, corner: Corner, grid: Grid) -> str:
    lines = [f"gm/ID table of {model} at {condition(corner)}", corner_header(corner).rstrip(), OPTIONS]
    lines += ["vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0"]
    devices = [(length, finger) for length in grid.lengths_um for finger in grid.fingers_um]
    for index, (length, finger) in enumerate(devices):
        lines.append(f"xd{index} d g s b {model} w={_number(finger)}u l={_number(length)}u ng=1")

    lines += [".control", "set filetype=binary", "save v(d) v(b)"] + _saves(len(devices), model)
    start, stop, step = (polarity * value for value in (VGS_START, VGS_STOP, grid.vgs_step))
    for vsb_index, vsb in enumerate(grid.vsb):
        for vds_index, vds in enumerate(grid.vds):
            lines += [
                f"alter vd dc={_number(polarity * vds)}",
                f"alter vb dc={_number(-polarity * vsb)}",
                f"dc vg {_number(start)} {_number(stop)} {_number(step)}",
                f"write {_sweep_file(vsb_index, vds_index)}",
                "destroy all",
            ]
    lines += [f'echo "sweeps = {len(grid.vsb) * len(grid.vds)}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


HEADER_FIELD = re.compile(r"^([A-Za-z. ]+):\s*(.*)$")

# the raw writer wraps a name in v() or i() after its type
TYPE_WRAPPER = re.compile(r"^[vi]\((.*)\)$", re.IGNORECASE)


def read_raw(path) -> tuple[list[str], np.ndarray]:
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise TableError(f"{path}: raw file header is not text") from None

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise TableError(f"{path}: unreadable variable line {line.strip()!r}")
            match = TYPE_WRAPPER.match(parts[1])
            names.append((match.group(1) if match else parts[1]).lower())
            continue
        match = HEADER_FIELD.match(line)
        if not match:
            raise TableError(f"{path}: unreadable header line {line.strip()!r}")
        key, value = match.group(1).strip(), match.group(2).strip()
        fields[key] = value
        in_variables = key == "Variables"

    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: raw file header has no variable or point count") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise TableError(f"{path}: expected real data, flags are {fields.get('Flags')!r}")
    if len(names) != variables or variables < 1 or points < 1:
        raise TableError(f"{path}: header lists {len(names)} variables of {variables}, {points} points")

    data = content[marker + len(b"Binary:\n"):]
    expected = variables * points * 8
    if len(data) != expected:
        raise TableError(f"{path}: {len(data)} bytes of data, expected {expected} (truncated run?)")
    values = np.frombuffer(data, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: data holds values that are not finite")
    return names, values


def _vectors(path, names: list[str], values: np.ndarray):
    columns = {name: column for column, name in enumerate(names)}

    def column(name):
        if name.lower() not in columns:
            raise TableError(f"{path}: vector {name} is missing")
        return values[:, columns[name.lower()]]

    return column


def collect(folder, model: str, polarity: int, grid: Grid) -> dict[str, np.ndarray]:
    folder = Path(folder)
    vgs = grid.vgs
    devices = len(grid.lengths_um) * len(grid.fingers_um)
    arrays = {quantity: np.empty(grid.shape, dtype=np.float32) for quantity in QUANTITIES}
    for vsb_index, vsb in enumerate(grid.vsb):
        for vds_index, vds in enumerate(grid.vds):
            path = folder / _sweep_file(vsb_index, vds_index)
            names, values = read_raw(path)
            column = _vectors(path, names, values)
            if len(values) != len(vgs):
                raise TableError(f"{path}: {len(values)} sweep points, expected {len(vgs)}")
            sweep = column("v-sweep")
            checks = (("VGS", sweep, vgs), ("VDS", column("d"), vds), ("VSB", column("b"), -vsb))
            for label, found, wanted in checks:
                if not np.allclose(polarity * found, wanted, rtol=0, atol=1e-6):
                    raise TableError(f"{path}: {label} in the sweep differs from the grid")

            for index in range(devices):
                length_index, finger_index = divmod(index, len(grid.fingers_um))
                for quantity in QUANTITIES:
                    arrays[quantity][length_index, finger_index, vsb_index, vds_index] = column(
                        _vector(index, model, quantity)
                    )

    conducting = arrays["id"][..., -1]
    if not np.all(conducting > 0):
        raise TableError(f"{folder}: drain current at VGS {VGS_STOP} V is not positive at every node")
    return arrays


def write_table(path, arrays: dict, grid: Grid, model: str, corner: Corner, kit_name: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    content = {
        "vgs": grid.vgs,
        "vds": np.array(grid.vds),
        "vsb": np.array(grid.vsb),
        "length_um": np.array(grid.lengths_um),
        "finger_um": np.array(grid.fingers_um),
        "device": np.array(model),
        "process": np.array(corner.process),
        "temp": np.array(float(corner.temp)),
        "kit": np.array(kit_name),
        "version": np.array(FORMAT_VERSION),
    }
    content.update({quantity: arrays[quantity].astype(np.float32) for quantity in QUANTITIES})

    # write beside the target and rename, so that a reader never sees half a table
    partial = path.with_name(path.name + ".part")
    with partial.open("wb") as handle:
        np.savez_compressed(handle, **content)
    os.replace(partial, path)
    return path


def table_name(model: str, corner: Corner) -> str:
    """One table a device, process and temperature, shared by every corner with both."""
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"{corner.process}_{temp}C_{model}.npz"


def table_corners(limits_path=DEFAULT_LIMITS, crossings_path=DEFAULT_CROSSINGS) -> list[Corner]:
    """The corners of the limits file and the project's crossings, which the tables cover."""
    available = read_corners(limits_path) + (read_crossings(crossings_path) if crossings_path else [])
    names = [corner.name for corner in available]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"a crossing takes the name of a corner: {', '.join(repeated)}")
    return available


def plan(corners, devices=None, kit_name: str = DEFAULT_KIT) -> list[tuple]:
    """(corners served, model, polarity, file name) of every table the corners need, one a
    device, process and temperature."""
    kit = find_kit(kit_name)
    served = {}
    for corner in corners:
        served.setdefault(condition(corner), []).append(corner)
    plans = []
    for group in served.values():
        for device in dict.fromkeys(devices or DEVICES):
            model = _model(device, kit)
            plans.append((group, model, 1 if device == "nmos" else -1, table_name(model, group[0])))
    return plans


def build(limits_path=DEFAULT_LIMITS, out=DEFAULT_FOLDER, corner_names=None, devices=None, grid=None,
          workers=None, runs=None, report=None, crossings_path=DEFAULT_CROSSINGS) -> list[Path]:
    grid = grid or Grid()
    out = Path(out)
    runs = Path(runs) if runs is not None else DEFAULT_FOLDER / "run"
    available = table_corners(limits_path, crossings_path)
    kit_name = DEFAULT_KIT
    kit = find_kit(kit_name)

    if corner_names:
        known = {corner.name: corner for corner in available}
        unknown = [name for name in corner_names if name not in known]
        if unknown:
            raise TableError(f"{limits_path}: no corner {', '.join(unknown)} (known: {', '.join(known)})")
        chosen = [known[name] for name in dict.fromkeys(corner_names)]
    else:
        chosen = available

    plans = plan(chosen, devices, kit_name)
    folders = [runs / name.removesuffix(".npz") for _, _, _, name in plans]
    jobs = [(deck(model, polarity, group[0], grid), folder, ["sweeps"])
            for (group, model, polarity, _), folder in zip(plans, folders)]
    run_many(jobs, workers=workers, kit=kit)

    written = []
    for (group, model, polarity, name), folder in zip(plans, folders):
        arrays = collect(folder, model, polarity, grid)
        path = write_table(out / name, arrays, grid, model, group[0], kit_name)
        for raw in folder.glob("sweep_*.raw"):
            raw.unlink()
        written.append(path)
        if report:
            report(path, model, group, grid)
    return written


# lookups

@dataclass(frozen=True, slots=True)
class OperatingPoint:
    vgs: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    cdd: float
    cgsol: float
    cgdol: float
    cjd: float
    sid: float
    sfl: float
    gm_id: float
    gamma: float
    flicker_corner: float

    @property
    def gate_capacitance(self) -> float:
        """intrinsic gate capacitance with both overlaps, per um"""
        return self.cgg + self.cgsol + self.cgdol

    @property
    def drain_capacitance(self) -> float:
        """intrinsic drain capacitance with the junction and the gate overlap, per um"""
        return self.cdd + self.cjd + self.cgdol


def _text_field(content, name, path) -> str:
    value = content[name]
    if value.ndim != 0 or value.dtype.kind != "U" or not str(value):
        raise TableError(f"{path}: '{name}' is not a text field")
    return str(value)


class Table:
    def __init__(self, axes: dict, quantities: dict, device: str, process: str, temp: float, kit: str,
                 source="table"):
        self.device = device
        self.process = process
        self.temp = temp
        self.kit = kit
        self.source = str(source)
        for name in AXES:
            setattr(self, name, axes[name])

        self._lengths = [float(value) for value in self.length_um]
        self._log_lengths = [math.log(value) for value in self._lengths]
        self._fingers = [float(value) for value in self.finger_um]
        self._vsb = [float(value) for value in self.vsb]
        self._vds = [float(value) for value in self.vds]
        self._vgs_list = [float(value) for value in self.vgs]
        self._vgs = np.array(self._vgs_list)
        self._columns = np.arange(len(self._vgs_list))
        self._thermal = 4 * BOLTZMANN * (temp + 273.15)

        # one row a node of (L, finger, VSB, VDS), one column a VGS point, in single
        # precision; the quantities are views into it, so that a table is held once
        points = len(self._vgs_list)
        self._strides = (len(self._fingers) * len(self._vsb) * len(self._vds), len(self._vsb) * len(self._vds),
                         len(self._vds))
        packed = np.empty(quantities[QUANTITIES[0]].shape + (len(QUANTITIES),), dtype=np.float32)
        for index, name in enumerate(QUANTITIES):
            packed[..., index] = quantities[name]
        self.quantities = {name: packed[..., index] for index, name in enumerate(QUANTITIES)}
        self._packed = packed.reshape(-1, points, len(QUANTITIES))
        self._low, self._high = _rising_windows(self._packed[..., 0])

        # the drain currents with the points outside each node's rising range set
        # past either end, so that counting the points below a current finds it
        self._rising = self._packed[..., 0].copy()
        self._rising[self._columns < self._low[:, None]] = -np.inf
        self._rising[self._columns > self._high[:, None]] = np.inf

    @property
    def label(self) -> str:
        return f"{self.device} at {self.process}, {self.temp:g} C"

    @classmethod
    def load(cls, path, fingers=None) -> "Table":
        """The table of path, holding only the finger widths of fingers (um) when given."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table file (run bladesizer gmid)")
        try:
            with np.load(path, allow_pickle=False) as content:
                if not hasattr(content, "files"):
                    raise TableError(f"{path}: not an npz archive")
                missing = [name for name in AXES + QUANTITIES + METADATA if name not in content.files]
                if missing:
                    raise TableError(f"{path}: arrays missing: {', '.join(missing)}")
                version = content["version"]
                if version.ndim != 0 or version.dtype.kind not in "iu" or int(version) != FORMAT_VERSION:
                    raise TableError(f"{path}: unknown format version {version!r}, expected {FORMAT_VERSION}")
                axes = {name: np.asarray(content[name], dtype=np.float64) for name in AXES}
                shape = tuple(len(axes[name]) for name in AXES)
                kept = _kept_fingers(axes["finger_um"], fingers, path)
                quantities = {}
                for name in QUANTITIES:
                    values = content[name]
                    if values.shape != shape:
                        raise TableError(f"{path}: '{name}' has shape {values.shape}, expected {shape}")
                    if not np.all(np.isfinite(values)):
                        raise TableError(f"{path}: '{name}' holds values that are not finite")
                    quantities[name] = values[:, kept]
                axes["finger_um"] = axes["finger_um"][kept]
                text = {name: _text_field(content, name, path) for name in ("device", "process", "kit")}
                temp = content["temp"]
                if temp.ndim != 0 or temp.dtype.kind != "f" or not math.isfinite(float(temp)):
                    raise TableError(f"{path}: 'temp' is not a temperature")
        except TableError:
            raise
        except Exception as error:
            raise TableError(f"{path}: not a readable npz table ({type(error).__name__}: {error})") from None

        for name, axis in axes.items():
            if axis.ndim != 1 or len(axis) < 1 or not np.all(np.isfinite(axis)):
                raise TableError(f"{path}: axis {name} is not a finite list of values")
            if np.any(np.diff(axis) <= 0):
                raise TableError(f"{path}: axis {name} does not rise strictly")
        if axes["length_um"][0] <= 0 or axes["finger_um"][0] <= 0:
            raise TableError(f"{path}: lengths and finger widths must be positive")
        if len(axes["vgs"]) < 2:
            raise TableError(f"{path}: axis vgs needs at least two points")
        gaps = vds_gaps([float(value) for value in axes["vds"]])
        if gaps:
            raise TableError(f"{path}: VDS nodes are missing between {'; '.join(gaps)}")
        return cls(axes, quantities, temp=float(temp), source=path, **text)

    def _fail(self, message: str, finger_um, length_um, vds, vsb) -> TableError:
        where = f"finger {finger_um!r} um, L {length_um!r} um, VDS {vds!r} V, VSB {vsb!r} V"
        return TableError(f"{self.label} ({self.source}): {message} at {where}")

    def _bracket(self, axis, value, label, unit, point, log_axis=None):
        if not (axis[0] <= value <= axis[-1]):
            raise self._fail(f"{label} {value!r} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})",
                             *point)
        if len(axis) == 1:
            return 0, 0, 0.0
        low = min(bisect_right(axis, value) - 1, len(axis) - 2)
        if log_axis is not None:
            fraction = (math.log(value) - log_axis[low]) / (log_axis[low + 1] - log_axis[low])
        else:
            fraction = (value - axis[low]) / (axis[low + 1] - axis[low])
        return low, low + 1, fraction

    def _nodes(self, finger_um, length_um, vds, vsb):
        point = (finger_um, length_um, vds, vsb)
        for name, value in zip(("finger_um", "length_um", "vds", "vsb"), point):
            if not _finite(value):
                raise self._fail(f"{name} must be a finite number, got {value!r}", *point)
        finger = None
        for index, value in enumerate(self._fingers):
            if abs(value - finger_um) <= 1e-9:
                finger = index
        if finger is None:
            widths = ", ".join(f"{value:g}" for value in self._fingers)
            raise self._fail(f"finger width {finger_um!r} um is not tabulated (widths {widths} um)", *point)
        length = self._bracket(self._lengths, length_um, "L", "um", point, self._log_lengths)
        bulk = self._bracket(self._vsb, vsb, "VSB", "V", point)
        drain = self._bracket(self._vds, vds, "VDS", "V", point)

        length_stride, finger_stride, bulk_stride = self._strides
        nodes = [length_index * length_stride + finger * finger_stride + bulk_index * bulk_stride + drain_index
                 for length_index in length[:2] for bulk_index in bulk[:2] for drain_index in drain[:2]]
        weights = [length_weight * bulk_weight * drain_weight
                   for length_weight in (1 - length[2], length[2]) for bulk_weight in (1 - bulk[2], bulk[2])
                   for drain_weight in (1 - drain[2], drain[2])]
        return point, finger, np.array(nodes), np.array(weights)

    def _point(self, nodes, below, fractions, weights, finger) -> OperatingPoint:
        # the two VGS points around the lookup at each node, and the share of each;
        # currents, conductances and noise change exponentially with VGS, VSB and L,
        # and gds with VDS below saturation, so they are combined geometrically
        # wherever all the values are positive
        pairs = self._packed[nodes[:, None], below[:, None] + _PAIR].reshape(-1, len(QUANTITIES)).astype(np.float64)
        shares = np.empty(2 * len(nodes))
        shares[1::2] = weights * fractions
        shares[0::2] = weights - shares[1::2]
        combined = shares @ pairs
        growing = pairs[:, _LOGARITHMIC]
        if growing.min() > 0:
            combined[_LOGARITHMIC] = np.exp(shares @ np.log(growing))
        else:
            positive = growing.min(axis=0) > 0
            geometric = np.exp(shares @ np.log(np.maximum(growing, _TINY)))
            combined[_LOGARITHMIC] = np.where(positive, geometric, combined[_LOGARITHMIC])

        vgs = float(weights @ np.interp(below + fractions, self._columns, self._vgs))
        figures = dict(zip(QUANTITIES, (combined / self._fingers[finger]).tolist()))
        return OperatingPoint(
            vgs=vgs,
            gm_id=_ratio(figures["gm"], figures["id"]),
            gamma=_ratio(figures["sid"], self._thermal * figures["gm"]),
            flicker_corner=_ratio(figures["sfl"], figures["sid"]),
            **figures,
        )

    def at_density(self, finger_um, length_um, density, vds, vsb) -> OperatingPoint:
        point, finger, nodes, weights = self._nodes(finger_um, length_um, vds, vsb)
        if not _finite(density) or density <= 0:
            raise self._fail(f"density must be a positive number in A/um, got {density!r}", *point)
        width = self._fingers[finger]
        target = density * width

        # the last point at or below the target in each node's rising range
        currents = self._rising[nodes]
        below = (currents <= target).sum(axis=1) - 1
        low, high = self._low[nodes], self._high[nodes]
        if (below < low).any() or (below >= high).any():
            top = (below == high) & (currents[_ROWS, high] == target)
            outside = (below < low) | ((below >= high) & ~top)
            if outside.any():
                node = int(np.argmax(outside))
                reach = (f"{currents[node, low[node]] / width:.3g} to {currents[node, high[node]] / width:.3g} A/um"
                         if high[node] > low[node] else "no rising range")
                raise self._fail(f"density {density:.4g} A/um is outside the rising range of ID at the table node "
                                 f"{self._describe(nodes[node])} ({reach})", *point)
            below = np.minimum(below, high - 1)
        ends = currents[_ROWS[:, None], below[:, None] + _PAIR].astype(np.float64)
        fractions = np.log(target / ends[:, 0]) / np.log(ends[:, 1] / ends[:, 0])
        return self._point(nodes, below, fractions, weights, finger)

    def at_vgs(self, finger_um, length_um, vgs, vds, vsb) -> OperatingPoint:
        point, finger, nodes, weights = self._nodes(finger_um, length_um, vds, vsb)
        if not _finite(vgs):
            raise self._fail(f"VGS must be a finite number, got {vgs!r}", *point)
        index, _, fraction = self._bracket(self._vgs_list, vgs, "VGS", "V", point)
        count = len(nodes)
        return self._point(nodes, np.full(count, index), np.full(count, fraction), weights, finger)

    def _describe(self, node) -> str:
        length, rest = divmod(int(node), self._strides[0])
        rest %= self._strides[1]
        bulk, drain = divmod(rest, self._strides[2])
        return f"L {self._lengths[length]:g} um, VSB {self._vsb[bulk]:g} V, VDS {self._vds[drain]:g} V"


def _kept_fingers(axis: np.ndarray, fingers, path) -> list[int]:
    if fingers is None:
        return list(range(len(axis)))
    kept = []
    for width in sorted(set(fingers)):
        found = [index for index, value in enumerate(axis) if abs(value - width) <= 1e-9]
        if not found:
            widths = ", ".join(f"{value:g}" for value in axis)
            raise TableError(f"{path}: finger width {width!r} um is not tabulated (widths {widths} um)")
        kept += found
    if not kept:
        raise TableError(f"{path}: no finger width asked for")
    return kept


def _finite(value) -> bool:
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool) \
        and math.isfinite(value)


def _ratio(numerator: float, denominator: float) -> float:
    if denominator == 0:
        return math.nan if numerator == 0 else math.copysign(math.inf, numerator)
    return numerator / denominator


def _rising_windows(currents: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    rising = (currents[..., :-1] > 0) & (np.diff(currents, axis=-1) > 0)
    low = np.zeros(currents.shape[:-1], dtype=np.intp)
    high = np.full(currents.shape[:-1], currents.shape[-1] - 1, dtype=np.intp)

    # the longest strictly rising run of each node whose curve is not rising throughout
    for node in zip(*np.nonzero(~np.all(rising, axis=-1))):
        best = (0, 0)
        start = None
        for index, step in enumerate(list(rising[node]) + [False]):
            if step and start is None:
                start = index
            elif not step and start is not None:
                if index - start > best[1] - best[0]:
                    best = (start, index)
                start = None
        low[node], high[node] = best
    return low, high


def device_model(device: str, kit_name: str = DEFAULT_KIT) -> str:
    kit = find_kit(kit_name)
    if device in DEVICES:
        return _model(device, kit)
    if device in (kit.nmos, kit.pmos):
        return device
    raise TableError(f"unknown device {device!r}, expected nmos, pmos, {kit.nmos} or {kit.pmos}")


def table_path(device: str, corner: Corner, folder=DEFAULT_FOLDER) -> Path:
    if not isinstance(corner, Corner):
        raise TableError(f"corner must be a Corner, got {corner!r}")
    path = Path(folder) / table_name(device_model(device), corner)
    if not path.is_file():
        raise TableError(f"no gm/ID table for {device} at corner {corner.name} ({condition(corner)}): "
                         f"{path} not found (run bladesizer gmid)")
    return path


def load_table(device: str, corner: Corner, folder=DEFAULT_FOLDER, fingers=None) -> Table:
    path = table_path(device, corner, folder)
    table = Table.load(path, fingers)
    if table.device != device_model(device) or table.process != corner.process or table.temp != corner.temp:
        raise TableError(f"{path}: holds {table.label}, but corner {corner.name} needs "
                         f"{device_model(device)} at {condition(corner)} (run bladesizer gmid)")
    return table


# tables against direct operating points

def direct_deck(model: str, polarity: int, corner: Corner, points) -> str:
    lines = [f"operating points of {model} at {condition(corner)}", corner_header(corner).rstrip(), OPTIONS]
    for index, (finger, length, vgs, vds, vsb) in enumerate(points):
        lines += [
            f"vg{index} g{index} 0 {_number(polarity * vgs)}",
            f"vd{index} d{index} 0 {_number(polarity * vds)}",
            f"vb{index} b{index} 0 {_number(-polarity * vsb)}",
            f"xd{index} d{index} g{index} 0 b{index} {model} w={_number(finger)}u l={_number(length)}u ng=1",
        ]
    lines += [".control", "set filetype=binary"] + _saves(len(points), model)
    lines += ["op", "write points.raw", f'echo "points = {len(points)}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice's set-up time grows with the square of the devices in a deck
POINTS_A_RUN = 500


def direct(model: str, polarity: int, corner: Corner, points, folder, kit=None, workers=None) -> dict[str, np.ndarray]:
    """PSP's quantities per um of finger width at each point (finger_um, length_um, VGS, VDS, VSB),
    from ngspice operating points with one device a point."""
    points = [tuple(float(value) for value in point) for point in points]
    if not points:
        raise TableError("no operating point to simulate")
    folder = Path(folder)
    parts = [points[start:start + POINTS_A_RUN] for start in range(0, len(points), POINTS_A_RUN)]
    jobs = [(direct_deck(model, polarity, corner, part), folder / f"part_{index}", ["points"])
            for index, part in enumerate(parts)]
    run_many(jobs, workers=workers, kit=kit)

    found = {quantity: [] for quantity in QUANTITIES}
    for part, (_, run, _) in zip(parts, jobs):
        path = run / "points.raw"
        names, values = read_raw(path)
        if len(values) != 1:
            raise TableError(f"{path}: {len(values)} rows, expected one operating point")
        column = _vectors(path, names, values)
        for quantity in QUANTITIES:
            found[quantity] += [column(_vector(index, model, quantity))[0] / point[0] for index, point in enumerate(part)]
    return {quantity: np.array(values) for quantity, values in found.items()}


# the figures the sizing uses, each against the same figure of the direct operating point
FIGURES = {
    "id": lambda values: values["id"],
    "gm": lambda values: values["gm"],
    "gds": lambda values: values["gds"],
    "gmb": lambda values: values["gmb"],
    "sid": lambda values: values["sid"],
    "sfl": lambda values: values["sfl"],
    "gate capacitance": lambda values: values["cgg"] + values["cgsol"] + values["cgdol"],
    "drain capacitance": lambda values: values["cdd"] + values["cjd"] + values["cgdol"],
}
TOLERANCE = 0.10
CHECK_DENSITIES = (1e-10, 1e-9, 1e-8, 1e-7)


@dataclass(frozen=True)
class Miss:
    figure: str
    error: float
    point: tuple
    table: float
    simulated: float

    def line(self) -> str:
        finger, length, vgs, vds, vsb = self.point
        return (f"{self.figure} {100 * self.error:+.1f} % (table {self.table:.4g}, ngspice {self.simulated:.4g}) "
                f"at finger {finger:g} um, L {length:g} um, VGS {vgs:.4f} V, VDS {vds:g} V, VSB {vsb:g} V")


def between_vds_nodes(table: Table) -> list[tuple]:
    """(finger, L, density, VDS, VSB) of every VDS midpoint at three tabulated lengths, the
    lowest and middle VSB nodes and four current densities; the other axes sit on nodes,
    so that the comparison sees the VDS axis alone."""
    lengths = sorted({table._lengths[0], table._lengths[len(table._lengths) // 2], table._lengths[-1]})
    bulks = sorted({table._vsb[0], table._vsb[len(table._vsb) // 2]})
    middles = [(low + high) / 2 for low, high in zip(table._vds, table._vds[1:])]
    return [(finger, length, density, vds, vsb) for finger in table._fingers for length in lengths for vsb in bulks
            for density in CHECK_DENSITIES for vds in middles]


def worst_errors(tabulated: dict, simulated: dict, points) -> dict[str, Miss]:
    """The largest relative error, either sign, of each of FIGURES over the points; a
    simulated figure that is not positive counts as an infinite error."""
    worst = {}
    for figure, value in FIGURES.items():
        ours, theirs = np.asarray(value(tabulated), dtype=float), np.asarray(value(simulated), dtype=float)
        with np.errstate(divide="ignore", invalid="ignore"):
            errors = np.where(theirs > 0, ours / theirs - 1, np.inf)
        index = int(np.argmax(np.abs(errors)))
        worst[figure] = Miss(figure, float(errors[index]), tuple(points[index]), float(ours[index]), float(theirs[index]))
    return worst


def misses(results: dict) -> list[str]:
    """A line for every figure of every table whose worst error is past TOLERANCE."""
    return [f"{name}: {miss.line()}" for name, worst in results.items() for miss in worst.values()
            if not abs(miss.error) <= TOLERANCE]


def compare(table: Table, corner: Corner, points, folder, kit=None, workers=None) -> dict[str, Miss]:
    """Worst relative error of each of FIGURES over the points (finger, L, density, VDS, VSB),
    against ngspice at the table's VGS; a point outside the table fails."""
    if table.process != corner.process or table.temp != corner.temp:
        raise TableError(f"{table.source}: holds {table.label}, not {condition(corner)}")
    looked = [table.at_density(finger, length, density, vds, vsb) for finger, length, density, vds, vsb in points]
    placed = [(finger, length, found.vgs, vds, vsb) for (finger, length, _, vds, vsb), found in zip(points, looked)]
    polarity = 1 if table.device == device_model("nmos") else -1
    simulated = direct(table.device, polarity, corner, placed, folder, kit, workers)
    tabulated = {quantity: np.array([getattr(found, quantity) for found in looked]) for quantity in QUANTITIES}
    return worst_errors(tabulated, simulated, placed)


def check(paths, corners, runs, workers=None) -> list[tuple]:
    """Each table against direct operating points between its VDS nodes; returns
    (path, corner, worst errors) and fails past TOLERANCE."""
    chosen = []
    for path in paths:
        table = Table.load(path)
        corner = next((corner for corner in corners
                       if corner.process == table.process and corner.temp == table.temp), None)
        if corner is None:
            raise TableError(f"{path}: no corner has {table.process} at {table.temp:g} C")
        chosen.append((path, table, corner))

    results = [(path, corner, compare(table, corner, between_vds_nodes(table), Path(runs) / f"check_{path.stem}",
                                      workers=workers))
               for path, table, corner in chosen]
    failed = misses({path.name: worst for path, _, worst in results})
    if failed:
        raise TableError(f"tables off ngspice by more than {100 * TOLERANCE:g} % between their VDS nodes:\n  "
                         + "\n  ".join(failed))
    return results


# command line

def command(arguments) -> list[Path]:
    defaults = Grid()
    grid = Grid(
        lengths_um=arguments.lengths or defaults.lengths_um,
        fingers_um=arguments.widths or defaults.fingers_um,
        vds=arguments.vds or defaults.vds,
        vsb=arguments.vsb or defaults.vsb,
        vgs_step=arguments.vgs_step if arguments.vgs_step is not None else defaults.vgs_step,
    )

    def report(path, model, group, grid):
        counts = " x ".join(str(count) for count in grid.shape)
        names = ", ".join(corner.name for corner in group)
        print(f"{path}: {model} at {condition(group[0])} for {names}, "
              f"L x finger x VSB x VDS x VGS = {counts}", flush=True)

    crossings = None if arguments.no_crossings else arguments.crossings
    started = time.monotonic()
    written = build(arguments.limits, arguments.out, arguments.corner, arguments.device, grid, arguments.jobs,
                    report=report, crossings_path=crossings)
    print(f"{len(written)} tables in {time.monotonic() - started:.0f} s", flush=True)

    started = time.monotonic()
    results = check(written, table_corners(arguments.limits, crossings), DEFAULT_FOLDER / "run", arguments.jobs)
    for path, corner, worst in results:
        figures = ", ".join(f"{figure} {100 * miss.error:+.1f} %" for figure, miss in worst.items())
        print(f"{path.name} between VDS nodes, worst against ngspice: {figures}")
    print(f"{len(results)} tables within {100 * TOLERANCE:g} % of ngspice between their VDS nodes "
          f"({time.monotonic() - started:.0f} s)")
    return written
