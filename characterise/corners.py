import tomllib
from dataclasses import dataclass
from pathlib import Path

from pinch_check.rows import pdk_root

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "pinch_cells.limits.toml"
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = Path("ihp-sg13g2", "libs.tech", "ngspice", "osdi")
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def load_corners(path=LIMITS):
    """Corners of the locked limits, in their order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: cannot read corners ({error})")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                temp=float(entry["temp"]), res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ")))
        except KeyError as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} has no {error}")
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners


def model_lines(corner, root=None):
    """Model sections of a corner, as signoff's own decks load them."""
    models = (root or pdk_root()) / MODELS
    for name in ("cornerMOSlv.lib", "cornerDIO.lib", "sg13g2_bondpad.lib"):
        if not (models / name).is_file():
            raise CornerError(f"{models / name}: model file missing")
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def spiceinit(root=None):
    """One thread per ngspice process, and the kit's compiled device models."""
    osdi = (root or pdk_root()) / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_FILES:
        if not (osdi / name).is_file():
            raise CornerError(f"{osdi / name}: compiled model missing")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"
