import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_GDS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
PR_BOUNDARY = (189, 4)

TAP = "pinch_tap_1"
DIODE = "pinch_diode_1"
SPARE = "pinch_spare_1"
TIEHI = "pinch_tiehi_1"
TIELO = "pinch_tielo_1"
DECAP_4 = "pinch_decap_4"
DECAP_8 = "pinch_decap_8"
FILL_1 = "pinch_fill_1"
FILL_2 = "pinch_fill_2"
FILL_4 = "pinch_fill_4"
FILL_8 = "pinch_fill_8"
# Widest first, so that a run of fill takes the fewest cells.
FILLS = {FILL_8: 8, FILL_4: 4, FILL_2: 2, FILL_1: 1}

# Limits the probes and rails are drawn against, in nm.
TAP_REACH = 20000
TIE_EXTENSION = 6000
RAIL_WIDTH = 440


class RowError(Exception):
    pass


def write(layout, path):
    """Write without a time stamp, so that the same rows give the same bytes."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def technology():
    """Row constants and kit layers, from the lclayout technology file."""
    from pinch_check.rows import load_rows

    return load_rows()


def fill(sites):
    names = []
    for name, width in FILLS.items():
        count, sites = divmod(sites, width)
        names += [name] * count
    return names


# LAYOUT
class Rows:
    """One test layout: row cells placed by instance in rows of the kit's height."""

    def __init__(self, name, cells, tech, kit=None):
        self.tech = tech
        self.cells = Path(cells)
        self.kit = kit
        self.sources = {}
        self.layout = db.Layout()
        self.layout.dbu = tech.db_unit * 1e6
        self.top = self.layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def _source(self, name):
        path = self.kit if name.startswith("sg13g2_") else self.cells / f"{name}.gds"
        if path is None:
            raise RowError(f"{name}: no kit GDS given")
        if path not in self.sources:
            if not Path(path).is_file():
                raise RowError(f"{path}: no such GDS")
            source = db.Layout()
            source.read(str(path))
            self.sources[path] = source
        cell = self.sources[path].cell(name)
        if cell is None:
            raise RowError(f"{path}: no cell {name}")
        return cell

    def kit_cells(self):
        """Names of every cell of the kit's GDS, in alphabetical order."""
        if self.kit is None or not Path(self.kit).is_file():
            raise RowError(f"{self.kit}: no kit GDS")
        source = db.Layout()
        source.read(str(self.kit))
        self.sources[self.kit] = source
        return sorted(cell.name for cell in source.each_cell())

    def cell(self, name):
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self._source(name))
        return cell

    def copy(self, source, name):
        """A test cell: a copy of a row cell under a name of its own, to be changed."""
        cell = self.layout.create_cell(name)
        cell.copy_tree(self._source(source))
        return cell

    def width(self, cell):
        return cell.bbox_per_layer(self.layer(PR_BOUNDARY)).width()

    def place(self, name, trans):
        cell = self.cell(name) if isinstance(name, str) else name
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def row(self, index, names, start=0, lift=0):
        """Place cells left to right in row index from x start, odd rows
        flipped, all lifted by lift nm; an entry (name, dx) moves that cell
        and the rest by dx nm. Returns the right end in nm."""
        height = self.tech.ROW_HEIGHT
        x = start
        for entry in names:
            name, dx = entry if isinstance(entry, tuple) else (entry, 0)
            cell = self.cell(name) if isinstance(name, str) else name
            x += dx
            if index % 2:
                trans = db.Trans(db.Trans.M0, x, (index + 1) * height + lift)
            else:
                trans = db.Trans(db.Trans.R0, x, index * height + lift)
            self.place(cell, trans)
            x += self.width(cell)
        return x

    def box(self, cell, pair, left, bottom, right, top):
        cell.shapes(self.layer(pair)).insert(db.Box(left, bottom, right, top))

    def clear(self, cell, pair, inside=None):
        """Remove the shapes of a layer, or those that touch a box."""
        shapes = cell.shapes(self.layer(pair))
        for shape in list(shapes.each()):
            if inside is None or shape.bbox().touches(inside):
                shapes.erase(shape)

    def write(self, path):
        write(self.layout, path)


# TAP REMOVAL
def row_instances(layout, top):
    """Row cell instances of the top cell, grouped by the bottom of their boundary, lowest row first."""
    boundary = layout.find_layer(*PR_BOUNDARY)
    rows = {}
    if boundary is None:
        return []
    for instance in top.each_inst():
        box = instance.cell.bbox_per_layer(boundary)
        if box.empty():
            continue
        box = box.transformed(instance.trans)
        rows.setdefault(box.bottom, []).append((box.left, instance))
    return [sorted(rows[bottom], key=lambda item: item[0]) for bottom in sorted(rows)]


def remove_middle_tap(layout, top):
    """Delete the middle pinch_tap_1 instance of the lowest row; return its x in nm."""
    rows = row_instances(layout, top)
    taps = [(x, instance) for x, instance in rows[0] if instance.cell.name == TAP] if rows else []
    if not taps:
        raise RowError(f"{top.name}: no {TAP} instance in the first row")
    x, instance = taps[len(taps) // 2]
    instance.delete()
    return x


def remove_tap_file(path):
    """Remove the middle tap of the first row of a GDS in place; return its x in um."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RowError(f"{path}: {len(tops)} top cells, expected one")
    try:
        x = remove_middle_tap(layout, tops[0])
    except RowError as error:
        raise RowError(f"{path}: {error}") from None
    write(layout, path)
    return x * layout.dbu


# CASES
# Each case is a function of a Rows layout, named as the case. Positions are in
# nm and sites of 0.48 um; the hand calculations are in findings.toml.
def pitch_30_row():
    """Every row cell, with taps at 0, 30.24 and 60.48 um. decap_8 lies on the
    midpoint of each gap, spare_1 on each side of the middle tap, and the
    diode, which ties the substrate, after the last tap."""
    left = [TIEHI, TIELO, DECAP_4, FILL_8, FILL_4, FILL_4, FILL_1, DECAP_8, *fill(18), SPARE]
    right = [SPARE, *fill(19), DECAP_8, *fill(26)]
    return [TAP, *left, TAP, *right, TAP, DIODE]


def dense_row():
    """Taps at 0 and 30.24 um, then every 10.08 um to 60.48 um, with decap_8 on
    the midpoint of each short gap and fill alone in the long one."""
    return [TAP, *fill(61), TAP] + [*fill(5), DECAP_8, *fill(6), TAP] * 3


def tap_pitch_30(rows):
    rows.row(0, pitch_30_row())


def tap_removed(rows):
    rows.row(0, pitch_30_row())
    remove_middle_tap(rows.layout, rows.top)


def tap_nwell_uncontacted(rows):
    """A tap cell whose NWell tie has no Cont, and no substrate tie."""
    cell = rows.copy(TAP, "case_tap_nwell_uncontacted")
    vss = db.Box(0, -1, rows.width(cell), 1)
    rows.clear(cell, rows.tech.ACTIV, vss)
    rows.clear(cell, rows.tech.CONT)
    return cell


def tap_substrate_unconnected(rows):
    """A tap cell with no NWell tie and a substrate tie moved up off the VSS
    rail, contacted to a Metal1 pad that keeps 0.2 um from the rail."""
    tech = rows.tech
    cell = rows.copy(TAP, "case_tap_substrate_unconnected")
    rows.clear(cell, tech.ACTIV)
    rows.clear(cell, tech.CONT)
    rows.box(cell, tech.ACTIV, 160, 420, 800, 720)
    rows.box(cell, tech.PSD, 90, 350, 870, 790)
    rows.box(cell, tech.CONT, 230, 490, 390, 650)
    rows.box(cell, tech.CONT, 570, 490, 730, 650)
    rows.box(cell, tech.METAL1, 160, 420, 800, 720)
    return cell


def uncontacted_ties(rows):
    rows.row(0, [TAP, *fill(52), SPARE, tap_nwell_uncontacted(rows), tap_substrate_unconnected(rows), SPARE,
                 *fill(52), TAP])


def three_rows(rows):
    tied = [TAP, DECAP_8, SPARE, TAP]
    rows.row(0, tied)
    rows.row(1, tied)
    rows.row(2, [DECAP_8, SPARE, FILL_4])


def two_rows_a(rows):
    rows.row(0, pitch_30_row())
    rows.row(1, dense_row())


def two_rows_b(rows):
    rows.row(0, dense_row())
    rows.row(1, pitch_30_row())


# Reach probes: the probe's far edge lies 20.000 um (in) or 20.001 um (out)
# from the near edge of the tap's tie, and its height lies within the tie's.
def reach_nwell(rows, past):
    """The probe's own pSD lies over a copy of fill_4 without a role, as it
    would not run straight across a fill cell."""
    tech = rows.tech
    rows.row(0, [TAP, *fill(39), rows.copy(FILL_4, "case_fill_4_probe"), FILL_1])
    far = rows.width(rows.cell(TAP)) + TAP_REACH + past
    bottom = tech.ROW_HEIGHT - tech.TIE_WIDTH // 2
    rows.box(rows.top, tech.ACTIV, far - 300, bottom, far, tech.ROW_HEIGHT)
    rows.box(rows.top, tech.PSD, far - 330, bottom - 30, far + 30, tech.ROW_HEIGHT + 30)


def fill_4_open(rows):
    """fill_4 with its VSS pSD strip cut from 0.6 um to 1.66 um, so that N+
    Activ can lie within the height of a substrate tie."""
    tech = rows.tech
    cell = rows.copy(FILL_4, "case_fill_4_open")
    half = tech.TIE_PSD_WIDTH // 2
    rows.clear(cell, tech.PSD, db.Box(0, -1, rows.width(cell), 1))
    rows.box(cell, tech.PSD, -tech.PSD_OVERHANG, -half, 600, half)
    rows.box(cell, tech.PSD, 1660, -half, rows.width(cell) + tech.PSD_OVERHANG, half)
    return cell


def reach_substrate(rows, past):
    tech = rows.tech
    rows.row(0, [TAP, *fill(39), fill_4_open(rows), FILL_1])
    far = rows.width(rows.cell(TAP)) + TAP_REACH + past
    rows.box(rows.top, tech.ACTIV, far - 300, 0, far, tech.TIE_WIDTH // 2)


def tap_reach_nwell_in(rows):
    reach_nwell(rows, 0)


def tap_reach_nwell_out(rows):
    reach_nwell(rows, 1)


def tap_reach_substrate_in(rows):
    reach_substrate(rows, 0)


def tap_reach_substrate_out(rows):
    reach_substrate(rows, 1)


# Rails: a copy of fill_8 between fills, its VSS rail and pin redrawn as one
# polygon each.
def rail_row(rows, name, boxes):
    tech = rows.tech
    cell = rows.copy(FILL_8, name)
    rail = db.Region()
    for box in boxes:
        rail.insert(db.Box(*box))
    for layer in (tech.METAL1, tech.METAL1_PIN):
        rows.clear(cell, layer, db.Box(0, -1, rows.width(cell), 1))
        cell.shapes(rows.layer(layer)).insert(rail.merged())
    rows.row(0, [TAP, FILL_8, cell, FILL_8])


def narrowed_rail(rows, width, start=0, end=None, short=0):
    """VSS rail boxes of fill_8: width nm wide from start to end and whole
    elsewhere, ending short nm before the cell's right edge."""
    half = RAIL_WIDTH // 2
    right = rows.width(rows.cell(FILL_8)) - short
    end = right if end is None else end
    boxes = [(start, -half, end, -half + width)]
    if start > 0:
        boxes.append((0, -half, start, half))
    if end < right:
        boxes.append((end, -half, right, half))
    return boxes


def rail_width_in(rows):
    rail_row(rows, "case_fill_8_rail", narrowed_rail(rows, RAIL_WIDTH, 480, 3360))


def rail_width_out(rows):
    rail_row(rows, "case_fill_8_rail", narrowed_rail(rows, RAIL_WIDTH - 1, 480, 3360))


def rail_width_cell(rows):
    """The narrowed rail runs to both abutments, so its piece touches them."""
    rail_row(rows, "case_fill_8_rail", narrowed_rail(rows, RAIL_WIDTH - 1))


def rail_break_in(rows):
    rail_row(rows, "case_fill_8_rail", narrowed_rail(rows, RAIL_WIDTH))


def rail_break_out(rows):
    rail_row(rows, "case_fill_8_rail", narrowed_rail(rows, RAIL_WIDTH, short=1))


def notched_rail(rows, left):
    """VSS rail boxes of fill_8 with a notch 0.2 um long and 0.1 um deep in
    its inner edge, from left nm."""
    half = RAIL_WIDTH // 2
    right = rows.width(rows.cell(FILL_8))
    floor = half - 100
    return [(0, -half, right, floor), (0, floor, left, half), (left + 200, floor, right, half)]


def rail_notch_near(rows):
    rail_row(rows, "case_fill_8_rail", notched_rail(rows, 100))


def rail_notch_far(rows):
    rail_row(rows, "case_fill_8_rail", notched_rail(rows, 1000))


# Abutment: the third fill and the rest moved by dx nm.
def abut_row(rows, dx):
    rows.row(0, [TAP, FILL_8, FILL_8, (FILL_8, dx), FILL_8])


def abut_gap_in(rows):
    abut_row(rows, 0)


def abut_gap_out(rows):
    abut_row(rows, 1)


def abut_overlap_in(rows):
    abut_row(rows, 0)


def abut_overlap_out(rows):
    abut_row(rows, -1)


# Pins: a copy of the antenna diode, whose signal pin A is a Metal1.pin box
# with its Metal1.text label.
def pin_row(rows, name, change=None):
    cell = rows.copy(DIODE, name)
    if change:
        change(cell)
    rows.row(0, [TAP, FILL_8, cell, FILL_8])


def pin_a(rows, cell, pair):
    """The shapes of pin A's pin box or label on a layer."""
    return [shape for shape in cell.shapes(rows.layer(pair)).each()
            if (shape.is_text() and shape.text_string == "A")
            or (shape.is_box() and shape.box.top < rows.tech.ROW_HEIGHT - RAIL_WIDTH and shape.box.bottom > RAIL_WIDTH)]


def move_pin_to_metal2(rows, cell, into=None):
    """Pin A's box and label to Metal2.pin and Metal2.text, in the cell or in
    a sub-cell of it."""
    tech = rows.tech
    into = into or cell
    for source, target in ((tech.METAL1_PIN, tech.METAL2_PIN), (tech.METAL1_TEXT, tech.METAL2_TEXT)):
        for shape in pin_a(rows, cell, source):
            into.shapes(rows.layer(target)).insert(shape)
            if shape.is_box():
                into.shapes(rows.layer(tech.METAL2)).insert(shape.box)
            cell.shapes(rows.layer(source)).erase(shape)


def move_pin_to_child(rows, cell):
    child = rows.layout.create_cell("case_diode_pin_part")
    move_pin_to_metal2(rows, cell, child)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))


def label_pin_twice(rows, cell):
    """A second label, B, inside pin A's box."""
    tech = rows.tech
    (shape,) = pin_a(rows, cell, tech.METAL1_PIN)
    box = shape.box
    cell.shapes(rows.layer(tech.METAL1_TEXT)).insert(db.Text("B", db.Trans(box.center().x, box.bottom + 280)))


def erase_pin_a(rows, cell, pair):
    for shape in pin_a(rows, cell, pair):
        cell.shapes(rows.layer(pair)).erase(shape)


def split_pin_a(rows, cell):
    """Pin A as two abutting Metal1.pin boxes, its label in the upper one."""
    pair = rows.tech.METAL1_PIN
    (shape,) = pin_a(rows, cell, pair)
    box = shape.box
    cell.shapes(rows.layer(pair)).erase(shape)
    middle = (box.bottom + box.top) // 2 - 400
    rows.box(cell, pair, box.left, box.bottom, box.right, middle)
    rows.box(cell, pair, box.left, middle, box.right, box.top)


def pin_layer_in(rows):
    pin_row(rows, "case_diode_pin")


def pin_layer_out(rows):
    pin_row(rows, "case_diode_pin_metal2", lambda cell: move_pin_to_metal2(rows, cell))


def pin_label_in(rows):
    pin_row(rows, "case_diode_pin")


def pin_label_missing(rows):
    pin_row(rows, "case_diode_no_label", lambda cell: erase_pin_a(rows, cell, rows.tech.METAL1_TEXT))


def pin_shape_missing(rows):
    pin_row(rows, "case_diode_no_pin", lambda cell: erase_pin_a(rows, cell, rows.tech.METAL1_PIN))


def pin_split(rows):
    pin_row(rows, "case_diode_pin_split", lambda cell: split_pin_a(rows, cell))


def pin_layer_child(rows):
    pin_row(rows, "case_diode_pin_child", lambda cell: move_pin_to_child(rows, cell))


def pin_label_two(rows):
    pin_row(rows, "case_diode_pin_two_labels", lambda cell: label_pin_twice(rows, cell))


# Wells across fill: a changed copy of a fill between fill_4 on each side.
def well_row(rows, cell):
    rows.row(0, [TAP, FILL_4, cell, FILL_4, FILL_8])


def without(rows, source, name, pair):
    cell = rows.copy(source, name)
    rows.clear(cell, pair)
    return cell


def nwell_fill_in(rows):
    well_row(rows, without(rows, FILL_1, "case_fill_1_no_nwell", rows.tech.NWELL))


def nwell_fill_out(rows):
    well_row(rows, without(rows, FILL_2, "case_fill_2_no_nwell", rows.tech.NWELL))


def psd_fill_none(rows):
    well_row(rows, without(rows, FILL_1, "case_fill_1_no_psd", rows.tech.PSD))


def psd_trimmed(rows, short):
    """fill_2 whose upper pSD ends where the right neighbour's overhang starts,
    or short nm before it."""
    tech = rows.tech
    cell = rows.copy(FILL_2, "case_fill_2_psd")
    rows.clear(cell, tech.PSD, db.Box(0, tech.PSD_BOTTOM, 1, tech.PSD_TOP))
    end = rows.width(cell) - tech.PSD_OVERHANG - short
    rows.box(cell, tech.PSD, -tech.PSD_OVERHANG, tech.PSD_BOTTOM, end, tech.PSD_TOP)
    well_row(rows, cell)


def psd_fill_in(rows):
    psd_trimmed(rows, 0)


def psd_fill_out(rows):
    psd_trimmed(rows, 1)


# Ties: tap_1 followed by copies of itself without Cont, whose Activ merges
# with the tap's into one strip.
def tap_without_cont(rows):
    return without(rows, TAP, "case_tap_no_cont", rows.tech.CONT)


def tie_extension(rows, past):
    """Tap, ten uncontacted tap copies, then fill; a P+ probe in NWell and an N+
    probe in PWell whose far edge lies the tie extension and the reach from the
    right edge of the tap's Cont, within the height of that Cont."""
    tech = rows.tech
    tap = rows.cell(TAP)
    conts = [shape.box for shape in tap.shapes(rows.layer(tech.CONT)).each()]
    rows.row(0, [TAP, *[tap_without_cont(rows)] * 10, *fill(31), fill_4_open(rows), FILL_1])
    far = max(box.right for box in conts) + TIE_EXTENSION + TAP_REACH + past
    upper = max(box.bottom for box in conts)
    lower = min(box.top for box in conts)
    rows.box(rows.top, tech.ACTIV, far - 300, upper, far, tech.ROW_HEIGHT)
    rows.box(rows.top, tech.PSD, far - 330, upper - 30, far + 30, tech.ROW_HEIGHT + 30)
    rows.box(rows.top, tech.ACTIV, far - 300, 0, far, lower)


def tie_extension_in(rows):
    tie_extension(rows, 0)


def tie_extension_out(rows):
    tie_extension(rows, 1)


def tie_strip(rows):
    rows.row(0, [TAP, *[tap_without_cont(rows)] * 20, FILL_8, SPARE])


def butted_tie(rows):
    """fill_8 holding one Activ, P+ on its left half and N+ on its right, in
    NWell, with a Cont on the P+ half alone, strapped to the VDD rail."""
    tech = rows.tech
    cell = rows.copy(FILL_8, "case_fill_8_butted")
    rows.clear(cell, tech.PSD, db.Box(0, tech.PSD_BOTTOM, 1, tech.PSD_TOP))
    rows.box(cell, tech.PSD, -tech.PSD_OVERHANG, tech.PSD_BOTTOM, 1200, tech.PSD_TOP)
    rows.box(cell, tech.ACTIV, 400, 2400, 2000, 3300)
    rows.box(cell, tech.CONT, 620, 2770, 780, 2930)
    rows.box(cell, tech.METAL1, 550, 2700, 850, tech.ROW_HEIGHT - RAIL_WIDTH // 2)
    rows.row(0, [DIODE, cell, FILL_8, SPARE])


def nwell_tie_on_vss(rows):
    """An N+ tie on the VSS rail, contacted to it, in an NWell drawn down over
    that rail; the row's NWell is tied only by a tap 30 um off in the next row."""
    tech = rows.tech
    cell = rows.copy(TAP, "case_tap_nwell_on_vss")
    width = rows.width(cell)
    rows.clear(cell, tech.ACTIV)
    rows.clear(cell, tech.CONT)
    rows.clear(cell, tech.PSD, db.Box(0, -1, width, 1))
    # Keep the tie clear of the spare's pSD overhang, and the NWell of its N+.
    rows.box(cell, tech.NWELL, -tech.NWELL_OVERHANG, -400, 1160, tech.NWELL_TOP)
    rows.box(cell, tech.ACTIV, 90, -tech.TIE_WIDTH // 2, 870, tech.TIE_WIDTH // 2)
    rows.box(cell, tech.CONT, 160, -80, 320, 80)
    rows.box(cell, tech.CONT, 640, -80, 800, 80)
    rows.row(0, [cell, SPARE, *[FILL_8] * 3])
    rows.row(1, [DIODE, *[FILL_8] * 8, TAP])


def bridged_well(rows, fills):
    """Rows 0 and 1 share an NWell tied by one tap at x = 0; a copy of fill_2
    after that many fill_8 in row 1 carries NWell across the VSS rail into
    row 2, whose spare has no tap of its own."""
    tech = rows.tech
    bridge = rows.copy(FILL_2, "case_fill_2_bridge")
    rows.box(bridge, tech.NWELL, 0, -1940, rows.width(bridge), 2560)
    # No fill or decap role beside the bridge, whose NWell is meant to bend.
    plain = rows.copy(FILL_2, "case_fill_2_plain")
    rows.row(0, [TAP, *[FILL_8] * fills])
    rows.row(1, [*[FILL_8] * fills, plain, bridge])
    rows.row(2, [SPARE, *[FILL_8] * (fills - 1), FILL_2])


def u_well(rows):
    bridged_well(rows, 10)


def u_well_near(rows):
    bridged_well(rows, 1)


def interior_worst(rows):
    """One N+ piece with four substrate ties round it, each contacted and
    strapped to the VSS rail, over copies of fill_8 without a role."""
    tech = rows.tech
    rows.row(0, [rows.copy(FILL_8, "case_fill_8_probe")] * 4)
    for left, bottom, right, top in ((6800, -100, 7200, 100), (6800, 1500, 7200, 1700),
                                     (300, 800, 700, 1000), (13300, 800, 13700, 1000)):
        rows.box(rows.top, tech.ACTIV, left, bottom, right, top)
        if bottom > 0:
            overhang = tech.PSD_OVERHANG
            rows.box(rows.top, tech.PSD, left - overhang, bottom - overhang, right + overhang, top + overhang)
        x, y = (left + right) // 2, (bottom + top) // 2
        rows.box(rows.top, tech.CONT, x - 80, y - 80, x + 80, y + 80)
        rows.box(rows.top, tech.METAL1, x - 100, -RAIL_WIDTH // 2, x + 100, y + 100)
    rows.box(rows.top, tech.ACTIV, 2000, 500, 12000, 1300)


def slanted_tie(rows):
    """A substrate tie drawn as a right triangle, (0.30, -0.15), (1.50,
    -0.15) and (0.30, 1.05), contacted under the VSS rail, and an N+ strip out
    to x 21.46 at y 1.20 to 1.30, over copies of fill_8 without a role."""
    tech = rows.tech
    rows.row(0, [rows.copy(FILL_8, "case_fill_8_probe")] * 6)
    rows.top.shapes(rows.layer(tech.ACTIV)).insert(
        db.Polygon([db.Point(300, -150), db.Point(1500, -150), db.Point(300, 1050)]))
    rows.box(rows.top, tech.PSD, 270, -180, 1530, 1080)
    rows.box(rows.top, tech.CONT, 400, -80, 560, 80)
    rows.box(rows.top, tech.ACTIV, 20000, 1200, 21460, 1300)


# Placement: rows of cells that are no fill or decap, so that no spacer
# abutment is judged.
TIED = [TAP, SPARE, TIEHI, SPARE, TAP]


def abut_shift(rows):
    """The last two cells of a row lifted by 5 nm."""
    x = rows.row(0, [TAP, SPARE, TIEHI, TIELO])
    rows.row(0, [SPARE, TAP], start=x, lift=5)


def abut_next_row(rows):
    """Two flipped rows; the tiehi of the upper one placed 1 um low, over the
    tiehi of the lower one."""
    rows.row(0, TIED)
    x = rows.row(1, TIED[:2])
    x = rows.row(1, [TIEHI], start=x, lift=-1000)
    rows.row(1, TIED[3:], start=x)


def abut_row_low(rows):
    """A shorter flipped second row placed 3 um low, over the first."""
    rows.row(0, TIED)
    rows.row(1, [TIEHI, SPARE, TAP], lift=-3000)


def turned_end(rows):
    """fill_8 turned by 270 degrees after the last tap."""
    x = rows.row(0, TIED)
    rows.place(FILL_8, db.Trans(db.Trans.R270, x, rows.width(rows.cell(FILL_8))))


def turned_inside(rows):
    """fill_8 turned by 90 degrees between the spares, the row going on after it."""
    x = rows.row(0, TIED[:2])
    height = rows.tech.ROW_HEIGHT
    rows.place(FILL_8, db.Trans(db.Trans.R90, x + height, 0))
    rows.row(0, TIED[3:], start=x + height)


def short_cells(rows):
    """A row, and above it two placements of a cell whose prBoundary is 2.52 um high."""
    rows.row(0, [TAP, DECAP_8, SPARE, TAP])
    cell = rows.layout.create_cell("case_short_cell")
    rows.box(cell, PR_BOUNDARY, 0, 0, 1920, 2520)
    for x in (0, 1920):
        rows.place(cell, db.Trans(db.Trans.R0, x, 5040))


def kit_row(rows):
    rows.row(0, rows.kit_cells())


# Bent well: rows 0 and 1 of bare fill_8 copies under one NWell drawn with a
# slot, an NWell tie on the VDD rail left of the slot and a P+ strip right of it.
def bent_well(rows, far):
    """NWell y 1.75 to 5.81 with a slot at x 17.0 to 17.6 from its bottom to
    5.30; a tie x 1.90 to 2.20 contacted under the VDD rail; a P+ strip y 1.85
    to 2.15 from x 18.0 to far nm, under its own pSD."""
    tech = rows.tech
    cell = rows.copy(FILL_8, "case_fill_8_bare")
    rows.clear(cell, tech.NWELL)
    rows.clear(cell, tech.PSD)
    right = rows.row(0, [cell] * 6)
    rows.row(1, [cell] * 6)
    top = 2 * tech.ROW_HEIGHT - tech.NWELL_BOTTOM
    for left, bottom, end in ((0, tech.NWELL_BOTTOM, 17000), (17000, 5300, 17600),
                              (17600, tech.NWELL_BOTTOM, right)):
        rows.box(rows.top, tech.NWELL, left, bottom, end, top)
    half = tech.TIE_WIDTH // 2
    rows.box(rows.top, tech.ACTIV, 1900, tech.ROW_HEIGHT - half, 2200, tech.ROW_HEIGHT + half)
    rows.box(rows.top, tech.CONT, 1970, 3700, 2130, 3860)
    rows.box(rows.top, tech.ACTIV, 18000, 1850, far, 2150)
    rows.box(rows.top, tech.PSD, 17970, 1820, far + 30, 2180)


def well_bend(rows):
    bent_well(rows, 21800)


def well_bend_clean(rows):
    bent_well(rows, 19000)


# Tie through a gate: one Activ in the NWell of two fill_8 copies without pSD.
def gate_tie_row(rows, gate):
    """Activ x 1.0 to 4.0, y 2.2 to 2.7, N+ to 1.5 and P+ under pSD after it.
    A Cont at x 1.80 in Metal1 of its own, one at 3.50 in Metal1 that joins
    the VDD rail, and a gate between them at 2.50 to 2.65."""
    tech = rows.tech
    rows.row(0, [without(rows, FILL_8, "case_fill_8_no_psd", tech.PSD)] * 2)
    rows.box(rows.top, tech.ACTIV, 1000, 2200, 4000, 2700)
    rows.box(rows.top, tech.PSD, 1500, 2100, 4100, 2800)
    for left, metal in ((1800, (1700, 2300, 2060, 2600)), (3500, (3400, 2300, 3760, tech.ROW_HEIGHT))):
        rows.box(rows.top, tech.CONT, left, 2370, left + 160, 2530)
        rows.box(rows.top, tech.METAL1, *metal)
    if gate:
        rows.box(rows.top, tech.GATPOLY, 2500, 2000, 2650, 2900)


def gate_tie(rows):
    gate_tie_row(rows, True)


def gate_tie_control(rows):
    gate_tie_row(rows, False)


# Cells of two rows' height over or between row cells.
def double_height_cell(rows):
    cell = rows.layout.create_cell("case_double_height")
    rows.box(cell, PR_BOUNDARY, 0, 0, 3840, 2 * rows.tech.ROW_HEIGHT)
    return cell


def macro_over(rows):
    """Two flipped rows of tap, spare, spare, tap, and the tall cell at x 2.0
    over both."""
    for index in (0, 1):
        rows.row(index, [TAP, SPARE, SPARE, TAP])
    rows.place(double_height_cell(rows), db.Trans(db.Trans.R0, 2000, 0))


def double_height(rows):
    """Two flipped rows of tap and spare, the tall cell, then spare and tap."""
    tall = double_height_cell(rows)
    for index in (0, 1):
        x = rows.row(index, [TAP, SPARE])
        rows.row(index, [SPARE, TAP], start=x + rows.width(tall))
    rows.place(tall, db.Trans(db.Trans.R0, x, 0))


# Row cells out of the grid: magnified, off it, or turned and alone.
def magnified(rows):
    """A spare placed at twice its size after tap, spare, tap."""
    x = rows.row(0, [TAP, SPARE, TAP])
    rows.place(SPARE, db.ICplxTrans(2.0, 0, False, x, 0))


def isolated_off_grid(rows):
    """A row on the grid, and a tap and a spare 1 um above row 10."""
    rows.row(0, TIED)
    rows.row(10, [TAP, SPARE], lift=1000)


def only_turned(rows):
    """One tap, turned by 90 degrees, and no other cell."""
    rows.place(TAP, db.Trans(db.Trans.R90, rows.tech.ROW_HEIGHT, 0))


CASES = {
    function.__name__: function
    for function in (
        tap_pitch_30, tap_removed, uncontacted_ties, three_rows,
        tap_reach_nwell_in, tap_reach_nwell_out, tap_reach_substrate_in, tap_reach_substrate_out,
        rail_width_in, rail_width_out, rail_width_cell, rail_break_in, rail_break_out,
        abut_gap_in, abut_gap_out, abut_overlap_in, abut_overlap_out,
        pin_layer_in, pin_layer_out, pin_label_in, pin_label_missing, pin_shape_missing, pin_split,
        nwell_fill_in, nwell_fill_out, psd_fill_in, psd_fill_out, psd_fill_none,
        two_rows_a, two_rows_b, kit_row,
        abut_shift, abut_next_row, abut_row_low, turned_end, turned_inside, short_cells,
        tie_extension_in, tie_extension_out, tie_strip, butted_tie, nwell_tie_on_vss,
        rail_notch_near, rail_notch_far, pin_layer_child, pin_label_two,
        u_well, u_well_near, interior_worst, slanted_tie,
        well_bend, well_bend_clean, gate_tie, gate_tie_control, macro_over, double_height,
        magnified, isolated_off_grid, only_turned,
    )
}


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / KIT_GDS if root else None


def build(name, cells, out, tech=None, kit=None):
    if name not in CASES:
        raise RowError(f"{name}: no such case")
    rows = Rows(name, cells, tech or technology(), kit or kit_gds())
    CASES[name](rows)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    rows.write(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the test rows of the row deck.")
    parser.add_argument("--cells", required=True, help="folder of the built cell GDS files")
    parser.add_argument("--out", required=True, help="folder for CASE.gds")
    parser.add_argument("cases", nargs="*", help="cases to write (default: all)")
    args = parser.parse_args(argv)
    tech = technology()
    try:
        for name in args.cases or CASES:
            print(build(name, args.cells, args.out, tech))
    except RowError as error:
        print(f"rows.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
