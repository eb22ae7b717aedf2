import importlib.util
import itertools
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("scaling", ROOT / "decks" / "scaling.py")
scaling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(scaling)

CELLS = ("pinch_tap_1", "pinch_fill_1", "pinch_fill_4")
DIE = (10.0, 12.0)
ROW_BOTTOM = 2.0
FAKE_DECK = """\
import json, sys
from pathlib import Path
deck, run, outcome = sys.argv[1], Path(sys.argv[2]), sys.argv[3]
run.mkdir(parents=True, exist_ok=True)
if outcome.startswith("exit"):
    sys.exit(int(outcome[4:]))
size = int(run.parent.name.split("x")[0])
if deck == "kit" and outcome != "no report":
    (run / "kit.lyrdb").write_text("")
if deck == "ours":
    rules = {name: {"ran": True, "count": 0} for name in (
        "ROW.TAP.a", "ROW.TAP.b", "ROW.TAP.c", "ROW.RAIL.a", "ROW.RAIL.b",
        "ROW.PIN.a", "ROW.PIN.b", "ROW.ABUT.a", "ROW.ABUT.b", "ROW.ABUT.c")}
    if outcome != "no seams":
        rules["ROW.ABUT.a"]["count"] = size * (size - 1)
    if outcome == "extra":
        rules["ROW.TAP.a"]["count"] = 1
    if outcome == "not run":
        rules["ROW.ABUT.c"] = {"ran": False, "count": 0, "reason": "no roles"}
    worst = {"tap_nwell_um": 7.009, "tap_substrate_um": 5.625}
    text = "{" if outcome == "garbled" else json.dumps({"rules": rules, "worst": worst})
    (run / "rows.json").write_text(text)
    findings = any(rule["count"] for rule in rules.values()) or outcome == "not run"
    if outcome == "wrong status":
        findings = not findings
    sys.exit(1 if findings else 0)
"""


# STATISTICS
@pytest.mark.parametrize("values, expected", [((1.0, 2.0, 3.0), 2.0), ((1.0, 2.0, 3.0, 4.0), 2.5)])
def test_median_in_each_order(values, expected):
    for order in itertools.permutations(values):
        assert scaling.median(order) == expected


def test_median_of_nothing_fails():
    with pytest.raises(scaling.ScalingError):
        scaling.median([])


@pytest.mark.parametrize("areas, start, cost", [
    ((0.01, 0.04, 0.16, 0.64), 3.0, 2.5),
    ((0.64, 0.01, 0.16, 0.04), 1.5, 40.0),
])
def test_fit_recovers_an_exact_line(areas, start, cost):
    line = scaling.fit([(area, start + cost * area) for area in areas])
    assert line["start_s"] == pytest.approx(start)
    assert line["cost_s_per_mm2"] == pytest.approx(cost)


def test_fit_of_one_area_fails():
    with pytest.raises(scaling.ScalingError, match="two different areas"):
        scaling.fit([(0.04, 1.0), (0.04, 2.0)])


def sizes(*pairs):
    return [{"kit": {"median_s": kit}, "ours": {"median_s": ours}} for kit, ours in pairs]


@pytest.mark.parametrize("kit_cost, ours_cost, half", [(10.0, 5.0, True), (10.0, 5.001, False), (0.0, 0.0, False),
                                                       (-1.0, -2.0, False)])
def test_cost_goal_just_past_half(kit_cost, ours_cost, half):
    assert scaling.goals(sizes((2.0, 1.0)), kit_cost, ours_cost)["cost_at_most_half"] is half


@pytest.mark.parametrize("pairs, below", [(((2.0, 1.0), (4.0, 3.9)), True), (((2.0, 1.0), (4.0, 4.0)), False),
                                          (((4.0, 4.0), (2.0, 1.0)), False)])
def test_speed_goal_at_every_size(pairs, below):
    assert scaling.goals(sizes(*pairs), 10.0, 1.0)["below_kit_at_every_size"] is below


def test_pitch_is_the_next_multiple():
    assert scaling.pitch(10000, 80, 480) == 10080
    assert scaling.pitch(10001, 80, 480) == 10560


@pytest.mark.parametrize("text", ["1", "1,1", "0,1", "1,x", ""])
def test_sizes_option_refuses(text):
    with pytest.raises(Exception):
        scaling.sizes_option(text)


# ARRAY
@pytest.fixture
def block(tmp_path):
    """A tiny block: a row and a flipped row of our cells, a route, the die boundary."""
    layout = db.Layout()
    for cell in CELLS:
        layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = layout.create_cell("tiny_block")
    boundary = layout.layer(*scaling.BOUNDARY)
    top.shapes(boundary).insert(db.DBox(0, 0, *DIE))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(1.0, 1.0, 9.0, 1.2))
    for turn, y in ((db.DTrans.R0, ROW_BOTTOM), (db.DTrans.M0, ROW_BOTTOM + 2 * scaling.ROW_HEIGHT)):
        x = 0.96
        for name in CELLS:
            cell = layout.cell(name)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, y))))
            x += cell.dbbox_per_layer(boundary).width()
    path = tmp_path / "tiny_block.gds"
    layout.write(str(path))
    return path


def placed_boundaries(layout, top):
    boundary = layout.find_layer(*scaling.BOUNDARY)
    for instance in top.each_inst():
        yield instance.cell.bbox_per_layer(boundary).transformed(instance.cplx_trans)


@pytest.mark.parametrize("size", [2, 3])
def test_array_holds_the_block_flattened_on_the_row_grid(block, tmp_path, size):
    made = scaling.array(block, size, tmp_path / "array.gds")
    layout = db.Layout()
    layout.read(made["gds"])
    assert [cell.name for cell in layout.top_cells()] == [f"tiny_block_{size}x{size}"]
    assert layout.cell("tiny_block") is None
    top = layout.top_cells()[0]
    assert sum(1 for _ in top.each_inst()) == size * size * 2 * len(CELLS)
    assert top.shapes(layout.find_layer(*scaling.BOUNDARY)).size() == size * size
    assert top.shapes(layout.find_layer(8, 0)).size() == size * size
    assert made["die_um"] == list(DIE)
    assert made["pitch_um"] == [30.24, 34.02]
    assert made["area_mm2"] == pytest.approx(size * size * DIE[0] * DIE[1] * 1e-6)
    boxes = list(placed_boundaries(layout, top))
    row, site = round(scaling.ROW_HEIGHT / layout.dbu), round(scaling.SITE_WIDTH / layout.dbu)
    assert {box.bottom % row for box in boxes} == {round(ROW_BOTTOM / layout.dbu) % row}
    assert {box.left % site for box in boxes} == {round(0.96 / layout.dbu) % site}
    assert len({(box.left, box.bottom) for box in boxes}) == len(boxes)


@pytest.mark.parametrize("size, seams", [(1, 0), (2, 2), (4, 12), (8, 56)])
def test_seams_of_an_array(size, seams):
    assert scaling.seams(size) == seams


def test_missing_block_fails_naming_it(tmp_path, capsys):
    missing = tmp_path / "no_block.gds"
    assert scaling.main(["--block", str(missing), "--out", str(tmp_path / "out"), "--sizes", "1,2"]) != 0
    assert f"{missing}: no block GDS" in capsys.readouterr().err


def test_garbled_block_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS")
    with pytest.raises(scaling.ScalingError, match="klayout cannot read it"):
        scaling.array(garbled, 1, tmp_path / "array.gds")


# BENCHMARK
def run_fake(block, tmp_path, kit="ok", ours="seams"):
    fake = tmp_path / "fake_deck.py"
    fake.write_text(FAKE_DECK)
    out = tmp_path / "out"
    code = scaling.main(["--block", str(block), "--out", str(out), "--sizes", "1,2", "--runs", "2",
                         "--kit-command", f"{{python}} {fake} kit {{run}} '{kit}'",
                         "--rows-command", f"{{python}} {fake} ours {{run}} '{ours}'"])
    return code, out


def test_fake_decks_give_the_table(block, tmp_path):
    code, out = run_fake(block, tmp_path)
    assert code == 0
    result = json.loads((out / "scaling.json").read_text())
    assert [size["size"] for size in result["sizes"]] == ["1x1", "2x2"]
    assert all(len(size[deck]["seconds"]) == 2 for size in result["sizes"] for deck in ("kit", "ours"))
    assert result["sizes"][1]["worst"] == {"tap_nwell_um": 7.009, "tap_substrate_um": 5.625}
    assert set(result["fit"]) == {"kit", "ours", "cost_ratio"}
    assert "| 2x2 |" in (out / "scaling.md").read_text()


@pytest.mark.parametrize("kit, ours, message", [
    ("exit3", "seams", "1x1, kit's main deck: exited 3"),
    ("no report", "seams", "1x1, kit's main deck: no report"),
    ("ok", "exit2", "1x1, row deck: exited 2"),
    ("ok", "wrong status", "1x1, row deck: exited 1 with {}"),
    ("ok", "extra", "1x1, row deck: .* gives {'ROW.TAP.a': 1} with 10 of 10 rules run, not {}"),
    ("ok", "not run", "1x1, row deck: .* with 9 of 10 rules run"),
    ("ok", "no seams", "2x2, row deck: .* gives {} with 10 of 10 rules run, not {'ROW.ABUT.a': 2}"),
    ("ok", "garbled", "1x1, row deck: cannot read"),
])
def test_bad_run_fails_the_benchmark(block, tmp_path, capsys, kit, ours, message):
    code, out = run_fake(block, tmp_path, kit, ours)
    assert code != 0
    error = capsys.readouterr().err
    assert re.search(message, error), error
    assert "output.log" in error
    assert not (out / "scaling.md").exists() and not (out / "scaling.json").exists()
