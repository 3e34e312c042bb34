import argparse
import importlib
import sys
from pathlib import Path

from .kit import KitError


def _module(name: str):
    # import on demand, so that each command works while the other module is absent
    try:
        return importlib.import_module(f"bladesizer.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"bladesizer.{name}":
            raise
        raise KitError(f"bladesizer.{name} is missing from this tree") from None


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
    check = commands.add_parser("check", help="run the own checks of a cell's netlist and layout")
    check.add_argument("block", metavar="BLOCK")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    try:
        if arguments.command == "netlist":
            _module("netlist").write(arguments.block, root)
        elif arguments.command == "draw":
            _module("layout").draw(arguments.block, root)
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
