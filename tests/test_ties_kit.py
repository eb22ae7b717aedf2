import importlib.util
import os
import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from pinch_check import ties
from pinch_check.library import load_library

ROOT = Path(__file__).resolve().parents[1]
EXPECTED = tomllib.loads((ROOT / "tests" / "cases" / "ties" / "kit.toml").read_text())
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
WIRING_RULES = ("TIE.b", "TIE.c", "ANT.a")


def rows_script():
    spec = importlib.util.spec_from_file_location("case_rows", ROOT / "tests" / "cases" / "rows" / "rows.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def kit(tmp_path_factory):
    out = tmp_path_factory.mktemp("ties_kit")
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    tops = sorted(cell.name for cell in layout.top_cells())
    row = rows_script().build("kit_row", ROOT / "build" / "gds", out / "gds")
    jobs = [(KIT_GDS, name, out / "cells" / name) for name in tops] + [(row, None, out / "kit_row")]
    results = ties.judge_many(jobs, load_library(ROOT / "pinch.toml"), (), out / "runs")
    return {folder.relative_to(out).as_posix(): result for result, folder in results}


def found(result):
    rules = {rule: entry["count"] for rule, entry in result["rules"].items() if entry["count"]}
    kinds = {kind: entry["count"] for kind, entry in result["not_judged"].items() if entry["count"]}
    return rules, kinds


def test_every_kit_cell_alone_gives_the_listed_findings(kit):
    cells = {key.split("/", 1)[1]: result for key, result in kit.items() if key.startswith("cells/")}
    assert len(cells) == EXPECTED["cells"]["top_cells"]
    listed = (EXPECTED["cells"]["findings"], EXPECTED["cells"]["not_judged"])
    totals = ({}, {})
    for result in cells.values():
        for total, counts in zip(totals, found(result)):
            for key, count in counts.items():
                total[key] = total.get(key, 0) + count
        for rule in WIRING_RULES:
            assert not result["rules"][rule]["ran"]
    assert totals == listed


def test_kit_row_gives_the_listed_findings(kit):
    result = kit["kit_row"]
    assert found(result) == (EXPECTED["kit_row"]["findings"], EXPECTED["kit_row"]["not_judged"])
    assert sum(result["devices"].values()) > 0


# SECOND TOOL
# The device count of each kit cell against the kit's CDL, with m and ng
# expanded, since the deck extracts each gate finger as a device.
def cdl_counts():
    counts, cell = {}, None
    for line in KIT_CDL.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            cell = words[1]
            counts[cell] = Counter()
        elif cell and words[0][0] in "MD":
            model = next(word for word in words[1:] if word.startswith(("sg13_", "dantenna", "dpantenna")))
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            counts[cell][model] += int(values.get("m", 1)) * int(values.get("ng", 1))
    return counts


def test_every_kit_cell_has_the_devices_of_the_kit_cdl(kit):
    expected = cdl_counts()
    cells = {key.split("/", 1)[1]: result for key, result in kit.items() if key.startswith("cells/")}
    assert sorted(cells) == sorted(expected)
    for name, result in cells.items():
        assert result["devices"] == dict(sorted(expected[name].items())), name
