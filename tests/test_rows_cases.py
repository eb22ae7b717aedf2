import importlib.util
import json
import math
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rows"
CELLS = ROOT / "build" / "gds"
FAULT = ROOT / "tests" / "faults" / "remove_tap.py"
RULES = ("ROW.TAP.a", "ROW.TAP.b", "ROW.TAP.c", "ROW.RAIL.a", "ROW.RAIL.b",
         "ROW.PIN.a", "ROW.PIN.b", "ROW.ABUT.a", "ROW.ABUT.b", "ROW.ABUT.c")
FIGURES = {"ROW.TAP.a": "tap_nwell_um", "ROW.TAP.b": "tap_substrate_um"}
TOLERANCE = 0.01
# Batches at once; each is one KLayout process.
WORKERS = 4
# Most cases a batch; a library with more is split into near-equal batches.
BATCH = 15

FINDINGS = tomllib.loads((CASES / "findings.toml").read_text())


def load_script():
    spec = importlib.util.spec_from_file_location("case_rows", CASES / "rows.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROWS = load_script()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    if not CELLS.is_dir():
        pytest.fail(f"{CELLS}: no built cells (make cells)")
    out = tmp_path_factory.mktemp("rows")
    tech = ROWS.technology()
    for name in ROWS.CASES:
        ROWS.build(name, CELLS, out, tech)
    return out


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()


def tap_lefts(path):
    layout, (top,) = read_gds(path)
    return [x for x, instance in ROWS.row_instances(layout, top)[0] if instance.cell.name == ROWS.TAP]


# TABLE AND ROWS
def test_every_case_has_its_findings():
    own = {name for name, entry in FINDINGS.items() if "gds" not in entry}
    assert own == set(ROWS.CASES)
    keys = {"counts", "not_run", "library", "gds", "rows", "miss", "not_judged", *FIGURES.values()}
    for name, entry in FINDINGS.items():
        assert set(entry) <= keys, name
        assert all(isinstance(count, int) and count > 0 for count in entry.get("not_judged", {}).values()), name
        assert set(entry.get("counts", {})) <= set(RULES), name
        assert set(entry.get("not_run", [])) <= set(RULES), name
        assert entry.get("gds", name) in ROWS.CASES, name
        if "library" in entry:
            assert (ROOT / entry["library"]).is_file(), name


def test_cases_place_row_cells_by_instance(built):
    for name in ROWS.CASES:
        layout, tops = read_gds(built / f"{name}.gds")
        assert [top.name for top in tops] == [name]
        boundary = layout.find_layer(*ROWS.PR_BOUNDARY)
        others = FINDINGS[name].get("not_judged", {})
        children = {instance.cell for instance in tops[0].each_inst() if instance.cell.name not in others}
        assert children, name
        for cell in children:
            assert cell.bbox_per_layer(boundary).height() == 3780, (name, cell.name)


def test_taps_of_the_pitch_30_row(built):
    assert tap_lefts(built / "tap_pitch_30.gds") == [0, 30240, 60480]
    assert tap_lefts(built / "tap_removed.gds") == [0, 60480]


@pytest.mark.parametrize("name, past", [("tap_reach_nwell_in", 0), ("tap_reach_nwell_out", 1),
                                        ("tap_reach_substrate_in", 0), ("tap_reach_substrate_out", 1)])
def test_probe_lies_at_the_reach(built, name, past):
    layout, (top,) = read_gds(built / f"{name}.gds")
    probes = [shape.box for shape in top.shapes(layout.find_layer(1, 0)).each()]
    assert len(probes) == 1
    assert probes[0].right - 960 == ROWS.TAP_REACH + past


@pytest.mark.parametrize("name, past", [("tie_extension_in", 0), ("tie_extension_out", 1)])
def test_probes_lie_at_the_tie_extension_and_reach(built, name, past):
    tap, _ = read_gds(CELLS / f"{ROWS.TAP}.gds")
    cont = tap.find_layer(6, 0)
    assert max(shape.box.right for shape in tap.cell(ROWS.TAP).shapes(cont).each()) == 800
    layout, (top,) = read_gds(built / f"{name}.gds")
    probes = [shape.box for shape in top.shapes(layout.find_layer(1, 0)).each()]
    assert [probe.right for probe in probes] == [800 + ROWS.TIE_EXTENSION + ROWS.TAP_REACH + past] * 2


def test_second_row_overlaps_the_first_five_times(built):
    layout, (top,) = read_gds(built / "abut_row_low.gds")
    boundary = layout.find_layer(*ROWS.PR_BOUNDARY)
    boxes = [instance.cell.bbox_per_layer(boundary).transformed(instance.trans) for instance in top.each_inst()]
    overlaps = [(a & b) for index, a in enumerate(boxes) for b in boxes[index + 1:]]
    assert sum(1 for box in overlaps if not box.empty() and box.width() > 0 and box.height() > 0) == 5


def test_remove_tap_fault(built, tmp_path):
    row = tmp_path / "tap_pitch_30.gds"
    shutil.copy(built / "tap_pitch_30.gds", row)
    result = subprocess.run([sys.executable, str(FAULT), str(row)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert tap_lefts(row) == [0, 60480]


def test_remove_tap_fault_without_a_tap(built, tmp_path):
    row = tmp_path / "kit_row.gds"
    shutil.copy(built / "kit_row.gds", row)
    result = subprocess.run([sys.executable, str(FAULT), str(row)], capture_output=True, text=True)
    assert result.returncode != 0
    assert str(row) in result.stderr and "no pinch_tap_1" in result.stderr


def test_remove_tap_fault_missing_file(tmp_path):
    missing = tmp_path / "missing.gds"
    result = subprocess.run([sys.executable, str(FAULT), str(missing)], capture_output=True, text=True)
    assert result.returncode != 0
    assert str(missing) in result.stderr


def test_same_rows_give_the_same_bytes(built, tmp_path):
    ROWS.build("tap_pitch_30", CELLS, tmp_path)
    assert (tmp_path / "tap_pitch_30.gds").read_bytes() == (built / "tap_pitch_30.gds").read_bytes()


def test_missing_cell_names_the_file(tmp_path):
    with pytest.raises(ROWS.RowError, match=str(tmp_path / "pinch_tap_1.gds")):
        ROWS.build("tap_pitch_30", tmp_path, tmp_path / "out")


def test_unknown_case_fails():
    with pytest.raises(ROWS.RowError, match="no_such_case"):
        ROWS.build("no_such_case", CELLS, ROOT / "build" / "rows")


# DECK
def batches():
    """Cases in batches of one library each, largest first; a GDS is judged once a batch."""
    groups = {}
    for name, entry in FINDINGS.items():
        groups.setdefault(entry.get("library"), []).append(name)
    found = []
    for library, names in groups.items():
        size = math.ceil(len(names) / math.ceil(len(names) / BATCH))
        found += [(library, names[start:start + size]) for start in range(0, len(names), size)]
    return sorted(found, key=lambda batch: -len(batch[1]))


def run_batch(library, names, built, out):
    """Each case of a batch: its JSON, the batch's exit status and the one its JSONs call for; or an error."""
    stems = list(dict.fromkeys(FINDINGS[name].get("gds", name) for name in names))
    # The driver writes one GDS into the folder that --out names, several into a folder each.
    command = [sys.executable, "-m", "pinch_check", "rows", *(str(built / f"{stem}.gds") for stem in stems),
               "--out", str(out / stems[0] if len(stems) == 1 else out)]
    if library:
        command += ["--library", str(ROOT / library)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode not in (0, 1):
        return dict.fromkeys(names, AssertionError(f"driver exited {run.returncode}\n{run.stdout}{run.stderr}"))
    results = {}
    for stem in stems:
        try:
            results[stem] = json.loads((out / stem / "rows.json").read_text())
        except (OSError, ValueError) as error:
            results[stem] = error
    clean = all(not isinstance(result, Exception) and result["status"] == "clean" for result in results.values())
    found = {}
    for name in names:
        result = results[FINDINGS[name].get("gds", name)]
        found[name] = result if isinstance(result, Exception) else (result, run.returncode, 0 if clean else 1)
    return found


def same_figure(expected, actual):
    if expected == "none":
        return actual is None
    if isinstance(expected, str):
        return actual == expected
    return isinstance(actual, (int, float)) and abs(actual - expected) <= TOLERANCE


def differences(entry, result):
    found = []
    not_run = {rule for rule, state in result["rules"].items() if not state["ran"]}
    if not_run != set(entry.get("not_run", [])):
        found.append(f"not run {sorted(not_run)}, expected {sorted(entry.get('not_run', []))}")
    for rule in RULES:
        state = result["rules"].get(rule)
        if state is None:
            found.append(f"{rule} missing from the report")
        elif state["ran"] and state["count"] != entry.get("counts", {}).get(rule, 0):
            found.append(f"{rule} {state['count']}, expected {entry.get('counts', {}).get(rule, 0)}")
    if result.get("not_judged", {}) != entry.get("not_judged", {}):
        found.append(f"not judged {result.get('not_judged', {})}, expected {entry.get('not_judged', {})}")
    for key in FIGURES.values():
        if key in entry and not same_figure(entry[key], result["worst"].get(key)):
            found.append(f"worst {key} {result['worst'].get(key)}, expected {entry[key]}")
    for expected in entry.get("rows", []):
        centre = (expected["y0_um"] + expected["y1_um"]) / 2
        row = next((row for row in result["rows"] if row["y0_um"] <= centre <= row["y1_um"]), {})
        for key in FIGURES.values():
            if key in expected and not same_figure(expected[key], row.get(key)):
                found.append(f"row {expected['y0_um']} {key} {row.get(key)}, expected {expected[key]}")
    return found


@pytest.fixture(scope="session")
def deck_results(built, tmp_path_factory):
    """Every case through the deck, in a few batches at once."""
    out = tmp_path_factory.mktemp("deck")
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(run_batch, library, names, built, out / f"batch_{number}")
                for number, (library, names) in enumerate(batches())]
    results = {}
    for run in runs:
        results.update(run.result())
    return results


def deck_case(name):
    entry = FINDINGS[name]
    if "miss" in entry:
        return pytest.param(name, marks=pytest.mark.xfail(reason=entry["miss"], strict=True))
    return name


@pytest.mark.parametrize("name", [deck_case(name) for name in FINDINGS])
def test_deck_findings(name, deck_results):
    entry = FINDINGS[name]
    if isinstance(deck_results[name], Exception):
        raise deck_results[name]
    result, status, batch_status = deck_results[name]
    found = differences(entry, result)
    assert not found, f"{name}: " + "; ".join(found)
    assert (result["status"] == "clean") == (not entry.get("counts") and not entry.get("not_run")), result["status"]
    assert status == batch_status, f"{name}: the batch exited {status}, its JSONs call for {batch_status}"
