import atexit
import os
import shutil
import sys
import tempfile
from collections import namedtuple

import pya

# Device: PCell name, emitter length, emitter count, orientation, and width where not the PCell's default.
Device = namedtuple("Device", "cell le nx orientation we", defaults=(1, "R0", None))

CASES = {
    # LIMITS
    "npn13G2_le_900n": [Device("npn13G2", "0.9u")],
    "npn13G2_le_910n": [Device("npn13G2", "0.91u")],
    "npn13G2_le_890n": [Device("npn13G2", "0.89u")],
    "npn13G2L_le_990n": [Device("npn13G2L", "0.99u")],
    "npn13G2L_le_1000n": [Device("npn13G2L", "1u")],
    "npn13G2L_le_2500n": [Device("npn13G2L", "2.5u")],
    "npn13G2L_le_2510n": [Device("npn13G2L", "2.51u")],
    "npn13G2V_le_990n": [Device("npn13G2V", "0.99u")],
    "npn13G2V_le_1000n": [Device("npn13G2V", "1u")],
    "npn13G2V_le_5000n": [Device("npn13G2V", "5u")],
    "npn13G2V_le_5010n": [Device("npn13G2V", "5.01u")],
    "npn13G2V_we_70n": [Device("npn13G2V", "1u", we="0.07u")],
    # PLACEMENT
    "turned": [Device("npn13G2", "0.9u", orientation="R90")],
    "mirrored": [Device("npn13G2", "0.9u", orientation="M90")],
    "emitters_3": [Device("npn13G2", "0.9u", nx=3)],
    "pair_bad_first": [Device("npn13G2", "0.91u"), Device("npn13G2", "0.9u")],
    "pair_bad_second": [Device("npn13G2", "0.9u"), Device("npn13G2", "0.91u")],
    "parallel_8": [Device("npn13G2", "0.9u")] * 8,
    "parallel_8_one_long": [Device("npn13G2", "0.9u")] * 3 + [Device("npn13G2", "0.91u")]
                           + [Device("npn13G2", "0.9u")] * 4,
    "npn13G2V_nx_4": [Device("npn13G2V", "2u", nx=4)],
    "npn13G2V_nx_5": [Device("npn13G2V", "2u", nx=5)],
    # DRAWN BY HAND FROM A PCELL
    "unequal_emitters": [Device("npn13G2L", "2u", nx=2)],
    "unclassified": [Device("npn13G2", "0.9u")],
    "stray_emitter": [],
    # USER REPORTS
    "report_npn13G2L_nx4": [Device("npn13G2L", "2.5u", nx=4)],
    "report_turned_nx2": [Device("npn13G2", "0.9u", nx=2, orientation="R90")],
    "report_nx2_m2": [Device("npn13G2", "0.9u", nx=2)],
}
# Cases whose devices are wired in parallel by straps over their pins.
PARALLEL = {"parallel_8", "parallel_8_one_long"}
# Pin layers of the PCells, and the drawing layer of each.
PINS = {(8, 2): (8, 0), (10, 2): (10, 0)}
GAP = 2.0
EMWIND = (33, 0)
NSD_BLOCK = (7, 21)
ORIENTATIONS = {"R0": pya.Trans.R0, "R90": pya.Trans.R90, "M90": pya.Trans.M90}


def load_kit():
    """Register the kit's PCell library SG13_dev."""
    # Give this process a temporary folder of its own: the library writes each PCell module to
    # <temporary folder>/<module>_pre.py and removes it, so two processes loading it at once race.
    tempfile.tempdir = tempfile.mkdtemp(prefix="pinch-pcells-")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load")


def device_cell(layout, device):
    parameters = {"le": device.le, "Nx": device.nx}
    if device.we is not None:
        parameters["we"] = device.we
    cell = layout.create_cell(device.cell, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {device.cell} is not in SG13_dev")
    return cell


def strap(layout, top):
    """Join each pin of every device by a strap on its drawing layer, across the row."""
    span = top.bbox()
    for pin, drawing in PINS.items():
        index = layout.find_layer(*pin)
        if index is None:
            continue
        first = next(iter(top.each_inst()))
        for shape in first.cell.shapes(index).each():
            box = shape.bbox().transformed(first.trans)
            top.shapes(layout.layer(*drawing)).insert(pya.Box(span.left, box.bottom, span.right, box.top))


# EDITS
def shorten_second_emitter(layout, top):
    """Cut the second emitter window of the device by 0.5 um at its top."""
    top.flatten(-1, True)
    shapes = top.shapes(layout.layer(*EMWIND))
    windows = sorted(shapes.each(), key=lambda shape: shape.bbox().left)
    box = windows[1].bbox()
    windows[1].box = pya.Box(box.left, box.bottom, box.right, box.top - round(0.5 / layout.dbu))


def remove_block(layout, top):
    """Remove nSD.block, so that the emitter fits no model."""
    top.flatten(-1, True)
    top.shapes(layout.layer(*NSD_BLOCK)).clear()


def lone_window(layout, top):
    """An emitter window of npn13G2's size with no device around it."""
    top.shapes(layout.layer(*EMWIND)).insert(pya.Box(0, 0, round(0.07 / layout.dbu), round(0.9 / layout.dbu)))


EDITS = {"unequal_emitters": shorten_second_emitter, "unclassified": remove_block, "stray_emitter": lone_window}


def build(name, devices, out):
    """Write the case's GDS, devices left to right, GAP apart."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    x = 0
    for device in devices:
        cell = device_cell(layout, device)
        turn = pya.Trans(ORIENTATIONS[device.orientation])
        box = cell.bbox().transformed(turn)
        trans = pya.Trans(pya.Vector(x - box.left, -box.bottom)) * turn
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        x += box.width() + round(GAP / layout.dbu)
    if name in PARALLEL:
        strap(layout, top)
    if name in EDITS:
        EDITS[name](layout, top)
    path = os.path.join(out, f"{name}.gds")
    layout.write(path)
    return path


def main():
    out = globals().get("out") or "build/bjt"
    os.makedirs(out, exist_ok=True)
    load_kit()
    for name, devices in CASES.items():
        build(name, devices, out)


if __name__ == "__main__":
    main()
