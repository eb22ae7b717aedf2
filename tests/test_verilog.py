import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "verilog"))
from write_verilog import SPECIFY_ENTRY, VerilogError, read_liberty  # noqa: E402

TYPICAL = ROOT / "build" / "lib" / "pinch_tt.lib"
BUILT = ROOT / "build" / "verilog"
PATH = re.compile(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);")


def test_specify_delays_are_the_named_entry():
    assert TYPICAL.is_file(), f"{TYPICAL} is not built; run make lib"
    library = parse_liberty(TYPICAL.read_text())
    row, column = SPECIFY_ENTRY
    checked = 0
    for cell in library.get_groups("cell"):
        text = (BUILT / f"{cell.args[0]}.v").read_text()
        paths = {(m.group(1), m.group(2)): (float(m.group(3)), float(m.group(4))) for m in PATH.finditer(text)}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if timing.get("when") is not None:
                    continue
                related = str(timing["related_pin"]).strip('"')
                rise = timing.get_groups("cell_rise")[0].get_array("values")[row][column]
                fall = timing.get_groups("cell_fall")[0].get_array("values")[row][column]
                assert paths[(related, pin.args[0])] == (round(rise, 3), round(fall, 3))
                checked += 1
    assert checked == 3


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match=str(tmp_path / "none.lib")):
        read_liberty(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  cell (y) {\n    area : ;\n")
    result = subprocess.run([sys.executable, str(ROOT / "verilog" / "write_verilog.py"), str(path),
                             str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode == 1
    assert str(path) in result.stderr
