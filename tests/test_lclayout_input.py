import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
from lclayout_input import convert  # noqa: E402

TIE = """.subckt pinch_case_1 Y VDD VSS
XN0 hold hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP0 Y hold VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
"""


def test_maps_kit_models_and_keeps_sizes():
    lines = convert(TIE, "case.spice").splitlines()
    assert lines[1] == "MN0 hold hold VSS VSS nmos w=0.5u l=0.13u"
    assert lines[2] == "MP0 Y hold VDD VDD pmos w=1.0u l=0.13u"
    assert lines[0] == ".subckt pinch_case_1 Y VDD VSS"


def test_model_names_in_any_case():
    text = TIE.replace("sg13_lv_nmos", "SG13_LV_NMOS")
    assert " nmos " in convert(text, "case.spice")


def test_refuses_a_device_that_is_not_a_kit_mos():
    text = TIE.replace("sg13_lv_pmos", "sg13_hv_pmos")
    with pytest.raises(SystemExit, match="case.spice:3: model sg13_hv_pmos"):
        convert(text, "case.spice")


def test_refuses_a_device_without_length():
    text = TIE.replace(" l=0.13u ng=1 m=1\nXP0", " ng=1 m=1\nXP0")
    with pytest.raises(SystemExit, match="case.spice:2: device N0 needs w and l"):
        convert(text, "case.spice")


def test_refuses_a_garbled_device_line():
    text = TIE.replace("XP0 Y hold VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1", "XP0 Y hold")
    with pytest.raises(SystemExit, match="case.spice:3: cannot read device line"):
        convert(text, "case.spice")


def test_missing_schematic_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "cells" / "lclayout_input.py"),
                          str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing.spice" in run.stderr
