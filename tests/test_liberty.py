import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from characterise.corners import load_corners, model_lines, spiceinit
from characterise.measure import measure_edge, read_wrdata
from characterise.run import WAVE_NAMES, lef_area

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "lib"
RUNS = ROOT / "build" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = tomllib.loads((ROOT / "characterise" / "cells.toml").read_text())
CORNERS = {corner.name: corner for corner in load_corners()}
# Entry of the tables we check: index slew 0.0966 ns, load 0.0234 pF.
ROW, COLUMN = 1, 1


def library(corner):
    path = BUILT / f"pinch_{corner}.lib"
    assert path.is_file(), f"{path} is not built; run make lib"
    return parse_liberty(path.read_text())


def cell_group(lib, name):
    found = [cell for cell in lib.get_groups("cell") if cell.args[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def arc(cell, pin, related, when=None):
    output = [p for p in cell.get_groups("pin") if p.args[0] == pin][0]
    for timing in output.get_groups("timing"):
        found_when = timing.get("when")
        if str(timing["related_pin"]).strip('"') == related and \
                (None if found_when is None else str(found_when).strip('"')) == when:
            return timing
    raise AssertionError(f"no arc {related} to {pin} when {when}")


def entry(group, name):
    return float(group.get_groups(name)[0].get_array("values")[ROW][COLUMN])


def power_entry(cell, related, when, name):
    output = [p for p in cell.get_groups("pin") if p.args[0] == "Y"][0]
    for power in output.get_groups("internal_power"):
        if str(power["related_pin"]).strip('"') == related and str(power.get("when")).strip('"') == when:
            return float(power.get_groups(name)[0].get_array("values")[ROW][COLUMN])
    raise AssertionError(f"no internal power of {related} when {when}")


def ngspice(tmp_path, deck):
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# EVERY CELL AND CORNER
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_cell_with_its_lef_area(corner):
    lib = library(corner)
    assert [cell.args[0] for cell in lib.get_groups("cell")] == list(CELLS)
    for name in CELLS:
        area = float(cell_group(lib, name)["area"])
        assert area == pytest.approx(lef_area(ROOT / "build" / "lef" / f"{name}.lef", name), abs=1e-4)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_operating_conditions_match_the_corner(corner):
    lib = library(corner)
    assert float(lib["nom_voltage"]) == CORNERS[corner].vdd
    assert float(lib["nom_temperature"]) == CORNERS[corner].temp


def test_no_date_or_host_in_the_library():
    text = (BUILT / "pinch_tt.lib").read_text()
    assert "date" not in text and "revision" not in text


# READ BACK AGAINST THE CHARACTERISER'S OWN WAVEFORMS
def test_spare_table_entry_equals_its_waveform():
    # Side state 1 of A is B=1 C=0; each load gives an input rise, then a fall.
    lib = library("tt")
    timing = arc(cell_group(lib, "pinch_spare_1"), "Y", "A", "B&!C")
    folder = RUNS / "tt" / "pinch_spare_1" / f"A1s{ROW}"
    load = float(timing.get_groups("cell_fall")[0].get_array("index_2")[0][COLUMN]) * 1e-12
    rising_input = read_wrdata(folder / f"A1s{ROW}.{2 * COLUMN}.txt", WAVE_NAMES)
    falling_input = read_wrdata(folder / f"A1s{ROW}.{2 * COLUMN + 1}.txt", WAVE_NAMES)
    fall = measure_edge(rising_input, CORNERS["tt"].vdd, True, False, load)
    rise = measure_edge(falling_input, CORNERS["tt"].vdd, False, True, load)
    assert entry(timing, "cell_fall") == pytest.approx(fall.delay * 1e9, rel=1e-5)
    assert entry(timing, "cell_rise") == pytest.approx(rise.delay * 1e9, rel=1e-5)
    assert entry(timing, "fall_transition") == pytest.approx(fall.slew * 1e9, rel=1e-5)
    assert entry(timing, "rise_transition") == pytest.approx(rise.slew * 1e9, rel=1e-5)


def test_default_arc_is_the_slowest_side_state():
    spare = cell_group(library("tt"), "pinch_spare_1")
    for pin in "ABC":
        others = [p for p in "ABC" if p != pin]
        states = [f"!{others[0]}&{others[1]}", f"{others[0]}&!{others[1]}"]
        for name in ("cell_rise", "cell_fall"):
            slowest = max(entry(arc(spare, "Y", pin, when), name) for when in states)
            assert entry(arc(spare, "Y", pin), name) == slowest


# SECOND SIMULATIONS
def nand2_deck(corner):
    """Spare gate as a NAND2 (B high, C low), A ramped as a 0.0966 ns slew, measured by .meas."""
    vdd = corner.vdd
    ramp = 0.0966e-9 / 0.6
    lines = ["* spare gate as a NAND2", *model_lines(corner),
             f'.include "{EXTRACTED / "pinch_spare_1.spice"}"',
             "x1 y a b c vdd vss pinch_spare_1",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vb b 0 {vdd}", "vc c 0 0",
             f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp} {vdd} 6n {vdd} {6e-9 + ramp} 0)",
             "cl y 0 0.0234p",
             ".option method=gear reltol=1e-4",
             ".tran 1p 11n",
             f".meas tran fall_delay trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
             f".meas tran rise_delay trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
             f".meas tran fall_slew trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1",
             f".meas tran rise_slew trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1",
             ".meas tran supply integ i(vdd) from=0.5n to=10.5n",
             ".meas tran quiet find i(vdd) at=0.5n",
             ".meas tran charge_rise integ i(va) from=0.5n to=5.5n",
             ".end"]
    return "\n".join(lines) + "\n"


def test_nand2_mode_against_a_plain_transient(tmp_path):
    corner = CORNERS["tt"]
    values = ngspice(tmp_path, nand2_deck(corner))
    timing = arc(cell_group(library("tt"), "pinch_spare_1"), "Y", "A", "B&!C")
    assert entry(timing, "cell_fall") == pytest.approx(values["fall_delay"] * 1e9, rel=0.02)
    assert entry(timing, "cell_rise") == pytest.approx(values["rise_delay"] * 1e9, rel=0.02)
    assert entry(timing, "fall_transition") == pytest.approx(values["fall_slew"] * 1e9, rel=0.03)
    assert entry(timing, "rise_transition") == pytest.approx(values["rise_slew"] * 1e9, rel=0.03)


def test_energy_of_a_pulse_against_the_tables(tmp_path):
    # Over a whole pulse the supply gives both internal energies, the load's
    # C V^2 and leakage; the leakage is the quiet current before the pulse.
    corner = CORNERS["tt"]
    values = ngspice(tmp_path, nand2_deck(corner))
    spare = cell_group(library("tt"), "pinch_spare_1")
    drawn = -corner.vdd * (values["supply"] - values["quiet"] * 10e-9)
    internal = drawn - 0.0234e-12 * corner.vdd ** 2
    table = power_entry(spare, "A", "B&!C", "rise_power") + power_entry(spare, "A", "B&!C", "fall_power")
    assert table == pytest.approx(internal * 1e12, rel=0.05)


def test_pin_capacitance_against_the_input_charge(tmp_path):
    corner = CORNERS["tt"]
    values = ngspice(tmp_path, nand2_deck(corner))
    pin = [p for p in cell_group(library("tt"), "pinch_spare_1").get_groups("pin") if p.args[0] == "A"][0]
    low, high = (float(value) for value in pin["rise_capacitance_range"])
    measured = -values["charge_rise"] / corner.vdd * 1e12
    assert low * 0.99 <= measured <= high * 1.01


def test_leakage_against_a_separate_op(tmp_path):
    corner = CORNERS["tt"]
    deck = "\n".join(["* spare gate leakage, inputs low", *model_lines(corner),
                      f'.include "{EXTRACTED / "pinch_spare_1.spice"}"',
                      "x1 y a b c vdd 0 pinch_spare_1", f"vdd vdd 0 {corner.vdd}",
                      "va a 0 0", "vb b 0 0", "vc c 0 0", ".op",
                      ".control", "op", f"let leakage = -{corner.vdd} * i(vdd)", "print leakage",
                      "quit", ".endc", ".end"]) + "\n"
    values = ngspice(tmp_path, deck)
    spare = cell_group(library("tt"), "pinch_spare_1")
    table = [float(group["value"]) for group in spare.get_groups("leakage_power")
             if str(group["when"]).strip('"') == "!A&!B&!C"]
    assert table and table[0] == pytest.approx(values["leakage"] * 1e12, rel=0.01)
