import re
import subprocess
from pathlib import Path

import pytest

from characterise.corners import load_corners, model_lines, spiceinit
from pinch_check.rows import pdk_root

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "pinch_decap_4.spice"
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
EPSILON_0 = 8.8541878128e-12
FREQUENCY = 1e6
# The AC figure lies below Cox W L: poly depletion and the depth of the
# inversion layer add to the oxide thickness, which takes more than overlap,
# fringe and wiring give back. A factor of 2 still falls outside.
TOLERANCE = 0.35
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    return path.read_text()


def number(text, where):
    match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]?)", text)
    if match is None or match.group(2).lower() not in SCALE:
        raise ModelError(f"{where}: cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# MODEL CARD
def model_card(models, device):
    """The file and name of the PSP card that the kit's subcircuit DEVICE uses."""
    path = models / "sg13g2_moslv_mod.lib"
    body = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", read(path), re.S | re.M | re.I)
    if body is None:
        raise ModelError(f"{path}: no subcircuit {device}")
    include = re.search(r"^\.include\s+(\S+)", body.group(1), re.M)
    instance = re.search(rf"^\s*N{device}\s+(?:\S+\s+){{4}}(\S+)", body.group(1), re.M | re.I)
    if include is None or instance is None:
        raise ModelError(f"{path}: subcircuit {device} names no model card")
    return models / include.group(1), instance.group(1)


def oxide(models, device, section="mos_tt"):
    """Oxide thickness in m and relative permittivity of DEVICE at the corner SECTION."""
    path, name = model_card(models, device)
    card = re.search(rf"^\.model\s+{name}\s.*?(?=^\.model|\Z)", read(path), re.S | re.M | re.I)
    if card is None:
        raise ModelError(f"{path}: no model {name}")
    thickness = re.search(r"\btoxo\s*=\s*('[^']*'|\S+)", card.group(0), re.I)
    permittivity = re.search(r"\bepsroxo\s*=\s*(\S+)", card.group(0), re.I)
    if thickness is None or permittivity is None:
        raise ModelError(f"{path}: model {name} has no toxo or epsroxo")
    # The kit writes toxo as a number times the corner's factor.
    value, _, factor_name = thickness.group(1).strip("'").partition("*")
    toxo = number(value.strip(), path)
    if factor_name:
        corner = models / "cornerMOSlv.lib"
        block = re.search(rf"^\.lib\s+{section}\b(.*?)^\.endl", read(corner), re.S | re.M | re.I)
        factor = block and re.search(rf"\.param\s+{factor_name.strip()}\s*=\s*(\S+)", block.group(1), re.I)
        if not factor:
            raise ModelError(f"{corner}: no {factor_name.strip()} in section {section}")
        toxo *= number(factor.group(1), corner)
    return toxo, number(permittivity.group(1), path)


# HAND FIGURE
def devices(netlist):
    """(model, w, l, m) of every kit MOS device in an extracted netlist."""
    found = []
    for line in read(netlist).splitlines():
        words = line.split()
        if len(words) > 6 and words[0][0] in "XxMm" and words[5].lower() in DEVICES:
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise ModelError(f"{netlist}: device {words[0]} has no w or l")
            found.append((words[5].lower(), number(values["w"], netlist), number(values["l"], netlist),
                          number(values.get("m", "1"), netlist)))
    if not found:
        raise ModelError(f"{netlist}: no kit MOS device")
    return found


def hand_capacitance(netlist, models):
    """Cox W L summed over the gates, in F."""
    total = 0.0
    for model, width, length, multiplier in devices(netlist):
        toxo, epsroxo = oxide(models, model)
        total += epsroxo * EPSILON_0 / toxo * width * length * multiplier
    return total


# SIMULATED FIGURE
def simulated_capacitance(netlist, cell, folder, root):
    """Im(Y) / 2 pi f between VDD and VSS at tt, from an ngspice AC run, in F."""
    corner = {corner.name: corner for corner in load_corners()}["tt"]
    models = "\n".join(model_lines(corner, root))
    (folder / ".spiceinit").write_text(spiceinit(root))
    (folder / "deck.sp").write_text(f"""* Capacitance of {cell} at tt
{models}
.include {netlist}
xdecap VDD 0 {cell}
vdd VDD 0 dc {corner.vdd} ac 1
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let farad = imag(-i(vdd)) / (2 * pi * real(frequency))
print farad
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    figure = re.search(r"^farad\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or figure is None:
        raise AssertionError(f"ngspice failed in {folder}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(figure.group(1).rstrip(","))


def agree(hand, simulated, tolerance=TOLERANCE):
    return abs(simulated - hand) <= tolerance * hand


# TESTS
def test_decap_4_capacitance_against_cox_w_l(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing: run make extract")
    root = pdk_root()
    hand = hand_capacitance(EXTRACTED, root / MODELS)
    simulated = simulated_capacitance(EXTRACTED, "pinch_decap_4", tmp_path, root)
    assert agree(hand, simulated), f"Cox W L {hand * 1e15:.2f} fF, ngspice {simulated * 1e15:.2f} fF"


def test_oxide_from_the_kit():
    models = pdk_root() / MODELS
    for device in DEVICES:
        toxo, epsroxo = oxide(models, device)
        assert 1e-9 < toxo < 5e-9 and 3 < epsroxo < 5


def test_agreement_limits():
    assert agree(100, 134) and agree(100, 66)
    assert not agree(100, 136) and not agree(100, 64)
    assert not agree(100, 50) and not agree(100, 200)


def kit_copy(tmp_path, card):
    """A models folder with the kit's subcircuit file and corner file, and CARD as the model card."""
    models = pdk_root() / MODELS
    copy = tmp_path / "models"
    copy.mkdir()
    for name in ("sg13g2_moslv_mod.lib", "cornerMOSlv.lib"):
        (copy / name).write_text((models / name).read_text())
    if card is not None:
        (copy / "sg13g2_moslv_parm.lib").write_text(card)
    return copy


def test_missing_model_card_names_the_file(tmp_path):
    models = kit_copy(tmp_path, None)
    with pytest.raises(ModelError, match=re.escape(str(models / "sg13g2_moslv_parm.lib"))):
        oxide(models, "sg13_lv_nmos")


def test_garbled_model_card_names_the_file(tmp_path):
    models = kit_copy(tmp_path, ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ tox0 = 2\n")
    with pytest.raises(ModelError, match=re.escape(str(models / "sg13g2_moslv_parm.lib")) + ".*toxo"):
        oxide(models, "sg13_lv_nmos")


def test_garbled_thickness_names_the_file(tmp_path):
    models = kit_copy(tmp_path, ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ toxo = 2.2x-9 epsroxo = 3.9\n")
    with pytest.raises(ModelError, match=re.escape(str(models / "sg13g2_moslv_parm.lib"))):
        oxide(models, "sg13_lv_nmos")


def test_netlist_without_devices_names_the_file(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt empty VDD VSS\n.ends\n")
    with pytest.raises(ModelError, match=re.escape(str(netlist))):
        hand_capacitance(netlist, pdk_root() / MODELS)
