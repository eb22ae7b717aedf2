import re
from pathlib import Path

from characterise.corners import CornerError

KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
TEMPLATE = "TIMING_DELAY_7x7ds1"


def kit_liberty(root, corner):
    """The kit's Liberty of the same process, supply and temperature."""
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"m{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    name = f"sg13g2_stdcell_{KIT_PROCESS[corner.process]}_{volts}V_{temperature}C.lib"
    return Path(root) / KIT_LIBERTY / name


def kit_index(root, corner):
    """Slew and load index of the kit's delay template, in ns and pF."""
    path = kit_liberty(root, corner)
    if not path.is_file():
        raise CornerError(f"{path}: no kit Liberty for corner {corner.name}")
    text = path.read_text()
    match = re.search(rf"lu_table_template\s*\(\s*{TEMPLATE}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if match is None:
        raise CornerError(f"{path}: no lu_table_template {TEMPLATE}")
    indices = []
    for key in ("index_1", "index_2"):
        found = re.search(rf'{key}\s*\(\s*"([^"]*)"\s*\)', match.group(1))
        if found is None:
            raise CornerError(f"{path}: template {TEMPLATE} has no {key}")
        indices.append([float(value) for value in found.group(1).split(",")])
    return indices


def slowest(tables):
    """Entry by entry, the delay of the slowest side state and that state's slew.

    tables maps a side state's name to (delay, slew), each a list of rows.
    Returns (delay, slew, names) where names tells which state gave each entry.
    """
    if not tables:
        raise ValueError("no side state to choose from")
    states = list(tables)
    rows = len(tables[states[0]][0])
    columns = len(tables[states[0]][0][0])
    delay, slew, names = [], [], []
    for row in range(rows):
        delay.append([]), slew.append([]), names.append([])
        for column in range(columns):
            worst = max(states, key=lambda state: tables[state][0][row][column])
            delay[row].append(tables[worst][0][row][column])
            slew[row].append(tables[worst][1][row][column])
            names[row].append(worst)
    return delay, slew, names
