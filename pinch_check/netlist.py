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
INLINE_COMMENT = re.compile(r"\s[$;](\s.*)?$")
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
    headers: list = field(default_factory=list)
    globals: list = field(default_factory=list)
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
    """A bipolar element of a netlist, once for each instance path, with the circuits on that path."""
    path: str
    model: str
    form: str
    parameters: dict
    line: Line
    circuits: tuple


@dataclass
class Call:
    """A subcircuit call that carries m, with its value as written."""
    path: str
    text: str
    line: Line


@dataclass
class Netlists:
    devices: list
    calls: list
    defined: set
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
    """Add a netlist and the files it includes to source; return False once .END ends the input."""
    path = Path(path)
    if path.resolve() in seen:
        raise InputError(f"{path}: included in itself")
    seen = (*seen, path.resolve())
    circuits = []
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
        if head == ".END":
            return False
        if head in INCLUDES:
            included = _include_path(tokens, line)
            if kit and str(included.resolve()).startswith(str(Path(kit).resolve()) + os.sep):
                source.unread.append(f"{line}: {included} (a file of the kit, not read)")
                continue
            if not included.is_file():
                raise InputError(f"{line}: included file {included} does not exist")
            if not scan(included, source, models, seen):
                return False
            continue
        if head == ".LIB":
            if len(tokens) > 2:
                source.unread.append(f"{line}: {' '.join(tokens[1:])} (a model library, not read)")
            continue
        if head.startswith("."):
            if head == ".SUBCKT":
                if len(tokens) < 2:
                    raise InputError(f"{line}: .SUBCKT names no circuit")
                name = tokens[1].upper()
                if name in source.defined:
                    raise InputError(f"{line}: subcircuit {tokens[1]} is defined again, "
                                     f"first at {source.defined[name]}")
                source.defined[name] = line
                source.names[name] = tokens[1]
                source.headers.append(len(source.text))
                circuits.append(name)
            elif head == ".ENDS" and circuits:
                circuits.pop()
            elif head == ".PARAM" and not circuits:
                source.globals.append((text, line))
            if head in KEPT_COMMANDS:
                source.text.append(text)
                source.origin.append(line)
            continue
        circuit = circuits[-1] if circuits else TOP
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
        # Inline comments as ngspice takes them; KLayout's reader does not.
        text = INLINE_COMMENT.sub("", text)
        tokens = words(text)
        if (circuit, head) in source.elements:
            raise InputError(f"{line}: element {tokens[0]} is named again in {source.names.get(circuit, circuit)}, "
                             f"first at {source.elements[(circuit, head)][0]}")
        if letter == "X":
            parameters = {key.upper(): value for key, value in
                          (token.split("=", 1) for token in tokens[1:] if "=" in token)}
            if "M" in parameters:
                source.calls[(circuit, head)] = (line, parameters["M"])
        positional = [token for token in tokens if "=" not in token]
        source.elements[(circuit, head)] = (line, tokens[0] if letter != "Q" or head == tokens[0].upper()
                                            else "Q" + tokens[0], positional[-1])
        source.text.append(text)
        source.origin.append(line)
    return True


def with_globals(source):
    """The cleaned text and origins, with the top-level parameters repeated in every subcircuit.

    SPICE makes a top-level .param visible inside subcircuits, and KLayout's reader does not,
    so each subcircuit gets a copy of those its own header does not declare.
    """
    text, origin = [], []
    headers = set(source.headers)
    for index, (row, where) in enumerate(zip(source.text, source.origin)):
        text.append(row)
        origin.append(where)
        if index not in headers:
            continue
        declared = {token.split("=", 1)[0].upper() for token in words(row) if "=" in token}
        for parameter, line in source.globals:
            for name, value in assignments(parameter):
                if name.upper() not in declared:
                    text.append(f".param {name}={value}")
                    origin.append(line)
    return text, origin


def assignments(parameter):
    """Name and value of each assignment of a .param line; a value may hold spaces."""
    pairs = []
    for token in words(parameter)[1:]:
        if "=" in token:
            pairs.append(token.split("=", 1))
        elif pairs:
            pairs[-1][1] += " " + token
    return pairs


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
    text, origin = with_globals(source)
    clean_path = Path(clean_path)
    clean_path.parent.mkdir(parents=True, exist_ok=True)
    clean_path.write_text("* Netlists as read, cleaned by pinch-check\n" + "\n".join(text) + "\n")
    delegate = _delegate_class()(models, set(source.defined))
    netlist = db.Netlist()
    try:
        netlist.read(str(clean_path), db.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        message = str(error).splitlines()[0]
        match = re.search(r" in (\S+), line (\d+)", message)
        if match and Path(match.group(1)) == clean_path:
            index = int(match.group(2)) - 2
            where = str(origin[index]) if 0 <= index < len(origin) else "?"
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

    def walk(circuit, path, stack):
        chain = tuple(_base(name) for name in stack)
        for record in by_circuit.get(circuit.name, []):
            line, name, model = origin(circuit.name, record.element)
            for key, value in record.parameters.items():
                # The reader gives None, or the text, for a value it cannot evaluate.
                if not isinstance(value, (int, float)) or isinstance(value, bool):
                    raise InputError(f"{line}: {name} {key.lower()}: the reader cannot evaluate it")
            model = model if model and model.upper() == record.model.upper() else record.model
            devices.append(Device(f"{path}/{name}" if path else name, model, record.element[0],
                                  record.parameters, line, chain))
        for call in circuit.each_subcircuit():
            child = call.circuit_ref()
            line, name, _ = origin(circuit.name, "X" + call.name)
            here = f"{path}/{name}" if path else name
            if _base(child.name) not in source.defined:
                undefined[_base(child.name)] += 1
                continue
            if child.name in stack:
                raise InputError(f"{line}: subcircuit {child.name} calls itself")
            if (_base(circuit.name), name.upper()) in source.calls:
                line, text = source.calls[(_base(circuit.name), name.upper())]
                calls.append(Call(here, text, line))
            walk(child, here, (*stack, child.name))

    for circuit in netlist.each_circuit():
        if next(circuit.each_ref(), None) is not None:
            continue
        if circuit.name != TOP and _base(circuit.name) not in source.defined:
            continue
        walk(circuit, "" if circuit.name == TOP else source.names.get(_base(circuit.name), circuit.name),
             (circuit.name,))
    return Netlists(devices, calls, set(source.defined), undefined, source.dropped, source.unread)
