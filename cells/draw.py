import sys

import klayout.db as db

from pinch_check.rows import load_rows

rows = load_rows()
CONTACT_SIZE = rows.via_size[rows.l_ndiff_contact]

# Sites of each cell, and the cells that carry tie strips. The tap takes two
# sites: on one, its pSD strip is 0.22 um2, under pSD.k, wherever no kit cell
# abuts it (our fill cells carry no strip to merge with).
SITES = {
    "pinch_tap_1": 2,
    "pinch_fill_1": 1,
    "pinch_fill_2": 2,
    "pinch_fill_4": 4,
    "pinch_fill_8": 8,
}
TAPS = {"pinch_tap_1"}


def strip(shapes, left, right, centre, width):
    shapes.insert(db.Box(left, centre - width // 2, right, centre + width // 2))


def draw(name):
    if name not in SITES:
        raise ValueError(f"unknown cell {name}; this script draws {', '.join(SITES)}")
    layout = db.Layout()
    layout.dbu = rows.db_unit * 1e6
    cell = layout.create_cell(name)
    width = SITES[name] * rows.SITE_WIDTH

    def shapes(layer):
        return cell.shapes(layout.layer(*layer))

    # RAILS
    for net, y in (("VSS", 0), ("VDD", rows.ROW_HEIGHT)):
        for layer in (rows.METAL1, rows.METAL1_PIN):
            strip(shapes(layer), 0, width, y, rows.RAIL_WIDTH)
        shapes(rows.METAL1_TEXT).insert(db.Text(net, db.Trans(width // 2, y)))

    # WELL AND IMPLANT BANDS
    shapes(rows.NWELL).insert(db.Box(
        -rows.NWELL_OVERHANG, rows.NWELL_BOTTOM, width + rows.NWELL_OVERHANG, rows.NWELL_TOP))
    shapes(rows.PSD).insert(db.Box(
        -rows.PSD_OVERHANG, rows.PSD_BOTTOM, width + rows.PSD_OVERHANG, rows.PSD_TOP))
    strip(shapes(rows.PSD), -rows.PSD_OVERHANG, width + rows.PSD_OVERHANG, 0, rows.TIE_PSD_WIDTH)

    # TIES
    # Run the Activ strips flush to the cell edges so that they merge with a
    # neighbour's. The NWell tie is N+ because it lies outside pSD.
    if name in TAPS:
        for y in (0, rows.ROW_HEIGHT):
            strip(shapes(rows.ACTIV), 0, width, y, rows.TIE_WIDTH)
            for site in range(SITES[name]):
                x = site * rows.SITE_WIDTH + rows.SITE_WIDTH // 2
                strip(shapes(rows.CONT), x - CONTACT_SIZE // 2, x + CONTACT_SIZE // 2, y, CONTACT_SIZE)

    # BOUNDARY
    shapes(rows.PR_BOUNDARY).insert(db.Box(0, 0, width, rows.ROW_HEIGHT))
    return layout


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: draw.py CELL OUTPUT.gds")
    try:
        layout = draw(sys.argv[1])
    except ValueError as error:
        raise SystemExit(str(error))
    layout.write(sys.argv[2])


if __name__ == "__main__":
    main()
