import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent


def _rows_script():
    spec = importlib.util.spec_from_file_location("case_rows", HERE.parent / "rows" / "rows.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROWS = _rows_script()
RowError = ROWS.RowError

TAP, DIODE, SPARE, TIEHI, TIELO = ROWS.TAP, ROWS.DIODE, ROWS.SPARE, ROWS.TIEHI, ROWS.TIELO
FILL_8 = ROWS.FILL_8
KIT_DECAP = "sg13g2_decap_4"
KIT_TIELO = "sg13g2_tielo"
KIT_TIEHI = "sg13g2_tiehi"

# KIT LAYERS
ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
DIODE_MARKER = (99, 31)

# Wire sizes in nm: Via1 and Via2 of 0.19 um under pads of 0.29 um, wires 0.26 um wide.
VIA = 190
PAD = 290
WIRE = 260
ROW_HEIGHT = 3780
# Centre of the diode of pinch_diode_1, in its own coordinates.
DIODE_CENTRE = (480, 1020)


# LAYOUT
class Row(ROWS.Rows):
    """One row of cells in R0 from x 0, wired by hand in Metal1 to Metal3."""

    def __init__(self, name, cells, tech, kit=None):
        super().__init__(name, cells, tech, kit)
        self.placed = []
        self.x = 0

    def add(self, name):
        """Place a cell at the right end of the row; return its index."""
        cell = self.cell(name) if isinstance(name, str) else name
        trans = db.Trans(db.Trans.R0, self.x, 0)
        self.place(cell, trans)
        self.placed.append((cell, trans))
        self.x += self.width(cell)
        return len(self.placed) - 1

    def pin(self, index, label):
        """The point of a Metal1 label of a placed cell, in the row's coordinates."""
        cell, trans = self.placed[index]
        found = []
        shapes = cell.begin_shapes_rec(self.layer(METAL1_TEXT))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == label:
                found.append(trans * (shapes.trans() * db.Point(shape.text_pos)))
            shapes.next()
        if len(found) != 1:
            raise RowError(f"{cell.name}: {len(found)} labels {label}")
        return found[0]

    def square(self, pair, point, size, cell=None):
        half = size // 2
        (cell or self.top).shapes(self.layer(pair)).insert(
            db.Box(point.x - half, point.y - half, point.x + half, point.y + half))

    def segment(self, pair, a, b, cell=None):
        """A straight wire, horizontal or vertical, with square ends."""
        half = WIRE // 2
        box = db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half)
        (cell or self.top).shapes(self.layer(pair)).insert(box)

    def via1(self, point, cell=None):
        self.square(VIA1, point, VIA, cell)
        self.square(METAL2, point, PAD, cell)

    def via2(self, point):
        self.square(VIA2, point, VIA)
        self.square(METAL2, point, PAD)
        self.square(METAL3, point, PAD)

    def wire(self, a, b, track):
        """From Metal1 at a to Metal1 at b: Metal2 up or down to the track y, Metal3 along it."""
        bend_a, bend_b = db.Point(a.x, track), db.Point(b.x, track)
        self.via1(a)
        self.via1(b)
        self.segment(METAL2, a, bend_a)
        self.segment(METAL2, b, bend_b)
        self.via2(bend_a)
        self.via2(bend_b)
        self.segment(METAL3, bend_a, bend_b)

    def drop(self, a, y, cell=None):
        """Metal2 straight down or up from Metal1 at a to Metal1 at height y."""
        end = db.Point(a.x, y)
        self.via1(a, cell)
        self.via1(end, cell)
        self.segment(METAL2, a, end, cell)

    def top_pin(self, point, name):
        """A top-level Metal2 pin with its label."""
        self.square(METAL2_PIN, point, PAD)
        self.top.shapes(self.layer(METAL2_TEXT)).insert(db.Text(name, db.Trans(point)))

    def fill_to(self, x):
        """Fill the row up to x nm."""
        sites = (x - self.x) // 480
        for name in ROWS.fill(max(sites, 0)):
            self.add(name)


def diode_copy(row, name, box=None, well=False, marker=True):
    """A copy of the antenna cell with its diode redrawn as box, put in NWell, or without its marker."""
    cell = row.copy(DIODE, name)
    centre = db.Box(DIODE_CENTRE[0] - 1, DIODE_CENTRE[1] - 1, DIODE_CENTRE[0] + 1, DIODE_CENTRE[1] + 1)
    if box is not None:
        row.clear(cell, ACTIV, centre)
        row.clear(cell, DIODE_MARKER)
        row.box(cell, ACTIV, *box)
        row.box(cell, DIODE_MARKER, *box)
    if well:
        row.box(cell, NWELL, 100, 640, 860, 1400)
    if not marker:
        row.clear(cell, DIODE_MARKER)
    return cell


def centred(width, height):
    x, y = DIODE_CENTRE
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# CASES
# Each case is a function of a Row, named as the case; findings.toml gives
# what each must find. Wired rows are judged as routed.
def unwired_row(row):
    """Every cell of ours once, unwired."""
    for name in (TAP, TIEHI, TIELO, SPARE, DIODE, ROWS.DECAP_4, ROWS.DECAP_8,
                 ROWS.FILL_1, ROWS.FILL_2, ROWS.FILL_4, FILL_8):
        row.add(name)


def base(row, *extra, diode=True):
    """Tap, tie-hi, tie-lo, spare gate and diode, then the extra cells; return their indices."""
    names = (TAP, TIEHI, TIELO, SPARE, *((DIODE,) if diode else ()), *extra)
    return {name if isinstance(name, str) else name.name: row.add(name) for name in names}


def wire_all(row, cells, high="C", low="B", diode="A"):
    """Tie-hi to one spare input, tie-lo to another and the diode to the third, each on its own track."""
    spare = cells[SPARE]
    for index, (source, label, target) in enumerate(((TIEHI, "L_HI", high), (TIELO, "L_LO", low),
                                                       (DIODE, "A", diode))):
        if target is not None:
            row.wire(row.pin(cells[source], label), row.pin(spare, target), 2600 + 400 * index)


def wired_clean(row):
    wire_all(row, base(row))


def wired_metal1(row):
    """Tie-hi beside the spare gate, strapped to its input A in Metal1; tie-lo and diode in Metal2."""
    tap, tiehi, spare = row.add(TAP), row.add(TIEHI), row.add(SPARE)
    tielo, diode = row.add(TIELO), row.add(DIODE)
    high, target = row.pin(tiehi, "L_HI"), row.pin(spare, "A")
    strap = db.Box(high.x - WIRE // 2, target.y - 105, target.x, target.y + 105)
    row.top.shapes(row.layer(METAL1)).insert(strap)
    row.wire(row.pin(tielo, "L_LO"), row.pin(spare, "B"), 2600)
    row.wire(row.pin(diode, "A"), row.pin(spare, "C"), 3000)


def tie_to_drain(row):
    wire_all(row, base(row), high="Y")


def tie_to_vdd(row):
    cells = base(row)
    wire_all(row, cells, high=None)
    row.drop(row.pin(cells[TIEHI], "L_HI"), ROW_HEIGHT)


def tie_open(row):
    wire_all(row, base(row), high=None)


def tie_high_low_short(row):
    wire_all(row, base(row), low="C")


def diode_on_gate(row):
    cells = {name: row.add(name) for name in (TAP, SPARE, DIODE)}
    row.wire(row.pin(cells[DIODE], "A"), row.pin(cells[SPARE], "A"), 2600)


def diode_open(row):
    wire_all(row, base(row), diode=None)


def gate_to_vss(row):
    cells = base(row, diode=False)
    wire_all(row, cells, diode=None)
    row.drop(row.pin(cells[SPARE], "A"), 0)


def gate_detour_vss(row):
    """Spare input A to VSS only by Metal2 up over the row, 60 um along and down to the rail."""
    cells = base(row, diode=False)
    wire_all(row, cells, diode=None)
    start = row.pin(cells[SPARE], "A")
    row.fill_to(start.x + 62000)
    corner_a, corner_b = db.Point(start.x, 8000), db.Point(start.x + 60000, 8000)
    end = db.Point(corner_b.x, 0)
    row.via1(start)
    row.via1(end)
    for a, b in ((start, corner_a), (corner_a, corner_b), (corner_b, end)):
        row.segment(METAL2, a, b)


def mos_capacitor(row):
    """The kit's decap, a MOS capacitor on the rails, in a wired row."""
    wire_all(row, base(row, KIT_DECAP))


def kit_decap_row(row):
    for name in (TAP, KIT_DECAP, FILL_8):
        row.add(name)


def tie_wrapper(row):
    wrapper = row.layout.create_cell("case_tie_wrapper")
    wrapper.insert(db.CellInstArray(row.cell(TIEHI).cell_index(), db.Trans()))
    return wrapper


def tie_in_subcell(row):
    cells = base(row, tie_wrapper(row), diode=False)
    wire_all(row, cells, high="A", diode=None)
    row.wire(row.pin(cells["case_tie_wrapper"], "L_HI"), row.pin(cells[SPARE], "C"), 3400)


def tie_in_subcell_open(row):
    wire_all(row, base(row, tie_wrapper(row), diode=False), high="A", diode=None)


def tie_on_pin(row):
    """Tie-hi on spare input C and on a top-level pin."""
    cells = base(row)
    wire_all(row, cells)
    high = row.pin(cells[TIEHI], "L_HI")
    row.top_pin(db.Point(high.x, 2600), "constant")


def tie_on_pin_only(row):
    cells = base(row)
    wire_all(row, cells, high=None)
    high = row.pin(cells[TIEHI], "L_HI")
    row.via1(high)
    row.top_pin(high, "constant")


def diode_on_pin_only(row):
    cells = base(row)
    wire_all(row, cells, diode=None)
    anode = row.pin(cells[DIODE], "A")
    row.via1(anode)
    row.top_pin(anode, "input")


def two_open_ties_high_first(row):
    for name in (TAP, TIEHI, TIELO):
        row.add(name)


def two_open_ties_low_first(row):
    for name in (TAP, TIELO, TIEHI):
        row.add(name)


def kit_tie_open(row):
    cells = base(row, KIT_TIELO)
    wire_all(row, cells)


def kit_ties_wired(row):
    """The kit's tie cells in place of ours."""
    cells = {name: row.add(name) for name in (TAP, KIT_TIEHI, KIT_TIELO, SPARE)}
    row.wire(row.pin(cells[KIT_TIEHI], "L_HI"), row.pin(cells[SPARE], "C"), 2600)
    row.wire(row.pin(cells[KIT_TIELO], "L_LO"), row.pin(cells[SPARE], "B"), 3000)


def tie_apart(row):
    """A tie-hi alone above the row, touching nothing, so that its cell has no pins."""
    for name in (TAP, SPARE):
        row.add(name)
    row.place(TIEHI, db.Trans(db.Trans.R0, 0, 20000))


def flattened_tie_open(row):
    """tie_open with its hierarchy flattened, so no cell is a tie cell any more."""
    tie_open(row)
    row.top.flatten(-1, True)


def diode_on_rail_with_decap(row, rail):
    """The diode strapped to a rail, in a row that holds the kit's decap, whose gates lie on the rails."""
    cells = base(row, KIT_DECAP)
    wire_all(row, cells, diode=None)
    row.drop(row.pin(cells[DIODE], "A"), rail)


def diode_on_vss_with_decap(row):
    diode_on_rail_with_decap(row, 0)


def diode_on_vdd_with_decap(row):
    diode_on_rail_with_decap(row, ROW_HEIGHT)


def tie_inner_label(row):
    """pinch_tiehi_1 drawn with a label on its inner node, wired as wired_clean."""
    cell = row.copy(TIEHI, TIEHI)
    labels = [text.trans.disp.to_p() for text in (shape.text for shape in cell.shapes(row.layer(METAL1_TEXT)).each())]
    metal = db.Region(cell.shapes(row.layer(METAL1))).merged()
    inner = [polygon for polygon in metal.each() if not any(polygon.inside(point) for point in labels)]
    if not inner:
        raise RowError(f"{TIEHI}: no Metal1 without a label")
    box = inner[0].decompose_trapezoids()[0].bbox()
    cell.shapes(row.layer(METAL1_TEXT)).insert(db.Text("hold", db.Trans(box.center())))
    wire_all(row, base(row))


def lower_case_supplies(row):
    """gate_to_vss with every VDD and VSS label in lower case."""
    gate_to_vss(row)
    for cell in row.layout.each_cell():
        shapes = cell.shapes(row.layer(METAL1_TEXT))
        for shape in list(shapes.each()):
            if shape.text_string in ("VDD", "VSS"):
                shape.text_string = shape.text_string.lower()


def diode_in_nwell(row):
    row.add(diode_copy(row, "case_diode_in_nwell", well=True))


def diode_area_past(row):
    """0.53 by 0.30 um, 0.159 um2."""
    row.add(diode_copy(row, "case_diode_0159", centred(530, 300)))


def diode_area_at(row):
    """0.40 by 0.40 um, 0.16 um2."""
    row.add(diode_copy(row, "case_diode_0160", centred(400, 400)))


def two_small_diodes(row, first):
    cells = {"0159": diode_copy(row, "case_diode_0159", centred(530, 300)),
             "0100": diode_copy(row, "case_diode_0100", centred(250, 400))}
    for key in (first, "0159" if first == "0100" else "0100"):
        row.add(cells[key])


def two_small_diodes_larger_first(row):
    two_small_diodes(row, "0159")


def two_small_diodes_smaller_first(row):
    two_small_diodes(row, "0100")


def antenna_cell_without_marker(row):
    """A pinch_diode_1 drawn without its Recog.diode marker, under the cell's own name."""
    row.add(TAP)
    row.add(diode_copy(row, DIODE, marker=False))


def spare_input_on_vss_cell(row):
    """A copy of the spare gate whose input A is strapped to its VSS rail inside the cell."""
    cell = row.copy(SPARE, "case_spare_a_on_vss")
    index = row.add(cell)
    _, trans = row.placed[index]
    row.drop(trans.inverted() * row.pin(index, "A"), 0, cell)


CASES = {
    function.__name__: function
    for function in (
        unwired_row, wired_clean, wired_metal1, tie_to_drain, tie_to_vdd, tie_open, tie_high_low_short,
        diode_on_gate, diode_open, gate_to_vss, gate_detour_vss, mos_capacitor, kit_decap_row,
        tie_in_subcell, tie_in_subcell_open, tie_on_pin, tie_on_pin_only, diode_on_pin_only,
        two_open_ties_high_first, two_open_ties_low_first, kit_tie_open, kit_ties_wired, tie_apart,
        flattened_tie_open, diode_on_vss_with_decap, diode_on_vdd_with_decap, tie_inner_label,
        lower_case_supplies,
        diode_in_nwell, diode_area_past, diode_area_at, two_small_diodes_larger_first,
        two_small_diodes_smaller_first, antenna_cell_without_marker, spare_input_on_vss_cell,
    )
}


def build(name, cells, out, tech=None, kit=None):
    if name not in CASES:
        raise RowError(f"{name}: no such case")
    row = Row(name, cells, tech or ROWS.technology(), kit or ROWS.kit_gds())
    CASES[name](row)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    row.write(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the test rows of the connection deck.")
    parser.add_argument("--cells", required=True, help="folder of the built cell GDS files")
    parser.add_argument("--out", required=True, help="folder for CASE.gds")
    parser.add_argument("cases", nargs="*", help="cases to write (default: all)")
    args = parser.parse_args(argv)
    tech = ROWS.technology()
    try:
        for name in args.cases or CASES:
            print(build(name, args.cells, args.out, tech))
    except RowError as error:
        print(f"ties.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
