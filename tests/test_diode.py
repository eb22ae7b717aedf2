import ast
import math
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from characterise.corners import load_corners, model_lines, spiceinit
from pinch_check.rows import load_rows, pdk_root

ROOT = Path(__file__).resolve().parents[1]
CELL = "pinch_diode_1"
EXTRACTED = ROOT / "build/extracted" / f"{CELL}.spice"
GDS = ROOT / "build/gds" / f"{CELL}.gds"
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")
DIODE_MODELS = MODELS / "diodes.lib"
FREQUENCY = 1e6
# Catches a factor of 2 in area or perimeter units.
TOLERANCE = 0.25

ROWS = load_rows()
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkg])?", re.I)


class ModelError(Exception):
    pass


# DIODE MODEL
def spice_value(text):
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(text)
    mantissa, exponent, suffix = match.groups()
    return float(mantissa + (exponent or "")) * SUFFIXES.get((suffix or "").lower(), 1.0)


def evaluate(expression, names):
    """Value of a SPICE parameter expression of numbers, names, + - * / and brackets."""
    python = NUMBER.sub(lambda match: repr(spice_value(match.group(0))), expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float | int):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Add | ast.Sub | ast.Mult | ast.Div):
            left, right = walk(node.left), walk(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        raise ValueError(expression)

    return walk(ast.parse(python, mode="eval"))


def junction_capacitance(model_file, area_um2, perimeter_um):
    """Zero-bias capacitance in F of a dantenna of the given area and perimeter, from the kit's model file."""
    path = Path(model_file)
    if not path.is_file():
        raise ModelError(f"{path}: no diode model file")
    text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
    subcircuit = re.search(r"^\.subckt\s+dantenna\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if subcircuit is None:
        raise ModelError(f"{path}: no .subckt dantenna")
    body = subcircuit.group(1)
    line = re.search(r"^\.params?\s+(.*)$", body, re.I | re.M)
    if line is None:
        raise ModelError(f"{path}: dantenna has no .params line")
    params = dict((key.lower(), value) for key, value in
                  re.findall(r"(\w+)\s*=\s*(\([^)]*\)[^\s]*|\S+)", line.group(1)))
    diodes = re.findall(r"^D\w*\s+\S+\s+\S+\s+(\w+)\s+area\s*=\s*(\w+)", body, re.I | re.M)
    if not diodes:
        raise ModelError(f"{path}: dantenna holds no diode")

    # Scale of each area parameter: DEV_A grows as l*w, DEV_P as l+w, DEV_C not at all.
    def scale(name, l, w):
        if name.lower() not in params:
            raise ModelError(f"{path}: dantenna has no parameter {name}")
        try:
            return evaluate(params[name.lower()], {"l": l, "w": w})
        except (ValueError, SyntaxError, ZeroDivisionError):
            raise ModelError(f"{path}: cannot read dantenna parameter {name} = {params[name.lower()]}")

    total = 0.0
    for model, area_name in diodes:
        card = re.search(rf"^\.model\s+{model}\s+D\s*\((.*?)\)", text, re.I | re.M | re.S)
        if card is None:
            raise ModelError(f"{path}: no .MODEL {model}")
        values = dict((key.lower(), value) for key, value in
                      re.findall(r"(\w+)\s*=\s*(\S+)", card.group(1)))
        try:
            junction = next(spice_value(values[key]) for key in ("cj0", "cjo", "cj") if key in values)
        except StopIteration:
            junction = 0.0
        except ValueError:
            raise ModelError(f"{path}: cannot read the junction capacitance of {model}")
        unit, wide, long = (scale(area_name, l, w) for l, w in ((1e-6, 1e-6), (2e-6, 1e-6), (2e-6, 2e-6)))
        if math.isclose(long, 4 * unit) and math.isclose(wide, 2 * unit):
            total += junction * unit * area_um2
        elif math.isclose(long, 2 * unit) and math.isclose(wide, 1.5 * unit):
            total += junction * unit / 4 * perimeter_um
        elif math.isclose(long, unit) and math.isclose(wide, unit):
            total += junction * unit
        else:
            raise ModelError(f"{path}: {area_name} of dantenna is no area, perimeter or count")
    return total


# DRAWN DIODE AND EXTRACTED NETLIST
def drawn_diode():
    """Area in um2 and perimeter in um of the dantenna, derived as the kit's LVS deck does."""
    if not GDS.exists():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: build the cell first")
    layout = db.Layout()
    layout.read(str(GDS))

    def region(layer):
        return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))

    diode = ((region(ROWS.RECOG_DIODE) & region(ROWS.ACTIV)) - region(ROWS.PSD) - region(ROWS.NWELL)).merged()
    return diode.area() * layout.dbu ** 2, diode.perimeter() * layout.dbu


def wiring_on(netlist, net):
    """Sum in F of the capacitors in a netlist from net to any other."""
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
            total += spice_value(words[3])
    return total


def simulate_capacitance(folder, netlist):
    """Capacitance in F of pin A to VSS at 0 V, by ngspice AC at tt."""
    root = pdk_root()
    corner = {corner.name: corner for corner in load_corners()}["tt"]
    (folder / ".spiceinit").write_text(spiceinit(root))
    deck = [f"* {CELL}: capacitance of A to VSS at 0 V, tt", *model_lines(corner, root)]
    deck += [
        f".include {netlist}",
        f"xdut A VDD 0 {CELL}",
        "va A 0 dc 0 ac 1",
        f"vdd VDD 0 {corner.vdd}",
        ".control",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let cap = -imag(i(va)) / (2 * pi * {FREQUENCY})",
        "print cap",
        ".endc",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"^cap\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or found is None:
        pytest.fail(f"ngspice failed in {folder}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return float(found.group(1))


# HAND CHECK
def test_capacitance_by_hand_matches_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make extract")
    netlist = EXTRACTED.read_text()
    area, perimeter = drawn_diode()
    device = re.search(r"^X\S*\s+VSS\s+A\s+dantenna\s+l=(\S+)\s+w=(\S+)", netlist, re.M)
    assert device, f"{EXTRACTED.relative_to(ROOT)} holds no dantenna from VSS to A"
    l, w = (spice_value(value) * 1e6 for value in device.groups())
    assert l * w == pytest.approx(area) and 2 * (l + w) == pytest.approx(perimeter)

    by_hand = junction_capacitance(pdk_root() / DIODE_MODELS, area, perimeter)
    simulated = simulate_capacitance(tmp_path, EXTRACTED)
    # The rest of the simulated figure is Magic's wiring on A: its Metal1 to
    # the substrate, to the rails and to the floating NWell. The NWell's share
    # acts in series with the well's own capacitance, so taking it off whole
    # leaves the diode slightly low.
    wiring = wiring_on(netlist, "A")
    assert simulated - wiring == pytest.approx(by_hand, rel=TOLERANCE)
    assert simulated > by_hand


# MODEL FILE READING
def write_models(folder, text):
    path = folder / "diodes.lib"
    path.write_text(text)
    return path


KIT_LIKE = """
.MODEL da D (is=1e-19 cj0=1E-015 m=0.3)
.MODEL dp D (is=1e-21 cj = 2E-017)
.MODEL dc D (cj=0)
.subckt dantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u DEV_C=4
D1 1 2 da area=DEV_A
D2 1 2 dp area=DEV_P
D3 1 2 dc area=DEV_C
.ends dantenna
"""


def test_model_reading_scales_area_and_perimeter(tmp_path):
    path = write_models(tmp_path, KIT_LIKE)
    assert junction_capacitance(path, 0.5, 3.0) == pytest.approx(1e-15 * 0.5 + 2e-17 * 3.0)


def test_missing_model_file_is_named(tmp_path):
    missing = tmp_path / "nothing" / "diodes.lib"
    with pytest.raises(ModelError, match=str(missing)):
        junction_capacitance(missing, 0.4, 2.56)


@pytest.mark.parametrize("text", [
    "\x00\x01 not a model file",
    KIT_LIKE.replace(".MODEL da", ".MODEL dx"),
    KIT_LIKE.replace("DEV_A=(l*w)/1p", "DEV_A=(l*w*w)/1p"),
    KIT_LIKE.replace("cj0=1E-015", "cj0=one"),
])
def test_garbled_model_file_is_named(tmp_path, text):
    path = write_models(tmp_path, text)
    with pytest.raises(ModelError, match=str(path)):
        junction_capacitance(path, 0.4, 2.56)
