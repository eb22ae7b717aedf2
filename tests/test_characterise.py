import re
from pathlib import Path

import pytest

from characterise.cells import Cell, CellError, load_cells, parse_function, sense, side_states, subckt_ports
from characterise.corners import Corner, CornerError, load_corners, model_lines
from characterise.measure import MeasureError, measure_edge, read_wrdata
from characterise.spice import (OPTIONS, TIME_POINTS, SpiceError, edge_deck, pwl, pwl_text, ramp, run,
                                 window)
from characterise.tables import kit_index, slowest
from pinch_check.rows import pdk_root

SPARE = Cell(name="pinch_spare_1", ports=["Y", "A", "B", "C", "VDD", "VSS"], output="Y",
             function="!((A&B)|(B&C)|(A&C))", inputs=["A", "B", "C"])
VDD = 1.2
NAMES = ["v_in", "v_out", "i_in", "i_vdd"]
SPARE_NETLIST = Path(__file__).resolve().parents[1] / "build" / "extracted" / "pinch_spare_1.spice"


# FUNCTIONS AND SIDE STATES
def test_spare_side_states_are_the_unequal_pairs():
    assert side_states(SPARE, "A") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert side_states(SPARE, "C") == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert sense(SPARE, "B") == "negative_unate"


def test_constant_and_plain_functions():
    tie = Cell(name="t", ports=["L_HI", "VDD", "VSS"], output="L_HI", function="1")
    assert tie.value({}) == 1
    buffer = Cell(name="b", ports=["X", "A", "VDD", "VSS"], output="X", function="A", inputs=["A"])
    assert sense(buffer, "A") == "positive_unate"


@pytest.mark.parametrize("text", ["!((A&B)", "A &", "A + B", "A ^ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(CellError, match="function"):
        parse_function(text) if text else Cell("x", [], output="Y", function=text).value({})


# NETLISTS
def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(CellError, match=str(tmp_path / "pinch_spare_1.spice")):
        subckt_ports(tmp_path / "pinch_spare_1.spice", "pinch_spare_1")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "pinch_spare_1.spice"
    path.write_text(".subckt other Y A VDD VSS\n.ends\n")
    with pytest.raises(CellError, match=f"{path}: no .subckt pinch_spare_1"):
        subckt_ports(path, "pinch_spare_1")


def test_netlist_cut_short_fails(tmp_path):
    path = tmp_path / "pinch_spare_1.spice"
    path.write_text(".subckt pinch_spare_1 Y A B C VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(CellError, match=f"{path}:1: subcircuit pinch_spare_1 has no .ends"):
        subckt_ports(path, "pinch_spare_1")


def test_cell_table_naming_an_unknown_pin_fails(tmp_path):
    (tmp_path / "pinch_spare_1.spice").write_text(".subckt pinch_spare_1 Y A B VDD VSS\n.ends\n")
    table = tmp_path / "cells.toml"
    table.write_text('[pinch_spare_1]\noutput = "Y"\nfunction = "!(A&D)"\n')
    with pytest.raises(CellError, match="names D"):
        load_cells(tmp_path, table)


def test_garbled_cell_table_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text("[pinch_spare_1\n")
    with pytest.raises(CellError, match=str(table)):
        load_cells(tmp_path, table)


def test_garbled_device_line_fails_in_ngspice(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt broken A VDD VSS\nX0 A VSS sg13_lv_nmos w=\n.ends\n")
    deck = f"* broken\n.include \"{netlist}\"\nx1 a vdd 0 broken\nvdd vdd 0 1.2\nva a 0 0\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SpiceError, match=str(tmp_path / "run" / "broken.sp")):
        run(deck, tmp_path / "run", "broken")


# BOUNDED RUNS
RC = """* rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n 0 100p
wrdata rc.txt v(out)
quit
.endc
.end
"""


def rows(path):
    return path.read_text().splitlines()


def typical():
    return {corner.name: corner for corner in load_corners()}["tt"]


def slowest_slew(corner):
    """Greatest input slew of the kit's delay template, in s."""
    return kit_index(pdk_root(), corner)[0][-1] * 1e-9


def test_transient_just_past_the_point_limit_fails(tmp_path):
    run(RC, tmp_path / "free", "rc")
    points = len(rows(tmp_path / "free" / "rc.txt"))
    run(RC, tmp_path / "above", "rc", points=points + 1)
    assert len(rows(tmp_path / "above" / "rc.txt")) == points
    said = f"{tmp_path / 'at' / 'rc.sp'}: ngspice says '1 : condition met: stop after {points}'"
    with pytest.raises(SpiceError, match=re.escape(said)):
        run(RC, tmp_path / "at", "rc", points=points)


def test_dantenna_ramp_stops_at_the_point_limit(tmp_path):
    """A ramp on the kit's bare dantenna, with the solver settings and window of an edge deck."""
    slew = slowest_slew(typical())
    stop = window(slew, 0)
    step = 10e-12 + 0.01 * ramp(slew)
    deck = "\n".join([
        "* dantenna ramp", *model_lines(typical()),
        "xdiode 0 a dantenna l=0.64u w=0.64u",
        f"va a 0 pwl({pwl_text(pwl(True, slew, VDD))})",
        OPTIONS, ".control", "set wr_singlescale",
        f"tran {step:.6g} {stop:.6g} 0 {10 * step:.6g}", "wrdata ramp.txt v(a)",
        "quit", ".endc", ".end"])
    path = tmp_path / "ramp.sp"
    said = f"{path}: ngspice says '1 : condition met: stop after {TIME_POINTS}'"
    with pytest.raises(SpiceError, match=re.escape(said) + ".*'tran simulation interrupted'"):
        run(deck, tmp_path, "ramp")
    times = [float(row.split()[0]) for row in rows(tmp_path / "ramp.txt")]
    assert len(times) == TIME_POINTS
    # Stopped in the first tenth of its window.
    assert times[-1] < stop / 10


def test_edge_deck_runs_well_within_the_point_limit(tmp_path):
    corner = typical()
    deck, runs = edge_deck(SPARE, corner, SPARE_NETLIST, "A", {"B": 1, "C": 0}, slowest_slew(corner),
                           [0.3e-12], "Y", "edge")
    run(deck, tmp_path, "edge")
    for name, rising, load in runs:
        wave = read_wrdata(tmp_path / name, NAMES)
        assert len(wave["time"]) < TIME_POINTS / 10
        assert measure_edge(wave, corner.vdd, rising, not rising, load).delay > 0


def test_operating_point_that_fails_names_its_deck(tmp_path):
    deck = "* two sources on one node\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SpiceError, match=re.escape(f"{tmp_path / 'op.sp'}: ngspice says") + ".*op simulation"):
        run(deck, tmp_path, "op")


@pytest.mark.parametrize("deck", ["* no control\nr1 a 0 1k\n.op\n.end\n",
                                  "* two\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"])
def test_deck_without_one_control_section_fails(tmp_path, deck):
    with pytest.raises(SpiceError, match=re.escape(f"{tmp_path / 'bare.sp'}: deck needs one .control")):
        run(deck, tmp_path, "bare")


# CORNERS
def test_corners_come_from_the_locked_limits():
    corners = {corner.name: corner for corner in load_corners()}
    assert corners["tt"].vdd == 1.2 and corners["ss"].temp == 125
    lines = model_lines(corners["ss"])
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CornerError, match=str(tmp_path / "none.toml")):
        load_corners(tmp_path / "none.toml")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(CornerError, match="model file missing"):
        model_lines(Corner("tt", "tt", 1.2, 25), root=tmp_path)


# MEASUREMENT
def ramp_file(path, output_levels, input_rising=True, end=2e-9, points=401):
    """A wrdata file of straight ramps: input over 0.1 to 0.2 ns, output as given."""
    lines = []
    for index in range(points):
        time = end * index / (points - 1)
        share = min(max((time - 0.1e-9) / 0.1e-9, 0.0), 1.0)
        v_in = VDD * (share if input_rising else 1 - share)
        v_out = output_levels(time)
        lines.append(f"{time:.6e} {v_in:.6e} {v_out:.6e} {0.0:.6e} {0.0:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def falling_output(time):
    share = min(max((time - 0.2e-9) / 0.5e-9, 0.0), 1.0)
    return VDD * (1 - share)


def test_delay_and_slew_of_straight_ramps(tmp_path):
    wave = read_wrdata(ramp_file(tmp_path / "edge.txt", falling_output), NAMES)
    edge = measure_edge(wave, VDD, True, False, 1e-15)
    # Input 50% at 0.15 ns, output 50% at 0.45 ns, output 80% to 20% over 0.3 ns.
    assert edge.delay == pytest.approx(0.3e-9, rel=1e-3)
    assert edge.slew == pytest.approx(0.3e-9, rel=1e-3)


def test_output_that_never_crosses_fails(tmp_path):
    path = ramp_file(tmp_path / "stuck.txt", lambda time: 0.0)
    with pytest.raises(MeasureError, match=f"{path}: v_out never crosses"):
        measure_edge(read_wrdata(path, NAMES), VDD, True, True, 1e-15)


def test_output_that_has_not_settled_fails(tmp_path):
    path = ramp_file(tmp_path / "slow.txt", lambda time: VDD * (1 - time / 4e-9))
    with pytest.raises(MeasureError, match=f"{path}: output ends at"):
        measure_edge(read_wrdata(path, NAMES), VDD, True, False, 1e-15)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0 1.2 0 0\n1e-10 0.6 nan? 0 0\n")
    with pytest.raises(MeasureError, match=f"{path}:2"):
        read_wrdata(path, NAMES)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match=str(tmp_path / "none.txt")):
        read_wrdata(tmp_path / "none.txt", NAMES)


# SLOWEST SIDE STATE
def test_slowest_side_state_in_both_orders():
    fast = ([[1.0, 5.0]], [[10.0, 50.0]])
    slow = ([[2.0, 4.0]], [[20.0, 40.0]])
    for tables in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        delay, slew, names = slowest(tables)
        assert delay == [[2.0, 5.0]]
        assert slew == [[20.0, 50.0]]
        assert names == [["slow", "fast"]]


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest({})
