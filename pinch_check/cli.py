import argparse
import sys
from pathlib import Path

from pinch_check import bjt, rows_deck, ties
from pinch_check.library import InputError, load_library


def parser():
    command = argparse.ArgumentParser(prog="pinch-check",
                                      description="Row rules, connection rules and the bipolar audit of IHP SG13G2 cell libraries.")
    parts = command.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for name, deck in (("rows", "row deck"), ("ties", "connection deck")):
        part = parts.add_parser(name, help=f"run the {deck} on a cell, a row or a block")
        part.add_argument("gds", metavar="GDS", nargs="+", help="layouts to check, judged in one KLayout run")
        part.add_argument("--library", metavar="TOML", default="pinch.toml",
                          help="library description (default: pinch.toml in the working folder)")
        part.add_argument("--lef", metavar="FILE", nargs="+", action="extend", default=[],
                          help="LEF files beside the library's")
        part.add_argument("--top", metavar="CELL", help="top cell, where the one GDS has several")
        part.add_argument("--out", metavar="DIR",
                          help=f"output folder (default: build/pinch-check/{name}/<GDS stem>); with several GDS, "
                               f"the folder that holds one folder a GDS (default: build/pinch-check/{name})")
        part.add_argument("--limits", metavar="TOML", default=rows_deck.LIMITS, type=Path,
                          help="limits file (default: the package's limits.toml)")
        if name == "ties":
            part.add_argument("--routed", action="store_true",
                              help="the layouts are wired (a block or a wired row), so TIE.b, TIE.c and ANT.a run")
    audit = parts.add_parser("bjt", help="audit the npn devices of a layout, netlists or both")
    audit.add_argument("--gds", metavar="GDS", nargs="+", default=[],
                       help="layouts whose npn devices are judged, every top cell; several run the deck once")
    audit.add_argument("--top", metavar="CELL", help="judge this cell of the GDS alone")
    audit.add_argument("--netlist", metavar="FILE", nargs="+", action="extend", default=[],
                       help="netlists in the kit's syntax, read together")
    audit.add_argument("--out", metavar="DIR",
                       help="output folder (default: build/pinch-check/bjt/<GDS or first netlist stem>); with "
                            "several GDS, the folder that holds one folder a GDS (default: build/pinch-check/bjt)")
    audit.add_argument("--jobs", metavar="N", type=int, default=1,
                       help="runs of the kit's LVS at a time, one thread each (default: 1)")
    audit.add_argument("--table", metavar="TOML", default=bjt.TABLE, type=Path,
                       help="allowed table (default: the package's bjt.toml)")
    return command


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "bjt":
        try:
            if arguments.jobs < 1:
                raise InputError(f"--jobs {arguments.jobs}: at least one run at a time")
            if len(arguments.gds) > 1:
                if arguments.netlist or arguments.top:
                    raise InputError("--netlist and --top go with one GDS, and "
                                     f"{len(arguments.gds)} are given")
                return bjt.run_batch(arguments.gds, arguments.out, arguments.table, arguments.jobs)
            gds = arguments.gds[0] if arguments.gds else None
            return bjt.run(gds, arguments.netlist, arguments.top, arguments.out, arguments.table, arguments.jobs)
        except InputError as error:
            print(f"pinch-check: {error}", file=sys.stderr)
            return 2
    try:
        library = load_library(arguments.library)
        options = (library, arguments.lef, arguments.top, arguments.out, arguments.limits)
        if arguments.command == "ties":
            if len(arguments.gds) == 1:
                return ties.run(arguments.gds[0], *options, routed=arguments.routed)
            return ties.run_batch(arguments.gds, *options, routed=arguments.routed)
        if len(arguments.gds) == 1:
            return rows_deck.run(arguments.gds[0], *options)
        return rows_deck.run_batch(arguments.gds, *options)
    except InputError as error:
        print(f"pinch-check: {error}", file=sys.stderr)
        return 2
