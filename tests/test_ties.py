import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from pinch_check import rows_deck, ties
from pinch_check.cli import main
from pinch_check.library import InputError, load_library
from pinch_check.ties import NOT_JUDGED_KINDS, RULES, ReportError, read_report, status

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "gds"


def case_script():
    spec = importlib.util.spec_from_file_location("case_ties", ROOT / "tests" / "cases" / "ties" / "ties.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case_with_library(tmp_path, case, lefs, roles=""):
    """A case's GDS, and a library TOML of the LEF globs, with the kit's LEF last, and the roles given."""
    cases = case_script()
    gds = cases.build(case, CELLS, tmp_path / "gds")
    kit_lef = Path(cases.ROWS.kit_gds()).parents[1] / "lef" / "sg13g2_stdcell.lef"
    path = tmp_path / "library.toml"
    globs = ", ".join(f'"{lef}"' for lef in [*lefs, kit_lef])
    path.write_text(f'name = "{case}"\n[library]\nlef = [{globs}]\n{roles}')
    return gds, path


# REPORT DATABASES
def write_report(path, skip=(), not_run=None, counts=None, not_judged=None, devices=None, least=(0.4096,)):
    """A report laid out as the connection deck writes it."""
    database = rdb.ReportDatabase("test")
    top = database.create_cell("ROW")
    categories = {}
    for rule in RULES:
        if rule not in skip:
            categories[rule] = database.create_category(rule)
            categories[rule].description = f"message of {rule}"
    parent = database.create_category("not run")
    for rule, reason in (not_run or {}).items():
        database.create_category(parent, rule).description = reason
    parent = database.create_category("not judged")
    for kind in NOT_JUDGED_KINDS:
        if f"not judged.{kind}" in skip:
            continue
        category = database.create_category(parent, kind)
        for number, text in enumerate((not_judged or {}).get(kind, [])):
            item = database.create_item(top.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(number, 0, number + 1, 1))
            if text is not None:
                item.add_value(text)
    for rule, count in (counts or {}).items():
        for number in range(count):
            database.create_item(top.rdb_id(), categories[rule].rdb_id()).add_value(db.DBox(number, 0, number + 1, 1))
    if "devices" not in skip:
        category = database.create_category("devices")
        for values in devices if devices is not None else [("dantenna", 1.0), ("sg13_lv_nmos", 2.0)]:
            item = database.create_item(top.rdb_id(), category.rdb_id())
            for value in values:
                item.add_value(value)
    if "figures" not in skip:
        category = database.create_category("figures")
        for value in least:
            database.create_item(top.rdb_id(), category.rdb_id()).add_value(value)
    database.save(str(path))
    return path


def test_counts_messages_and_devices(tmp_path):
    result = read_report(write_report(tmp_path / "ties.lyrdb", counts={"TIE.a": 2}))
    assert result["rules"]["TIE.a"] == {"ran": True, "count": 2, "message": "message of TIE.a"}
    assert result["devices"] == {"dantenna": 1, "sg13_lv_nmos": 2}
    assert result["least_diode_area_um2"] == 0.4096
    assert status(result) == "findings"


def test_rule_not_run_keeps_its_reason(tmp_path):
    result = read_report(write_report(tmp_path / "ties.lyrdb", not_run={"TIE.b": "not routed"}))
    assert result["rules"]["TIE.b"] == {"ran": False, "count": 0, "reason": "not routed"}
    assert status(result) == "not run"


def test_a_net_not_judged_is_a_check_not_run(tmp_path):
    result = read_report(write_report(tmp_path / "ties.lyrdb", not_judged={"pin": ["tie on net id[0]"]}))
    assert result["not_judged"]["pin"] == {"count": 1, "items": ["tie on net id[0]"]}
    assert status(result) == "not run"


def test_findings_outrank_what_was_not_judged(tmp_path):
    report = write_report(tmp_path / "ties.lyrdb", counts={"ANT.c": 1}, not_judged={"pin": ["x"]})
    assert status(read_report(report)) == "findings"


def test_clean_report(tmp_path):
    assert status(read_report(write_report(tmp_path / "ties.lyrdb"))) == "clean"


@pytest.mark.parametrize("missing", ["TIE.c", "not judged.pin", "devices", "figures"])
def test_missing_category_fails(tmp_path, missing):
    with pytest.raises(ReportError, match=f"no category {missing}"):
        read_report(write_report(tmp_path / "ties.lyrdb", skip=[missing]))


def test_unknown_category_fails(tmp_path):
    path = write_report(tmp_path / "ties.lyrdb")
    database = rdb.ReportDatabase("")
    database.load(str(path))
    database.create_category("TIE.z")
    database.save(str(path))
    with pytest.raises(ReportError, match="unknown category TIE.z"):
        read_report(path)


@pytest.mark.parametrize("devices", [[("dantenna",)], [(2.0,)], [("dantenna", 1.5)],
                                     [("dantenna", 1.0), ("dantenna", 1.0)]])
def test_garbled_device_count_fails(tmp_path, devices):
    with pytest.raises(ReportError, match="devices item is not one class and its count"):
        read_report(write_report(tmp_path / "ties.lyrdb", devices=devices))


def test_finding_without_a_marker_fails(tmp_path):
    path = write_report(tmp_path / "ties.lyrdb")
    database = rdb.ReportDatabase("")
    database.load(str(path))
    (category,) = [category for category in database.each_category() if category.name() == "TIE.c"]
    database.create_item(database.cell_by_qname("ROW").rdb_id(), category.rdb_id()).add_value("open tie")
    database.save(str(path))
    with pytest.raises(ReportError, match="TIE.c item without a marker"):
        read_report(path)


def test_not_judged_item_without_description_fails(tmp_path):
    with pytest.raises(ReportError, match="not judged.pin item without its description"):
        read_report(write_report(tmp_path / "ties.lyrdb", not_judged={"pin": [None]}))


@pytest.mark.parametrize("least, devices", [((), [("dantenna", 1.0)]), ((0.2,), [("sg13_lv_nmos", 1.0)])])
def test_least_area_and_dantenna_count_must_agree(tmp_path, least, devices):
    with pytest.raises(ReportError, match="disagree"):
        read_report(write_report(tmp_path / "ties.lyrdb", least=least, devices=devices))


def test_two_least_areas_fail(tmp_path):
    with pytest.raises(ReportError, match="other than one least dantenna area"):
        read_report(write_report(tmp_path / "ties.lyrdb", least=(0.2, 0.3)))


def test_unreadable_report_fails(tmp_path):
    path = tmp_path / "ties.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(ReportError, match="cannot read the report"):
        read_report(path)


# LIMITS AND COMMAND LINE
def test_limit_comes_from_the_ties_table():
    assert ties.load_limits() == {"diode_area_min": "0.16"}
    assert rows_deck.load_limits()["row_height"] == "3.78"


@pytest.mark.parametrize("text, message", [
    ("[rows]\n", "no table [ties]"),
    ('[ties]\ndiode_area_min = { value = 0.16 }\n', "limit diode_area_min has no source"),
    ('[ties]\n', "limit diode_area_min is missing"),
    ('[ties]\ndiode_area_min = { value = -1, source = "x" }\n', "has no value"),
    ('[ties]\ndiode_area_min = { value = 0.16, source = "x" }\nspacing = { value = 1, source = "x" }\n',
     "unknown limit spacing"),
    ('[ties]\ndiode_area_min = { value = 0.16, source = "x" }\n[wells]\n', "unknown table [wells]"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message.replace("[", r"\[").replace("]", r"\]")):
        ties.load_limits(path)


def test_command_passes_the_limit_roles_and_routing():
    line = ties.command("row.gds", "ties.lyrdb", "ties.cir", {"diode_area_min": "0.16"}, "ROW", [Path("a.lef")],
                        {"tie_high": ["hi_1"], "tie_low": [], "antenna": ["diode_1", "diode_2"]}, True)
    assert line[:4] == ["klayout", "-b", "-r", str(ties.DECK)]
    for setting in ("input=row.gds", "report=ties.lyrdb", "netlist=ties.cir", "topcell=ROW", "diode_area_min=0.16",
                    "routed=1", "lef=a.lef", "tie_high=hi_1", "antenna=diode_1,diode_2"):
        assert setting in line
    assert not [item for item in line if item.startswith("tie_low=")]


def test_comma_in_a_role_cannot_be_passed():
    with pytest.raises(InputError, match="a comma"):
        ties.command("a.gds", "r", "n", {}, None, [], {"tie_high": ["a,b"]})


# DECK
def deck(tmp_path, settings):
    line = ["klayout", "-b", "-r", str(ties.DECK)]
    for name, value in settings.items():
        line += ["-rd", f"{name}={value}"]
    return subprocess.run(line, capture_output=True, text=True, cwd=tmp_path)


def test_deck_without_its_limit_stops(tmp_path):
    result = deck(tmp_path, {"input": CELLS / "pinch_diode_1.gds", "report": tmp_path / "r.lyrdb"})
    assert result.returncode != 0
    assert "limit diode_area_min is not set" in result.stdout + result.stderr
    assert not (tmp_path / "r.lyrdb").exists()


def test_deck_with_a_routed_value_other_than_0_or_1_stops(tmp_path):
    result = deck(tmp_path, {"input": CELLS / "pinch_diode_1.gds", "report": tmp_path / "r.lyrdb",
                             "diode_area_min": "0.16", "routed": "yes"})
    assert result.returncode != 0 and "routed must be 0 or 1" in result.stdout + result.stderr


def test_batch_names_the_failing_layout_and_judges_the_rest(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    batch = tmp_path / "list"
    batch.write_text(f"{garbled}\t{tmp_path / 'a.lyrdb'}\n{CELLS / 'pinch_diode_1.gds'}\t{tmp_path / 'b.lyrdb'}\n")
    result = deck(tmp_path, {"batch": batch, "diode_area_min": "0.16"})
    assert result.returncode != 0
    assert f"ERROR: ties.lvs: {garbled}: not a readable layout" in result.stdout + result.stderr
    assert read_report(tmp_path / "b.lyrdb")["least_diode_area_um2"] == 0.4096


# DRIVER
@pytest.fixture
def library(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(f'name = "test"\n[library]\nlef = ["{ROOT}/lef/*.lef"]\n')
    return path


def test_missing_gds_exits_2(tmp_path, library, capsys):
    assert main(["ties", str(tmp_path / "none.gds"), "--library", str(library), "--out", str(tmp_path / "out")]) == 2
    assert "none.gds: no GDS file" in capsys.readouterr().err


def test_empty_gds_exits_2(tmp_path, library, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert main(["ties", str(path), "--library", str(library), "--out", str(tmp_path / "out")]) == 2
    assert "empty.gds: 0 top cells" in capsys.readouterr().err


def test_garbled_gds_exits_2(tmp_path, library, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    assert main(["ties", str(path), "--library", str(library), "--out", str(tmp_path / "out")]) == 2
    assert "garbled.gds: klayout cannot read it" in capsys.readouterr().err


def test_unknown_top_cell_exits_2(tmp_path, library, capsys):
    line = ["ties", str(CELLS / "pinch_diode_1.gds"), "--top", "nokit_cell", "--library", str(library)]
    assert main(line + ["--out", str(tmp_path / "out")]) == 2
    assert "no cell nokit_cell" in capsys.readouterr().err


def test_one_cell_writes_its_json_and_exits_1_for_rules_not_run(tmp_path, library):
    out = tmp_path / "out"
    assert main(["ties", str(CELLS / "pinch_tiehi_1.gds"), "--library", str(library), "--out", str(out)]) == 1
    result = json.loads((out / "ties.json").read_text())
    assert result["status"] == "not run" and result["routed"] is False
    assert result["devices"] == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert (out / "ties.cir").is_file() and (out / "ties.lyrdb").is_file()


def test_without_roles_the_role_rules_are_not_run_even_when_routed(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('name = "bare"\n')
    out = tmp_path / "out"
    assert main(["ties", str(CELLS / "pinch_tiehi_1.gds"), "--routed", "--library", str(path), "--out", str(out)]) == 1
    rules = json.loads((out / "ties.json").read_text())["rules"]
    assert "no tie cell is known" in rules["TIE.b"]["reason"] and "no tie cell is known" in rules["TIE.c"]["reason"]
    assert "no antenna cell is known" in rules["ANT.a"]["reason"]
    assert rules["TIE.a"]["ran"] and rules["ANT.b"]["ran"] and rules["ANT.c"]["ran"]


def test_roles_from_the_library_toml_make_a_tie(tmp_path):
    gds, path = case_with_library(tmp_path, "kit_ties_wired", [f"{ROOT}/lef/*.lef"])
    out = tmp_path / "out"
    assert main(["ties", str(gds), "--routed", "--library", str(path), "--out", str(out)]) == 1
    result = json.loads((out / "ties.json").read_text())
    assert result["not_judged"]["tie role"]["count"] == 2
    assert sorted(result["not_judged"]["tie role"]["items"]) == ["sg13g2_tiehi", "sg13g2_tielo"]


def test_missing_deck_is_a_run_that_did_not_run(tmp_path, library, monkeypatch):
    monkeypatch.setattr(ties, "DECK", tmp_path / "none.lvs")
    out = tmp_path / "out"
    assert main(["ties", str(CELLS / "pinch_diode_1.gds"), "--library", str(library), "--out", str(out)]) == 1
    result = json.loads((out / "ties.json").read_text())
    assert all(not rule["ran"] and "no connection deck" in rule["reason"] for rule in result["rules"].values())


def test_klayout_missing_is_a_run_that_did_not_run(tmp_path, library, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "out"
    assert main(["ties", str(CELLS / "pinch_diode_1.gds"), "--library", str(library), "--out", str(out)]) == 1
    assert "klayout is not on PATH" in json.loads((out / "ties.json").read_text())["rules"]["TIE.a"]["reason"]


def test_a_failed_run_leaves_no_old_result(tmp_path, library, monkeypatch):
    out = tmp_path / "out"
    assert main(["ties", str(CELLS / "pinch_diode_1.gds"), "--library", str(library), "--out", str(out)]) == 1
    monkeypatch.setattr(ties, "DECK", tmp_path / "none.lvs")
    main(["ties", str(CELLS / "pinch_diode_1.gds"), "--library", str(library), "--out", str(out)])
    assert not (out / "ties.lyrdb").exists() and not (out / "ties.cir").exists()


def test_several_gds_one_garbled(tmp_path, library, capsys):
    garbled = tmp_path / "garbled.gds"
    shutil.copy(CELLS / "pinch_diode_1.gds", garbled)
    garbled.write_bytes(garbled.read_bytes()[:200])
    line = ["ties", str(CELLS / "pinch_diode_1.gds"), str(garbled), "--library", str(library)]
    assert main(line + ["--out", str(tmp_path / "out")]) == 2
    assert "garbled.gds: klayout cannot read it" in capsys.readouterr().err


# THE TOP CELL AND WHAT IS NOT THERE
def test_tie_cell_as_the_top_is_judged_and_its_output_is_a_pin(tmp_path, library):
    out = tmp_path / "out"
    line = ["ties", str(CELLS / "pinch_tiehi_1.gds"), "--routed", "--library", str(library), "--out", str(out)]
    assert main(line) == 1
    result = json.loads((out / "ties.json").read_text())
    assert result["not_judged"]["pin"]["count"] == 1
    assert not any(entry["count"] for entry in result["rules"].values())


def test_antenna_cell_as_the_top_without_its_marker_is_not_judged(tmp_path, library):
    layout = db.Layout()
    layout.read(str(CELLS / "pinch_diode_1.gds"))
    layout.clear_layer(layout.layer(99, 31))
    path = tmp_path / "pinch_diode_1.gds"
    layout.write(str(path))
    out = tmp_path / "out"
    assert main(["ties", str(path), "--library", str(library), "--out", str(out)]) == 1
    assert json.loads((out / "ties.json").read_text())["not_judged"]["antenna cell"]["count"] == 1


def test_a_tie_role_that_the_layout_does_not_hold_leaves_the_tie_rules_not_run(tmp_path):
    gds, path = case_with_library(tmp_path, "tie_to_vdd", [], '[roles]\ntie_high = ["nokit_tie"]\n')
    out = tmp_path / "out"
    assert main(["ties", str(gds), "--routed", "--library", str(path), "--out", str(out)]) == 1
    rules = json.loads((out / "ties.json").read_text())["rules"]
    assert "no tie cell in the layout" in rules["TIE.b"]["reason"] and "no tie cell in the layout" in rules["TIE.c"]["reason"]


def test_layout_without_devices_is_not_clean(tmp_path, library):
    layout = db.Layout()
    top = layout.create_cell("nokit_empty")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 440))
    path = tmp_path / "empty_top.gds"
    layout.write(str(path))
    out = tmp_path / "out"
    assert main(["ties", str(path), "--routed", "--library", str(library), "--out", str(out)]) == 1
    result = json.loads((out / "ties.json").read_text())
    assert result["rules"]["TIE.a"]["reason"] == "no MOS device in the layout"


@pytest.mark.parametrize("change, message", [
    (("END L_HI", "END L_HIX"), "END L_HIX inside PIN L_HI"),
    (("END pinch_tiehi_1", ""), "END LIBRARY inside MACRO pinch_tiehi_1"),
    (("END pinch_tiehi_1\nEND LIBRARY", ""), "MACRO pinch_tiehi_1 has no END"),
])
def test_garbled_lef_exits_2(tmp_path, change, message, capsys):
    lef = tmp_path / "garbled.lef"
    lef.write_text((ROOT / "lef" / "pinch_tiehi_1.lef").read_text().replace(*change))
    path = tmp_path / "library.toml"
    path.write_text(f'name = "test"\n[library]\nlef = ["{lef}"]\n')
    line = ["ties", str(CELLS / "pinch_tiehi_1.gds"), "--library", str(path), "--out", str(tmp_path / "out")]
    assert main(line) == 2
    assert message in capsys.readouterr().err
