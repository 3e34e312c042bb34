import argparse
import importlib
import sys
from pathlib import Path

from .kit import CROSSINGS, KitError


def _module(name: str):
    # import on demand, so that each command works while the other module is absent
    try:
        return importlib.import_module(f"bladesizer.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"bladesizer.{name}":
            raise
        raise KitError(f"bladesizer.{name} is missing from this tree") from None


def _values(text: str) -> tuple:
    try:
        return tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected numbers separated by commas, got {text!r}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="bladesizer",
        description="Size, netlist and draw sub-microampere analog blocks on IHP SG13G2.",
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    netlist = commands.add_parser("netlist", help="write a block's netlists under blocks/BLOCK/")
    netlist.add_argument("block", metavar="BLOCK")
    draw = commands.add_parser("draw", help="draw a block's layout")
    draw.add_argument("block", metavar="BLOCK")
    size = commands.add_parser("size", help="size a block from its specification table and device tables into sizing.json")
    size.add_argument("block", metavar="BLOCK")
    size.add_argument("--tables", type=Path, metavar="FOLDER", help="the device tables (default build/gmid)")
    check = commands.add_parser("check", help="run the own checks of a cell's netlist and layout")
    check.add_argument("block", metavar="BLOCK")
    characterise = commands.add_parser("characterise", help="simulate a cell at every corner against its sizing's predictions")
    characterise.add_argument("block", metavar="BLOCK")
    characterise.add_argument("--sizing", type=Path, help=argparse.SUPPRESS)
    characterise.add_argument("--crossings", type=Path, metavar="FILE",
                              help="crossings in place of the project's, for pga_swres (e.g. signoff/crossings_passives.toml)")
    views = commands.add_parser("views", help="write a block's symbol, LEF abstract and Verilog-A model")
    views.add_argument("block", metavar="BLOCK")
    views.add_argument("--out", type=Path, metavar="FOLDER", help="default blocks/BLOCK")
    datasheet = commands.add_parser("datasheet", help="write a block's datasheet from a signoff run's report")
    datasheet.add_argument("block", metavar="BLOCK")
    datasheet.add_argument("--report", type=Path, default=Path("build/signoff/pga"), metavar="FOLDER",
                           help="the signoff run's folder, with report.json (default build/signoff/pga)")
    datasheet.add_argument("--run", required=True, metavar="TEXT",
                           help="the run that made the report, as the datasheet names it (e.g. \"CI's run of commit 1a2b3c4\")")
    extract = commands.add_parser("extract", help="estimate a drawn cell's wiring capacitance, net by net")
    extract.add_argument("block", metavar="BLOCK")
    extract.add_argument("--compare", type=Path, metavar="REPORT",
                         help="a signoff report.json whose BLOCK.wiring_fF the total is compared with")
    gmid = commands.add_parser("gmid", help="build the device tables of the kit's lv transistors under build/gmid")
    gmid.add_argument("--limits", type=Path, default=Path("signoff/pga.limits.toml"), metavar="FILE",
                      help="specification table whose [[corner]] tables are built (default signoff/pga.limits.toml)")
    gmid.add_argument("--corner", action="append", metavar="NAME", help="build this corner only (repeatable)")
    gmid.add_argument("--device", action="append", choices=("nmos", "pmos"), help="build this device only (repeatable)")
    gmid.add_argument("--lengths", type=_values, metavar="LIST", help="channel lengths in um, comma-separated")
    gmid.add_argument("--widths", type=_values, metavar="LIST", help="finger widths in um, comma-separated")
    gmid.add_argument("--vds", type=_values, metavar="LIST", help="drain-source voltages in V, comma-separated")
    gmid.add_argument("--vsb", type=_values, metavar="LIST", help="source-bulk voltages in V, comma-separated")
    gmid.add_argument("--vgs-step", type=float, metavar="V", help="gate sweep step in V (default 0.01)")
    gmid.add_argument("--crossings", type=Path, default=CROSSINGS, metavar="FILE",
                      help=f"the project's crossings, tabulated beside the corners (default {CROSSINGS})")
    gmid.add_argument("--no-crossings", action="store_true", help="leave out the crossings")
    gmid.add_argument("--out", type=Path, default=Path("build/gmid"), metavar="FOLDER", help="default build/gmid")
    gmid.add_argument("-j", "--jobs", type=int, metavar="N", help="parallel ngspice runs (default: one a core)")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    try:
        if arguments.command == "netlist":
            _module("netlist").write(arguments.block, root)
        elif arguments.command == "size":
            if arguments.block != "pga":
                raise KitError(f"no solver for block {arguments.block!r}, known blocks: pga")
            _, lines, evaluations, runs = _module("sizing.pga").size(root, arguments.tables)
            print("\n".join(lines))
            print(f"wrote blocks/pga/sizing.json after {evaluations} model evaluations and {runs} ngspice runs")
            _, lines, runs = _module("sizing.network").size(root)
            print("\n".join(lines))
            print(f"wrote blocks/pga/network.json after {runs} ngspice runs")
        elif arguments.command == "gmid":
            _module("gmid").command(arguments)
        elif arguments.command == "draw":
            _module("layout").draw(arguments.block, root)
        elif arguments.command == "views":
            for path in _module("views").write(arguments.block, root, arguments.out):
                print(f"wrote {path}")
        elif arguments.command == "datasheet":
            for path in _module("views.datasheet").write(arguments.block, root, arguments.report, arguments.run):
                print(f"wrote {path}")
        elif arguments.command == "extract":
            print(_module("extract").extract(arguments.block, root, arguments.compare).text())
        elif arguments.command == "characterise":
            report = _module("characterise").characterise(arguments.block, root, sizing=arguments.sizing,
                                                          crossings_path=arguments.crossings)
            print(report.text())
            if not report.passed:
                return 1
        else:
            results = _module("checks").run(arguments.block, root)
            for result in results:
                print(result.report(arguments.block))
            if not all(result.passed for result in results):
                return 1
    except KitError as error:
        print(f"bladesizer: error: {error}", file=sys.stderr)
        return 1
    return 0
