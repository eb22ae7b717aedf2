import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from pinch_check import rows_deck
from pinch_check.cli import main
from pinch_check.library import InputError, load_library
from pinch_check.rows_deck import NO_TIE, RULES, ReportError, read_report, status, worst

ROOT = Path(__file__).resolve().parents[1]
LOWER = (0.0, 3.78)
UPPER = (3.78, 7.56)


# REPORT DATABASES
def write_report(path, skip=(), not_run=None, counts=None, figures=None, values=None, others=()):
    """A report laid out as the row deck writes it."""
    database = rdb.ReportDatabase("test")
    top = database.create_cell("ROW")
    categories = {}
    for rule in RULES:
        if rule not in skip:
            categories[rule] = database.create_category(rule)
            categories[rule].description = f"message of {rule}"
    if "not judged" not in skip:
        category = database.create_category("not judged")
        for number, name in enumerate(others):
            item = database.create_item(top.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(number, 10, number + 1, 12.52))
            if name is not None:
                item.add_value(name)
    parent = database.create_category("not run")
    for rule, reason in (not_run or {}).items():
        database.create_category(parent, rule).description = reason
    for rule, count in (counts or {}).items():
        for number in range(count):
            database.create_item(top.rdb_id(), categories[rule].rdb_id()).add_value(db.DBox(number, 0, number + 1, 1))
    parent = database.create_category("figures")
    for rule in ("ROW.TAP.a", "ROW.TAP.b"):
        if f"figures.{rule}" in skip:
            continue
        category = database.create_category(parent, rule)
        for (y0, y1), figure in (figures or {}).get(rule, []):
            item = database.create_item(top.rdb_id(), category.rdb_id())
            for value in values if values is not None else (db.DBox(0, y0, 24, y1), figure):
                item.add_value(value)
    database.save(str(path))
    return path


def figures(first, second):
    return {"ROW.TAP.a": [first, second], "ROW.TAP.b": [first, second]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_rows_in_both_orders(tmp_path, order):
    rows = [(LOWER, 14.8), (UPPER, 29.8)][::order]
    result = read_report(write_report(tmp_path / "rows.lyrdb", figures=figures(*rows)))
    assert result["worst"] == {"tap_nwell_um": 29.8, "tap_substrate_um": 29.8}
    assert [(row["y0_um"], row["tap_nwell_um"]) for row in result["rows"]] == [(0.0, 14.8), (3.78, 29.8)]


@pytest.mark.parametrize("order", [1, -1])
def test_no_working_tie_beats_any_distance(tmp_path, order):
    rows = [(LOWER, 29.8), (UPPER, NO_TIE)][::order]
    result = read_report(write_report(tmp_path / "rows.lyrdb", figures=figures(*rows)))
    assert result["worst"] == {"tap_nwell_um": NO_TIE, "tap_substrate_um": NO_TIE}


def test_row_without_activ_has_no_figure(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", figures={"ROW.TAP.a": [(LOWER, 3.5)], "ROW.TAP.b": []})
    result = read_report(report)
    assert result["rows"] == [{"y0_um": 0.0, "y1_um": 3.78, "tap_nwell_um": 3.5, "tap_substrate_um": None}]
    assert result["worst"] == {"tap_nwell_um": 3.5, "tap_substrate_um": None}
    assert worst([None, None]) is None


def test_counts_and_messages(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", counts={"ROW.RAIL.b": 2}, figures=figures((LOWER, 1.0), (UPPER, 2.0)))
    result = read_report(report)
    assert result["rules"]["ROW.RAIL.b"] == {"ran": True, "count": 2, "message": "message of ROW.RAIL.b"}
    assert status(result) == "findings"


def test_missing_rule_category_fails(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", skip=["ROW.PIN.b"], figures=figures((LOWER, 1.0), (UPPER, 2.0)))
    with pytest.raises(ReportError, match="no category ROW.PIN.b"):
        read_report(report)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(ReportError, match="no category figures.ROW.TAP.a"):
        read_report(write_report(tmp_path / "rows.lyrdb", skip=["figures.ROW.TAP.a"]))


def test_figure_without_distance_fails(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", figures={"ROW.TAP.a": [(LOWER, None)]}, values=[db.DBox(0, 0, 24, 3.78)])
    with pytest.raises(ReportError, match="figure item of ROW.TAP.a in cell ROW has no distance"):
        read_report(report)


def test_figure_without_values_fails(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", figures={"ROW.TAP.b": [(LOWER, None)]}, values=[])
    with pytest.raises(ReportError, match="has no row band box"):
        read_report(report)


def test_unknown_category_fails(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", not_run={"ROW.TAP.z": "no such rule"})
    with pytest.raises(ReportError, match="unknown category not run.ROW.TAP.z"):
        read_report(report)


def test_cells_not_judged_are_counted(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", others=["tall", "wide", "tall"],
                          figures=figures((LOWER, 1.0), (UPPER, 2.0)))
    assert read_report(report)["not_judged"] == {"tall": 2, "wide": 1}


def test_missing_not_judged_category_fails(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", skip=("not judged",))
    with pytest.raises(ReportError, match="no category not judged"):
        read_report(report)


def test_not_judged_item_without_name_fails(tmp_path):
    report = write_report(tmp_path / "rows.lyrdb", others=[None])
    with pytest.raises(ReportError, match="not judged item without its cell name"):
        read_report(report)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "rows.lyrdb"
    report.write_text("<report")
    with pytest.raises(ReportError, match=str(report)):
        read_report(report)


# DRIVER WITH A STAND-IN DECK
def write_row(gds):
    """One cell a row high, with nothing but its prBoundary."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ROW")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 3780))
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return gds


@pytest.fixture
def inputs(tmp_path):
    gds = write_row(tmp_path / "row.gds")
    library = tmp_path / "library.toml"
    library.write_text('name = "test"\n')
    return {"gds": gds, "library": library, "out": tmp_path / "out"}


def stand_in(monkeypatch, tmp_path, body):
    deck = tmp_path / "stand_in.drc"
    deck.write_text(body)
    monkeypatch.setattr(rows_deck, "DECK", deck)


def copy_deck(monkeypatch, tmp_path, report):
    stand_in(monkeypatch, tmp_path, f'require "fileutils"\nFileUtils.cp("{report}", $report)\n')


def driver(inputs, *extra):
    return main(["rows", str(inputs["gds"]), "--library", str(inputs["library"]), "--out", str(inputs["out"]), *extra])


def test_clean_report_exits_0(monkeypatch, tmp_path, inputs):
    copy_deck(monkeypatch, tmp_path, write_report(tmp_path / "given.lyrdb", figures=figures((LOWER, 14.8), (UPPER, 9.0))))
    assert driver(inputs) == 0
    result = json.loads((inputs["out"] / "rows.json").read_text())
    assert result["status"] == "clean"
    assert result["top"] == "ROW"
    assert set(result["rules"]) == set(RULES)
    assert result["worst"] == {"tap_nwell_um": 14.8, "tap_substrate_um": 14.8}


def test_findings_exit_1(monkeypatch, tmp_path, inputs):
    copy_deck(monkeypatch, tmp_path, write_report(tmp_path / "given.lyrdb", counts={"ROW.TAP.a": 1},
                                                  figures=figures((LOWER, 20.001), (UPPER, 9.0))))
    assert driver(inputs) == 1
    assert json.loads((inputs["out"] / "rows.json").read_text())["status"] == "findings"


def test_rule_not_run_exits_1(monkeypatch, tmp_path, inputs, capsys):
    report = write_report(tmp_path / "given.lyrdb", not_run={"ROW.ABUT.c": "no cell roles"},
                          figures=figures((LOWER, 1.0), (UPPER, 2.0)))
    copy_deck(monkeypatch, tmp_path, report)
    assert driver(inputs) == 1
    result = json.loads((inputs["out"] / "rows.json").read_text())
    assert result["status"] == "not run"
    assert result["rules"]["ROW.ABUT.c"] == {"ran": False, "count": 0, "reason": "no cell roles"}
    assert "not run, ROW.ABUT.c: no cell roles" in capsys.readouterr().out


def test_failing_deck_exits_1(monkeypatch, tmp_path, inputs, capsys):
    stand_in(monkeypatch, tmp_path, 'raise "rows.drc: limit row_height is not set"\n')
    assert driver(inputs) == 1
    result = json.loads((inputs["out"] / "rows.json").read_text())
    assert result["status"] == "not run"
    assert all(not rule["ran"] for rule in result["rules"].values())
    assert "limit row_height is not set" in capsys.readouterr().out


def test_stale_report_is_not_read(monkeypatch, tmp_path, inputs, capsys):
    inputs["out"].mkdir()
    write_report(inputs["out"] / "rows.lyrdb", figures=figures((LOWER, 1.0), (UPPER, 2.0)))
    stand_in(monkeypatch, tmp_path, "exit 0\n")
    assert driver(inputs) == 1
    assert "the deck wrote no report" in capsys.readouterr().out


def test_missing_deck_exits_1(monkeypatch, tmp_path, inputs, capsys):
    monkeypatch.setattr(rows_deck, "DECK", tmp_path / "none.drc")
    assert driver(inputs) == 1
    assert "no row deck" in capsys.readouterr().out


def test_deck_gets_every_limit_and_the_roles(tmp_path):
    limits = rows_deck.load_limits()
    line = rows_deck.command("row.gds", "rows.lyrdb", limits, "ROW", [Path("a.lef"), Path("b.lef")], ["fill_1"])
    for name in rows_deck.LIMIT_NAMES:
        assert f"{name}={limits[name]}" in line
    assert limits["row_height"] == "3.78" and limits["tap_reach_nwell"] == "20"
    assert line[-6:] == ["-rd", "topcell=ROW", "-rd", "lef=a.lef,b.lef", "-rd", "spacers=fill_1"]


def test_batch_gets_every_limit_and_the_roles():
    limits = rows_deck.load_limits()
    line = rows_deck.batch_command("rows.batch", limits, [Path("a.lef")], ["fill_1", "decap_1"])
    assert line[4:6] == ["-rd", "batch=rows.batch"]
    for name in rows_deck.LIMIT_NAMES:
        assert f"{name}={limits[name]}" in line
    assert line[-4:] == ["-rd", "lef=a.lef", "-rd", "spacers=fill_1,decap_1"]
    assert not [item for item in line if item.startswith(("input=", "report=", "topcell="))]


def test_batch_list_is_tab_separated():
    assert rows_deck.batch_list([("a.gds", "a/rows.lyrdb"), ("b.gds", "b/rows.lyrdb")]) == (
        "a.gds\ta/rows.lyrdb\nb.gds\tb/rows.lyrdb\n")
    with pytest.raises(InputError, match="a tab or line break"):
        rows_deck.batch_list([("a\tb.gds", "a/rows.lyrdb")])


# SEVERAL GDS WITH A STAND-IN DECK
CLEAN = {"figures": figures((LOWER, 1.0), (UPPER, 2.0))}
FINDINGS = {"counts": {"ROW.RAIL.a": 1}, "figures": figures((LOWER, 1.0), (UPPER, 2.0))}


@pytest.fixture
def several(tmp_path, inputs):
    """Two rows, the stand-in deck's reports by GDS stem, and the file where it logs each run."""
    given = tmp_path / "given"
    given.mkdir()
    return {**inputs, "gds": [inputs["gds"], write_row(tmp_path / "second" / "row_b.gds")], "given": given,
            "runs": tmp_path / "runs"}


def batch_stand_in(monkeypatch, tmp_path, several, reports):
    """A deck that copies each layout's given report, by stem, and exits 0; a stem not given gets none."""
    for stem, options in reports.items():
        write_report(several["given"] / f"{stem}.lyrdb", **options)
    stand_in(monkeypatch, tmp_path, f"""require "fileutils"
File.open("{several['runs']}", "a") {{ |file| file.puts($batch) }}
File.foreach($batch) do |line|
  input, report = line.chomp.split("\\t")
  given = File.join("{several['given']}", File.basename(input, ".gds") + ".lyrdb")
  FileUtils.cp(given, report) if File.file?(given)
end
""")


def several_driver(several, *extra):
    return main(["rows", *(str(gds) for gds in several["gds"]), "--library", str(several["library"]),
                 "--out", str(several["out"]), *extra])


def results(several):
    return [json.loads((several["out"] / gds.stem / "rows.json").read_text()) for gds in several["gds"]]


def test_several_clean_gds_exit_0_from_one_run(monkeypatch, tmp_path, several, capsys):
    batch_stand_in(monkeypatch, tmp_path, several, {"row": CLEAN, "row_b": CLEAN})
    assert several_driver(several) == 0
    assert [(result["gds"], result["status"]) for result in results(several)] == [
        (str(gds), "clean") for gds in several["gds"]]
    assert several["runs"].read_text().splitlines() == [str((several["out"] / "rows.batch").resolve())]
    assert (several["out"] / "rows.log").is_file()
    output = capsys.readouterr().out.splitlines()
    assert output[0] == str(several["gds"][0])
    assert output[-2:] == [f"rows: {gds}: clean ({several['out'] / gds.stem / 'rows.json'})" for gds in several["gds"]]


@pytest.mark.parametrize("statuses", [("findings", "clean"), ("clean", "findings")])
def test_one_gds_with_findings_exits_1(monkeypatch, tmp_path, several, statuses):
    given = {"clean": CLEAN, "findings": FINDINGS}
    batch_stand_in(monkeypatch, tmp_path, several, {"row": given[statuses[0]], "row_b": given[statuses[1]]})
    assert several_driver(several) == 1
    assert tuple(result["status"] for result in results(several)) == statuses


def test_gds_without_a_report_is_not_run(monkeypatch, tmp_path, several):
    batch_stand_in(monkeypatch, tmp_path, several, {"row": CLEAN})
    assert several_driver(several) == 1
    first, second = results(several)
    assert first["status"] == "clean" and second["status"] == "not run"
    log = several["out"] / "rows.log"
    assert {rule["reason"] for rule in second["rules"].values()} == {
        f"{(several['out'] / 'row_b' / 'rows.lyrdb').resolve()}: the deck wrote no report; see {log}"}


def test_deck_that_stops_leaves_every_gds_not_run(monkeypatch, tmp_path, several):
    stand_in(monkeypatch, tmp_path, 'raise "rows.drc: a.lef: no such LEF file"\n')
    assert several_driver(several) == 1
    for result in results(several):
        assert result["status"] == "not run"
        assert all("a.lef: no such LEF file" in rule["reason"] for rule in result["rules"].values())


def test_same_stem_twice_exits_2(monkeypatch, tmp_path, several, capsys):
    batch_stand_in(monkeypatch, tmp_path, several, {"row": CLEAN})
    several["gds"][1] = write_row(tmp_path / "second" / "row.gds")
    assert several_driver(several) == 2
    assert f"{several['gds'][1]}: its results would go to {several['out'] / 'row'}" in capsys.readouterr().err
    assert not several["runs"].exists()


def test_top_with_several_gds_exits_2(monkeypatch, tmp_path, several, capsys):
    batch_stand_in(monkeypatch, tmp_path, several, {"row": CLEAN, "row_b": CLEAN})
    assert several_driver(several, "--top", "ROW") == 2
    assert "--top ROW: a top cell can be named for one GDS only, and 2 are given" in capsys.readouterr().err
    assert not several["runs"].exists()


def test_bad_second_gds_exits_2_before_any_run(monkeypatch, tmp_path, several, capsys):
    batch_stand_in(monkeypatch, tmp_path, several, {"row": CLEAN, "row_b": CLEAN})
    stale = several["out"] / "row" / "rows.json"
    stale.parent.mkdir(parents=True)
    stale.write_text('{"status": "clean"}\n')
    several["gds"][1].write_bytes(b"not a stream\n")
    assert several_driver(several) == 2
    assert f"{several['gds'][1]}: klayout cannot read it" in capsys.readouterr().err
    assert not several["runs"].exists()
    assert not stale.exists()


# SEVERAL GDS THROUGH THE ROW DECK
def test_deck_judges_two_rows_in_one_run(tmp_path):
    tap = tmp_path / "tap.gds"
    tap.write_bytes((ROOT / "build" / "gds" / "pinch_tap_1.gds").read_bytes())
    bare = write_row(tmp_path / "bare.gds")
    line = [sys.executable, "-m", "pinch_check", "rows", str(tap), str(bare), "--out", str(tmp_path / "out")]
    run = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    first, second = (json.loads((tmp_path / "out" / name / "rows.json").read_text()) for name in ("tap", "bare"))
    assert (first["status"], first["top"]) == ("clean", "pinch_tap_1")
    assert second["status"] == "findings" and second["rules"]["ROW.RAIL.a"]["count"] == 2


def test_layout_the_deck_fails_on_is_not_run(monkeypatch, tmp_path, capsys):
    gdss = [tmp_path / "tap.gds", tmp_path / "spoilt.gds", tmp_path / "last.gds"]
    for gds in gdss:
        gds.write_bytes((ROOT / "build" / "gds" / "pinch_tap_1.gds").read_bytes())
    checked = rows_deck.top_cell

    # Spoil the second GDS once it has passed the driver's checks.
    def top_cell(gds, *arguments):
        top = checked(gds, *arguments)
        if Path(gds) == gdss[1]:
            gdss[1].write_bytes(b"not a stream\n")
        return top

    monkeypatch.setattr(rows_deck, "top_cell", top_cell)
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    assert main(["rows", *(str(gds) for gds in gdss), "--out", str(out)]) == 1
    first, spoilt, last = (json.loads((out / gds.stem / "rows.json").read_text()) for gds in gdss)
    assert first["status"] == "clean" and last["status"] == "clean"
    assert spoilt["status"] == "not run"
    reasons = {rule["reason"] for rule in spoilt["rules"].values()}
    assert len(reasons) == 1
    assert reasons.pop().startswith(f"ERROR: rows.drc: {gdss[1].resolve()}: not a readable layout")
    assert f"see {out / 'rows.log'}" in capsys.readouterr().out


# BAD INPUT
def test_missing_gds_exits_2(inputs, capsys):
    inputs["gds"].unlink()
    inputs["out"].mkdir()
    (inputs["out"] / "rows.json").write_text('{"status": "clean"}\n')
    assert driver(inputs) == 2
    assert not (inputs["out"] / "rows.json").exists()
    assert f"{inputs['gds']}: no GDS file" in capsys.readouterr().err


def test_garbled_gds_exits_2(inputs, capsys):
    inputs["gds"].write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    assert driver(inputs) == 2
    assert f"{inputs['gds']}: klayout cannot read it" in capsys.readouterr().err


def test_unknown_top_cell_exits_2(inputs, capsys):
    assert driver(inputs, "--top", "OTHER") == 2
    assert f"{inputs['gds']}: no cell OTHER" in capsys.readouterr().err


def test_missing_lef_exits_2(inputs, tmp_path, capsys):
    lef = tmp_path / "none.lef"
    assert driver(inputs, "--lef", str(lef)) == 2
    assert f"{lef}: missing LEF file" in capsys.readouterr().err


def test_garbled_lef_exits_2(inputs, tmp_path, capsys):
    lef = tmp_path / "garbled.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    assert driver(inputs, "--lef", str(lef)) == 2
    assert f"{lef}: no MACRO" in capsys.readouterr().err


def test_gds_without_row_cell_exits_2(inputs, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ROW")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 2520))
    layout.write(str(inputs["gds"]))
    assert driver(inputs) == 2
    assert f"{inputs['gds']}: no row cell under ROW" in capsys.readouterr().err


def test_lef_with_short_rect_exits_2(inputs, tmp_path, capsys):
    lef = tmp_path / "short.lef"
    lef.write_text("MACRO cell\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 ;\n"
                   "    END\n  END A\nEND cell\n")
    assert driver(inputs, "--lef", str(lef)) == 2
    assert f"{lef}:5: RECT without four coordinates" in capsys.readouterr().err


def test_out_that_is_a_file_exits_2(inputs, capsys):
    inputs["out"].write_text("a file\n")
    assert driver(inputs) == 2
    assert f"{inputs['out']}: not a folder" in capsys.readouterr().err


def test_missing_limit_exits_2(inputs, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    text = rows_deck.LIMITS.read_text()
    limits.write_text("\n".join(line for line in text.splitlines() if not line.startswith("abut_gap")))
    assert driver(inputs, "--limits", str(limits)) == 2
    assert f"{limits}: limit abut_gap is missing" in capsys.readouterr().err


def test_non_numeric_limit_exits_2(inputs, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(rows_deck.LIMITS.read_text().replace("value = 0.44", 'value = "0.44"'))
    assert driver(inputs, "--limits", str(limits)) == 2
    assert f"{limits}: limit rail_width has no value" in capsys.readouterr().err


def test_unknown_option_exits_2(inputs):
    with pytest.raises(SystemExit) as stop:
        driver(inputs, "--fast")
    assert stop.value.code == 2


# LIBRARY
def test_library_globs_are_relative_to_its_folder(tmp_path, monkeypatch):
    (tmp_path / "lef").mkdir()
    for name in ("b", "a"):
        (tmp_path / "lef" / f"{name}.lef").write_text(f"MACRO {name}\nEND {name}\n")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "kit.lef").write_text("MACRO k\nEND k\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    path = tmp_path / "library.toml"
    path.write_text('name = "x"\n[library]\nlef = ["lef/*.lef", "$PDK_ROOT/kit.lef"]\n[roles]\nfill = ["f"]\ndecap = ["d", "f"]\n')
    library = load_library(path)
    assert library.lef == [tmp_path / "lef" / "a.lef", tmp_path / "lef" / "b.lef", kit / "kit.lef"]
    assert library.spacers() == ["f", "d"]


@pytest.mark.parametrize("text, message", [
    ('name = "x"\nlef = [\n', "not valid TOML"),
    ('name = "x"\ncells = []\n', "unknown key cells"),
    ('name = "x"\n[roles]\nfiller = []\n', "unknown key roles.filler"),
    ('name = "x"\n[library]\nlef = ["lef/*.lef"]\n', "LEF glob 'lef/\\*.lef' matches no file"),
    ('name = "x"\n[library]\nlef = ["none.lef"]\n', "missing LEF file"),
    ('[library]\nlef = []\n', "name must be"),
])
def test_bad_library_names_the_file(tmp_path, text, message):
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=f"{path}: .*{message}"):
        load_library(path)


def test_unset_variable_in_a_glob_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = tmp_path / "library.toml"
    path.write_text('name = "x"\n[library]\nlef = ["$PDK_ROOT/kit.lef"]\n')
    with pytest.raises(InputError, match="PDK_ROOT, which is not set"):
        load_library(path)


def test_our_library_reads():
    library = load_library(ROOT / "pinch.toml")
    names = {lef.name for lef in library.lef}
    assert "pinch_tap_1.lef" in names and "sg13g2_stdcell.lef" in names
    assert library.spacers() == []


# ROW DECK
def test_deck_on_our_tap_cell(tmp_path):
    gds = ROOT / "build" / "gds" / "pinch_tap_1.gds"
    assert gds.is_file(), f"{gds}: build the cells first (make cells)"
    run = subprocess.run([sys.executable, "-m", "pinch_check", "rows", str(gds), "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, env=os.environ)
    result = json.loads((tmp_path / "rows.json").read_text())
    assert set(result["rules"]) == set(RULES), run.stdout + run.stderr
    assert all(rule["ran"] for rule in result["rules"].values()), run.stdout
    assert (run.returncode, result["status"], result["top"]) == (0, "clean", "pinch_tap_1"), run.stdout + run.stderr
