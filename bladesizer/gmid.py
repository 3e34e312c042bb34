import math
import os
import re
import time
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit import Corner, KitError
from .kit import corners as read_corners
from .kit import kit as find_kit
from .spice import DEFAULT_KIT, corner_header, run_many

FORMAT_VERSION = 2
DEFAULT_FOLDER = Path("build/gmid")
DEFAULT_LIMITS = Path("signoff/pga.limits.toml")
BOLTZMANN = 1.380649e-23

VGS_START = -0.4
VGS_STOP = 1.2
VGS_STEP = 0.01
VDS = (0.1, 0.3, 0.6, 0.9)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.3, 16.0)
FINGERS_UM = (0.3, 0.5, 1.0, 2.0, 4.0)

DEVICES = ("nmos", "pmos")
AXES = ("length_um", "finger_um", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "sid", "sfl")
PSP_NAMES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg",
             "cgd": "cgd", "cdd": "cdd", "cgsol": "cgsol", "cgdol": "cgdol", "cjd": "cjd", "sid": "sid", "sfl": "sfl"}
METADATA = ("device", "corner", "process", "temp", "kit", "version")

# quantities that grow exponentially in weak inversion are interpolated in log
EXPONENTIAL = ("id", "gm", "gds", "gmb", "sid", "sfl")

# every node of the deck is driven by a source, so tolerances only steer the solver;
# abstol below 1e-14 sends each sweep point through gmin and source stepping.
# gmin stays at ngspice's default, which the benches use too, because the cold
# slow PMOS sweeps hang in the transient operating point with a smaller one
OPTIONS = ".option gmin=1e-12 abstol=1e-14"


class TableError(KitError):
    pass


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


def _sweep_file(vsb_index: int, vds_index: int) -> str:
    return f"sweep_{vsb_index}_{vds_index}.raw"


def deck(model: str, polarity: int, corner: Corner, grid: Grid) -> str:
    lines = [f"gm/ID table of {model} at corner {corner.name}", corner_header(corner).rstrip(), OPTIONS]
    lines += ["vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0"]
    devices = [(length, finger) for length in grid.lengths_um for finger in grid.fingers_um]
    for index, (length, finger) in enumerate(devices):
        lines.append(f"xd{index} d g s b {model} w={_number(finger)}u l={_number(length)}u ng=1")

    vectors = [_vector(index, model, quantity) for index in range(len(devices)) for quantity in QUANTITIES]
    lines += [".control", "set filetype=binary", "save v(d) v(b) " + " ".join(vectors)]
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


def collect(folder, model: str, polarity: int, grid: Grid) -> dict[str, np.ndarray]:
    folder = Path(folder)
    vgs = grid.vgs
    devices = len(grid.lengths_um) * len(grid.fingers_um)
    arrays = {quantity: np.empty(grid.shape) for quantity in QUANTITIES}
    for vsb_index, vsb in enumerate(grid.vsb):
        for vds_index, vds in enumerate(grid.vds):
            path = folder / _sweep_file(vsb_index, vds_index)
            names, values = read_raw(path)
            columns = {name: column for column, name in enumerate(names)}

            def column(name):
                if name.lower() not in columns:
                    raise TableError(f"{path}: vector {name} is missing")
                return values[:, columns[name.lower()]]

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


def write_table(path, arrays: dict, grid: Grid, model: str, corner: Corner, kit_name: str, dtype=np.float64):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    content = {
        "vgs": grid.vgs,
        "vds": np.array(grid.vds),
        "vsb": np.array(grid.vsb),
        "length_um": np.array(grid.lengths_um),
        "finger_um": np.array(grid.fingers_um),
        "device": np.array(model),
        "corner": np.array(corner.name),
        "process": np.array(corner.process),
        "temp": np.array(float(corner.temp)),
        "kit": np.array(kit_name),
        "version": np.array(FORMAT_VERSION),
    }
    content.update({quantity: arrays[quantity].astype(dtype) for quantity in QUANTITIES})

    # write beside the target and rename, so that a reader never sees half a table
    partial = path.with_name(path.name + ".part")
    with partial.open("wb") as handle:
        np.savez_compressed(handle, **content)
    os.replace(partial, path)
    return path


def table_name(model: str, corner_name: str) -> str:
    return f"{corner_name}_{model}.npz"


def build(limits_path=DEFAULT_LIMITS, out=DEFAULT_FOLDER, corner_names=None, devices=None, grid=None,
          workers=None, runs=None, dtype=np.float64, report=None, crossings=()) -> list[Path]:
    grid = grid or Grid()
    out = Path(out)
    runs = Path(runs) if runs is not None else DEFAULT_FOLDER / "run"
    available = read_corners(limits_path) + list(crossings)
    names = [corner.name for corner in available]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"a crossing takes the name of a corner: {', '.join(repeated)}")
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
    devices = list(dict.fromkeys(devices or DEVICES))

    plans = []
    for corner in chosen:
        for device in devices:
            model = _model(device, kit)
            polarity = 1 if device == "nmos" else -1
            folder = runs / f"{corner.name}_{model}"
            plans.append((corner, model, polarity, folder))

    jobs = [(deck(model, polarity, corner, grid), folder, ["sweeps"]) for corner, model, polarity, folder in plans]
    run_many(jobs, workers=workers, kit=kit)

    written = []
    for corner, model, polarity, folder in plans:
        arrays = collect(folder, model, polarity, grid)
        path = write_table(out / table_name(model, corner.name), arrays, grid, model, corner, kit_name, dtype)
        for raw in folder.glob("sweep_*.raw"):
            raw.unlink()
        written.append(path)
        if report:
            report(path, model, corner, grid)
    return written


# lookups

@dataclass(frozen=True)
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
    def __init__(self, axes: dict, quantities: dict, device: str, corner: str, process: str, temp: float,
                 kit: str, source="table"):
        self.device = device
        self.corner = corner
        self.process = process
        self.temp = temp
        self.kit = kit
        self.source = str(source)
        for name in AXES:
            setattr(self, name, axes[name])
        self.quantities = quantities

        self._lengths = [float(value) for value in self.length_um]
        self._log_lengths = [math.log(value) for value in self._lengths]
        self._fingers = [float(value) for value in self.finger_um]
        self._vsb = [float(value) for value in self.vsb]
        self._vds = [float(value) for value in self.vds]
        self._vgs = [float(value) for value in self.vgs]
        self._thermal = 4 * BOLTZMANN * (temp + 273.15)

        # one row a node of (L, finger, VSB, VDS), one column a VGS point; the packed array
        # holds each quantity and then its log, which is NaN where log interpolation does not apply
        points = len(self._vgs)
        self._strides = (len(self._fingers) * len(self._vsb) * len(self._vds), len(self._vsb) * len(self._vds),
                         len(self._vds))
        values = np.stack([quantities[name] for name in QUANTITIES], axis=-1).reshape(-1, points, len(QUANTITIES))
        exponential = np.array([name in EXPONENTIAL for name in QUANTITIES])
        usable = (values > 0) & exponential
        logs = np.full(values.shape, np.nan)
        np.log(values, out=logs, where=usable)
        self._packed = np.concatenate([values, logs], axis=-1)

        log_id = np.where(values[..., 0] > 0, logs[..., 0], -np.inf)
        low, high = _rising_windows(log_id)
        self._low = low.tolist()
        self._high = high.tolist()
        self._log_id = log_id.tolist()

    @classmethod
    def load(cls, path) -> "Table":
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
                quantities = {name: np.asarray(content[name], dtype=np.float64) for name in QUANTITIES}
                text = {name: _text_field(content, name, path) for name in ("device", "corner", "process", "kit")}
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
        shape = tuple(len(axes[name]) for name in AXES)
        for name, values in quantities.items():
            if values.shape != shape:
                raise TableError(f"{path}: '{name}' has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: '{name}' holds values that are not finite")
        return cls(axes, quantities, temp=float(temp), source=path, **text)

    def _fail(self, message: str, finger_um, length_um, vds, vsb) -> TableError:
        where = f"finger {finger_um!r} um, L {length_um!r} um, VDS {vds!r} V, VSB {vsb!r} V"
        return TableError(f"{self.device} at corner {self.corner} ({self.source}): {message} at {where}")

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
        nodes, weights = [], []
        for length_index, length_weight in ((length[0], 1 - length[2]), (length[1], length[2])):
            for bulk_index, bulk_weight in ((bulk[0], 1 - bulk[2]), (bulk[1], bulk[2])):
                for drain_index, drain_weight in ((drain[0], 1 - drain[2]), (drain[1], drain[2])):
                    nodes.append(length_index * length_stride + finger * finger_stride
                                 + bulk_index * bulk_stride + drain_index)
                    weights.append(length_weight * bulk_weight * drain_weight)
        return point, finger, nodes, weights

    def _point(self, nodes, below, fractions, weights, finger, geometric) -> OperatingPoint:
        count = len(QUANTITIES)
        packed = self._packed[nodes + nodes, below + [index + 1 for index in below]]
        lower = packed[:len(nodes)]
        step = np.array(fractions)[:, None]
        interpolated = lower + step * (packed[len(nodes):] - lower)
        logs = interpolated[:, count:]
        linear = interpolated[:, :count]
        values = np.where(np.isnan(logs), linear, np.exp(logs))

        weight = np.array(weights)
        combined = weight @ values
        if geometric:
            # at a fixed VGS the current changes exponentially with VSB and L
            logarithmic = weight @ logs
            combined = np.where(np.isnan(logarithmic), combined, np.exp(logarithmic))

        axis = self._vgs
        vgs = sum(share * (axis[index] + fraction * (axis[index + 1] - axis[index]))
                  for share, index, fraction in zip(weights, below, fractions))
        width = self._fingers[finger]
        figures = dict(zip(QUANTITIES, (value / width for value in combined.tolist())))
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
        target = math.log(density * self._fingers[finger])

        below, fractions = [], []
        for node in nodes:
            rows, low, high = self._log_id[node], self._low[node], self._high[node]
            if not (high > low and rows[low] <= target <= rows[high]):
                width = self._fingers[finger]
                reach = (f"{math.exp(rows[low]) / width:.3g} to {math.exp(rows[high]) / width:.3g} A/um"
                         if high > low else "no rising range")
                raise self._fail(f"density {density:.4g} A/um is outside the rising range of ID at the table node "
                                 f"{self._describe(node)} ({reach})", *point)
            index = min(max(bisect_right(rows, target, low, high + 1) - 1, low), high - 1)
            below.append(index)
            fractions.append((target - rows[index]) / (rows[index + 1] - rows[index]))
        return self._point(nodes, below, fractions, weights, finger, geometric=False)

    def at_vgs(self, finger_um, length_um, vgs, vds, vsb) -> OperatingPoint:
        point, finger, nodes, weights = self._nodes(finger_um, length_um, vds, vsb)
        if not _finite(vgs):
            raise self._fail(f"VGS must be a finite number, got {vgs!r}", *point)
        index, _, fraction = self._bracket(self._vgs, vgs, "VGS", "V", point)
        count = len(nodes)
        return self._point(nodes, [index] * count, [fraction] * count, weights, finger, geometric=True)

    def _describe(self, node) -> str:
        length, rest = divmod(int(node), self._strides[0])
        rest %= self._strides[1]
        bulk, drain = divmod(rest, self._strides[2])
        return f"L {self._lengths[length]:g} um, VSB {self._vsb[bulk]:g} V, VDS {self._vds[drain]:g} V"


def _finite(value) -> bool:
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool) \
        and math.isfinite(value)


def _ratio(numerator: float, denominator: float) -> float:
    if denominator == 0:
        return math.nan if numerator == 0 else math.copysign(math.inf, numerator)
    return numerator / denominator


def _rising_windows(log_id: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    rising = np.isfinite(log_id[..., :-1]) & (np.diff(log_id, axis=-1) > 0)
    low = np.zeros(log_id.shape[:-1], dtype=np.intp)
    high = np.full(log_id.shape[:-1], log_id.shape[-1] - 1, dtype=np.intp)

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


def table_path(device: str, corner, folder=DEFAULT_FOLDER) -> Path:
    corner_name = corner.name if isinstance(corner, Corner) else corner
    if not isinstance(corner_name, str) or not corner_name:
        raise TableError(f"corner must be a name or a Corner, got {corner!r}")
    path = Path(folder) / table_name(device_model(device), corner_name)
    if not path.is_file():
        raise TableError(f"no gm/ID table for {device} at corner {corner_name}: {path} not found "
                         f"(run bladesizer gmid)")
    return path


def load_table(device: str, corner, folder=DEFAULT_FOLDER) -> Table:
    path = table_path(device, corner, folder)
    table = Table.load(path)
    corner_name = corner.name if isinstance(corner, Corner) else corner
    if table.device != device_model(device) or table.corner != corner_name:
        raise TableError(f"{path}: holds {table.device} at corner {table.corner}, "
                         f"expected {device_model(device)} at {corner_name}")
    if isinstance(corner, Corner) and (table.process != corner.process or table.temp != corner.temp):
        raise TableError(f"{path}: was built at {table.process} and {table.temp:g} C, but corner {corner_name} "
                         f"is {corner.process} at {corner.temp:g} C (run bladesizer gmid)")
    return table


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

    def report(path, model, corner, grid):
        counts = " x ".join(str(count) for count in grid.shape)
        print(f"{path}: {model} at {corner.name} ({corner.process}, {corner.temp:g} C), "
              f"L x finger x VSB x VDS x VGS = {counts}", flush=True)

    # the sizing solver's crossings, beside the corners of the limits file
    crossings = []
    if not arguments.no_crossings:
        from .sizing.pga import crossing_corners
        crossings = crossing_corners(Path.cwd())

    started = time.monotonic()
    written = build(arguments.limits, arguments.out, arguments.corner, arguments.device, grid, arguments.jobs,
                    dtype=np.float32 if arguments.float32 else np.float64, report=report, crossings=crossings)
    print(f"{len(written)} tables in {time.monotonic() - started:.0f} s")
    return written
