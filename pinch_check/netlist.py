import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from pinch_check.library import InputError

# SI suffixes of SPICE, longest first; letters after a suffix are a unit and ignored.
SUFFIXES = (("MEG", 1e6), ("MIL", 25.4e-6), ("T", 1e12), ("G", 1e9), ("K", 1e3), ("M", 1e-3), ("U", 1e-6),
            ("N", 1e-9), ("P", 1e-12), ("F", 1e-15), ("A", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:E[+-]?\d+)?)([A-Z]*)$")
# Kept for the reader: the subcircuit structure, parameters, bipolar and subcircuit elements.
KEPT_COMMANDS = (".SUBCKT", ".ENDS", ".PARAM", ".GLOBAL")
INCLUDES = (".INCLUDE", ".INC")
TOP = ".TOP"


@dataclass(frozen=True)
class Line:
    file: Path
    number: int

    def __str__(self):
        return f"{self.file}:{self.number}"


@dataclass
class Source:
    """Netlist text cleaned for KLayout's reader, with the origin of each line."""
    text: list = field(default_factory=list)
    origin: list = field(default_factory=list)
    elements: dict = field(default_factory=dict)
    calls: dict = field(default_factory=dict)
    defined: dict = field(default_factory=dict)
    names: dict = field(default_factory=dict)
    dropped: Counter = field(default_factory=Counter)
    unread: list = field(default_factory=list)


@dataclass
class Record:
    circuit: str
    element: str
    model: str
    parameters: dict


@dataclass
class Device:
    """A bipolar element of a netlist, once for each instance path."""
    path: str
    model: str
    form: str
    parameters: dict
    line: Line
    multiplier: int


@dataclass
class Call:
    """A subcircuit call that carries m."""
    path: str
    value: float
    line: Line


@dataclass
class Netlists:
    devices: list
    calls: list
    tops: list
    undefined: Counter
    dropped: Counter
    unread: list


def number(text):
    """Value of a SPICE number with its suffix; None when it is not a plain number."""
    match = NUMBER.match(text.strip().upper())
    if not match:
        return None
    value = float(match.group(1))
    for suffix, scale in SUFFIXES:
        if match.group(2).startswith(suffix):
            return value * scale
    return value


# PRE-SCAN
def logical_lines(path):
    """Lines joined over '+' continuations, each with the number of its first line."""
    try:
        text = path.read_text(errors="strict")
    except FileNotFoundError:
        raise InputError(f"{path}: no netlist file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read the netlist ({error})") from None
    lines = []
    for row, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{row}: continuation line with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([row, stripped])
    return [(Line(path, row), text) for row, text in lines]


def words(text):
    """Tokens of a line with spaces around '=' removed."""
    return re.sub(r"\s*=\s*", "=", text).split()


def _include_path(tokens, line):
    if len(tokens) < 2:
        raise InputError(f"{line}: {tokens[0]} names no file")
    name = " ".join(tokens[1:]).strip("'\"")
    return Path(os.path.expandvars(name)) if os.path.isabs(os.path.expandvars(name)) \
        else line.file.parent / os.path.expandvars(name)


def scan(path, source, models, seen=()):
    """Add a netlist and the files it includes to source."""
    path = Path(path)
    if path.resolve() in seen:
        raise InputError(f"{path}: included in itself")
    seen = (*seen, path.resolve())
    circuit = TOP
    control = False
    kit = os.environ.get("PDK_ROOT")
    for line, text in logical_lines(path):
        tokens = words(text)
        head = tokens[0].upper()
        if control:
            control = head != ".ENDC"
            continue
        if head == ".CONTROL":
            control = True
            continue
        if head in INCLUDES:
            included = _include_path(tokens, line)
            if kit and str(included.resolve()).startswith(str(Path(kit).resolve()) + os.sep):
                source.unread.append(f"{line}: {included} (a file of the kit, not read)")
                continue
            if not included.is_file():
                raise InputError(f"{line}: included file {included} does not exist")
            scan(included, source, models, seen)
            continue
        if head == ".LIB":
            if len(tokens) > 2:
                source.unread.append(f"{line}: {' '.join(tokens[1:])} (a model library, not read)")
            continue
        if head.startswith("."):
            if head == ".SUBCKT":
                if len(tokens) < 2:
                    raise InputError(f"{line}: .SUBCKT names no circuit")
                circuit = tokens[1].upper()
                if circuit in source.defined:
                    raise InputError(f"{line}: subcircuit {tokens[1]} is defined again, "
                                     f"first at {source.defined[circuit]}")
                source.defined[circuit] = line
                source.names[circuit] = tokens[1]
            elif head == ".ENDS":
                circuit = TOP
            if head in KEPT_COMMANDS:
                source.text.append(text)
                source.origin.append(line)
            continue
        letter = head[0]
        if letter.isdigit():
            # The kit's LVS writes npn13G2l and npn13G2v with their device id for a name.
            positional = [token for token in tokens if "=" not in token]
            if len(positional) < 2 or positional[-1].lower() not in models:
                raise InputError(f"{line}: element name {tokens[0]} does not start with a letter")
            text = "Q" + text
            head = "Q" + head
            letter = "Q"
        elif not letter.isalpha():
            raise InputError(f"{line}: element name {tokens[0]} does not start with a letter")
        if letter not in "QX":
            source.dropped[letter] += 1
            continue
        if letter == "X":
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            multiplier = {key.upper(): value for key, value in parameters.items()}.get("M")
            if multiplier is not None:
                value = number(multiplier)
                if value is None:
                    raise InputError(f"{line}: m={multiplier} on a subcircuit call cannot be evaluated")
                source.calls[(circuit, head)] = (line, value)
        positional = [token for token in tokens if "=" not in token]
        source.elements[(circuit, head)] = (line, tokens[0] if letter != "Q" or head == tokens[0].upper()
                                            else "Q" + tokens[0], positional[-1])
        source.text.append(text)
        source.origin.append(line)


# READER
def _delegate_class():
    import klayout.db as db

    class Delegate(db.NetlistSpiceReaderDelegate):
        """Keep the parameters of bipolar elements, which the stock reader drops."""

        def __init__(self, models, defined):
            super().__init__()
            self.models = models
            self.defined = defined
            self.records = []

        def wants_subcircuit(self, name):
            upper = name.upper()
            if upper in self.defined:
                return False
            return upper.lower() in self.models or upper.startswith(("NPN", "PNP"))

        def element(self, circuit, element, name, model, value, nets, parameters):
            if element in ("Q", "X"):
                self.records.append(Record(circuit.name, element + name, model, dict(parameters)))
                return True
            return super().element(circuit, element, name, model, value, nets, parameters)

    return Delegate


def _base(name):
    return name.split("(", 1)[0]


def read(paths, models, clean_path):
    """Read the netlists; raise InputError on anything the reader could not take whole."""
    import klayout.db as db

    if not paths:
        raise InputError("no netlist given")
    source = Source()
    for path in paths:
        before = len(source.elements) + len(source.defined) + sum(source.dropped.values())
        scan(path, source, models)
        if len(source.elements) + len(source.defined) + sum(source.dropped.values()) == before:
            raise InputError(f"{path}: no subcircuit and no element; an empty netlist")
    clean_path = Path(clean_path)
    clean_path.parent.mkdir(parents=True, exist_ok=True)
    clean_path.write_text("* Netlists as read, cleaned by pinch-check\n" + "\n".join(source.text) + "\n")
    delegate = _delegate_class()(models, set(source.defined))
    netlist = db.Netlist()
    try:
        netlist.read(str(clean_path), db.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        message = str(error).splitlines()[0]
        match = re.search(r" in (\S+), line (\d+)", message)
        if match and Path(match.group(1)) == clean_path:
            index = int(match.group(2)) - 2
            where = str(source.origin[index]) if 0 <= index < len(source.origin) else "?"
            message = message[:match.start()].removeprefix("RuntimeError: ")
            raise InputError(f"{where}: {message}") from None
        raise InputError(f"{', '.join(str(path) for path in paths)}: the reader failed ({message})") from None
    return flatten(netlist, delegate.records, source)


def flatten(netlist, records, source):
    by_circuit = {}
    for record in records:
        by_circuit.setdefault(record.circuit, []).append(record)
    devices, calls, undefined = [], [], Counter()

    def origin(circuit, element):
        return source.elements.get((_base(circuit), element.upper()), (None, element, None))

    def walk(circuit, path, multiplier, stack):
        for record in by_circuit.get(circuit.name, []):
            line, name, model = origin(circuit.name, record.element)
            for key, value in record.parameters.items():
                if value is None:
                    raise InputError(f"{line}: {name} {key.lower()}: the reader cannot evaluate it")
            model = model if model and model.upper() == record.model.upper() else record.model
            devices.append(Device(f"{path}/{name}" if path else name, model, record.element[0],
                                  record.parameters, line, multiplier))
        for call in circuit.each_subcircuit():
            child = call.circuit_ref()
            line, name, _ = origin(circuit.name, "X" + call.name)
            here = f"{path}/{name}" if path else name
            if _base(child.name) not in source.defined:
                undefined[_base(child.name)] += 1
                continue
            if child.name in stack:
                raise InputError(f"{line}: subcircuit {child.name} calls itself")
            factor = 1
            if (_base(circuit.name), name.upper()) in source.calls:
                line, value = source.calls[(_base(circuit.name), name.upper())]
                calls.append(Call(here, value, line))
                if value > 0 and value == int(value):
                    factor = int(value)
            walk(child, here, multiplier * factor, (*stack, child.name))

    tops = []
    for circuit in netlist.each_circuit():
        if next(circuit.each_ref(), None) is not None:
            continue
        if circuit.name != TOP and _base(circuit.name) not in source.defined:
            continue
        tops.append(circuit.name)
        walk(circuit, "" if circuit.name == TOP else source.names.get(_base(circuit.name), circuit.name), 1,
             (circuit.name,))
    return Netlists(devices, calls, tops, undefined, source.dropped, source.unread)
