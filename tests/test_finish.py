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


def lclayout_like(path, width, skip=(), extra=(), labels=()):
    """A cell as lclayout leaves it: one gate column, rails, a pin pad, net names.

    extra adds (layer, box) pairs and labels adds (name, x, y) Metal1 labels."""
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
    for pair, box in extra:
        draw(pair, box)
    if ROWS.METAL1_TEXT not in skip:
        texts = cell.shapes(layout.layer(*ROWS.METAL1_TEXT))
        texts.insert(db.Text("A", db.Trans(960, 830)))
        texts.insert(db.Text("VSS", db.Trans(width // 2, 0)))
        texts.insert(db.Text("VDD", db.Trans(width // 2, ROWS.ROW_HEIGHT)))
        for name, x, y in labels:
            texts.insert(db.Text(name, db.Trans(x, y)))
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


def metal1_piece(path, x, y):
    return region(path, ROWS.METAL1).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))


def test_pin_is_one_rectangle_in_its_column(tmp_path):
    # Two gate pads joined by a strap, labelled on the left pad.
    strap = [(ROWS.METAL1, db.Box(1150, 1630, 1410, 1890)), (ROWS.METAL1, db.Box(1410, 1680, 1790, 1840)),
             (ROWS.METAL1, db.Box(1790, 1630, 2050, 1890))]
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 2880, extra=strap, labels=[("B", 1280, 1760)]), target, ROWS)
    pin = region(target, ROWS.METAL1_PIN).interacting(db.Region(db.Box(1279, 1759, 1281, 1761)))
    assert pin.count() == 1 and pin.is_box()
    assert (pin.bbox().left, pin.bbox().right) == (1150, 1410)


def test_fills_notch_that_pin_growth_leaves(tmp_path):
    # A contact pad joined to a taller via pad 45 nm right of the pin column;
    # the grown column leaves a 45 nm notch above and below the joint.
    pads = [(ROWS.METAL1, db.Box(1250, 2100, 1555, 2360)), (ROWS.METAL1, db.Box(1555, 2085, 1845, 2375))]
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 2880, extra=pads, labels=[("Y", 1380, 2230)]), target, ROWS)
    piece = metal1_piece(target, 1380, 2230)
    assert piece.notch_check(180).is_empty()
    assert piece.bbox().top > 2375


def test_grows_pad_under_minimum_area(tmp_path):
    # A 0.29 um via pad of 0.0841 um2, not a pin.
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 2880, extra=[(ROWS.METAL1, db.Box(1615, 1615, 1905, 1905))]),
           target, ROWS)
    piece = metal1_piece(target, 1760, 1760)
    assert piece.area() >= 90000
    assert piece.area() < 90000 + 290 * 5
    others = region(target, ROWS.METAL1) - piece
    assert piece.space_check(180).is_empty()
    assert (piece.sized(179) & others).is_empty()


@pytest.mark.parametrize("gap, grows_up", [(180, True), (175, False)])
def test_grows_pad_up_only_where_metal1_space_allows(tmp_path, gap, grows_up):
    # The pad needs 25 nm more height; another net lies gap above that.
    above = db.Box(1300, 1930 + gap, 2220, 2190 + gap)
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 2880, extra=[(ROWS.METAL1, db.Box(1615, 1615, 1905, 1905)),
                                                           (ROWS.METAL1, above)]), target, ROWS)
    piece = metal1_piece(target, 1760, 1760)
    assert piece.area() >= 90000
    assert (piece.bbox().top > 1905) == grows_up
    assert (piece.bbox().bottom < 1615) != grows_up


def test_leaves_pad_at_minimum_area_alone(tmp_path):
    pad = db.Box(1600, 1600, 1900, 1900)
    target = tmp_path / "out.gds"
    finish(lclayout_like(tmp_path / "in.gds", 2880, extra=[(ROWS.METAL1, pad)]), target, ROWS)
    assert metal1_piece(target, 1760, 1760).bbox() == pad


def test_refuses_small_pad_blocked_on_every_side(tmp_path):
    # A via pad with other nets 0.18 um away on all four sides.
    boxes = [db.Box(1615, 1615, 1905, 1905), db.Box(1300, 2085, 2220, 2345), db.Box(1300, 1175, 2220, 1435),
             db.Box(1175, 1615, 1435, 1905), db.Box(2085, 1615, 2345, 1905)]
    source = lclayout_like(tmp_path / "boxedin.gds", 2880, extra=[(ROWS.METAL1, box) for box in boxes])
    with pytest.raises(FinishError, match="boxedin.gds.*minimum area"):
        finish(source, tmp_path / "out.gds", ROWS)


def test_keeps_metal2_route_and_drops_its_net_names(tmp_path):
    route = [(ROWS.METAL2, db.Box(1615, 1615, 1905, 2600)), (ROWS.VIA1, db.Box(1665, 1665, 1855, 1855)),
             (ROWS.METAL1, db.Box(1615, 1615, 1905, 1925))]
    source = lclayout_like(tmp_path / "in.gds", 2880, extra=route)
    layout = db.Layout()
    layout.read(str(source))
    layout.top_cell().shapes(layout.layer(*ROWS.METAL2)).insert(db.Text("Y", db.Trans(1760, 2000)))
    layout.write(str(source))
    target = tmp_path / "out.gds"
    finish(source, target, ROWS)
    assert (region(target, ROWS.METAL2) ^ db.Region(db.Box(1615, 1615, 1905, 2600))).is_empty()
    assert (region(target, ROWS.VIA1) ^ db.Region(db.Box(1665, 1665, 1855, 1855))).is_empty()
    assert texts(target, ROWS.METAL2) == []


STRAP = db.Box(1600, 1500, 1760, 2300)


def strap_case(path, left_gap, right_gap):
    """A 0.16 um strap labelled B, with another net's Metal1 beside it at each gap given."""
    extra = [(ROWS.METAL1, STRAP)]
    if left_gap is not None:
        right = STRAP.left - left_gap
        extra.append((ROWS.METAL1, db.Box(right - 260, STRAP.bottom, right, STRAP.top)))
    if right_gap is not None:
        left = STRAP.right + right_gap
        extra.append((ROWS.METAL1, db.Box(left, STRAP.bottom, left + 260, STRAP.top)))
    return lclayout_like(path, 2880, extra=extra, labels=[("B", 1680, 1900)])


def widens(gap):
    return gap is None or gap >= 230


def nearest(piece, other):
    pairs = piece.separation_check(other, 1000)
    assert not pairs.is_empty()
    return min(pair.distance() for pair in pairs.each())


# Widening the 0.16 um strap to 0.26 um adds 50 nm on each side, so a side
# widens only where its neighbour lies 0.23 um or more from the strap.
@pytest.mark.parametrize("left_gap, right_gap", [
    (None, 230), (None, 229), (None, 180), (230, None), (229, None), (180, None),
    (229, 230), (230, 229), (180, 180)])
def test_widens_pin_on_a_strap_only_where_metal1_space_allows(tmp_path, left_gap, right_gap):
    target = tmp_path / "out.gds"
    finish(strap_case(tmp_path / "in.gds", left_gap, right_gap), target, ROWS)
    pin = region(target, ROWS.METAL1_PIN).interacting(db.Region(db.Box(1679, 1899, 1681, 1901)))
    assert pin.count() == 1 and pin.is_box()
    assert pin.bbox().left == (1550 if widens(left_gap) else STRAP.left)
    assert pin.bbox().right == (1810 if widens(right_gap) else STRAP.right)
    piece = metal1_piece(target, 1680, 1900)
    others = region(target, ROWS.METAL1) - piece
    for gap, side in ((left_gap, db.Box(1000, 1900, 1600, 1901)), (right_gap, db.Box(1760, 1900, 2400, 1901))):
        if gap is None:
            continue
        neighbour = others.interacting(db.Region(side))
        assert (piece + neighbour).space_check(180).is_empty()
        assert nearest(piece, neighbour) == (gap - 50 if widens(gap) else gap)


def l_case(path, other):
    """B labelled on the foot of an L, whose upright makes the pin column span up to 2.6 um, and another net's pad."""
    net = [(ROWS.METAL1, db.Box(1000, 1680, 2400, 1840)), (ROWS.METAL1, db.Box(2240, 1680, 2400, 2600)),
           (ROWS.METAL1, other)]
    return lclayout_like(path, 2880, extra=net, labels=[("B", 1280, 1760)])


def test_grows_pin_of_an_l_beside_another_net_at_metal1_space(tmp_path):
    # The column over the foot runs from 1.15 to 1.41 um; the pad lies 0.18 um right of it.
    target = tmp_path / "out.gds"
    finish(l_case(tmp_path / "in.gds", db.Box(1590, 2100, 1950, 2360)), target, ROWS)
    pin = region(target, ROWS.METAL1_PIN).interacting(db.Region(db.Box(1279, 1759, 1281, 1761)))
    assert pin.is_box() and pin.bbox().top > 2600
    piece = metal1_piece(target, 1280, 1760)
    neighbour = metal1_piece(target, 1770, 2230)
    assert (piece + neighbour).space_check(180).is_empty()
    assert nearest(piece, neighbour) == 180


@pytest.mark.parametrize("other", [db.Box(1589, 2100, 1949, 2360), db.Box(1100, 2100, 1460, 2360)],
                         ids=["0.179um right of the column", "inside the column"])
def test_refuses_pin_that_would_come_too_close_to_another_net(tmp_path, other):
    source = l_case(tmp_path / "lnet.gds", other)
    with pytest.raises(FinishError, match="lnet.gds: pin B .* closer than 180 nm to other Metal1"):
        finish(source, tmp_path / "out.gds", ROWS)


def test_refuses_label_just_off_its_metal1(tmp_path):
    source = lclayout_like(tmp_path / "offstrap.gds", 2880, extra=[(ROWS.METAL1, STRAP)], labels=[("B", 1761, 1900)])
    with pytest.raises(FinishError, match="offstrap.gds: label B is not on Metal1"):
        finish(source, tmp_path / "out.gds", ROWS)
