import sys

import klayout.db as db

from pinch_check.rows import load_rows

rows = load_rows()
CONTACT_SIZE = rows.via_size[rows.l_ndiff_contact]
RAILS = {"VSS": 0, "VDD": rows.ROW_HEIGHT}

# Sites of each cell. The tap takes two sites: on one, its pSD strip is
# 0.22 um2, under pSD.k, wherever no kit cell abuts it (our fill cells carry
# no strip to merge with).
SITES = {
    "pinch_tap_1": 2,
    "pinch_fill_1": 1,
    "pinch_fill_2": 2,
    "pinch_fill_4": 4,
    "pinch_fill_8": 8,
    "pinch_diode_1": 2,
}
# Rails whose tie strip each cell carries. The antenna diode ties its anode,
# the substrate, to VSS in the cell, as the kit's antenna cell does: without
# the tie, signoff's lvs finds the anode on an untied substrate.
TIES = {"pinch_tap_1": ("VSS", "VDD"), "pinch_diode_1": ("VSS",)}
DIODES = {"pinch_diode_1"}

# ANTENNA DIODE
# N+ Activ under Recog.diode, 0.64 um square so that two contacts fit each
# way: 0.41 um2, 2.56 times Ant.g. One site cannot hold it: a contact needs
# 0.3 um of Activ (Cnt.c), and Activ must stay 0.11 um inside the cell side,
# as in kit cells, to meet Act.b when abutted. On two sites it stays 0.16 um.
DIODE_SIDE = 640
# Activ ends 0.41 um below NWell (NW.d 0.31 um), which keeps the Metal1 over
# its contacts 0.5 um from the VSS rail. Drawn as low as the rules allow,
# from 0.38 um, the diode had 0.28 fF from A to VSS in Magic's extraction
# instead of 0.16 fF.
DIODE_BOTTOM = 700
CONTACT_SPACE = 180
ACTIV_ENCLOSURE = 70
METAL1_ENCLOSURE = 50
# Pin A runs up its column from the contacts, as the finished cells' pins do.
PIN_WIDTH = 260
PIN_TOP = 2260


def strip(shapes, left, right, centre, width):
    shapes.insert(db.Box(left, centre - width // 2, right, centre + width // 2))


def contact_row(left, right):
    """Lower edges of the most contacts that fit from left to right, centred."""
    count = (right - left + CONTACT_SPACE) // (CONTACT_SPACE + CONTACT_SIZE)
    span = count * CONTACT_SIZE + (count - 1) * CONTACT_SPACE
    start = left + (right - left - span) // 2
    return [start + index * (CONTACT_SIZE + CONTACT_SPACE) for index in range(count)]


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
    for net, y in RAILS.items():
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
    for net in TIES.get(name, ()):
        y = RAILS[net]
        strip(shapes(rows.ACTIV), 0, width, y, rows.TIE_WIDTH)
        for site in range(SITES[name]):
            x = site * rows.SITE_WIDTH + rows.SITE_WIDTH // 2
            strip(shapes(rows.CONT), x - CONTACT_SIZE // 2, x + CONTACT_SIZE // 2, y, CONTACT_SIZE)

    # ANTENNA DIODE
    if name in DIODES:
        centre = width // 2
        activ = db.Box(centre - DIODE_SIDE // 2, DIODE_BOTTOM, centre + DIODE_SIDE // 2, DIODE_BOTTOM + DIODE_SIDE)
        shapes(rows.ACTIV).insert(activ)
        shapes(rows.RECOG_DIODE).insert(activ)
        inner = activ.enlarged(-ACTIV_ENCLOSURE, -ACTIV_ENCLOSURE)
        contacts = db.Region()
        for x in contact_row(inner.left, inner.right):
            for y in contact_row(inner.bottom, inner.top):
                contacts.insert(db.Box(x, y, x + CONTACT_SIZE, y + CONTACT_SIZE))
        shapes(rows.CONT).insert(contacts)
        pad = contacts.bbox().enlarged(METAL1_ENCLOSURE, METAL1_ENCLOSURE)
        pin = db.Box(centre - PIN_WIDTH // 2, pad.bottom, centre + PIN_WIDTH // 2, PIN_TOP)
        shapes(rows.METAL1).insert((db.Region(pad) + db.Region(pin)).merged())
        # Keep the pin one rectangle: Magic takes a port from the one piece
        # of a pin polygon that holds the label.
        shapes(rows.METAL1_PIN).insert(pin)
        shapes(rows.METAL1_TEXT).insert(db.Text("A", db.Trans(centre, (pad.top + PIN_TOP) // 2)))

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
