import glob
import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = tomllib.loads((ROOT / "tests" / "cases" / "bjt" / "kit.toml").read_text())
REFERENCE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref")
# Audits at once; each runs KLayout and the kit's LVS on one core.
WORKERS = 4


def audit(gds, out):
    line = [sys.executable, "-m", "pinch_check", "bjt", "--gds", str(gds), "--out", str(out)]
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT)
    report = out / "bjt.json"
    return result, json.loads(report.read_text()) if report.is_file() else None


@pytest.fixture(scope="session")
def audits(tmp_path_factory):
    out = tmp_path_factory.mktemp("bjt_kit")
    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for library, entry in LIBRARIES.items():
            files = sorted(glob.glob(str(REFERENCE / entry["gds"])))
            jobs[library] = [pool.submit(audit, path, out / library / Path(path).stem) for path in files]
    return {library: [job.result() for job in items] for library, items in jobs.items()}


@pytest.mark.parametrize("library", sorted(LIBRARIES))
def test_kit_library_audit_gives_the_listed_devices(library, audits):
    entry = LIBRARIES[library]
    runs = audits[library]
    assert runs, f"no GDS matches {entry['gds']}"
    cells, findings = {}, []
    for result, data in runs:
        assert data is not None, result.stdout + result.stderr
        assert data["status"] == "clean" and result.returncode == 0, result.stdout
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
