import importlib.util
import os
import re
from pathlib import Path

TECH = Path(__file__).resolve().parents[1] / "tech" / "sg13g2_rows.py"
KIT_LEF = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
KIT_GDS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
# The kit's inverter stands for every kit cell in NWell extent.
KIT_REFERENCE_CELL = "sg13g2_inv_1"


class KitError(Exception):
    pass


def load_rows(path=TECH):
    """Load the lclayout technology file, which holds the row constants."""
    spec = importlib.util.spec_from_file_location("sg13g2_rows", path)
    rows = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rows)
    return rows


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _nanometres(text):
    return round(float(text) * 1000)


def kit_row(root):
    """Site, rails and NWell of sg13g2_stdcell, in nm, read from its LEF and GDS."""
    lef = Path(root) / KIT_LEF
    if not lef.is_file():
        raise KitError(f"{lef}: no sg13g2_stdcell LEF under PDK_ROOT {root}")
    text = lef.read_text()
    site = re.search(r"SITE\s+CoreSite\b(.*?)END\s+CoreSite", text, re.S)
    if site is None:
        raise KitError(f"{lef}: no SITE CoreSite")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site.group(1))
    if size is None:
        raise KitError(f"{lef}: SITE CoreSite has no SIZE")
    macro = re.search(rf"MACRO\s+{KIT_REFERENCE_CELL}\b(.*?)END\s+{KIT_REFERENCE_CELL}\b", text, re.S)
    if macro is None:
        raise KitError(f"{lef}: no MACRO {KIT_REFERENCE_CELL}")
    rails = {}
    for name in ("VDD", "VSS"):
        pin = re.search(rf"PIN\s+{name}\b(.*?)END\s+{name}\b", macro.group(1), re.S)
        if pin is None:
            raise KitError(f"{lef}: {KIT_REFERENCE_CELL} has no pin {name}")
        # The rail is the first rectangle, drawn across the whole cell.
        box = re.search(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", pin.group(1))
        if box is None:
            raise KitError(f"{lef}: pin {name} of {KIT_REFERENCE_CELL} has no RECT")
        bottom, top = _nanometres(box.group(2)), _nanometres(box.group(4))
        rails[name] = {"width": top - bottom, "centre": (top + bottom) // 2}
    return {
        "site_width": _nanometres(size.group(1)),
        "row_height": _nanometres(size.group(2)),
        "rails": rails,
        "nwell": kit_nwell(root),
    }


def kit_nwell(root):
    """NWell box of the kit's reference cell, relative to its boundary."""
    import klayout.db as db

    gds = Path(root) / KIT_GDS
    if not gds.is_file():
        raise KitError(f"{gds}: no sg13g2_stdcell GDS under PDK_ROOT {root}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(KIT_REFERENCE_CELL)
    if cell is None:
        raise KitError(f"{gds}: no cell {KIT_REFERENCE_CELL}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(31, 0))).bbox()
    return {
        "bottom": nwell.bottom,
        "top": nwell.top,
        "overhang_left": boundary.left - nwell.left,
        "overhang_right": nwell.right - boundary.right,
    }
