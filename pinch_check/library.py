import glob
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROLES = ("fill", "decap", "tap", "tie_high", "tie_low", "antenna")
KEYS = {"name", "library", "roles"}
LIBRARY_KEYS = {"lef"}
VARIABLE = re.compile(r"\$(\w+)|\$\{(\w+)\}")


class InputError(Exception):
    """Bad input; the message names the file."""


@dataclass
class Library:
    name: str
    path: Path
    lef: list = field(default_factory=list)
    roles: dict = field(default_factory=dict)

    def spacers(self):
        """Cells with the fill or decap role from the role lists."""
        return list(dict.fromkeys(self.roles["fill"] + self.roles["decap"]))


def _strings(value, where, path):
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise InputError(f"{path}: {where} must be a list of strings")
    return value


def _expand(pattern, path):
    def variable(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise InputError(f"{path}: LEF glob {pattern!r} needs ${name}, which is not set")
        return os.environ[name]

    return VARIABLE.sub(variable, pattern)


def lef_files(patterns, root, path):
    """LEF files of the globs, in order; a glob that matches nothing is an error."""
    found = []
    for pattern in patterns:
        expanded = Path(root, _expand(pattern, path))
        if glob.escape(str(expanded)) == str(expanded):
            if not expanded.is_file():
                raise InputError(f"{path}: missing LEF file {expanded}")
            found.append(expanded)
            continue
        matches = sorted(Path(match) for match in glob.glob(str(expanded)))
        if not matches:
            raise InputError(f"{path}: LEF glob {pattern!r} matches no file")
        found += matches
    return list(dict.fromkeys(found))


def read_toml(path, what):
    """A TOML file as a dictionary; what names the file in messages."""
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise InputError(f"{path}: no {what}") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None


def load_library(path):
    """Read a library TOML; paths in it are relative to its folder."""
    path = Path(path)
    data = read_toml(path, "library file")
    unknown = sorted(data.keys() - KEYS)
    if unknown:
        raise InputError(f"{path}: unknown key {unknown[0]}")
    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise InputError(f"{path}: name must be a non-empty string")
    library = data.get("library", {})
    roles = data.get("roles", {})
    for table, keys in (("library", LIBRARY_KEYS), ("roles", set(ROLES))):
        value = data.get(table, {})
        if not isinstance(value, dict):
            raise InputError(f"{path}: {table} must be a table")
        unknown = sorted(value.keys() - keys)
        if unknown:
            raise InputError(f"{path}: unknown key {table}.{unknown[0]}")
    patterns = _strings(library.get("lef", []), "library.lef", path)
    return Library(
        name=name,
        path=path,
        lef=lef_files(patterns, path.parent, path),
        roles={role: _strings(roles.get(role, []), f"roles.{role}", path) for role in ROLES},
    )
