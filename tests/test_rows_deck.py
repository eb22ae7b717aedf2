import subprocess
from pathlib import Path

import pytest

from pinch_check.rows_deck import DECK, LIMIT_NAMES, load_limits

ROOT = Path(__file__).resolve().parents[1]
TAP = ROOT / "build" / "gds" / "pinch_tap_1.gds"


def deck(tmp_path, variables):
    line = ["klayout", "-b", "-r", str(DECK)]
    for name, value in variables.items():
        line += ["-rd", f"{name}={value}"]
    result = subprocess.run(line, cwd=tmp_path, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def variables(tmp_path, gds=TAP):
    return {"input": gds, "report": tmp_path / "rows.lyrdb", **load_limits()}


def test_deck_runs_alone(tmp_path):
    status, output = deck(tmp_path, variables(tmp_path))
    assert status == 0, output
    assert (tmp_path / "rows.lyrdb").is_file()


@pytest.mark.parametrize("name", LIMIT_NAMES)
def test_missing_limit_stops_the_deck(tmp_path, name):
    given = variables(tmp_path)
    del given[name]
    status, output = deck(tmp_path, given)
    assert status != 0
    assert f"limit {name} is not set" in output
    assert not (tmp_path / "rows.lyrdb").exists()


def test_non_numeric_limit_stops_the_deck(tmp_path):
    status, output = deck(tmp_path, {**variables(tmp_path), "rail_width": "wide"})
    assert status != 0
    assert "limit rail_width is not a number" in output


def test_garbled_gds_stops_the_deck(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream\n")
    status, output = deck(tmp_path, variables(tmp_path, garbled))
    assert status != 0
    assert f"{garbled}: not a readable layout" in output


def test_missing_lef_stops_the_deck(tmp_path):
    missing = tmp_path / "missing.lef"
    status, output = deck(tmp_path, {**variables(tmp_path), "lef": missing})
    assert status != 0
    assert f"{missing}: no such LEF file" in output
