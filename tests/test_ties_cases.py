import importlib.util
import itertools
import json
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from pinch_check import ties
from pinch_check.library import load_library
from pinch_check.rows_deck import categories

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ties"
CELLS = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
WIRING_RULES = ("TIE.b", "TIE.c", "ANT.a")
TOLERANCE = 1e-4

FINDINGS = tomllib.loads((CASES / "findings.toml").read_text())


def load_script():
    spec = importlib.util.spec_from_file_location("case_ties", CASES / "ties.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TIES = load_script()


def library():
    return load_library(ROOT / "pinch.toml")


@pytest.fixture(scope="session")
def results(tmp_path_factory):
    if not CELLS.is_dir():
        pytest.fail(f"{CELLS}: no built cells (make cells)")
    gds = tmp_path_factory.mktemp("ties_cases")
    out = tmp_path_factory.mktemp("ties_results")
    tech = TIES.ROWS.technology()
    for name in TIES.CASES:
        TIES.build(name, CELLS, gds, tech)
    cells = sorted(CELLS.glob("*.gds"))
    batches = {
        True: [(gds / f"{name}.gds", None, out / name) for name in FINDINGS if FINDINGS[name]["routed"]],
        False: [(gds / f"{name}.gds", None, out / name) for name in FINDINGS if not FINDINGS[name]["routed"]]
        + [(path, None, out / "cells" / path.stem) for path in cells],
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {routed: pool.submit(ties.judge_many, jobs, library(), (), out / f"routed_{routed}", routed=routed)
                for routed, jobs in batches.items()}
        found = {}
        for future in runs.values():
            for result, folder in future.result():
                found[folder.relative_to(out).as_posix()] = (result, folder)
    return found


# CASE TABLE
def test_every_case_has_its_findings():
    assert sorted(FINDINGS) == sorted(TIES.CASES)


@pytest.mark.parametrize("name", sorted(FINDINGS))
def test_case(results, name):
    expected = FINDINGS[name]
    if "miss" in expected:
        pytest.xfail(expected["miss"])
    result, _ = results[name]
    counts = {rule: entry["count"] for rule, entry in result["rules"].items()}
    assert counts == {rule: expected.get("findings", {}).get(rule, 0) for rule in ties.RULES}
    kinds = {kind: entry["count"] for kind, entry in result["not_judged"].items()}
    assert kinds == {kind: expected.get("not_judged", {}).get(kind, 0) for kind in ties.NOT_JUDGED_KINDS}
    ran = {rule for rule, entry in result["rules"].items() if entry["ran"]}
    not_run = set(expected.get("not_run", [])) | (set() if expected["routed"] else set(WIRING_RULES))
    assert ran == set(ties.RULES) - not_run
    least = expected.get("least_area")
    if least is None:
        assert result["least_diode_area_um2"] is None
    else:
        assert result["least_diode_area_um2"] == pytest.approx(least, abs=TOLERANCE)


# CELLS ALONE
def test_every_cell_alone_finds_nothing_and_runs_no_wiring_rule(results):
    cells = {key.split("/")[1]: result for key, (result, _) in results.items() if key.startswith("cells/")}
    assert sorted(cells) == sorted(path.stem for path in CELLS.glob("*.gds"))
    for name, result in cells.items():
        assert not any(entry["count"] for entry in result["rules"].values()), name
        assert not any(entry["count"] for entry in result["not_judged"].values()), name
        for rule in WIRING_RULES:
            assert "not given as routed" in result["rules"][rule]["reason"], name
        assert result["status"] == "not run"


def test_unwired_row_leaves_the_wiring_rules_to_routed_layouts(results):
    result, _ = results["unwired_row"]
    assert result["devices"]["dantenna"] == 1
    assert result["status"] == "not run"


# MARKERS
def marker_boxes(folder, rule):
    database = rdb.ReportDatabase("")
    database.load(str(folder / "ties.lyrdb"))
    (category,) = [category for name, category in categories(database.each_category()) if name == rule]
    boxes = []
    for item in database.each_item_per_category(category.rdb_id()):
        for value in item.each_value():
            if value.is_box():
                boxes.append(value.box())
            elif value.is_polygon():
                boxes.append(value.polygon().bbox())
    return boxes


def test_tie_apart_is_marked_where_it_stands(results):
    _, folder = results["tie_apart"]
    (box,) = marker_boxes(folder, "TIE.c")
    assert box.bottom == pytest.approx(20 - 0.22, abs=0.01) and box.left == pytest.approx(-0.24, abs=0.01)


def test_gate_markers_lie_on_the_spare_gate(results):
    _, folder = results["gate_to_vss"]
    boxes = marker_boxes(folder, "TIE.a")
    # The spare gate sits after the tap and both ties, at 3.84 um.
    assert len(boxes) == 4 and all(3.84 < box.left and box.right < 3.84 + 3.84 for box in boxes)


# SECOND TOOL
# Our extraction of three cells against the netlist that signoff extract
# writes with Magic: the device count, and each device's model, gate and
# source and drain nets, with the unnamed inner nets matched by trying every
# pairing.
def magic_devices(path):
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        if "dantenna" in words:
            devices.append(("dantenna", words[1], words[2]))
        elif any(word.startswith("sg13_") for word in words):
            drain, gate, source = words[1:4]
            devices.append((words[5], gate, frozenset((drain, source))))
    return devices


def deck_devices(path, cell):
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(cell.upper()) or netlist.circuit_by_name(cell)
    devices = []
    for device in circuit.each_device():
        name = device.device_class().name.lower()
        nets = {terminal.name: device.net_for_terminal(terminal.id()).name
                for terminal in device.device_class().terminal_definitions()}
        if name == "dantenna":
            devices.append((name, nets["A"], nets["C"]))
        else:
            devices.append((name, nets["G"], frozenset((nets["S"], nets["D"]))))
    return devices


def rename(device, mapping):
    model, gate, rest = device
    if isinstance(rest, frozenset):
        return model, mapping.get(gate, gate), frozenset(mapping.get(net, net) for net in rest)
    return model, mapping.get(gate, gate), mapping.get(rest, rest)


def canonical(devices):
    """Devices as sorted tuples, source and drain in name order."""
    return sorted((model, gate, tuple(sorted(rest)) if isinstance(rest, frozenset) else rest)
                  for model, gate, rest in devices)


def inner_nets(devices, named):
    nets = set()
    for _, first, rest in devices:
        nets |= {first, *(rest if isinstance(rest, frozenset) else (rest,))}
    return sorted(nets - named)


@pytest.mark.parametrize("cell", ["pinch_tiehi_1", "pinch_diode_1", "pinch_spare_1"])
def test_extraction_matches_magic(results, cell):
    _, folder = results[f"cells/{cell}"]
    ours = deck_devices(folder / "ties.cir", cell)
    magic = magic_devices(EXTRACTED / f"{cell}.spice")
    assert len(ours) == len(magic) > 0
    named = {"A", "B", "C", "Y", "VDD", "VSS", "L_HI", "L_LO"}
    our_inner, magic_inner = inner_nets(ours, {name.upper() for name in named}), inner_nets(magic, named)
    assert len(our_inner) == len(magic_inner)
    target = canonical(magic)
    # KLayout's reader gives net names in upper case.
    ours = [rename(device, {name.upper(): name for name in named}) for device in ours]
    assert any(canonical(rename(device, dict(zip(our_inner, order))) for device in ours) == target
               for order in itertools.permutations(magic_inner))


# DIODE AREA BY HAND
def test_dantenna_area_equals_the_drawn_activ(results):
    layout = db.Layout()
    layout.read(str(CELLS / "pinch_diode_1.gds"))
    cell = layout.top_cells()[0]
    marker = db.Region(cell.begin_shapes_rec(layout.layer(99, 31)))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))) & marker
    (box,) = [polygon.bbox() for polygon in activ.each()]
    # 640 by 640 nm in the drawing script, so 0.4096 um2.
    assert (box.width(), box.height()) == (640, 640)
    result, _ = results["cells/pinch_diode_1"]
    assert result["least_diode_area_um2"] == pytest.approx(box.width() * box.height() * 1e-6, abs=1e-6)


# ROUTED BLOCK
def test_routed_block_is_clean_with_every_tie_on_a_gate():
    path = ROOT / "build" / "decks" / "pinch_block" / "ties.json"
    if not path.is_file():
        pytest.fail(f"{path}: no result of the connection deck on the block (make ties)")
    result = json.loads(path.read_text())
    assert result["routed"] and result["status"] == "clean"
    assert all(entry["ran"] and entry["count"] == 0 for entry in result["rules"].values())
    assert not any(entry["count"] for entry in result["not_judged"].values())
    assert result["devices"]["dantenna"] == 12
