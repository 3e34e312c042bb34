import math
import os
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path


class KitError(Exception):
    """A clear, user-facing failure of bladesizer."""


DEFAULT_PDK_ROOT = "/opt/pdk"

# the project's crossings of the specification's ranges, from its root
CROSSINGS = Path("signoff/crossings.toml")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

KITS = {
    "ihp-sg13g2": {
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "models": "libs.tech/ngspice/models",
        "klayout": "libs.tech/klayout",
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
        "vdd": 1.2,
    },
}


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path

    @property
    def facts(self) -> dict:
        return KITS[self.name]

    @property
    def folder(self) -> Path:
        return _existing(self.pdk_root / self.name, f"kit folder of {self.name}")

    @property
    def spiceinit(self) -> Path:
        return _existing(self.folder / self.facts["spiceinit"], "ngspice .spiceinit")

    @property
    def models(self) -> Path:
        return _existing(self.folder / self.facts["models"], "ngspice models folder")

    @property
    def klayout_tech(self) -> Path:
        return _existing(self.folder / self.facts["klayout"], "KLayout tech folder")

    @property
    def nmos(self) -> str:
        return self.facts["nmos"]

    @property
    def pmos(self) -> str:
        return self.facts["pmos"]

    @property
    def vdd(self) -> float:
        return self.facts["vdd"]


def _existing(path: Path, what: str) -> Path:
    if not path.exists():
        raise KitError(f"{what} not found: {path} (check PDK_ROOT)")
    return path


def kit(name: str) -> Kit:
    if not isinstance(name, str) or name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r}, known kits: {known}")
    pdk_root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    return Kit(name, Path(pdk_root))


def _number(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _text(value: float) -> str:
    return f"{value:.12g}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str | None = None
    params: tuple[tuple[str, float], ...] = ()

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise KitError(f"corner name must be a non-empty string, got {self.name!r}")
        if self.process not in PROCESSES:
            raise KitError(f"unknown process {self.process!r}, expected one of {', '.join(PROCESSES)}")
        for key, value in (("res", self.res), ("cap", self.cap), ("hbt", "typ" if self.hbt is None else self.hbt)):
            if value not in PASSIVE_CORNERS:
                raise KitError(f"unknown {key} corner {value!r}, expected one of {', '.join(PASSIVE_CORNERS)}")
        for key in ("vdd", "temp"):
            value = getattr(self, key)
            if not _number(value):
                raise KitError(f"{key} must be a finite number, got {value!r}")
        if self.vdd <= 0:
            raise KitError(f"vdd must be positive, got {self.vdd!r}")

        # a table gives params as a TOML table; keep it as pairs so the corner stays hashable
        if isinstance(self.params, dict):
            pairs = tuple(self.params.items())
        elif isinstance(self.params, tuple) and all(isinstance(pair, tuple) and len(pair) == 2 for pair in self.params):
            pairs = self.params
        else:
            raise KitError(f"params must be a table of numbers, got {self.params!r}")
        for name, value in pairs:
            if not isinstance(name, str) or not name.isidentifier():
                raise KitError(f"parameter name {name!r} is not a plain identifier")
            if not _number(value):
                raise KitError(f"parameter {name} must be a finite number, got {value!r}")
        object.__setattr__(self, "params", pairs)

    def model_lines(self) -> list[str]:
        return [
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
        ] + ([f".lib cornerHBT.lib hbt_{self.hbt}"] if self.hbt else [])

    @property
    def temp_line(self) -> str:
        return f".temp {_text(self.temp)}"

    @property
    def vdd_line(self) -> str:
        return f".param vdd={_text(self.vdd)}"

    def param_lines(self) -> list[str]:
        return [f".param {name}={_text(value)}" for name, value in self.params]


def _read(path) -> dict:
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not a TOML file ({error})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from None


def _corners(table: dict, path, kind: str = "corner") -> list[Corner]:
    rows = table.get(kind)
    if not rows:
        raise KitError(f"{path}: no [[{kind}]] tables")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise KitError(f"{path}: '{kind}' must be an array of tables ([[{kind}]])")

    result = []
    for index, row in enumerate(rows, start=1):
        label = row.get("name", f"#{index}")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in row]
        if missing:
            raise KitError(f"{path}: {kind} {label} has no {', '.join(missing)}")
        unknown = sorted(set(row) - {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"})
        if unknown:
            raise KitError(f"{path}: {kind} {label} has unknown keys {', '.join(unknown)}")
        try:
            result.append(Corner(**row))
        except KitError as error:
            raise KitError(f"{path}: {kind} {label}: {error}") from None

    names = [corner.name for corner in result]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{path}: {kind} names repeat: {', '.join(repeated)}")
    return result


def limits(limits_path) -> dict:
    table = _read(limits_path)
    if "kit" not in table:
        raise KitError(f"{limits_path}: no 'kit' key")
    try:
        kit(table["kit"])
    except KitError as error:
        raise KitError(f"{limits_path}: {error}") from None
    _corners(table, limits_path)
    return table


def corners(limits_path) -> list[Corner]:
    return _corners(limits(limits_path), limits_path)


def crossings(path) -> list[Corner]:
    """The project's crossings of the specification's ranges, [[crossing]] tables
    in the form of the limits files' [[corner]] tables."""
    table = _read(path)
    unknown = sorted(set(table) - {"crossing"})
    if unknown:
        raise KitError(f"{path}: unknown keys {', '.join(unknown)}, expected [[crossing]] tables")
    return _corners(table, path, "crossing")
