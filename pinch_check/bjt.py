import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from pinch_check import netlist as spice
from pinch_check.library import InputError, read_toml
from pinch_check.rows_deck import ReportError, load_database, read_gds, run_logged

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "decks" / "bjt.lvs"
TABLE = Path(__file__).resolve().parent / "bjt.toml"
KIT_LVS = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
TABLE_KEYS = {"we", "le_min", "le_max", "nx_max", "le_default"}
LAYOUT, NETLIST, BOTH = "layout", "netlist", "both"
# The deck's error for one layout of a batch, before the layout's path.
DECK_ERROR = "ERROR: bjt.lvs: "
RULES = {
    "BJT.MODEL": (LAYOUT, NETLIST),
    "BJT.WE": (LAYOUT, NETLIST),
    "BJT.LE": (LAYOUT, NETLIST),
    "BJT.TURN": (LAYOUT, NETLIST),
    "BJT.NX": (LAYOUT, NETLIST),
    "BJT.EMITTERS": (LAYOUT,),
    "BJT.REGION": (LAYOUT,),
    "BJT.DROP": (LAYOUT,),
    "BJT.MULT": (NETLIST,),
    "BJT.AREA": (NETLIST,),
    "BJT.EL": (NETLIST,),
    "BJT.DEFAULT": (NETLIST,),
    "BJT.COUNT": (BOTH,),
}
DOCUMENT = "BJT Devices"
PNP = "pnpmpa"
# Lengths are judged on the nanometre.
NM = 1e-3


# TABLE
@dataclass
class Model:
    name: str
    we: float
    le_min: float
    le_max: float
    nx_max: int
    le_default: float = None
    sources: dict = field(default_factory=dict)

    def source(self, key="we"):
        return self.sources[key]


def load_table(path=TABLE):
    """The allowed table, one entry a model, keyed by the model name in lower case."""
    path = Path(path)
    data = read_toml(path, "table")
    if not data:
        raise InputError(f"{path}: the table names no model")
    table = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise InputError(f"{path}: {name} must be a table")
        unknown = sorted(entry.keys() - TABLE_KEYS)
        if unknown:
            raise InputError(f"{path}: {name}: unknown key {unknown[0]}")
        values, sources = {}, {}
        for key in sorted(TABLE_KEYS):
            if key not in entry:
                if key == "le_default":
                    continue
                raise InputError(f"{path}: {name}: {key} is missing")
            item = entry[key]
            value = item.get("value") if isinstance(item, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise InputError(f"{path}: {name}: {key} has no positive value")
            if not isinstance(item.get("source"), str) or not item["source"]:
                raise InputError(f"{path}: {name}: {key} has no source")
            values[key], sources[key] = value, item["source"]
        if values["le_min"] > values["le_max"]:
            raise InputError(f"{path}: {name}: le_min is greater than le_max")
        if values["nx_max"] != int(values["nx_max"]):
            raise InputError(f"{path}: {name}: nx_max is not a whole number")
        table[name.lower()] = Model(name, values["we"], values["le_min"], values["le_max"], int(values["nx_max"]),
                                    values.get("le_default"), sources)
    return table


def nm(length):
    """A length in um on the nanometre grid."""
    return round(length / NM)


def um(length):
    return f"{length:.3f} um"


def fits(model, we, le):
    return nm(we) == nm(model.we) and nm(model.le_min) <= nm(le) <= nm(model.le_max)


def le_range(model):
    if nm(model.le_min) == nm(model.le_max):
        return um(model.le_min)
    return f"{model.le_min:.3f} to {model.le_max:.3f} um"


# FINDINGS
@dataclass
class Finding:
    rule: str
    side: str
    place: str
    text: str

    def line(self):
        return f"{self.rule} {self.text}; {self.place}"


def size_findings(model, we, le, place, side, label=""):
    """BJT.WE, BJT.LE or BJT.TURN of one we and le."""
    if fits(model, we, le):
        return []
    if fits(model, le, we):
        if side == NETLIST:
            return [Finding("BJT.TURN", side, place,
                            f"{model.name}{label} we {um(we)} and le {um(le)} fit only exchanged, as Magic's "
                            f"extraction writes them ({model.source('we')})")]
    found = []
    if nm(we) != nm(model.we):
        found.append(Finding("BJT.WE", side, place,
                             f"{model.name}{label} we {um(we)}, not {um(model.we)} ({model.source('we')})"))
    if not nm(model.le_min) <= nm(le) <= nm(model.le_max):
        found.append(Finding("BJT.LE", side, place,
                             f"{model.name}{label} le {um(le)} outside {le_range(model)} ({model.source('le_min')})"))
    return found


def nx_finding(model, count, place, side):
    if count <= model.nx_max:
        return []
    return [Finding("BJT.NX", side, place,
                    f"{model.name} Nx {count} outside 1 to {model.nx_max} ({model.source('nx_max')})")]


# LAYOUT SIDE
@dataclass
class Emitter:
    box: list
    we: float
    le: float
    orientation: str
    model: str


@dataclass
class LayoutDevice:
    cell: str
    box: list
    model: str
    emitters: list
    kit: list = field(default_factory=list)

    def place(self):
        return f"layout {self.cell} at ({', '.join(f'{value:.3f}' for value in self.box)})"


@dataclass
class KitDevice:
    cell: str
    model: str
    x: float
    y: float
    we: float
    le: float
    nx: int


EMITTER = re.compile(r"^we (\d+\.\d{3}) le (\d+\.\d{3}) (vertical|horizontal) (\S+)$")


def _box(value):
    box = value.box()
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


def read_deck_report(path):
    """Cells with their device counts, devices and stray emitters of a bipolar deck report."""
    import klayout.db  # noqa: F401 (binds the box type of report values)

    path = Path(path)
    database = load_database(path)
    categories = {category.name(): category for category in database.each_category()}
    missing = [name for name in ("cells", "devices", "stray emitters") if name not in categories]
    if missing:
        raise ReportError(f"{path}: no category {', '.join(missing)}")
    extra = sorted(set(categories) - {"cells", "devices", "stray emitters"})
    if extra:
        raise ReportError(f"{path}: unknown category {extra[0]}")

    def items(name):
        for item in database.each_item_per_category(categories[name].rdb_id()):
            yield database.cell_by_id(item.cell_id()).name(), list(item.each_value())

    cells = {}
    for cell, values in items("cells"):
        if len(values) != 2 or not values[1].is_string() or not re.fullmatch(r"devices \d+", values[1].string()):
            raise ReportError(f"{path}: cell item of {cell} without its device count")
        cells[cell] = int(values[1].string().split()[1])
    devices = []
    for cell, values in items("devices"):
        where = f"{path}: device item in {cell}"
        texts = [value.string() for value in values[1:3] if value.is_string()]
        if len(values) < 5 or not values[0].is_box() or len(texts) != 2 or not texts[0].startswith("model ") \
                or not re.fullmatch(r"emitters \d+", texts[1]):
            raise ReportError(f"{where} has no box, model or emitter count")
        count = int(texts[1].split()[1])
        pairs = values[3:]
        if len(pairs) != 2 * count:
            raise ReportError(f"{where} gives {len(pairs) // 2} emitters for a count of {count}")
        emitters = []
        for box, text in zip(pairs[0::2], pairs[1::2]):
            match = EMITTER.match(text.string()) if text.is_string() else None
            if not box.is_box() or not match:
                raise ReportError(f"{where} has an emitter without its box, we, le and orientation")
            emitters.append(Emitter(_box(box), float(match.group(1)), float(match.group(2)), match.group(3),
                                    match.group(4)))
        devices.append(LayoutDevice(cell, _box(values[0]), texts[0].split(" ", 1)[1], emitters))
    stray = []
    for cell, values in items("stray emitters"):
        if len(values) != 1 or not values[0].is_box():
            raise ReportError(f"{path}: stray emitter item in {cell} without its box")
        stray.append((cell, _box(values[0])))
    for device in devices:
        if device.cell not in cells:
            raise ReportError(f"{path}: device in {device.cell}, which has no cell item")
    counted = Counter(device.cell for device in devices)
    for cell, count in cells.items():
        if counted[cell] != count:
            raise ReportError(f"{path}: {cell} counts {count} devices and lists {counted[cell]}")
    return cells, devices, stray


def deck_line(gds=None, report=None, top=None, batch=None):
    line = ["klayout", "-b", "-r", str(DECK)]
    if batch is not None:
        return line + ["-rd", f"batch={batch}"]
    line += ["-rd", f"input={gds}", "-rd", f"report={report}"]
    return line + (["-rd", f"topcell={top}"] if top else [])


def run_deck(line, log):
    """Run the bipolar deck with its output in the log; return its exit status and the log's lines."""
    return run_logged(line, log, DECK, "bipolar deck")


def deck_result(gds, report, returncode, lines, log):
    """Raise ReportError unless the deck judged gds and left its report."""
    named = f"{DECK_ERROR}{gds}: "
    for text in lines:
        if named in text:
            raise ReportError(f"{text[text.index(named):]}; see {log}")
    # A batch exits badly when any layout failed; the reports of the others stand.
    if Path(report).is_file():
        return
    if returncode != 0:
        errors = [text for text in lines if text.startswith("ERROR:") and DECK_ERROR not in text] \
            or [text for text in lines if text.startswith("ERROR:")]
        raise ReportError(f"deck exited {returncode} ({errors[0] if errors else 'no message'}); see {log}")
    raise ReportError(f"{report}: the deck wrote no report; see {log}")


def check_gds(gds, top):
    layout = read_gds(gds)
    if top is not None and layout.cell(top) is None:
        raise InputError(f"{gds}: no cell {top}")
    if not layout.top_cells():
        raise InputError(f"{gds}: no top cell")


# KIT LVS
def kit_lvs_command(gds, cell, folder, schematic):
    runner = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LVS)
    return [sys.executable, str(runner), f"--layout={gds}", f"--netlist={schematic}", f"--run_dir={folder}",
            f"--topcell={cell}", "--run_mode=flat", "--no_simplify"]


def run_kit_lvs(gds, cell, folder):
    """Run the kit's LVS on one top cell against an empty schematic of its name; return its database path."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runner = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LVS)
    if not runner.is_file():
        raise ReportError(f"{runner}: no kit LVS runner (is PDK_ROOT set?)")
    # The kit's runner splits its paths at spaces, so such a folder runs in a temporary one of its own.
    work = folder.resolve()
    if re.search(r"\s", str(work)) or re.search(r"\s", str(Path(gds).resolve())):
        work = Path(tempfile.mkdtemp(prefix="pinch-kit-lvs-"))
        if re.search(r"\s", str(work)):
            raise ReportError(f"{work}: the temporary folder has a space, which the kit's LVS runner cannot take")
    layout = work / "layout.gds"
    layout.symlink_to(Path(gds).resolve())
    schematic = work / "empty.cir"
    schematic.write_text(f".SUBCKT {cell}\n.ENDS {cell}\n")
    log = folder / "kit_lvs.log"
    started = time.time()
    with open(log, "w") as output:
        result = subprocess.run(kit_lvs_command(layout, cell, work, schematic), stdout=output,
                                stderr=subprocess.STDOUT)
    if work != folder.resolve():
        shutil.copytree(work, folder, symlinks=True, dirs_exist_ok=True)
        shutil.rmtree(work)
    databases = [path for path in folder.glob("*.lvsdb") if path.stat().st_mtime >= started - 1]
    if len(databases) != 1:
        raise ReportError(f"the kit's LVS on {cell} exited {result.returncode} and wrote "
                          f"{len(databases)} databases; see {log}")
    return databases[0]


def read_kit_devices(database, cell):
    """Every npn the kit's LVS extracted in the cell, one entry a device, merged devices expanded."""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        raise ReportError(f"{database}: cannot read the kit's LVS database ({str(error).splitlines()[0]})") from None
    top = lvs.internal_top_cell()
    if top is None or top.name != cell:
        raise ReportError(f"{database}: the kit's LVS judged {top.name if top else 'no cell'}, not {cell}")
    netlist = lvs.netlist()
    if netlist is None:
        raise ReportError(f"{database}: no extracted netlist")
    circuit = netlist.circuit_by_name(cell)
    found = []
    # The kit's LVS leaves no circuit at all where it extracted nothing.
    if circuit is None:
        if next(netlist.each_circuit(), None) is not None:
            raise ReportError(f"{database}: no circuit {cell} in the kit's extraction")
        return found

    def walk(circuit, trans):
        for device in circuit.each_device():
            name = device.device_class().name
            if not name.lower().startswith("npn"):
                continue
            values = {key: device.parameter(key) for key in ("we", "le", "Nx", "m")}
            origins = [device.trans] + [device.trans * abstract.trans for abstract in device.each_combined_abstract()]
            copies = int(round(values["m"]))
            if copies != len(origins):
                raise ReportError(f"{database}: {name} {device.expanded_name()} has m={values['m']:g} and "
                                  f"{len(origins)} places")
            for origin in origins:
                place = trans * origin
                found.append(KitDevice(cell, name.lower(), place.disp.x, place.disp.y, values["we"], values["le"],
                                       int(round(values["Nx"]))))
        for call in circuit.each_subcircuit():
            walk(call.circuit_ref(), trans * call.trans)

    walk(circuit, db.DCplxTrans())
    return found


def match_kit(devices, kit_devices):
    """Attach each kit device to the layout device whose region holds its place; return those left over."""
    left = []
    for kit in kit_devices:
        home = [device for device in devices if device.cell == kit.cell
                and device.box[0] - NM <= kit.x <= device.box[2] + NM
                and device.box[1] - NM <= kit.y <= device.box[3] + NM]
        if len(home) == 1:
            home[0].kit.append(kit)
        else:
            left.append(kit)
    return left


# LAYOUT RUNS
@dataclass
class LayoutPart:
    """What the deck and the kit's LVS found in one GDS; an error leaves its rules not run."""
    gds: str
    cells: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    stray: list = field(default_factory=list)
    kit_devices: list = field(default_factory=list)
    deck_error: str = None
    kit_error: str = None


def kit_folder(out, number, cell):
    """A run folder under out/kit for a cell, whatever characters its name holds."""
    return Path(out) / "kit" / f"{number}_{re.sub(r'[^A-Za-z0-9_-]', '_', cell)}"


def kit_devices_of(gds, cell, folder):
    return read_kit_devices(run_kit_lvs(gds, cell, folder), cell)


def layout_parts(gdss, outs, top=None, jobs=1):
    """Run the deck once on every GDS, then the kit's LVS on each top cell holding an npn, jobs at a time."""
    parts = [LayoutPart(str(gds)) for gds in gdss]
    reports = [Path(out) / "bjt.lyrdb" for out in outs]
    for out, report in zip(outs, reports):
        Path(out).mkdir(parents=True, exist_ok=True)
        report.unlink(missing_ok=True)
    inputs = [Path(gds).resolve() for gds in gdss]
    if len(gdss) == 1:
        log = Path(outs[0]) / "deck.log"
        line = deck_line(inputs[0], reports[0].resolve(), top)
    else:
        for path in [*inputs, *reports]:
            if re.search(r"[\t\n\r]", str(path.resolve())):
                raise InputError(f"{path}: a tab or line break in a path cannot be passed to the deck")
        parent = Path(outs[0]).parent
        log, batch = parent / "deck.log", parent / "bjt.batch"
        batch.write_text("".join(f"{gds}\t{report.resolve()}\n" for gds, report in zip(inputs, reports)))
        line = deck_line(batch=batch.resolve())
    try:
        returncode, lines = run_deck(line, log)
    except ReportError as error:
        for part in parts:
            part.deck_error = str(error)
        return parts
    for part, path, report in zip(parts, inputs, reports):
        try:
            deck_result(path, report, returncode, lines, log)
            part.cells, part.devices, part.stray = read_deck_report(report)
        except ReportError as error:
            part.deck_error = str(error)
    tasks = [(index, cell) for index, part in enumerate(parts) if part.deck_error is None
             for cell in sorted({device.cell for device in part.devices})]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(kit_devices_of, gdss[index], cell, kit_folder(outs[index], number, cell))
                   for number, (index, cell) in enumerate(tasks)]
    for (index, cell), future in zip(tasks, futures):
        try:
            parts[index].kit_devices += future.result()
        except ReportError as error:
            parts[index].kit_error = parts[index].kit_error or str(error)
    for part in parts:
        if part.deck_error is None and part.kit_error is None:
            for kit in match_kit(part.devices, part.kit_devices):
                part.kit_error = (f"the kit's LVS extracted {kit.model} in {kit.cell} at "
                                  f"({kit.x:.3f}, {kit.y:.3f}), where the deck found no device")
                break
    return parts


# LAYOUT RULES
def layout_findings(devices, stray, table, kit_ran):
    findings = []
    for device in devices:
        place = device.place()
        model = table.get(device.model.lower())
        if model is None:
            kinds = ", ".join(sorted({emitter.model for emitter in device.emitters}))
            what = "emitter windows of several models" if device.model == "mixed" \
                else "emitter window on layers of no npn model"
            findings.append(Finding("BJT.MODEL", LAYOUT, place,
                                    f"{what} ({kinds}); the kit's LVS extracts no device with it ({DOCUMENT}, "
                                    f"sections 4.3.1 to 4.3.3, device recognition)"))
            continue
        first = device.emitters[0]
        sizes = {(nm(emitter.we), nm(emitter.le)) for emitter in device.emitters}
        if len(sizes) > 1:
            findings.append(Finding("BJT.EMITTERS", LAYOUT, place,
                                    f"{model.name} emitters of {len(sizes)} sizes; the kit's extractor gives every "
                                    f"emitter the first one's size"))
        for index, emitter in enumerate(device.emitters, 1):
            label = f" emitter {index}" if len(device.emitters) > 1 else ""
            found = size_findings(model, emitter.we, emitter.le, place, LAYOUT, label)
            findings += [finding for finding in found if not any(old.rule == finding.rule and old.place == place
                                                                  for old in findings)]
        findings += nx_finding(model, len(device.emitters), place, LAYOUT)
        if first.orientation == "horizontal":
            extracted = ""
            if device.kit:
                extracted = f"; the kit's LVS extracted we {um(device.kit[0].we)} le {um(device.kit[0].le)}"
            findings.append(Finding("BJT.TURN", LAYOUT, place,
                                    f"{model.name} turned by 90 degrees: le {um(first.le)} runs along x, and the "
                                    f"kit's extractor takes we along x{extracted}"))
        if kit_ran:
            findings += drop_findings(device, model, place)
    for cell, box in stray:
        findings.append(Finding("BJT.REGION", LAYOUT,
                                f"layout {cell} at ({', '.join(f'{value:.3f}' for value in box)})",
                                "emitter window outside every npn device region (TRANS in PWell inside a ring of "
                                f"Activ AND pSD); the kit's LVS extracts nothing there ({DOCUMENT}, section 4.3.1)"))
    return findings


def drop_findings(device, model, place):
    count = len(device.emitters)
    if not device.kit:
        return [Finding("BJT.DROP", LAYOUT, place,
                        f"{model.name} with {count} emitters that the kit's LVS did not extract; its BJT derivations "
                        f"drop it without a message")]
    kit = device.kit[0]
    if len(device.kit) > 1 or kit.model != model.name.lower() or kit.nx != count:
        extracted = ", ".join(f"{item.model} Nx={item.nx}" for item in device.kit)
        return [Finding("BJT.DROP", LAYOUT, place,
                        f"{model.name} with {count} emitters that the kit's LVS extracted as {extracted}")]
    return []


# NETLIST RULES
def positive_integer(value):
    return math.isfinite(value) and value > 0 and abs(value - round(value)) < 1e-9


def netlist_sizes(device, model, place, findings):
    """we and le of a netlist device in um, or None where the netlist leaves le to the model card."""
    values = device.parameters
    get = values.get
    we = get("WE", get("W")) if device.form == "Q" else get("WE")
    le = get("LE", get("L")) if device.form == "Q" else get("LE")
    el = get("EL")
    area, perimeter = get("AE"), get("PE")
    we = we * 1e6 if we is not None else None
    le = le * 1e6 if le is not None else None
    for rule, label, value in (("BJT.WE", "we", we), ("BJT.LE", "le", le), ("BJT.LE", "El", el),
                               ("BJT.AREA", "AE", area), ("BJT.AREA", "PE", perimeter)):
        if value is not None and not (math.isfinite(value) and value > 0):
            findings.append(Finding(rule, NETLIST, place, f"{model.name} {label}={value:g} is no size"))
            return None
    if el is not None and le is not None and nm(el) != nm(le):
        taken = "the simulator takes El" if device.form == "X" else "the kit's LVS reader takes le"
        findings.append(Finding("BJT.EL", NETLIST, place,
                                f"{model.name} El {um(el)} and le {um(le)} differ; {taken}"))
    if device.form == "X" and el is not None:
        le = el
    fixed = nm(model.le_min) == nm(model.le_max)
    if area is not None or perimeter is not None:
        area_um = area * 1e12 if area is not None else None
        perimeter_um = perimeter * 1e6 if perimeter is not None else None
        solved = solve(model, we, le, area_um, perimeter_um, place, findings)
        if solved is None:
            return None
        we, le = solved
    if we is None:
        we = model.we
    if le is None:
        if fixed:
            le = model.le_min
        else:
            default = f"le {um(model.le_default)} ({model.source('le_default')})" if model.le_default \
                else "le (HBT model library)"
            if device.form == "Q" and el is not None:
                what = f"{model.name} gives El but no le: the kit's LVS reader takes le alone and reads 0"
            else:
                reader = "; the kit's LVS reader reads le 0" if device.form == "Q" else ""
                what = (f"{model.name} with neither le nor El: the simulator takes the model card's "
                        f"default {default}{reader}")
            findings.append(Finding("BJT.DEFAULT", NETLIST, place, what))
            return None
    return we, le


def solve(model, we, le, area, perimeter, place, findings):
    """we and le from AE and PE where they are not given; AE and PE checked where they are."""
    if we is not None and le is not None:
        check_area(model, we, le, area, perimeter, place, findings)
        return we, le
    if area is not None and perimeter is not None and we is None and le is None:
        half = perimeter / 2
        discriminant = half * half - 4 * area
        if discriminant < 0 or area <= 0:
            findings.append(Finding("BJT.AREA", NETLIST, place,
                                    f"{model.name} AE {area:.4f} um2 and PE {perimeter:.3f} um describe no rectangle"))
            return None
        short = (half - math.sqrt(discriminant)) / 2
        return short, half - short
    we = model.we if we is None else we
    if le is None:
        le = area / we if area is not None else perimeter / 2 - we
        if area is not None and perimeter is not None:
            check_area(model, we, le, area, perimeter, place, findings)
        return we, le
    check_area(model, we, le, area, perimeter, place, findings)
    return we, le


def check_area(model, we, le, area, perimeter, place, findings):
    # One nanometre on each side of the emitter, and a margin for rounding.
    if area is not None and abs(area - we * le) > NM * (we + le) + 1e-9:
        findings.append(Finding("BJT.AREA", NETLIST, place,
                                f"{model.name} AE {area:.4f} um2, not we x le = {we * le:.4f} um2 "
                                f"({DOCUMENT}, section 4.3.1, parameters)"))
    if perimeter is not None and abs(perimeter - 2 * (we + le)) > 4 * NM + 1e-9:
        findings.append(Finding("BJT.AREA", NETLIST, place,
                                f"{model.name} PE {perimeter:.3f} um, not 2 (we + le) = {2 * (we + le):.3f} um "
                                f"({DOCUMENT}, section 4.3.1, parameters)"))


@dataclass
class Judged:
    """A netlist device as the kit's LVS and the audit see it."""
    device: object
    model: Model
    we: float
    le: float
    m: int
    nx: int
    ne: int


def netlist_findings(netlists, table):
    findings, judged, not_judged = [], [], []
    for call in netlists.calls:
        if spice.number(call.text) != 1:
            findings.append(Finding("BJT.MULT", NETLIST, f"netlist {call.line} {call.path}",
                                    f"m={call.text} on a subcircuit call: the kit's LVS reader takes no m on a "
                                    f"call and reads the devices below it once, where the simulator multiplies "
                                    f"them"))
    for device in netlists.devices:
        place = f"netlist {device.line} {device.path}"
        name = device.model.lower()
        model = table.get(name)
        if model is None:
            if name == PNP:
                not_judged.append(f"{place}: pnpMPA, whose audit is not built")
            elif device.form == "Q" or name.startswith(("npn", "pnp")):
                findings.append(Finding("BJT.MODEL", NETLIST, place,
                                        f"model {device.model} is not an npn of {DOCUMENT} (sections 4.3.1 to "
                                        f"4.3.3: {', '.join(entry.name for entry in table.values())})"))
            continue
        counts = {}
        good = True
        for key, label in (("M", "m"), ("NE", "NE"), ("NX", "Nx")):
            value = device.parameters.get(key)
            if value is None:
                continue
            if not positive_integer(value):
                findings.append(Finding("BJT.MULT", NETLIST, place,
                                        f"{model.name} {label}={value:g} is not a positive integer ({DOCUMENT}, "
                                        f"section 4.3.1, m/NE, the number of BJTs or emitters)"))
                good = False
            else:
                counts[key] = int(round(value))
        emitters = counts.get("NX", counts.get("NE", 1))
        findings += nx_finding(model, emitters, place, NETLIST) if good else []
        sizes = netlist_sizes(device, model, place, findings)
        if sizes is None:
            continue
        we, le = sizes
        findings += size_findings(model, we, le, place, NETLIST)
        if good:
            judged.append(Judged(device, model, we, le, counts.get("M", 1), counts.get("NX"), counts.get("NE")))
    return findings, judged, not_judged


# EMITTER COUNT
def readings(item):
    """The kit's reading of a netlist device, and the other readings of its emitter count."""
    kit = Counter({item.nx or 1: item.m})
    others = []
    if (item.nx or 1) == 1 and item.ne is None and item.m > 1:
        others.append((Counter({item.m: 1}), f"m={item.m}"))
    if item.ne is not None and item.nx is None:
        others.append((Counter({item.ne: item.m}), f"NE={item.ne}"))
    if item.nx and item.nx > 1 and item.m == item.nx:
        others.append((Counter({item.nx: 1}), f"Nx={item.nx} and m={item.m}"))
    return kit, others


def describe(counts):
    return ", ".join(f"{number} {'device' if number == 1 else 'devices'} of Nx={emitters}"
                     for emitters, number in sorted(counts.items()))


def count_findings(cells_with_devices, devices, judged, circuits):
    """BJT.COUNT for each top cell holding an npn; return the findings and the cells not judged with why.

    A netlist device counts for a cell where the circuit of the cell's name lies on its instance path.
    """
    findings, not_run = [], []
    for cell in cells_with_devices:
        if cell.upper() not in circuits:
            not_run.append(f"no circuit {cell} in the netlists")
            continue
        layout = {}
        for device in devices:
            if device.cell != cell:
                continue
            first = device.emitters[0]
            key = (device.model.lower(), nm(first.we), nm(first.le))
            layout.setdefault(key, Counter())[len(device.emitters)] += 1
        groups = {}
        for item in judged:
            if cell.upper() not in item.device.circuits:
                continue
            key = (item.model.name.lower(), nm(item.we), nm(item.le))
            groups.setdefault(key, []).append(item)
        for key, items in groups.items():
            target = layout.get(key, Counter())
            kit = sum((readings(item)[0] for item in items), Counter())
            if kit == target:
                continue
            for index, item in enumerate(items):
                for other, label in readings(item)[1]:
                    trial = sum((readings(rest)[0] for rest in items[:index] + items[index + 1:]), Counter()) + other
                    if trial == target:
                        findings.append(Finding(
                            "BJT.COUNT", BOTH, f"netlist {item.device.line} {item.device.path}",
                            f"{item.model.name} gives the emitter count as {label}, where the layout {cell} draws "
                            f"{describe(target)}; the kit's LVS reads the netlist as {describe(kit)} and reports a "
                            f"device mismatch ({DOCUMENT}, section 4.3.1, m/NE)"))
                        break
    return findings, not_run


# DRIVER
def status(rules):
    if any(rule["count"] for rule in rules.values()):
        return "findings"
    if any(rule["status"] == "not run" for rule in rules.values()):
        return "not run"
    return "clean"


def audit(gds=None, netlists=(), top=None, out=None, table_path=TABLE, layout=None, jobs=1):
    """Run the audit, with jobs runs of the kit's LVS at a time, or judge a layout part already run;
    return the result, written to bjt.json under out."""
    if gds is None and not netlists:
        raise InputError("give a GDS (--gds) or a netlist (--netlist), or both")
    name = Path(gds).stem if gds is not None else Path(netlists[0]).stem
    out = Path(out) if out is not None else Path("build", "pinch-check", "bjt", name)
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: not a folder")
    # Clear the last run's results, so that a failed run leaves none to be read; the deck's report is
    # cleared where the deck runs.
    for stale in ("bjt.json", "netlists.cir"):
        (out / stale).unlink(missing_ok=True)
    table = load_table(table_path)
    if gds is not None and layout is None:
        check_gds(gds, top)
    read = None
    if netlists:
        for path in netlists:
            if not Path(path).is_file():
                raise InputError(f"{path}: no netlist file")
        read = spice.read([Path(path) for path in netlists], set(table), out / "netlists.cir")
    out.mkdir(parents=True, exist_ok=True)
    rules = {rule: {"status": "ran", "count": 0} for rule in RULES}
    given = {LAYOUT: gds is not None, NETLIST: bool(netlists), BOTH: gds is not None and bool(netlists)}
    for rule, sides in RULES.items():
        if not any(given[side] for side in sides):
            rules[rule] = {"status": "not applicable", "count": 0, "reason": "no " + " and no ".join(
                {LAYOUT: "GDS", NETLIST: "netlist", BOTH: "GDS with a netlist"}[side] for side in sides)}
    findings, notes, not_judged = [], [], []
    cells, devices, kit_devices = {}, [], []

    def not_run(rule, reason):
        rules[rule] = {"status": "not run", "count": 0, "reason": reason}

    if gds is not None:
        part = layout if layout is not None else layout_parts([gds], [out], top, jobs)[0]
        if part.deck_error is not None:
            for rule, sides in RULES.items():
                if LAYOUT in sides or BOTH in sides:
                    not_run(rule, part.deck_error)
        elif part.kit_error is not None:
            not_run("BJT.DROP", part.kit_error)
        cells, devices, kit_devices = part.cells, part.devices, part.kit_devices
        findings += layout_findings(devices, part.stray, table, part.kit_error is None)
    if read is not None:
        found, judged, skipped = netlist_findings(read, table)
        findings += found
        not_judged += skipped
        if read.undefined:
            not_judged.append("subcircuits called and not defined: "
                              + ", ".join(f"{name} ({count})" for name, count in sorted(read.undefined.items())))
        if read.dropped:
            not_judged.append("elements not bipolar: "
                              + ", ".join(f"{letter} {count}" for letter, count in sorted(read.dropped.items())))
        notes += [f"not read: {text}" for text in read.unread]
        for item in judged:
            values = item.device.parameters
            if values.get("LE", values.get("L")) is None and values.get("AE") is not None and item.device.form == "Q":
                notes.append(f"netlist {item.device.line} {item.device.path}: AE and PE alone; the kit's LVS "
                             f"reader takes no AE or PE and reads we 0 and le 0")
        if gds is not None and rules["BJT.COUNT"]["status"] == "ran":
            circuits = read.defined
            holding = sorted({device.cell for device in devices})
            found, missing = count_findings(holding, devices, judged, circuits)
            findings += found
            if missing:
                not_run("BJT.COUNT", "; ".join(missing))
    for finding in findings:
        rules[finding.rule]["count"] += 1
    result = {
        "gds": str(gds) if gds is not None else None,
        "netlists": [str(path) for path in netlists],
        "rules": rules,
        "findings": [asdict(finding) | {"line": finding.line()} for finding in findings],
        "cells": cells,
        "layout_devices": [asdict(device) for device in devices],
        "kit_devices": [asdict(device) for device in kit_devices],
        "netlist_devices": len(read.devices) if read is not None else None,
        "not_judged": not_judged,
        "notes": notes,
    }
    result["status"] = status(rules)
    (out / "bjt.json").write_text(json.dumps(result, indent=2) + "\n")
    return result, out


def summary(result):
    """Findings, rules not run and what was not judged; a clean run names no rule."""
    rules = result["rules"]
    ran = sum(rule["status"] == "ran" for rule in rules.values())
    absent = sum(rule["status"] == "not applicable" for rule in rules.values())
    lines = [f"{ran} of {len(rules)} rules ran" + (f", {absent} not applicable" if absent else "")]
    if result["gds"] is not None:
        cells = result["cells"]
        lines.append(f"layout: npn devices {sum(cells.values())}, top cells {len(cells)}")
    if result["netlist_devices"] is not None:
        lines.append(f"netlists: bipolar devices {result['netlist_devices']}")
    lines += [finding["line"] for finding in result["findings"]]
    for name, rule in rules.items():
        if rule["status"] == "not run":
            lines.append(f"not run {name}: {rule['reason']}")
    lines += [f"not judged: {text}" for text in result["not_judged"]]
    lines += [f"note: {text}" for text in result["notes"]]
    return "\n".join(lines)


def run(gds=None, netlists=(), top=None, out=None, table_path=TABLE, jobs=1):
    """Run the audit and print its summary; return the exit status."""
    result, out = audit(gds, netlists, top, out, table_path, jobs=jobs)
    print(summary(result))
    print(f"bjt: {result['status']} ({out / 'bjt.json'})")
    return 0 if result["status"] == "clean" else 1


def run_batch(gdss, out=None, table_path=TABLE, jobs=1):
    """Audit several GDS, the deck once for all, each into its own folder under out; return the exit status."""
    parent = Path(out) if out is not None else Path("build", "pinch-check", "bjt")
    if parent.exists() and not parent.is_dir():
        raise InputError(f"{parent}: not a folder")
    taken = {}
    for gds in gdss:
        stem = Path(gds).stem
        if stem in taken or stem in ("deck", "bjt"):
            raise InputError(f"{gds}: its results would go to {parent / stem}, as would those of "
                             f"{taken.get(stem, 'the batch itself')}")
        taken[stem] = gds
        check_gds(gds, None)
    load_table(table_path)
    outs = [parent / Path(gds).stem for gds in gdss]
    parts = layout_parts(gdss, outs, None, jobs)
    results = [audit(gds, (), None, folder, table_path, part)[0] for gds, folder, part in zip(gdss, outs, parts)]
    for result in results:
        print(result["gds"])
        print("\n".join("  " + text for text in summary(result).splitlines()))
    for result, folder in zip(results, outs):
        print(f"bjt: {result['gds']}: {result['status']} ({folder / 'bjt.json'})")
    return 0 if all(result["status"] == "clean" for result in results) else 1
