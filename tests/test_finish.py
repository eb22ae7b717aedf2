import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pinch_check.rows import load_rows

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
from finish import FinishError, finish  # noqa: E402

ROWS = load_rows()


def lclayout_like(path, width, skip=()):
    """A cell as lclayout leaves it: one gate column, rails, a pin pad, net names."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pinch_case_1")

    def draw(pair, box):
        if pair not in skip:
            cell.shapes(layout.layer(*pair)).insert(box)

    draw(ROWS.PR_BOUNDARY, db.Box(0, 0, width, ROWS.ROW_HEIGHT))
    draw(ROWS.ACTIV, db.Box(170, 480, 1110, 980))
    draw(ROWS.GATPOLY, db.Box(575, 300, 705, 1160))
    draw(ROWS.CONT, db.Box(880, 750, 1040, 910))
    draw(ROWS.METAL1, db.Box(0, -220, width, 220))
    draw(ROWS.METAL1, db.Box(0, 3560, width, 4000))
    draw(ROWS.METAL1, db.Box(830, 700, 1090, 960))
    draw(ROWS.METAL1_PIN, db.Box(830, 700, 1090, 960))
    draw(ROWS.SCRATCH_WELL, db.Box(0, 1990, width, 3780))
    if ROWS.METAL1_TEXT not in skip:
        texts = cell.shapes(layout.layer(*ROWS.METAL1_TEXT))
        texts.insert(db.Text("A", db.Trans(960, 830)))
        texts.insert(db.Text("VSS", db.Trans(width // 2, 0)))
        texts.insert(db.Text("VDD", db.Trans(width // 2, ROWS.ROW_HEIGHT)))
    cell.shapes(layout.layer(*ROWS.ACTIV)).insert(db.Text("VSS", db.Trans(300, 600)))
    layout.write(str(path))
    return path


def region(path, pair):
    layout = db.Layout()
    layout.read(str(path))
    shapes = db.Region()
    shapes.insert(layout.top_cell().begin_shapes_rec(layout.layer(*pair)))
    return shapes


def texts(path, pair):
    layout = db.Layout()
    layout.read(str(path))
    return [s.text.string for s in layout.top_cell().shapes(layout.layer(*pair)).each(db.Shapes.STexts)]


def test_pads_to_site_grid_and_centres(tmp_path):
    target = tmp_path / "out.gds"
    assert finish(lclayout_like(tmp_path / "in.gds", 1280), target, ROWS) == 1440
    assert region(target, ROWS.PR_BOUNDARY).bbox() == db.Box(0, 0, 1440, ROWS.ROW_HEIGHT)
    assert region(target, ROWS.ACTIV).bbox() == db.Box(250, 480, 1190, 980)
    rails = region(target, ROWS.METAL1_PIN) & db.Region(db.Box(-1000, -300, 3000, 300))
    assert rails.bbox() == db.Box(0, -220, 1440, 220)


def test_leaves_a_cell_on_the_grid_alone(tmp_path):
    target = tmp_path / "out.gds"
    assert finish(lclayout_like(tmp_path / "in.gds", 1920), target, ROWS) == 1920
    assert region(target, ROWS.ACTIV).bbox() == db.Box(170, 480, 1110, 980)


def test_redraws_wells_and_implant_to_the_kit_extent(tmp_path):
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 1280), target, ROWS)
    assert region(target, ROWS.NWELL).bbox() == db.Box(-240, 1750, 1680, 4170)
    psd = region(target, ROWS.PSD)
    assert psd.count() == 2
    assert psd.bbox() == db.Box(-70, -180, 1510, 3600)
    assert region(target, ROWS.SCRATCH_WELL).is_empty()


def test_removes_net_names_and_keeps_pin_labels(tmp_path):
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 1280), target, ROWS)
    assert texts(target, ROWS.ACTIV) == []
    assert sorted(texts(target, ROWS.METAL1_TEXT)) == ["A", "VDD", "VSS"]


def test_grows_signal_pin_and_keeps_metal1_space(tmp_path):
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 1280), target, ROWS)
    pin = region(target, ROWS.METAL1_PIN).interacting(db.Region(db.Box(1039, 829, 1041, 831)))
    assert pin.bbox().height() > 960 - 700
    assert pin.area() >= 90000
    # Bottom stops 0.18 um above the VSS rail.
    assert pin.bbox().bottom == 220 + 180


def test_refuses_layout_without_boundary(tmp_path):
    source = lclayout_like(tmp_path / "noboundary.gds", 1280, skip=(ROWS.PR_BOUNDARY,))
    with pytest.raises(FinishError, match="noboundary.gds.*PR_BOUNDARY"):
        finish(source, tmp_path / "out.gds", ROWS)


def test_refuses_layout_missing_a_layer(tmp_path):
    source = lclayout_like(tmp_path / "nopoly.gds", 1280, skip=(ROWS.GATPOLY,))
    with pytest.raises(FinishError, match="nopoly.gds.*GATPOLY"):
        finish(source, tmp_path / "out.gds", ROWS)


def test_refuses_garbled_file_naming_it(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"not a layout")
    with pytest.raises(FinishError, match="garbled.gds"):
        finish(source, tmp_path / "out.gds", ROWS)


def test_command_line_exits_non_zero_on_refusal(tmp_path):
    source = lclayout_like(tmp_path / "nolabels.gds", 1280, skip=(ROWS.METAL1_TEXT,))
    run = subprocess.run([sys.executable, str(ROOT / "cells" / "finish.py"), str(source), str(tmp_path / "out.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nolabels.gds" in run.stderr
