import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pinch_check.rows import load_rows

ROOT = Path(__file__).resolve().parent.parent
CELLS = tomllib.loads((ROOT / "signoff/pinch_cells.toml").read_text())["library"]["cells"]

CLASSES = {
    "pinch_tap_1": "CORE WELLTAP",
    "pinch_fill_1": "CORE SPACER",
    "pinch_fill_2": "CORE SPACER",
    "pinch_fill_4": "CORE SPACER",
    "pinch_fill_8": "CORE SPACER",
    "pinch_tiehi_1": "CORE TIEHIGH",
    "pinch_tielo_1": "CORE TIELOW",
    "pinch_diode_1": "CORE ANTENNACELL",
    "pinch_decap_4": "CORE SPACER",
    "pinch_decap_8": "CORE SPACER",
    "pinch_spare_1": "CORE",
}
# Antenna cells and the pin that their diode protects.
ANTENNA_PINS = {"pinch_diode_1": "A"}
SUPPLY_USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}

ROWS = load_rows()
METAL1, METAL1_PIN, METAL1_TEXT, PR_BOUNDARY = ROWS.METAL1, ROWS.METAL1_PIN, ROWS.METAL1_TEXT, ROWS.PR_BOUNDARY


def read_lef(path):
    """Return the one macro of a LEF file as a dict; rectangles in um."""
    macro = {"pins": {}, "obs": []}
    pin = None
    in_obs = False
    layer = None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if key == "PIN":
            pin = {"name": values[0], "rects": []}
            macro["pins"][values[0]] = pin
        elif key == "OBS":
            in_obs = True
        elif key == "END":
            if pin is not None and values == [pin["name"]]:
                pin = None
            elif in_obs and not values:
                in_obs = False
        elif key == "LAYER":
            layer = values[0]
        elif key == "RECT":
            rect = (layer, *(float(value) for value in values))
            if pin is not None:
                pin["rects"].append(rect)
            elif in_obs:
                macro["obs"].append(rect)
        elif pin is not None:
            pin[key] = " ".join(values)
        elif key in ("MACRO", "CLASS", "SITE", "SYMMETRY"):
            macro[key] = " ".join(values)
        elif key in ("SIZE", "ORIGIN"):
            macro[key] = tuple(float(value) for value in values if value != "BY")
    return macro


def read_gds(path):
    """Return the prBoundary, all Metal1, and the Metal1.pin region of each labelled pin."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    boundary = region(PR_BOUNDARY).bbox()
    pin_shapes = region(METAL1_PIN)
    metal1 = (region(METAL1) + pin_shapes).merged()
    pins = {}
    for text in db.Texts(cell.begin_shapes_rec(layout.layer(*METAL1_TEXT))).each():
        point = text.trans.disp
        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pins.setdefault(text.string, db.Region()).insert(pin_shapes.interacting(marker))
    return layout.dbu, boundary, metal1, pin_shapes, pins


def rect_region(rects, layer, dbu):
    region = db.Region()
    for rect_layer, *corners in rects:
        if rect_layer == layer:
            region.insert(db.Box(*(round(value / dbu) for value in corners)))
    return region.merged()


def views(cell):
    lef_path = ROOT / "build/lef" / f"{cell}.lef"
    gds_path = ROOT / "build/gds" / f"{cell}.gds"
    if not lef_path.exists():
        pytest.fail(f"{lef_path.relative_to(ROOT)} is missing: run the LEF build first")
    if not gds_path.exists():
        pytest.fail(f"{gds_path.relative_to(ROOT)} is missing: build the cell first")
    return read_lef(lef_path), read_gds(gds_path)


@pytest.mark.parametrize("cell", CELLS)
def test_macro(cell):
    macro, (dbu, boundary, *_) = views(cell)
    assert cell in CLASSES, f"no expected CLASS for {cell}"
    assert macro["MACRO"] == cell
    assert macro["CLASS"] == CLASSES[cell]
    assert macro["SITE"] == "CoreSite"
    assert macro["SYMMETRY"] == "X Y"
    assert not boundary.empty(), f"{cell} has no prBoundary"
    assert boundary.p1 == db.Point(0, 0), f"{cell}: prBoundary does not start at the origin"
    assert macro["ORIGIN"] == (0, 0)
    size = tuple(round(value / dbu) for value in macro["SIZE"])
    assert size == (boundary.width(), boundary.height())


@pytest.mark.parametrize("cell", CELLS)
def test_pin_properties(cell):
    macro, _ = views(cell)
    pins = macro["pins"]
    for name, use in SUPPLY_USES.items():
        assert name in pins, f"{cell} has no pin {name}"
        assert pins[name].get("USE") == use
        assert pins[name].get("DIRECTION") == "INOUT"
        assert pins[name].get("SHAPE") == "ABUTMENT"
    for name, pin in pins.items():
        assert pin.get("DIRECTION") in DIRECTIONS, f"{cell} pin {name} has no DIRECTION"
        if name not in SUPPLY_USES:
            assert pin.get("USE") == "SIGNAL", f"{cell} pin {name}"


@pytest.mark.parametrize("cell", CELLS)
def test_pin_shapes(cell):
    macro, (dbu, _, _, pin_shapes, gds_pins) = views(cell)
    assert set(macro["pins"]) == set(gds_pins)
    all_ports = db.Region()
    for name, pin in macro["pins"].items():
        assert {layer for layer, *_ in pin["rects"]} == {"Metal1"}, f"{cell} pin {name}"
        ports = rect_region(pin["rects"], "Metal1", dbu)
        assert (ports ^ gds_pins[name].merged()).is_empty(), f"{cell} pin {name}"
        all_ports += ports
    outside = all_ports.merged() ^ pin_shapes
    assert outside.is_empty(), f"{cell}: Metal1.pin shapes outside the LEF pins"


@pytest.mark.parametrize("cell", CELLS)
def test_obstruction(cell):
    macro, (dbu, _, metal1, _, _) = views(cell)
    rects = macro["obs"] + [rect for pin in macro["pins"].values() for rect in pin["rects"]]
    difference = rect_region(rects, "Metal1", dbu) ^ metal1
    assert difference.is_empty(), f"{cell}: LEF Metal1 differs from the GDS"


@pytest.mark.parametrize("cell", sorted(ANTENNA_PINS))
def test_antenna_diffusion_area(cell):
    macro, _ = views(cell)
    pin = macro["pins"][ANTENNA_PINS[cell]]
    assert "ANTENNADIFFAREA" in pin, f"{cell}: no ANTENNADIFFAREA on pin {ANTENNA_PINS[cell]}"
    layout = db.Layout()
    layout.read(str(ROOT / "build/gds" / f"{cell}.gds"))

    def region(layer):
        return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))

    # N+ Activ under the diode marker, as the kit's LVS deck derives a dantenna.
    diode = (region(ROWS.RECOG_DIODE) & region(ROWS.ACTIV)) - region(ROWS.PSD) - region(ROWS.NWELL)
    drawn = diode.area() * layout.dbu ** 2
    assert drawn > 0, f"{cell}: no diode drawn"
    assert float(pin["ANTENNADIFFAREA"].split()[0]) == pytest.approx(drawn, abs=1e-6)


def test_missing_gds_fails_naming_it(tmp_path):
    missing = tmp_path / "pinch_missing_1.gds"
    run = subprocess.run([str(ROOT / "lef" / "write_lef.sh"), "pinch_missing_1", str(missing),
                          str(tmp_path / "pinch_missing_1.lef"), "CORE"], capture_output=True, text=True)
    assert run.returncode != 0
    assert str(missing) in run.stderr
