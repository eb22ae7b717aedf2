import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from pinch_check.rows import load_rows

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "cells" / "draw.py"
SITES = {"pinch_tap_1": 2, "pinch_fill_1": 1, "pinch_fill_2": 2, "pinch_fill_4": 4, "pinch_fill_8": 8,
         "pinch_decap_4": 4, "pinch_decap_8": 8}
DECAP_GATES = {"pinch_decap_4": 1, "pinch_decap_8": 2}

rows = load_rows()


@pytest.fixture(scope="module", params=sorted(SITES))
def drawn(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / f"{request.param}.gds"
    subprocess.run([sys.executable, str(SCRIPT), request.param, str(path)], check=True)
    layout = db.Layout()
    layout.read(str(path))
    return request.param, layout, SITES[request.param] * rows.SITE_WIDTH


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def same(actual, *boxes):
    expected = db.Region()
    for box in boxes:
        expected.insert(box)
    return (actual ^ expected).is_empty()


def rail(width, y, rail_width):
    return db.Box(0, y - rail_width // 2, width, y + rail_width // 2)


def test_one_top_cell(drawn):
    name, layout, width = drawn
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert layout.dbu == pytest.approx(0.001)


def test_boundary_is_cell_box(drawn):
    name, layout, width = drawn
    assert same(region(layout, rows.PR_BOUNDARY), db.Box(0, 0, width, rows.ROW_HEIGHT))


def test_rails_and_labels(drawn):
    name, layout, width = drawn
    rails = [rail(width, y, rows.RAIL_WIDTH) for y in (0, rows.ROW_HEIGHT)]
    if name in DECAP_GATES:
        assert same(region(layout, rows.METAL1) & region(layout, rows.METAL1_PIN), *rails)
    else:
        assert same(region(layout, rows.METAL1), *rails)
    assert same(region(layout, rows.METAL1_PIN), *rails)
    texts = layout.top_cell().shapes(layout.layer(*rows.METAL1_TEXT))
    assert {(shape.text_string, shape.text_pos.y) for shape in texts.each()} == {
        ("VSS", 0), ("VDD", rows.ROW_HEIGHT)}


def test_well_and_implant(drawn):
    name, layout, width = drawn
    assert same(region(layout, rows.NWELL), db.Box(
        -rows.NWELL_OVERHANG, rows.NWELL_BOTTOM, width + rows.NWELL_OVERHANG, rows.NWELL_TOP))
    band = db.Box(-rows.PSD_OVERHANG, rows.PSD_BOTTOM, width + rows.PSD_OVERHANG, rows.PSD_TOP)
    tie = db.Box(-rows.PSD_OVERHANG, -rows.TIE_PSD_WIDTH // 2,
                 width + rows.PSD_OVERHANG, rows.TIE_PSD_WIDTH // 2)
    assert same(region(layout, rows.PSD), band, tie)


def test_devices(drawn):
    name, layout, width = drawn
    activ = region(layout, rows.ACTIV)
    contacts = region(layout, rows.CONT)
    if name not in DECAP_GATES:
        assert region(layout, rows.GATPOLY).is_empty()
    if name == "pinch_tap_1":
        assert same(activ, *(rail(width, y, rows.TIE_WIDTH) for y in (0, rows.ROW_HEIGHT)))
        assert contacts.count() == 2 * SITES[name]
        assert (contacts - activ).is_empty() and (contacts - region(layout, rows.METAL1)).is_empty()
    elif name in DECAP_GATES:
        assert activ.count() == 2
        assert activ.bbox().bottom == rows.transistor_offset_y
        assert activ.bbox().top == rows.ROW_HEIGHT - rows.transistor_offset_y
        # One NFET and one PFET gate for each gate column, each with its contact.
        poly = region(layout, rows.GATPOLY).merged()
        assert poly.count() == 2 * DECAP_GATES[name]
        assert (contacts & poly).count() == 2 * DECAP_GATES[name]
        assert (contacts - activ - poly).is_empty() and (contacts - region(layout, rows.METAL1)).is_empty()
    else:
        assert activ.is_empty() and contacts.is_empty()


def schematic_sizes(name):
    """(w, l) in nm of every device in the cell's schematic."""
    text = (ROOT / "cells" / name / f"{name}.spice").read_text()
    sizes = Counter()
    for w, l in re.findall(r"^X\S+(?:\s+\S+){5}\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M):
        sizes[round(float(w) * 1000), round(float(l) * 1000)] += 1
    return sizes


@pytest.mark.parametrize("name", sorted(DECAP_GATES))
def test_decap_gates_match_schematic(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(SCRIPT), name, str(path)], check=True)
    layout = db.Layout()
    layout.read(str(path))
    gates = (region(layout, rows.ACTIV) & region(layout, rows.GATPOLY)).merged()
    drawn = Counter((gate.bbox().height(), gate.bbox().width()) for gate in gates.each())
    assert drawn == schematic_sizes(name)


def test_unknown_cell_is_named(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "pinch_nothing_1", str(tmp_path / "out.gds")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "pinch_nothing_1" in result.stderr
