import argparse
import itertools
import math
import signal
import sys
from dataclasses import dataclass
from pathlib import Path

from ..kit import KitError
from . import pga

# the first three variables of Ota.bounds() set the supply current, the rest leave it alone
CURRENTS = 3
BOUND = 300_000


@dataclass(frozen=True)
class Level:
    """Settings of the current variables that draw the same nominal supply current."""
    fingers: int
    settings: tuple


@dataclass
class Sweep:
    """Progress of a grid sweep, swept counting the points of the level in hand."""
    bound: int
    levels: tuple
    evaluations: int = 0
    points: int = 0
    idle: int = 0
    swept: int = 0
    finished: int = 0
    stopped: bool = False
    interrupted: bool = False
    vector: tuple | None = None
    choice: object = None
    area: float | None = None
    fingers: int | None = None

    @property
    def current(self) -> Level | None:
        """The level being swept when the sweep ended, or None after the last."""
        return self.levels[self.finished] if self.finished < len(self.levels) else None


def count(bounds) -> int:
    """Grid points of inclusive whole-number bounds."""
    return math.prod(high - low + 1 for low, high in bounds)


def steps(bounds) -> list:
    return [range(low, high + 1) for low, high in bounds]


def levels(ota) -> tuple:
    """Current levels in ascending order of nominal supply current, each level's
    settings in ascending order of their values."""
    bounds = ota.bounds()
    fixed = tuple(low for low, _ in bounds[CURRENTS:])
    found = {}
    for setting in itertools.product(*steps(bounds[:CURRENTS])):
        fingers = ota.supply_fingers(ota.choice(setting + fixed))
        found.setdefault(fingers, []).append(setting)
    return tuple(Level(fingers, tuple(found[fingers])) for fingers in sorted(found))


def points_through(ota, fingers: int, found=None) -> int:
    """Grid points in every level up to and including the one of fingers."""
    settings = sum(len(level.settings) for level in (found or levels(ota)) if level.fingers <= fingers)
    return settings * count(ota.bounds()[CURRENTS:])


def feasible(rows: dict) -> bool:
    return all(short == 0 for short, *_ in rows.values())


def sweep(ota, bound: int = BOUND) -> Sweep:
    """Least-area feasible point of the lowest current level that holds one.

    A point is started only while all its corners fit under the bound, so the
    count of corner evaluations never passes it."""
    if bound < 0:
        raise KitError(f"the grid's bound must be a count of at least 0, got {bound}")
    corners = len(ota.corners)
    if corners < 1:
        raise KitError("the model has no corners to evaluate")
    bounds = ota.bounds()
    rest = steps(bounds[CURRENTS:])
    result = Sweep(bound, levels(ota))
    start = ota.evaluations
    try:
        _sweep(ota, bound, corners, rest, result, start)
    except KeyboardInterrupt:
        # a run stopped by hand still reports what it counted
        result.interrupted = True
    result.evaluations = ota.evaluations - start
    return result


def _sweep(ota, bound: int, corners: int, rest: list, result: Sweep, start: int) -> None:
    for level in result.levels:
        best = None
        result.swept = 0
        for setting in level.settings:
            for others in itertools.product(*rest):
                if ota.evaluations - start + corners > bound:
                    result.stopped = True
                    return
                vector = setting + others
                choice = ota.choice(vector)
                before = ota.evaluations
                rows = ota.shortfalls(choice)
                result.points += 1
                result.swept += 1
                if ota.evaluations == before:
                    result.idle += 1
                if feasible(rows):
                    area = ota.area(choice)
                    if best is None or area < best[0]:
                        best = (area, vector, choice)
        result.finished += 1
        if best:
            result.area, result.vector, result.choice = best
            result.fingers = level.fingers
            return


def sweep_lines(result: Sweep, size: int) -> list:
    """Report of a sweep whose levels hold size points for each setting of the currents."""
    lines = [
        f"  bound                {result.bound} corner evaluations",
        f"  model evaluations    {result.evaluations}",
        f"  points swept         {result.points}, {result.idle} of them with no corner evaluation",
        f"  levels finished      {result.finished} of {len(result.levels)}",
    ]
    if result.vector is not None:
        lines += [
            f"  first feasible level finished, at {result.fingers} reference fingers",
            f"  choice               {list(result.vector)}",
            f"                       {result.choice}",
            f"  area                 {result.area:.1f} um2",
        ]
    elif (result.stopped or result.interrupted) and result.current:
        level = result.current
        cause = "stopped at its bound" if result.stopped else "was interrupted"
        lines += [
            f"  first feasible level not finished: the sweep {cause} in level {result.finished + 1} "
            f"({level.fingers} reference fingers) after {result.swept} of its {len(level.settings) * size} points",
            f"  The grid did not finish {'within its bound' if result.stopped else 'before it was interrupted'}, "
            "so it reports no choice.",
        ]
    else:
        lines.append("  every level was swept and no point of the grid meets every row, so it reports no choice")
    return lines


# the solver

def assemble(root: Path, tables_folder=None) -> tuple:
    """The OTA's model as `size` builds it, with the count of ngspice runs for the passives."""
    root = Path(root)
    ota, runs = pga.assemble(root, tables_folder, workers=1, runs=root / "build" / "bench" / pga.BLOCK)
    return ota, runs, pga._table(ota.settings, "search")


def supply_lines(ota, choice) -> list:
    idd = ", ".join(f"{name} {ota.evaluate(choice, name).figures['idd_na']:.1f} nA" for name in ota.corners)
    missed = pga.infeasible(ota, choice)
    lines = [
        f"  supply               {ota.supply_fingers(choice)} reference fingers, idd {idd}",
        f"  area                 {ota.area(choice):.1f} um2",
        f"  rows                 {'every row met' if not missed else 'misses ' + str(len(missed))}",
    ]
    return lines + [f"    {line}" for line in missed]


def vector_of(ota, choice) -> list:
    """Whole-number variables of a choice, as Ota.bounds() orders them."""
    slots, lengths = ota.slots, ota.lengths
    return [
        choice.ctail // slots["cmfb_tail"], choice.ratio, choice.sink // slots["sink"],
        lengths["pair"].index(choice.pair_length), choice.pair_fingers,
        lengths["load"].index(choice.load_length), choice.diode_fingers,
        lengths["second"].index(choice.second_length), choice.second_fingers,
        lengths["cmfb_pair"].index(choice.cmfb_length), choice.cmfb_fingers,
        round(2 * choice.miller_um), choice.segments,
    ]


def bench(root: Path, bound: int, tables_folder=None, out=print) -> None:
    ota, runs, search = assemble(root, tables_folder)
    bounds = ota.bounds()
    found = levels(ota)
    out(f"sizing benchmark of {pga.CELL}: {len(bounds)} variables, corners {', '.join(ota.corners)}")
    out(f"full grid: {' x '.join(str(high - low + 1) for low, high in bounds)} = {count(bounds)} points "
        f"in {len(found)} current levels")

    # solver
    seed, iterations, population = (pga._whole(search, key) for key in ("seed", "iterations", "population"))
    choice = pga.search(ota, seed, iterations, population)
    solver = ota.evaluations
    fingers = ota.supply_fingers(choice)
    lines = [
        "",
        f"solver: differential evolution, seed {seed}, {iterations} iterations, population {population}",
        f"  model evaluations    {solver}",
        f"  ngspice runs         {runs} (the passives, one a corner)",
        f"  choice               {vector_of(ota, choice)}",
        f"                       {choice}",
        *supply_lines(ota, choice),
    ]
    out("\n".join(lines))

    # plain grid
    result = sweep(ota, bound)
    lines = ["", "plain grid: current levels in ascending order, every other variable swept in full",
             *sweep_lines(result, count(bounds[CURRENTS:])), f"  ngspice runs         {runs} (the same passives)"]
    if result.vector is not None:
        lines += [*supply_lines(ota, result.choice),
                  f"  same supply current  {'yes' if result.fingers == fingers else 'no'} "
                  f"({result.fingers} against the solver's {fingers} reference fingers)"]

    # least sweep behind the solver's figures
    through = points_through(ota, fingers, found)
    most = through * len(ota.corners)
    settings = sum(len(level.settings) for level in found if level.fingers <= fingers)
    lines += [
        "",
        f"to establish the solver's figures the grid must sweep every level up to {fingers} reference fingers",
        f"  current settings     {settings} of {count(bounds[:CURRENTS])}",
        f"  grid points          {through}",
        f"  corner evaluations   at most {most} ({len(ota.corners)} corners a point)",
        f"  ratio to the solver  {most / solver:.4g}" if solver else "  ratio to the solver  none, the solver ran no evaluation",
    ]
    if result.stopped:
        lines.append(f"The grid did not finish within its bound of {bound} corner evaluations.")
    elif result.interrupted:
        lines.append(f"The grid was interrupted after {result.evaluations} corner evaluations and did not finish.")
    out("\n".join(lines))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m bladesizer.sizing.bench",
        description="Count the OTA solver's model evaluations against a plain grid sweep of the same variables.",
    )
    parser.add_argument("--bound", type=int, default=BOUND, metavar="N",
                        help=f"most corner evaluations of the grid sweep (default {BOUND})")
    parser.add_argument("--tables", type=Path, metavar="FOLDER", help="the device tables (default build/gmid)")
    arguments = parser.parse_args(argv)
    if arguments.bound < 0:
        parser.error(f"--bound must be at least 0, got {arguments.bound}")

    # a terminated run reports the grid's count so far, as after ctrl-c
    previous = signal.signal(signal.SIGTERM, signal.default_int_handler)
    try:
        bench(Path.cwd(), arguments.bound, arguments.tables, out=lambda text: print(text, flush=True))
    except KitError as error:
        print(f"bench-sizing: error: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
