import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "cells.toml"
SUPPLIES = ("VDD", "VSS")
ROLES = ("tap", "filler", "decap", "antenna")
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|()]))")


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    role: str = ""
    output: str = ""
    function: str = ""
    inputs: list = field(default_factory=list)

    @property
    def logic(self):
        return bool(self.output) and bool(self.inputs)

    def value(self, state):
        return evaluate(self.function, state)


def parse_function(text):
    """Liberty function of ! & | ( ) 0 1 and pin names, as a Python expression."""
    words, position = [], 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise CellError(f"function {text!r}: cannot read at {text[position:]!r}")
        name, constant, operator = match.groups()
        if name:
            words.append(f"state[{name!r}]")
        elif constant:
            words.append(constant)
        else:
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(operator, operator))
        position = match.end()
    expression = "".join(words).strip()
    try:
        compile(expression, "<function>", "eval")
    except SyntaxError:
        raise CellError(f"function {text!r}: not a well-formed expression")
    return expression


def function_pins(text):
    return sorted({m.group(1) for m in FUNCTION_TOKEN.finditer(text) if m.group(1)})


def evaluate(text, state):
    return int(bool(eval(parse_function(text), {"__builtins__": {}}, {"state": state})))


def side_states(cell, pin):
    """States of the other inputs under which pin alone switches the output."""
    others = [name for name in cell.inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = cell.value({**state, pin: 0})
        high = cell.value({**state, pin: 1})
        if low != high:
            states.append(state)
    return states


def sense(cell, pin):
    """Liberty timing_sense of pin to the output."""
    rising = set()
    for state in side_states(cell, pin):
        rising.add(cell.value({**state, pin: 1}) > cell.value({**state, pin: 0}))
    if rising == {True}:
        return "positive_unate"
    if rising == {False}:
        return "negative_unate"
    return "non_unate"


def subckt_ports(netlist, name):
    """Port order of subcircuit name in a SPICE file."""
    path = Path(netlist)
    if not path.is_file():
        raise CellError(f"{path}: no netlist")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            if not any(rest.strip().lower().startswith(".ends") for rest in lines[number:]):
                raise CellError(f"{path}:{number}: subcircuit {name} has no .ends")
            return ports
    raise CellError(f"{path}: no .subckt {name}")


def load_cells(netlist_folder, table=TABLE, only=None):
    """Cells of the table with their ports read from the extracted netlists."""
    table = Path(table)
    try:
        entries = tomllib.loads(table.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{table}: cannot read ({error})")
    cells = []
    for name, entry in entries.items():
        if only and name not in only:
            continue
        netlist = Path(netlist_folder) / f"{name}.spice"
        ports = subckt_ports(netlist, name)
        for supply in SUPPLIES:
            if supply not in ports:
                raise CellError(f"{netlist}: {name} has no port {supply}")
        cell = Cell(name=name, ports=ports, role=entry.get("role", ""),
                    output=entry.get("output", ""), function=entry.get("function", ""))
        if cell.role and cell.role not in ROLES:
            raise CellError(f"{table}: {name} has role {cell.role}, not one of {', '.join(ROLES)}")
        if cell.output:
            if cell.output not in ports:
                raise CellError(f"{netlist}: {name} has no port {cell.output}")
            parse_function(cell.function)
            cell.inputs = [p for p in ports if p not in SUPPLIES and p != cell.output]
            unknown = set(function_pins(cell.function)) - set(cell.inputs)
            if unknown:
                raise CellError(f"{table}: function of {name} names {', '.join(sorted(unknown))}, not an input")
        else:
            cell.inputs = list(entry.get("inputs", []))
            for pin in cell.inputs:
                if pin not in ports:
                    raise CellError(f"{netlist}: {name} has no port {pin}")
        cells.append(cell)
    return cells
