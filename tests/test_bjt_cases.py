import importlib.util
import json
import os
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from pinch_check import bjt
from pinch_check.library import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bjt"
PLACE = CASES / "place.py"
TABLE = tomllib.loads((CASES / "cases.toml").read_text())
SIDES = {"layout": "layout", "netlist_findings": "netlist", "both": "both"}
KEYS = {"gds", "netlist", "exit", "not_run", "miss", *SIDES}
RULES = ("BJT.MODEL", "BJT.WE", "BJT.LE", "BJT.TURN", "BJT.NX", "BJT.EMITTERS", "BJT.REGION", "BJT.DROP",
         "BJT.MULT", "BJT.AREA", "BJT.EL", "BJT.DEFAULT", "BJT.COUNT")
# Runs of the kit's LVS at a time, one a core the tests may use.
JOBS = max(2, len(os.sched_getaffinity(0)))


def load_place():
    spec = importlib.util.spec_from_file_location("case_place", PLACE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PLACED = load_place()


def place(out):
    result = subprocess.run(["klayout", "-b", "-r", str(PLACE), "-rd", f"out={out}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def audit(name, entry, built, parts, out):
    """Exit status, summary or error, and result of one case, on the layout run once for its GDS."""
    gds = built / f"{entry['gds']}.gds" if "gds" in entry else None
    netlists = [CASES / path for path in entry.get("netlist", [])]
    try:
        data, _ = bjt.audit(gds, netlists, None, out / name, layout=parts.get(entry.get("gds")))
    except InputError as error:
        return 2, str(error), None
    return (0 if data["status"] == "clean" else 1), bjt.summary(data), data


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return place(tmp_path_factory.mktemp("bjt_cases"))


@pytest.fixture(scope="session")
def parts(built, tmp_path_factory):
    """The deck once on every PCell case, and the kit's LVS on each, JOBS at a time."""
    out = tmp_path_factory.mktemp("bjt_layouts")
    names = sorted(PLACED.CASES)
    found = bjt.layout_parts([built / f"{name}.gds" for name in names], [out / name for name in names], None, JOBS)
    return dict(zip(names, found))


@pytest.fixture(scope="session")
def results(built, parts, tmp_path_factory):
    out = tmp_path_factory.mktemp("bjt_results")
    return {name: audit(name, entry, built, parts, out) for name, entry in TABLE.items()}


# PLACEMENT
def test_placements_at_once_do_not_race(tmp_path):
    folders = [tmp_path / f"run_{index}" for index in range(8)]
    runs = [subprocess.Popen(["klayout", "-b", "-r", str(PLACE), "-rd", f"out={folder}"], stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for folder in folders]
    for run, folder in zip(runs, folders):
        output = run.communicate()[0]
        assert run.returncode == 0, output
        assert len(list(folder.glob("*.gds"))) == len(PLACED.CASES)


# TABLE
def test_every_case_has_a_valid_entry():
    for name, entry in TABLE.items():
        assert set(entry) <= KEYS, name
        assert "gds" in entry or "netlist" in entry, name
        if "gds" in entry:
            assert entry["gds"] in PLACED.CASES, name
        for side in SIDES:
            assert set(entry.get(side, {})) <= set(RULES), name
            assert all(isinstance(count, int) and count > 0 for count in entry.get(side, {}).values()), name
        assert set(entry.get("not_run", [])) <= set(RULES), name


def test_every_placed_case_is_judged():
    judged = {entry["gds"] for entry in TABLE.values() if "gds" in entry}
    assert judged == set(PLACED.CASES)


def test_every_netlist_is_a_case():
    named = {path for entry in TABLE.values() for path in entry.get("netlist", [])}
    included = {"include_cell.cir", "include_bad_line.cir"}
    present = {path.name for path in CASES.glob("*.cir")}
    assert present - included <= named
    assert named - present == {"absent.cir"}


# CASES
@pytest.mark.parametrize("name", sorted(TABLE))
def test_case(name, results):
    entry = TABLE[name]
    status, text, data = results[name]
    if "miss" in entry:
        pytest.xfail(entry["miss"])
    if entry.get("exit") == 2:
        assert status == 2, text
        assert ".cir" in text, text
        return
    assert data is not None, text
    found = {side: Counter() for side in SIDES.values()}
    for finding in data["findings"]:
        found[finding["side"]][finding["rule"]] += 1
    for key, side in SIDES.items():
        assert dict(found[side]) == entry.get(key, {}), (side, text)
    not_run = sorted(rule for rule, value in data["rules"].items() if value["status"] == "not run")
    assert not_run == sorted(entry.get("not_run", [])), text
    assert (status == 0) == (not data["findings"] and not not_run)


# SECOND TOOL
def legal_placed(name, entry):
    devices = PLACED.CASES.get(entry.get("gds"), [])
    return (name == entry.get("gds") and not entry.get("layout") and devices
            and all(device.orientation != "R90" for device in devices) and name not in PLACED.EDITS)


LEGAL = ["emitters_3", "mirrored", "npn13G2L_le_1000n", "npn13G2L_le_2500n", "npn13G2V_le_1000n",
         "npn13G2V_le_5000n", "npn13G2V_nx_4", "npn13G2_le_900n", "parallel_8", "report_npn13G2L_nx4",
         "report_nx2_m2"]


def test_sizes_equal_the_kit_extraction_of_every_legal_case(results):
    judged = 0
    names = sorted(name for name, entry in TABLE.items() if legal_placed(name, entry))
    assert names == LEGAL
    for name in names:
        _, _, data = results[name]
        for device in data["layout_devices"]:
            assert len(device["kit"]) == 1, name
            kit = device["kit"][0]
            for emitter in device["emitters"]:
                assert round(emitter["we"] * 1000) == round(kit["we"] * 1000), name
                assert round(emitter["le"] * 1000) == round(kit["le"] * 1000), name
            assert kit["nx"] == len(device["emitters"]), name
            judged += 1
    assert judged == 18


def test_turned_case_is_extracted_exchanged_by_the_kit(results):
    _, _, data = results["turned"]
    (device,) = data["layout_devices"]
    (kit,) = device["kit"]
    emitter = device["emitters"][0]
    assert (emitter["we"], emitter["le"]) == (0.07, 0.9)
    assert (round(kit["we"], 3), round(kit["le"], 3)) == (0.9, 0.07)


# RUNS THAT CANNOT JUDGE
def test_audit_without_the_kit_lvs_does_not_pass(built, tmp_path):
    line = [sys.executable, "-m", "pinch_check", "bjt", "--gds", str(built / "npn13G2_le_900n.gds"),
            "--out", str(tmp_path / "out")]
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1, result.stdout
    data = json.loads((tmp_path / "out" / "bjt.json").read_text())
    assert data["rules"]["BJT.DROP"]["status"] == "not run"
    assert "no kit LVS runner" in data["rules"]["BJT.DROP"]["reason"]


def test_audit_without_its_deck_does_not_pass(built, tmp_path, monkeypatch):
    monkeypatch.setattr(bjt, "DECK", tmp_path / "absent.lvs")
    result, _ = bjt.audit(built / "npn13G2_le_900n.gds", out=tmp_path / "out")
    assert result["status"] == "not run"
    assert result["rules"]["BJT.LE"]["status"] == "not run"
    assert "no bipolar deck" in result["rules"]["BJT.LE"]["reason"]


def test_deck_that_writes_no_report_does_not_pass_on_the_last_one(tmp_path, monkeypatch):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    result, _ = bjt.audit(gds, out=tmp_path / "out")
    assert result["status"] == "clean" and result["cells"] == {"empty": 0}
    silent = tmp_path / "silent.lvs"
    silent.write_text('puts "no report"\n')
    monkeypatch.setattr(bjt, "DECK", silent)
    result, _ = bjt.audit(gds, out=tmp_path / "out")
    assert result["status"] == "not run"
    assert "wrote no report" in result["rules"]["BJT.WE"]["reason"]


# COMMAND
def test_command_on_a_layout_with_its_netlist(built, tmp_path):
    line = [sys.executable, "-m", "pinch_check", "bjt", "--gds", str(built / "emitters_3.gds"), "--netlist",
            str(CASES / "emitters_3_as_m.cir"), "--out", str(tmp_path / "out"), "--jobs", "2"]
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "BJT.COUNT npn13G2 gives the emitter count as m=3" in result.stdout
    assert (tmp_path / "out" / "bjt.lyrdb").is_file()


def test_command_with_several_gds_takes_no_netlist(built, tmp_path):
    line = [sys.executable, "-m", "pinch_check", "bjt", "--gds", str(built / "turned.gds"),
            str(built / "mirrored.gds"), "--netlist", str(CASES / "turned.cir")]
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "go with one GDS" in result.stderr


# BATCH, NAMES AND PATHS
@pytest.fixture(scope="session")
def awkward(built, tmp_path_factory):
    """A garbled GDS, a cell named ../.. and a GDS in a folder with a space, in one batch run twice."""
    import klayout.db as db

    folder = tmp_path_factory.mktemp("awkward")
    garbled = folder / "garbled.gds"
    garbled.write_text("not a layout\n")
    layout = db.Layout()
    layout.read(str(built / "npn13G2_le_900n.gds"))
    layout.top_cell().name = "../.."
    climb = folder / "climb.gds"
    layout.write(str(climb))
    (folder / "with space").mkdir()
    spaced = folder / "with space" / "npn case.gds"
    spaced.write_bytes((built / "npn13G2_le_900n.gds").read_bytes())
    canary = folder / "canary"
    canary.write_text("kept\n")
    outs = [folder / "a" / "garbled", folder / "a" / "b", folder / "with space" / "out put"]
    for _ in range(2):
        parts = bjt.layout_parts([garbled, climb, spaced], outs, None, 2)
    return folder, outs, parts


def test_batch_names_the_layout_that_fails_and_judges_the_others(awkward):
    folder, _, (garbled, climb, spaced) = awkward
    assert str((folder / "garbled.gds").resolve()) in garbled.deck_error
    assert climb.deck_error is None and spaced.deck_error is None


def test_cell_named_as_a_path_stays_inside_its_folder(awkward):
    folder, outs, (_, climb, _) = awkward
    assert (folder / "canary").is_file()
    assert climb.kit_error is None and len(climb.devices[0].kit) == 1
    assert [path.name for path in (outs[1] / "kit").iterdir()] == ["0______"]


def test_paths_with_spaces_reach_the_kit_lvs(awkward):
    _, _, (_, _, spaced) = awkward
    assert spaced.kit_error is None
    assert len(spaced.devices[0].kit) == 1
