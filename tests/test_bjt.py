import json
import math
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from pinch_check import bjt, cli
from pinch_check import netlist as spice
from pinch_check.library import InputError

ROOT = Path(__file__).resolve().parents[1]
TABLE = bjt.load_table()
NPN13G2, NPN13G2L, NPN13G2V = TABLE["npn13g2"], TABLE["npn13g2l"], TABLE["npn13g2v"]


def write(path, text):
    path.write_text(text)
    return path


# TABLE
def test_table_holds_the_three_models_with_sources():
    assert sorted(TABLE) == ["npn13g2", "npn13g2l", "npn13g2v"]
    assert (NPN13G2.we, NPN13G2.le_min, NPN13G2.le_max) == (0.07, 0.9, 0.9)
    assert (NPN13G2L.we, NPN13G2L.le_min, NPN13G2L.le_max) == (0.07, 1.0, 2.5)
    assert (NPN13G2V.we, NPN13G2V.le_min, NPN13G2V.le_max) == (0.12, 1.0, 5.0)
    assert NPN13G2L.source("le_min") == "BJT Devices, section 4.3.2"


@pytest.mark.parametrize("text, message", [
    ("[npn13G2\n", "not valid TOML"),
    ("", "names no model"),
    ("[npn13G2]\nwe = { value = 0.07, source = 's' }\n", "le_max is missing"),
    ("[a]\nwe = { value = 0.07, source = 's' }\nle_min = { value = 1, source = 's' }\n"
     "le_max = { value = 0.9, source = 's' }\nnx_max = { value = 4, source = 's' }\n", "le_min is greater"),
    ("[a]\nwe = { value = 0.07 }\nle_min = { value = 1, source = 's' }\n"
     "le_max = { value = 2, source = 's' }\nnx_max = { value = 4, source = 's' }\n", "we has no source"),
    ("[a]\nwe = { value = 0.07, source = 's' }\nle_min = { value = 1, source = 's' }\n"
     "le_max = { value = 2, source = 's' }\nnx_max = { value = 4, source = 's' }\nwidth = 1\n", "unknown key"),
])
def test_table_that_is_garbled_is_bad_input(tmp_path, text, message):
    with pytest.raises(InputError, match=message):
        bjt.load_table(write(tmp_path / "table.toml", text))


def test_table_that_is_missing_is_bad_input(tmp_path):
    with pytest.raises(InputError, match="no table"):
        bjt.load_table(tmp_path / "absent.toml")


# LIMITS
@pytest.mark.parametrize("model, we, le, fits", [
    (NPN13G2, 0.07, 0.9, True),
    (NPN13G2, 0.07, 0.9004, True),
    (NPN13G2, 0.07, 0.9006, False),
    (NPN13G2, 0.07, 0.899, False),
    (NPN13G2, 0.071, 0.9, False),
    (NPN13G2L, 0.07, 1.0, True),
    (NPN13G2L, 0.07, 0.999, False),
    (NPN13G2L, 0.07, 2.5, True),
    (NPN13G2L, 0.07, 2.501, False),
    (NPN13G2V, 0.12, 5.0, True),
    (NPN13G2V, 0.12, 5.001, False),
    (NPN13G2V, 0.119, 1.0, False),
])
def test_sizes_are_judged_on_the_nanometre(model, we, le, fits):
    assert bjt.fits(model, we, le) is fits


def test_exchanged_sizes_in_a_netlist_are_a_turn_in_either_order():
    place = "here"
    turned = bjt.size_findings(NPN13G2L, 2.5, 0.07, place, bjt.NETLIST)
    assert [finding.rule for finding in turned] == ["BJT.TURN"]
    assert bjt.size_findings(NPN13G2L, 0.07, 2.5, place, bjt.NETLIST) == []
    both = bjt.size_findings(NPN13G2L, 3.0, 0.07, place, bjt.NETLIST)
    assert sorted(finding.rule for finding in both) == ["BJT.LE", "BJT.WE"]


def test_emitter_count_just_past_the_model_card():
    assert bjt.nx_finding(NPN13G2L, 4, "here", bjt.NETLIST) == []
    assert [finding.rule for finding in bjt.nx_finding(NPN13G2L, 5, "here", bjt.NETLIST)] == ["BJT.NX"]
    assert bjt.nx_finding(NPN13G2, 10, "here", bjt.LAYOUT) == []
    assert len(bjt.nx_finding(NPN13G2, 11, "here", bjt.LAYOUT)) == 1


# AREA AND PERIMETER
def test_area_and_perimeter_solve_to_the_hand_figures():
    # By hand: npn13G2 0.07 x 0.9 gives AE 0.063 um2 and PE 2 (0.07 + 0.9) = 1.94 um;
    # npn13G2V 0.12 x 5 gives 0.6 um2 and 10.24 um.
    findings = []
    we, le = bjt.solve(NPN13G2, None, None, 0.063, 1.94, "here", findings)
    assert (round(we, 6), round(le, 6)) == (0.07, 0.9)
    we, le = bjt.solve(NPN13G2V, None, None, 0.6, 10.24, "here", findings)
    assert (round(we, 6), round(le, 6)) == (0.12, 5.0)
    assert findings == []


def test_area_and_perimeter_just_past_one_nanometre_a_side():
    # One nanometre on each side of 0.07 x 0.9 changes the area by 0.00097 um2 and the perimeter by 0.004 um.
    for area, perimeter, count in ((0.06396, 1.94, 0), (0.06398, 1.94, 1), (0.063, 1.944, 0), (0.063, 1.9441, 1),
                                   (0.06204, 1.94, 0), (0.06202, 1.94, 1)):
        findings = []
        bjt.check_area(NPN13G2, 0.07, 0.9, area, perimeter, "here", findings)
        assert len(findings) == count, (area, perimeter)


def test_area_and_perimeter_of_no_rectangle():
    findings = []
    assert bjt.solve(NPN13G2, None, None, 0.063, 0.5, "here", findings) is None
    assert [finding.rule for finding in findings] == ["BJT.AREA"]


# EMITTER COUNT
def judged(path, m=1, nx=None, ne=None, we=0.07, le=0.9):
    device = spice.Device(path, "npn13G2", "Q", {}, spice.Line(Path("a.cir"), 1), ("CELL",))
    return bjt.Judged(device, NPN13G2, we, le, m, nx, ne)


def layout_device(cell, emitters, le=0.9):
    return bjt.LayoutDevice(cell, [0, 0, 1, 1], "npn13G2",
                            [bjt.Emitter([0, 0, 1, 1], 0.07, le, "vertical", "npn13G2")] * emitters)


def test_emitter_count_under_m_is_found_in_either_order():
    layout = [layout_device("cell", 3), layout_device("cell", 1)]
    for items in ([judged("cell/Q1", m=3), judged("cell/Q2")], [judged("cell/Q2"), judged("cell/Q1", m=3)]):
        findings, not_run = bjt.count_findings(["cell"], layout, items, {"CELL"})
        assert not_run == []
        assert [finding.place.split()[-1] for finding in findings] == ["cell/Q1"]


def test_emitter_count_that_matches_is_clean_and_parallel_devices_are_not_emitters():
    layout = [layout_device("cell", 1) for _ in range(8)]
    assert bjt.count_findings(["cell"], layout, [judged("cell/Q1", m=8)], {"CELL"}) == ([], [])
    layout = [layout_device("cell", 3)]
    assert bjt.count_findings(["cell"], layout, [judged("cell/Q1", nx=3)], {"CELL"}) == ([], [])


def test_emitter_count_under_ne_and_repeated_as_m():
    layout = [layout_device("cell", 2)]
    for item in (judged("cell/Q1", ne=2), judged("cell/Q1", nx=2, m=2)):
        findings, _ = bjt.count_findings(["cell"], layout, [item], {"CELL"})
        assert [finding.rule for finding in findings] == ["BJT.COUNT"]


def test_emitter_count_without_the_cell_circuit_is_not_run():
    findings, not_run = bjt.count_findings(["cell"], [layout_device("cell", 1)], [], {"OTHER"})
    assert findings == [] and not_run == ["no circuit cell in the netlists"]


# LAYOUT RULES
def test_one_emitter_out_of_range_is_one_finding_in_either_order():
    good = bjt.Emitter([0, 0, 1, 1], 0.07, 2.0, "vertical", "npn13G2l")
    bad = bjt.Emitter([2, 0, 3, 1], 0.07, 2.6, "vertical", "npn13G2l")
    for emitters in ([good, bad], [bad, good]):
        device = bjt.LayoutDevice("cell", [0, 0, 3, 1], "npn13G2l", emitters)
        rules = Counter(finding.rule for finding in bjt.layout_findings([device], [], TABLE, False))
        assert rules == {"BJT.LE": 1, "BJT.EMITTERS": 1}


def test_kit_device_beside_every_region_is_left_over():
    device = layout_device("cell", 1)
    inside = bjt.KitDevice("cell", "npn13g2", 0.5, 0.5, 0.07, 0.9, 1)
    outside = bjt.KitDevice("cell", "npn13g2", 5.0, 0.5, 0.07, 0.9, 1)
    assert bjt.match_kit([device], [inside, outside]) == [outside]
    assert device.kit == [inside]
    assert bjt.drop_findings(device, NPN13G2, "here") == []


# DECK REPORT
def deck_report(path, values_of_device, categories=("cells", "devices", "stray emitters"), count=1):
    database = rdb.ReportDatabase("test")
    cell = database.create_cell("cell")
    made = {name: database.create_category(name) for name in categories}
    if "cells" in made:
        item = database.create_item(cell.rdb_id(), made["cells"].rdb_id())
        item.add_value(db.DBox(0, 0, 10, 10))
        item.add_value(f"devices {count}")
    if "devices" in made and values_of_device is not None:
        item = database.create_item(cell.rdb_id(), made["devices"].rdb_id())
        for value in values_of_device:
            item.add_value(value)
    database.save(str(path))
    return path


GOOD_DEVICE = [db.DBox(0, 0, 5, 5), "model npn13G2", "emitters 1", db.DBox(1, 1, 1.07, 1.9),
               "we 0.070 le 0.900 vertical npn13G2"]


def test_deck_report_reads_a_device(tmp_path):
    cells, devices, stray = bjt.read_deck_report(deck_report(tmp_path / "r.lyrdb", GOOD_DEVICE))
    assert cells == {"cell": 1} and stray == []
    assert (devices[0].model, devices[0].emitters[0].we, devices[0].emitters[0].le) == ("npn13G2", 0.07, 0.9)


@pytest.mark.parametrize("values, categories, count, message", [
    (GOOD_DEVICE, ("cells", "devices"), 1, "no category stray emitters"),
    (GOOD_DEVICE[:4] + ["we 0.070 le"], ("cells", "devices", "stray emitters"), 1, "without its box, we, le"),
    (GOOD_DEVICE[:3], ("cells", "devices", "stray emitters"), 1, "no box, model or emitter count"),
    (GOOD_DEVICE, ("cells", "devices", "stray emitters"), 2, "counts 2 devices and lists 1"),
    (GOOD_DEVICE, ("cells", "devices", "stray emitters", "extra"), 1, "unknown category extra"),
])
def test_deck_report_that_is_garbled_fails(tmp_path, values, categories, count, message):
    with pytest.raises(bjt.ReportError, match=message):
        bjt.read_deck_report(deck_report(tmp_path / "r.lyrdb", values, categories, count))


def test_deck_report_that_is_missing_fails(tmp_path):
    with pytest.raises(bjt.ReportError, match="cannot read the report"):
        bjt.read_deck_report(tmp_path / "absent.lyrdb")


# NETLIST READER
@pytest.mark.parametrize("text, value", [
    ("900n", 9e-7), ("0.9u", 9e-7), ("9e-7", 9e-7), ("0.9e-6", 9e-7), ("0.9um", 9e-7), ("900N", 9e-7),
    ("1meg", 1e6), ("3", 3.0), ("{x}", None), ("x", None), ("", None),
])
def test_spice_numbers(text, value):
    result = spice.number(text)
    assert (result is None) if value is None else math.isclose(result, value)


@pytest.mark.parametrize("text, message", [
    ("+ le=1u\n", "continuation line with no line before it"),
    ("7$7 a b c d sg13_lv_nmos w=1u\n", "does not start with a letter"),
    ("$Q1 a b c d npn13G2\n", "does not start with a letter"),
    (".subckt a\n.ends\n.subckt A\n.ends\n", "defined again"),
    (".include absent.cir\n", "does not exist"),
    (".subckt a\nQ1 c b e s npn13G2 le=length\n.ends\n", "cannot evaluate"),
    (".subckt a\nQ1 c b e s npn13G2\nQ1 c b e s npn13G2\n.ends\n", "named again"),
    ("* nothing\n", "empty netlist"),
])
def test_netlist_that_cannot_be_read_whole_is_bad_input(tmp_path, text, message):
    with pytest.raises(InputError, match=message):
        spice.read([write(tmp_path / "n.cir", text)], set(TABLE), tmp_path / "clean.cir")


def test_netlist_error_names_the_original_file_and_line(tmp_path):
    text = "* first\n.subckt a\nQ1 c b e s npn13G2 le=900n\n+ we=\n.ends\n"
    with pytest.raises(InputError, match=r"n\.cir:3: "):
        spice.read([write(tmp_path / "n.cir", text)], set(TABLE), tmp_path / "clean.cir")


def test_netlist_that_includes_itself_is_bad_input(tmp_path):
    write(tmp_path / "n.cir", ".include n.cir\n")
    with pytest.raises(InputError, match="included in itself"):
        spice.read([tmp_path / "n.cir"], set(TABLE), tmp_path / "clean.cir")


def test_netlist_keeps_names_paths_and_calls(tmp_path):
    text = (".subckt cell c b e s\nQ1 c b e s npn13G2 le=900n we=70n m=2\n.ends\n"
            ".subckt Top\nXa c b e s cell m=3\nXb c b e s cell\n.ends\n")
    read = spice.read([write(tmp_path / "n.cir", text)], set(TABLE), tmp_path / "clean.cir")
    assert sorted((device.path, device.circuits) for device in read.devices) == [
        ("Top/Xa/Q1", ("TOP", "CELL")), ("Top/Xb/Q1", ("TOP", "CELL"))]
    assert read.devices[0].parameters["M"] == 2.0
    assert [(call.path, call.text, call.line.number) for call in read.calls] == [("Top/Xa", "3", 5)]


def test_netlist_gives_top_level_parameters_to_subcircuits(tmp_path):
    text = (".param length=2.6u width=70n\n.subckt cell c b e s width=0.12u\n"
            "Q1 c b e s npn13G2l le={length} we={width}\n.ends\n")
    read = spice.read([write(tmp_path / "n.cir", text)], set(TABLE), tmp_path / "clean.cir")
    (device,) = read.devices
    assert math.isclose(device.parameters["LE"], 2.6e-6)
    assert math.isclose(device.parameters["WE"], 0.12e-6)


def test_netlist_stops_at_end_and_takes_inline_comments(tmp_path):
    text = "Q1 c b e s npn13G2l le=2.0u we=70n $ in range\n.end\nQ2 c b e s npn13G2l le=2.6u we=70n\n"
    read = spice.read([write(tmp_path / "n.cir", text)], set(TABLE), tmp_path / "clean.cir")
    assert [device.path for device in read.devices] == ["Q1"]


def test_value_that_is_no_size_is_a_finding():
    device = spice.Device("Q1", "npn13G2l", "Q", {"WE": 0.0, "AE": 0.175e-12}, spice.Line(Path("a.cir"), 1), ())
    findings = []
    assert bjt.netlist_sizes(device, NPN13G2L, "here", findings) is None
    assert [finding.rule for finding in findings] == ["BJT.WE"]
    assert not bjt.positive_integer(float("inf")) and not bjt.positive_integer(float("nan"))


def test_el_on_a_q_element_says_the_reader_takes_le_alone():
    device = spice.Device("Q1", "npn13G2l", "Q", {"EL": 2.0}, spice.Line(Path("a.cir"), 1), ())
    findings = []
    assert bjt.netlist_sizes(device, NPN13G2L, "here", findings) is None
    assert [finding.rule for finding in findings] == ["BJT.DEFAULT"]
    assert "gives El but no le" in findings[0].text


# COMMAND
def pinch(*arguments, **options):
    return subprocess.run([sys.executable, "-m", "pinch_check", *arguments], capture_output=True, text=True,
                          cwd=ROOT, **options)


def test_command_without_input_is_bad_input():
    result = pinch("bjt")
    assert result.returncode == 2 and "give a GDS" in result.stderr


def test_command_with_an_unknown_option_is_bad_input():
    assert pinch("bjt", "--gdss", "a.gds").returncode == 2


def test_command_with_missing_or_garbled_gds_is_bad_input(tmp_path):
    result = pinch("bjt", "--gds", str(tmp_path / "absent.gds"))
    assert result.returncode == 2 and "absent.gds: no GDS file" in result.stderr
    garbled = write(tmp_path / "garbled.gds", "not a layout\n")
    result = pinch("bjt", "--gds", str(garbled), "--out", str(tmp_path / "out"))
    assert result.returncode == 2 and "klayout cannot read it" in result.stderr


def test_command_on_a_netlist_alone(tmp_path):
    netlist = write(tmp_path / "n.cir", "Q1 c b e s npn13G2 le=910n we=70n\n")
    result = pinch("bjt", "--netlist", str(netlist), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "BJT.LE npn13G2 le 0.910 um" in result.stdout
    data = json.loads((tmp_path / "out" / "bjt.json").read_text())
    assert data["rules"]["BJT.DROP"]["status"] == "not applicable"


def test_clean_summary_names_no_rule(tmp_path):
    netlist = write(tmp_path / "n.cir", "Q1 c b e s npn13G2 le=900n we=70n\n")
    result = pinch("bjt", "--netlist", str(netlist), "--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stdout
    assert "BJT." not in result.stdout


def test_parser_lists_the_audit():
    assert "bjt" in cli.parser().format_help()
