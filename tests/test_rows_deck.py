import subprocess
from pathlib import Path

import pytest

from pinch_check.rows_deck import DECK, LIMIT_NAMES, load_limits

ROOT = Path(__file__).resolve().parents[1]
TAP = ROOT / "build" / "gds" / "pinch_tap_1.gds"


def run(tmp_path, variables):
    line = ["klayout", "-b", "-r", str(DECK)]
    for name, value in variables.items():
        line += ["-rd", f"{name}={value}"]
    return subprocess.run(line, cwd=tmp_path, capture_output=True, text=True)


def deck(tmp_path, variables):
    result = run(tmp_path, variables)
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


# BATCH
def batch(tmp_path, lines):
    path = tmp_path / "rows.batch"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_batch_writes_a_report_each(tmp_path):
    decap = TAP.with_name("pinch_decap_4.gds")
    path = batch(tmp_path, [f"{TAP}\t{tmp_path / 'tap.lyrdb'}", "",
                            f"{decap}\t{tmp_path / 'decap.lyrdb'}\tpinch_decap_4"])
    result = run(tmp_path, {"batch": path, **load_limits()})
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "tap.lyrdb").is_file() and (tmp_path / "decap.lyrdb").is_file()


def test_missing_input_is_named_and_the_rest_judged(tmp_path):
    missing = tmp_path / "missing.gds"
    path = batch(tmp_path, [f"{missing}\t{tmp_path / 'missing.lyrdb'}", f"{TAP}\t{tmp_path / 'tap.lyrdb'}"])
    result = run(tmp_path, {"batch": path, **load_limits()})
    assert result.returncode != 0
    assert f"ERROR: rows.drc: {missing}: no such file" in result.stderr.splitlines()
    assert "rows.drc: 1 of 2 layouts failed" in result.stderr
    assert (tmp_path / "tap.lyrdb").is_file()
    assert not (tmp_path / "missing.lyrdb").exists()


@pytest.mark.parametrize("line", ["{gds} {report}", "{gds}\t{report}\tROW\textra", "\t{report}"])
def test_garbled_batch_line_stops_the_deck(tmp_path, line):
    path = batch(tmp_path, [f"{TAP}\t{tmp_path / 'first.lyrdb'}",
                            line.format(gds=TAP, report=tmp_path / "rows.lyrdb")])
    status, output = deck(tmp_path, {"batch": path, **load_limits()})
    assert status != 0
    assert f"rows.drc: {path}:2: needs input, report and an optional top cell, separated by tabs" in output
    assert not (tmp_path / "first.lyrdb").exists()


@pytest.mark.parametrize("lines, message", [(None, "no such batch file"), ([""], "no layout")])
def test_missing_or_empty_batch_stops_the_deck(tmp_path, lines, message):
    path = batch(tmp_path, lines) if lines is not None else tmp_path / "none.batch"
    status, output = deck(tmp_path, {"batch": path, **load_limits()})
    assert status != 0
    assert f"rows.drc: {path}: {message}" in output


def test_batch_with_input_stops_the_deck(tmp_path):
    path = batch(tmp_path, [f"{TAP}\t{tmp_path / 'batch.lyrdb'}"])
    status, output = deck(tmp_path, {"batch": path, **variables(tmp_path)})
    assert status != 0
    assert "rows.drc: pass batch or input, not both" in output
    assert not (tmp_path / "batch.lyrdb").exists() and not (tmp_path / "rows.lyrdb").exists()
