import json
import math
import os
import re
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from .kit import CROSSINGS, Corner, KitError, corners, crossings, kit, limits
from .netlist import CELLS, netlist_path, read_subcircuit
from .netlist import read_sizing as sizing_file
from .spice import corner_header, run_many

TOLERANCE = 0.10

# limits file, bench folder and the OTA's instance in every bench
SETUPS = {
    "pga_ota": ("signoff/pga.limits.toml", "benches/pga", "x0"),
}

# the bench that prints each figure
FIGURES = {
    "idd_na": "ota",
    "dc_gain_db": "ota",
    "ugf_khz": "ota_loop",
    "pm_deg": "ota_loop",
    "noise_uvrms": "ota_noise",
    "vocm_mv": "ota_loop",
}

# figures compared as a difference in their own unit, the others as a ratio
DIFFERENCES = {"dc_gain_db": "dB", "pm_deg": "deg", "vocm_mv": "mV"}

# what a bench prints when its operating point failed or moved
FAILED = {
    "ota": ("idd_na", 1e6),
    "ota_loop": ("vocm_mv", 1000),
    "ota_noise": ("noise_uvrms", 1e6),
}

# what the loop bench prints for an unstable loop or one without a crossing
UNSTABLE = {"pm_deg": -180, "ugf_khz": 0}

BENCHES = ("ota", "ota_loop", "ota_noise")
BRANCH = "branch_na."
UNIT = re.compile(r"_\d+$")


@dataclass(frozen=True)
class Prediction:
    figures: dict
    branches: dict


@dataclass(frozen=True)
class Branch:
    corner: str
    name: str
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        return self.simulated / self.predicted - 1

    @property
    def passed(self) -> bool:
        return abs(self.simulated - self.predicted) <= TOLERANCE * self.predicted

    def line(self) -> str:
        return f"{self.name} at {self.corner} {100 * self.error:+.1f} %"


@dataclass(frozen=True)
class Verdict:
    branches: tuple

    @property
    def failed(self) -> list:
        return [branch for branch in self.branches if not branch.passed]

    @property
    def passed(self) -> bool:
        return bool(self.branches) and not self.failed

    @property
    def worst(self) -> Branch:
        return max(self.branches, key=lambda branch: (abs(branch.error), branch.corner, branch.name))

    def line(self, cell: str) -> str:
        count = len(self.branches)
        if self.passed:
            summary = f"all {count} within {100 * TOLERANCE:g} % of their predictions"
        else:
            summary = f"{len(self.failed)} of {count} more than {100 * TOLERANCE:g} % off their predictions"
        return f"{cell} branch currents: {'pass' if self.passed else 'FAIL'}, {summary}, worst {self.worst.line()}"


def verdict(branches) -> Verdict:
    branches = tuple(branches)
    if not branches:
        raise KitError("no branch current to compare")
    return Verdict(branches)


# sizing.json

def _positive(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _finite(value) -> bool:
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _same_names(wanted, found, missing, extra) -> None:
    """Fails with missing(names) for what wanted has and found lacks, and with
    extra(names) for what found has and wanted lacks."""
    absent = [name for name in wanted if name not in found]
    if absent:
        raise KitError(missing(", ".join(absent)))
    unknown = [name for name in found if name not in wanted]
    if unknown:
        raise KitError(extra(", ".join(unknown)))


def read_sizing(path, cell: str, corner_names, crossing_names=()) -> dict:
    path = Path(path)
    data = sizing_file(path, cell)
    entries = {}
    for part, names, kind, source in (("predicted", corner_names, "corner", "the limits file"),
                                      ("crossings", crossing_names, "crossing", "the crossings file")):
        predicted = data.get(part, {} if part == "crossings" and not names else None)
        if not isinstance(predicted, dict):
            raise KitError(f"{path}: no '{part}' object")
        _same_names(names, predicted, lambda found: f"{path}: no prediction for {kind} {found}",
                    lambda found: f"{path}: predicts {kind} {found}, which {source} does not have")
        entries.update({name: (f"{path}: {part}.{name}", predicted[name]) for name in names})

    result = {}
    for name, (where, entry) in entries.items():
        if not isinstance(entry, dict):
            raise KitError(f"{where} is not an object")
        figures = entry.get("figures")
        branches = entry.get("branches_na")
        if not isinstance(figures, dict):
            raise KitError(f"{where} has no 'figures' object")
        if not isinstance(branches, dict) or not branches:
            raise KitError(f"{where} has no 'branches_na' object")

        _same_names(FIGURES, figures, lambda found: f"{where}.figures lacks {found}",
                    lambda found: f"{where}.figures has {found}, which no bench prints")
        for figure, value in figures.items():
            if figure in DIFFERENCES and not _finite(value):
                raise KitError(f"{where}.figures.{figure} must be a finite number, got {value!r}")
            if figure not in DIFFERENCES and not _positive(value):
                raise KitError(f"{where}.figures.{figure} must be a positive number, got {value!r}")
        for branch, value in branches.items():
            if not _positive(value):
                raise KitError(f"{where}.branches_na.{branch} must be a positive number, got {value!r}")
        result[name] = Prediction(dict(figures), dict(branches))
    return result


# branch currents

def transistors(subcircuit, pdk=None) -> list:
    pdk = pdk or kit("ihp-sg13g2")
    found = [device for device in subcircuit.devices if device.model in (pdk.nmos, pdk.pmos)]
    if not found:
        raise KitError(f"{subcircuit.name} holds no transistor")
    return found


def branch_of(device_name: str) -> str:
    return UNIT.sub("", device_name)


def branch_lines(devices, instance: str = "x0") -> list[str]:
    # the kit wraps each PSP device as N<model> in a subcircuit of the model's
    # name. PSP's ids is positive in either direction, so it is signed by sdint,
    # which is -1 when the device conducts from its source terminal. Every
    # device has a vector of its own, so that a failed let never echoes the
    # value of the device before
    lines = []
    for device in devices:
        inner = f"@n.{instance}.{device.name}.n{device.model}"
        vector = f"branch_{device.name}"
        lines.append(f"let {vector} = {inner}[ids] * {inner}[sdint] * 1e9")
        lines.append(f'echo "{BRANCH}{device.name} = $&{vector}"')
    return lines


def add_branches(deck: str, lines) -> str:
    anchor = re.compile(r'^(\s*)echo "idd_na = \$&idd_na"\s*$', re.MULTILINE)
    found = anchor.findall(deck)
    if len(found) != 1:
        raise KitError(f"the ota bench must echo idd_na = $&idd_na once after its operating point, found {len(found)}")
    indent = found[0]
    block = "".join(f"\n{indent}{line}" for line in lines)
    return anchor.sub(lambda match: match.group(0) + block, deck)


def simulated_branches(figures: dict) -> dict:
    totals = {}
    for name, value in figures.items():
        if name.startswith(BRANCH):
            branch = branch_of(name[len(BRANCH):])
            totals[branch] = totals.get(branch, 0.0) + value
    return totals


def compare_branches(corner: str, predicted: dict, simulated: dict, order=None) -> list[Branch]:
    _same_names(predicted, simulated, lambda found: f"{corner}: branch {found} predicted but not simulated",
                lambda found: f"{corner}: branch {found} simulated but not predicted")
    names = order or list(predicted)
    return [Branch(corner, name, float(predicted[name]), float(simulated[name])) for name in names]


# decks

def _read(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: no such bench") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from None


def assemble(bench: str, corner: Corner, netlist: Path) -> str:
    title, _, body = bench.partition("\n")
    return f"{title}\n{corner_header(corner)}.include {Path(netlist).resolve()}\n{body}"


# the run

@dataclass
class Report:
    cell: str
    corners: list
    predictions: dict
    results: dict
    branches: dict
    verdict: Verdict

    @property
    def passed(self) -> bool:
        return self.verdict.passed

    def figure_rows(self, corner: str) -> list:
        rows = []
        for figure in FIGURES:
            predicted = self.predictions[corner].figures[figure]
            simulated = self.results[corner][figure]
            row = {"predicted": predicted, "simulated": simulated}
            if figure in DIFFERENCES:
                row["difference"] = simulated - predicted
            else:
                row["ratio"] = simulated / predicted
            if figure in UNSTABLE and simulated == UNSTABLE[figure]:
                row["note"] = "no stable unity crossing"
            rows.append((figure, row))
        return rows

    def text(self) -> str:
        lines = []
        for corner in self.corners:
            lines.append(f"{self.cell} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)")
            lines.append(f"  {'figure':<14}{'predicted':>11}{'simulated':>11}  compared")
            for figure, row in self.figure_rows(corner.name):
                if "difference" in row:
                    compared = f"{row['difference']:+.2f} {DIFFERENCES[figure]}"
                else:
                    compared = f"x {row['ratio']:.3f}"
                note = f"  {row['note']}" if "note" in row else ""
                lines.append(f"  {figure:<14}{row['predicted']:>11.4g}{row['simulated']:>11.4g}  {compared}{note}")
            lines.append("")
            lines.append(f"  {'branch (nA)':<14}{'predicted':>11}{'simulated':>11}  error")
            for branch in self.branches[corner.name]:
                mark = "" if branch.passed else "  off"
                lines.append(
                    f"  {branch.name:<14}{branch.predicted:>11.4g}{branch.simulated:>11.4g}  {100 * branch.error:+6.1f} %{mark}"
                )
            lines.append("")
        lines.append(self.verdict.line(self.cell))
        return "\n".join(lines)

    def data(self, sizing: Path, netlist: Path) -> dict:
        worst = self.verdict.worst
        return {
            "cell": self.cell,
            "sizing": str(sizing),
            "netlist": str(netlist),
            "tolerance": TOLERANCE,
            "passed": self.passed,
            "worst": {"corner": worst.corner, "branch": worst.name, "error": worst.error},
            "corners": {
                corner.name: {
                    "process": corner.process,
                    "vdd": corner.vdd,
                    "temp": corner.temp,
                    "figures": dict(self.figure_rows(corner.name)),
                    "branches_na": {
                        branch.name: {
                            "predicted": branch.predicted,
                            "simulated": branch.simulated,
                            "error": branch.error,
                            "passed": branch.passed,
                        }
                        for branch in self.branches[corner.name]
                    },
                }
                for corner in self.corners
            },
        }


def characterise(cell: str, root: Path, sizing=None, workers=None) -> Report:
    if cell not in SETUPS:
        raise KitError(f"cannot characterise {cell!r}, known cells: {', '.join(sorted(SETUPS))}")
    limits_name, bench_folder, instance = SETUPS[cell]
    root = Path(root)
    limits_path = root / limits_name
    pdk = kit(limits(limits_path)["kit"])
    corner_list = corners(limits_path)
    crossing_list = crossings(root / CROSSINGS)
    sizing = Path(sizing) if sizing else root / "blocks" / CELLS[cell][0] / "sizing.json"
    predictions = read_sizing(sizing, cell, [corner.name for corner in corner_list],
                              [corner.name for corner in crossing_list])
    corner_list += crossing_list

    # netlist and benches
    netlist = netlist_path(cell, root)
    found = transistors(read_subcircuit(netlist, cell), pdk)
    order = list(dict.fromkeys(branch_of(device.name) for device in found))
    benches = {name: _read(root / bench_folder / f"{name}.sp") for name in BENCHES}
    benches["ota"] = add_branches(benches["ota"], branch_lines(found, instance))

    # one run a corner and bench
    output = root / "build" / "char" / cell
    report_path = output / "report.json"
    report_path.unlink(missing_ok=True)
    jobs, keys = [], []
    for corner in corner_list:
        for name, text in benches.items():
            figures = [figure for figure, bench in FIGURES.items() if bench == name] + [FAILED[name][0]]
            jobs.append((assemble(text, corner, netlist), output / f"{corner.name}_{name}", figures))
            keys.append((corner.name, name))
    outcomes = run_many(jobs, workers=workers or os.cpu_count() or 1, kit=pdk)

    # failed operating points and missing branches
    results = {corner.name: {} for corner in corner_list}
    branches = {}
    for (corner, name), figures, job in zip(keys, outcomes, jobs):
        log = job[1] / "run.log"
        marker, value = FAILED[name]
        if figures[marker] == value:
            raise KitError(
                f"{corner}: the operating point of {bench_folder}/{name}.sp failed or moved ({marker} = {value:g}), see {log}"
            )
        results[corner].update({figure: figures[figure] for figure in FIGURES if FIGURES[figure] == name})
        if name == "ota":
            printed = {key[len(BRANCH):] for key in figures if key.startswith(BRANCH)}
            silent = [device.name for device in found if device.name not in printed]
            if silent:
                raise KitError(f"{corner}: no branch current printed for {', '.join(silent)}, see {log}")
            simulated = simulated_branches(figures)
            branches[corner] = compare_branches(corner, predictions[corner].branches, simulated, order)

    checked = verdict(branch for corner in corner_list for branch in branches[corner.name])
    report = Report(cell, corner_list, predictions, results, branches, checked)
    output.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report.data(sizing, netlist), indent=2) + "\n")
    return report
