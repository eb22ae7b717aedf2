import glob
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = tomllib.loads((ROOT / "tests" / "cases" / "bjt" / "kit.toml").read_text())
REFERENCE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref")
# Runs of the kit's LVS at a time, one a core the tests may use.
JOBS = max(2, len(os.sched_getaffinity(0)))


def files(entry):
    return sorted(glob.glob(str(REFERENCE / entry["gds"])))


@pytest.fixture(scope="session")
def audits(tmp_path_factory):
    out = tmp_path_factory.mktemp("bjt_kit")
    paths = [path for entry in LIBRARIES.values() for path in files(entry)]
    line = [sys.executable, "-m", "pinch_check", "bjt", "--gds", *paths, "--out", str(out), "--jobs", str(JOBS)]
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT)
    runs = {}
    for library, entry in LIBRARIES.items():
        runs[library] = []
        for path in files(entry):
            report = out / Path(path).stem / "bjt.json"
            assert (report.parent / "bjt.lyrdb").is_file(), path
            runs[library].append((result, json.loads(report.read_text()) if report.is_file() else None))
    return runs


@pytest.mark.parametrize("library", sorted(LIBRARIES))
def test_kit_library_audit_gives_the_listed_devices(library, audits):
    entry = LIBRARIES[library]
    runs = audits[library]
    assert runs, f"no GDS matches {entry['gds']}"
    cells, findings = {}, []
    for result, data in runs:
        assert data is not None, result.stdout + result.stderr
        assert data["status"] == "clean" and result.returncode == 0, result.stdout + result.stderr
        cells.update(data["cells"])
        findings += data["findings"]
    assert len(cells) == entry["top_cells"]
    assert {cell: count for cell, count in cells.items() if count} == entry["devices"]
    assert findings == []


def test_kit_npn_cells_have_the_sizes_of_the_table(audits):
    ((result, data),) = audits["sg13g2_pr"]
    sizes = {device["cell"]: (device["emitters"][0]["we"], device["emitters"][0]["le"], device["kit"][0]["we"],
                              device["kit"][0]["le"]) for device in data["layout_devices"]}
    assert sizes == {"npn13G2": (0.07, 0.9, 0.07, 0.9), "npn13G2L": (0.07, 1.0, 0.07, 1.0),
                     "npn13G2V": (0.12, 1.0, 0.12, 1.0)}
