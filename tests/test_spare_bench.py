import re
import subprocess
import tomllib
from pathlib import Path

from characterise.corners import load_corners, model_lines, spiceinit
from pinch_check.rows import pdk_root

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "spare.sp"
TIES = ["pinch_tiehi_1", "pinch_tielo_1"]
MODES = ["nand2", "nor2", "inv"]
SPEC = tomllib.loads((ROOT / "signoff" / "pinch_cells.toml").read_text())["spec"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(tmp_path, spare):
    """Run the bench on the schematics at tt, as signoff would on the extracted cells."""
    root = pdk_root()
    corner = {corner.name: corner for corner in load_corners()}["tt"]
    (tmp_path / ".spiceinit").write_text(spiceinit(root))
    cells = [spare] + [(ROOT / "cells" / cell / f"{cell}.spice").read_text() for cell in TIES]
    body = DECK.read_text().split("\n", 1)[1]
    kit_cells = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    (tmp_path / "run.sp").write_text(
        "\n".join(["* spare bench on schematics", *model_lines(corner, root), f".include {kit_cells}", ""])
        + "".join(cells) + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, run.stdout.splitlines()) if m}


def test_prints_every_figure_with_the_gate_working_in_each_mode(tmp_path):
    figures = run_bench(tmp_path, (ROOT / "cells" / "pinch_spare_1" / "pinch_spare_1.spice").read_text())
    named = {row["figure"].split(".", 1)[1] for row in SPEC if row["figure"].startswith("spare.")}
    assert len(named) == 12
    assert named <= set(figures), f"{DECK} prints none of {sorted(named - set(figures))}"
    for mode in MODES:
        assert figures[f"{mode}_low_pct"] < 1
        assert figures[f"{mode}_high_pct"] > 99
        for edge in ("rise", "fall"):
            assert 20 < figures[f"{mode}_{edge}_ps"] < 1000
            assert 20 < figures[f"kit_{mode}_{edge}_ps"] < 1000


def test_catches_a_gate_without_its_c_pull_down(tmp_path):
    # Without the C NFET, Y has no pull-down in NOR2 mode while A is high and B low.
    spare = (ROOT / "cells" / "pinch_spare_1" / "pinch_spare_1.spice").read_text()
    broken = "".join(line for line in spare.splitlines(keepends=True) if not line.startswith("XN2 "))
    assert broken != spare
    figures = run_bench(tmp_path, broken)
    assert figures["nor2_low_pct"] > 10
    assert figures["nand2_low_pct"] < 1

