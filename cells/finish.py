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


class FinishError(Exception):
    pass


def padded_width(width, site):
    return -(-width // site) * site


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
        own = metal1.interacting(spot)
        if own.is_empty():
            raise FinishError(f"{source}: label {label.string} is not on Metal1")
        others = metal1 - own
        pad = own.bbox()
        bottom, top = label.y - PIN_REACH, label.y + PIN_REACH
        column = db.Box(label.x - PIN_WIDTH // 2, bottom, label.x + PIN_WIDTH // 2, top)
        for blocker in (others.sized(METAL1_SPACE) & db.Region(column)).each():
            if blocker.bbox().bottom >= pad.top:
                top = min(top, blocker.bbox().bottom)
            elif blocker.bbox().top <= pad.bottom:
                bottom = max(bottom, blocker.bbox().top)
            else:
                top, bottom = pad.top, pad.bottom
        grown = own + db.Region(db.Box(column.left, min(bottom, pad.bottom), column.right, max(top, pad.top)))
        grown.merge()
        metal1 = others + grown
        metal1.merge()
        pins += grown
    for box in rails.values():
        pins.insert(box)
    pins.merge()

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
