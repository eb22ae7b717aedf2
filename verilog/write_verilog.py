import argparse
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

# Each specify delay is the entry of the unconditioned arc at this row
# (input slew) and column (load) of the typical Liberty's tables.
SPECIFY_ENTRY = (1, 1)
CELLS = Path(__file__).resolve().parents[1] / "characterise" / "cells.toml"


class VerilogError(Exception):
    pass


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no Liberty")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise VerilogError(f"{path}: cannot parse Liberty ({error})")


def unquote(value):
    return str(value).strip('"')


def table_entry(group, name, source):
    found = group.get_groups(name)
    if len(found) != 1:
        raise VerilogError(f"{source}: timing of {unquote(group['related_pin'])} has {len(found)} {name} tables")
    values = found[0].get_array("values")
    row, column = SPECIFY_ENTRY
    return float(values[row][column])


def verilog_expression(function):
    if not re.fullmatch(r"[A-Za-z_0-9!&|() ]+", function):
        raise VerilogError(f"function {function!r} has operators this writer does not know")
    return function.replace("!", "~")


def module(cell, about, source):
    name = cell.args[0]
    pins = [(pin.args[0], unquote(pin["direction"]), pin) for pin in cell.get_groups("pin")]
    lines = [f"// {about}", f"// Written by verilog/write_verilog.py from {source.name}; do not edit.",
             "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(p for p, _, _ in pins)});"]
    for pin, direction, _ in pins:
        lines.append(f"  {direction} {pin};")
    paths = []
    for pin, direction, group in pins:
        if direction != "output":
            continue
        function = group.get("function")
        if function is None:
            raise VerilogError(f"{source}: output {pin} of {name} has no function")
        function = unquote(function)
        if function in ("0", "1"):
            lines.append(f"  buf ({pin}, 1'b{function});")
            continue
        lines.append(f"  wire {pin}_function;")
        lines.append(f"  assign {pin}_function = {verilog_expression(function)};")
        lines.append(f"  buf ({pin}, {pin}_function);")
        for timing in group.get_groups("timing"):
            if timing.get("when") is not None:
                continue
            related = unquote(timing["related_pin"])
            rise = table_entry(timing, "cell_rise", source)
            fall = table_entry(timing, "cell_fall", source)
            paths.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
    if paths:
        lines += ["  specify", *paths, "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Verilog model of each cell from the typical Liberty.")
    parser.add_argument("liberty", help="typical Liberty")
    parser.add_argument("out", help="folder for CELL.v")
    arguments = parser.parse_args(argv)
    try:
        source = Path(arguments.liberty)
        library = read_liberty(source)
        abouts = {name: entry.get("about", "") for name, entry in tomllib.loads(CELLS.read_text()).items()}
        cells = library.get_groups("cell")
        if not cells:
            raise VerilogError(f"{source}: no cell")
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        for cell in cells:
            name = cell.args[0]
            if not abouts.get(name):
                raise VerilogError(f"{CELLS}: {name} has no about line")
            (Path(arguments.out) / f"{name}.v").write_text(module(cell, abouts[name], source))
    except VerilogError as error:
        print(f"write_verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
