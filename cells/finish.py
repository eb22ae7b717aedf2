import sys
from pathlib import Path

import klayout.db as db

from pinch_check.rows import load_rows

SUPPLIES = ("VDD", "VSS")
# Signal pins grow up to this far each way along their column, where Metal1
# spacing allows.
PIN_REACH = 1000
PIN_WIDTH = 260
METAL1_SPACE = 180
# Metal1 that grows for area keeps half the Metal1 space from the cell's sides,
# so that it keeps the full space from a neighbour that does the same.
SIDE_MARGIN = METAL1_SPACE // 2
# Grow in 5 nm steps, the kit's grid.
GRID = 5


class FinishError(Exception):
    pass


def padded_width(width, site):
    return -(-width // site) * site


def close_notches(shape, others):
    """Fill notches narrower than the Metal1 space, where no other net comes too close."""
    half = METAL1_SPACE // 2
    filled = shape.sized(half).sized(-half) - shape - others.sized(METAL1_SPACE)
    return (shape + filled).merged()


def grow_to_area(piece, others, width, minimum):
    """Extend a piece of Metal1 from one side of its bounding box until it meets the minimum area.

    Return the grown piece, or None where every side is blocked."""
    box = piece.bbox()
    need = minimum - piece.area()

    def steps(length):
        return -(-need // (length * GRID)) * GRID

    extra_height, extra_width = steps(box.width()), steps(box.height())
    keepout = others.sized(METAL1_SPACE)
    inside = db.Box(SIDE_MARGIN, box.bottom - extra_height, width - SIDE_MARGIN, box.top + extra_height)
    for extension in (db.Box(box.left, box.top, box.right, box.top + extra_height),
                      db.Box(box.left, box.bottom - extra_height, box.right, box.bottom),
                      db.Box(box.right, box.bottom, box.right + extra_width, box.top),
                      db.Box(box.left - extra_width, box.bottom, box.left, box.top)):
        if inside.contains(extension.p1) and inside.contains(extension.p2) \
                and db.Region(extension).overlapping(keepout).is_empty():
            return close_notches(piece + db.Region(extension), others)
    return None


def widen(label, spot, own, pad, keepout):
    """Return the left and right sides of the pin column around a label.

    Each side widens to PIN_WIDTH only where the Metal1 it adds beside the pad
    keeps the Metal1 space from other nets, and otherwise stays on the edge of
    the Metal1 under the label."""
    left, right = label.x - PIN_WIDTH // 2, label.x + PIN_WIDTH // 2
    strap = (own & db.Region(db.Box(left, label.y - 1, right, label.y + 1))).interacting(spot).bbox()

    def clear(side):
        return (db.Region(side) - own).overlapping(keepout).is_empty()

    if strap.left > left and not clear(db.Box(left, pad.bottom, strap.left, pad.top)):
        left = strap.left
    if strap.right < right and not clear(db.Box(strap.right, pad.bottom, right, pad.top)):
        right = strap.right
    return left, right


def finish(source, target, rows):
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise FinishError(f"{source}: cannot read layout ({error})")
    if len(layout.top_cells()) != 1:
        raise FinishError(f"{source}: needs exactly one top cell")
    cell = layout.top_cell()

    def index(pair):
        return layout.find_layer(*pair)

    for name in ("ACTIV", "GATPOLY", "CONT", "METAL1", "METAL1_PIN", "METAL1_TEXT", "PR_BOUNDARY"):
        found = index(getattr(rows, name))
        if found is None or cell.shapes(found).is_empty():
            raise FinishError(f"{source}: layer {name} {getattr(rows, name)} is missing")
    boundary = db.Region(cell.shapes(index(rows.PR_BOUNDARY))).bbox()
    if boundary.left != 0 or boundary.bottom != 0 or boundary.height() != rows.ROW_HEIGHT:
        raise FinishError(f"{source}: boundary {boundary} is not a row cell of height {rows.ROW_HEIGHT}")

    # PAD TO THE SITE GRID
    width = padded_width(boundary.width(), rows.SITE_WIDTH)
    shift = (width - boundary.width()) // 2
    cell.transform(db.Trans(shift, 0))

    # REMOVE WHAT LCLAYOUT DRAWS AND WE REDRAW
    for pair in (rows.SCRATCH_WELL, rows.SCRATCH_TAP, rows.NWELL, rows.PSD, rows.PR_BOUNDARY):
        found = index(pair)
        if found is not None:
            cell.shapes(found).clear()
    text_layer = index(rows.METAL1_TEXT)
    for found in layout.layer_indexes():
        if found != text_layer:
            for shape in list(cell.shapes(found).each(db.Shapes.STexts)):
                cell.shapes(found).erase(shape)

    def layer(pair):
        return layout.layer(*pair)

    cell.shapes(layer(rows.NWELL)).insert(db.Box(
        -rows.NWELL_OVERHANG, rows.NWELL_BOTTOM, width + rows.NWELL_OVERHANG, rows.NWELL_TOP))
    cell.shapes(layer(rows.PSD)).insert(db.Box(
        -rows.PSD_OVERHANG, rows.PSD_BOTTOM, width + rows.PSD_OVERHANG, rows.PSD_TOP))
    half_strip = rows.TIE_PSD_WIDTH // 2
    cell.shapes(layer(rows.PSD)).insert(db.Box(
        -rows.PSD_OVERHANG, -half_strip, width + rows.PSD_OVERHANG, half_strip))
    cell.shapes(layer(rows.PR_BOUNDARY)).insert(db.Box(0, 0, width, rows.ROW_HEIGHT))

    # RAILS
    half = rows.RAIL_WIDTH // 2
    rails = {"VSS": db.Box(0, -half, width, half),
             "VDD": db.Box(0, rows.ROW_HEIGHT - half, width, rows.ROW_HEIGHT + half)}
    metal1 = db.Region(cell.shapes(layer(rows.METAL1)))
    for box in rails.values():
        metal1.insert(box)
    metal1.merge()

    # PINS
    labels = [shape.text for shape in cell.shapes(text_layer).each(db.Shapes.STexts)]
    names = sorted({label.string for label in labels})
    for supply in SUPPLIES:
        if supply not in names:
            raise FinishError(f"{source}: no {supply} label")
    pins = db.Region()
    for label in labels:
        if label.string in SUPPLIES:
            continue
        spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        own = metal1.overlapping(spot)
        if own.is_empty():
            raise FinishError(f"{source}: label {label.string} is not on Metal1")
        others = metal1 - own
        keepout = others.sized(METAL1_SPACE)
        pad = own.bbox()
        left, right = widen(label, spot, own, pad, keepout)
        bottom, top = label.y - PIN_REACH, label.y + PIN_REACH
        column = db.Box(left, bottom, right, top)
        for blocker in (keepout & db.Region(column)).each():
            if blocker.bbox().bottom >= pad.top:
                top = min(top, blocker.bbox().bottom)
            elif blocker.bbox().top <= pad.bottom:
                bottom = max(bottom, blocker.bbox().top)
            else:
                top, bottom = pad.top, pad.bottom
        # Keep each pin to one rectangle: Magic makes a label a port only
        # inside a Metal1.pin rectangle, so a pin drawn as a polygon (a gate
        # pad with its strap) would leave the LEF without that pin.
        pin = db.Box(column.left, min(bottom, pad.bottom), column.right, max(top, pad.top))
        if not (db.Region(pin) - own).overlapping(keepout).is_empty():
            raise FinishError(f"{source}: pin {label.string} at {pin} would come closer than "
                              f"{METAL1_SPACE} nm to other Metal1")
        grown = close_notches(own + db.Region(pin), others)
        metal1 = others + grown
        metal1.merge()
        pins.insert(pin)
    for box in rails.values():
        pins.insert(box)
    pins.merge()

    # MINIMUM AREA
    # lclayout's own minimum-area step ends unsatisfiable on these cells, and
    # leaves via pads and gate pads under M1.d.
    minimum = rows.min_area[rows.l_metal1]
    for polygon in list(metal1.each()):
        piece = db.Region(polygon)
        if piece.area() >= minimum:
            continue
        others = metal1 - piece
        grown = grow_to_area(piece, others, width, minimum)
        if grown is None:
            raise FinishError(f"{source}: Metal1 at {polygon.bbox()} is under the minimum area "
                              f"and blocked on every side")
        metal1 = (others + grown).merged()

    cell.shapes(layer(rows.METAL1)).clear()
    cell.shapes(layer(rows.METAL1)).insert(metal1)
    cell.shapes(layer(rows.METAL1_PIN)).clear()
    cell.shapes(layer(rows.METAL1_PIN)).insert(pins)

    # LABELS ON PINS
    cell.shapes(text_layer).clear()
    for label in labels:
        if label.string in rails:
            box = rails[label.string]
            label = db.Text(label.string, db.Trans(box.center().x, box.center().y))
        cell.shapes(text_layer).insert(label)
    for label in cell.shapes(text_layer).each(db.Shapes.STexts):
        spot = db.Box(label.text.x - 1, label.text.y - 1, label.text.x + 1, label.text.y + 1)
        if db.Region(spot).interacting(pins).is_empty():
            raise FinishError(f"{source}: label {label.text.string} lies off its pin")
    for pin in pins.each():
        if not any(pin.inside(db.Point(t.x, t.y)) for t in labels if t.string not in rails) \
                and pin.bbox() not in rails.values():
            raise FinishError(f"{source}: pin shape {pin} has no label")

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return width


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: finish.py LCLAYOUT.gds FINISHED.gds")
    try:
        finish(Path(sys.argv[1]), Path(sys.argv[2]), load_rows())
    except FinishError as error:
        raise SystemExit(f"finish: {error}")


if __name__ == "__main__":
    main()
