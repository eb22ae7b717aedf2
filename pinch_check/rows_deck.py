import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from pinch_check.library import InputError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "decks" / "rows.drc"
LIMITS = Path(__file__).resolve().parent / "limits.toml"
LIMIT_NAMES = ("row_height", "tap_reach_nwell", "tap_reach_substrate", "tie_extension", "rail_width", "abut_gap",
               "abut_overlap")
RULES = ("ROW.TAP.a", "ROW.TAP.b", "ROW.TAP.c", "ROW.RAIL.a", "ROW.RAIL.b",
         "ROW.PIN.a", "ROW.PIN.b", "ROW.ABUT.a", "ROW.ABUT.b", "ROW.ABUT.c")
NOT_RUN = "not run"
FIGURES = "figures"
NOT_JUDGED = "not judged"
BOUNDARY = (189, 4)
RECT = re.compile(r"^\s*RECT\s+(MASK\s+\d+\s+)?(-?[\d.]+\s+){4};\s*$")
# Figure sub-category, and the row key it fills.
FIGURE_KEYS = {"ROW.TAP.a": "tap_nwell_um", "ROW.TAP.b": "tap_substrate_um"}
NO_TIE = "no working tie"


class ReportError(Exception):
    """The deck ran badly or its report cannot be read; no rule counts as run."""


# INPUTS
def load_limits(path=LIMITS):
    """Limits of the row deck as -rd values, from the one table [rows]."""
    path = Path(path)
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise InputError(f"{path}: cannot read the limits file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None
    if set(data) != {"rows"} or not isinstance(data["rows"], dict):
        raise InputError(f"{path}: the limits file must hold the one table [rows]")
    table = data["rows"]
    unknown = sorted(table.keys() - set(LIMIT_NAMES))
    if unknown:
        raise InputError(f"{path}: unknown limit {unknown[0]}")
    limits = {}
    for name in LIMIT_NAMES:
        if name not in table:
            raise InputError(f"{path}: limit {name} is missing")
        entry = table[name]
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise InputError(f"{path}: limit {name} has no value that is a length in um")
        if not isinstance(entry.get("source"), str) or not entry["source"]:
            raise InputError(f"{path}: limit {name} has no source")
        limits[name] = repr(value) if isinstance(value, float) else str(value)
    return limits


def top_cell(gds, top=None, row_height=None):
    """Top cell of a GDS that klayout.db can read, holding a row cell when row_height is given."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"{gds}: klayout cannot read it ({str(error).splitlines()[0]})") from None
    if top is not None:
        if layout.cell(top) is None:
            raise InputError(f"{gds}: no cell {top}")
    else:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise InputError(f"{gds}: {len(tops)} top cells ({', '.join(tops[:5])}); name one with --top")
        top = tops[0]
    if row_height is not None and not _holds_row_cell(layout, layout.cell(top), row_height):
        raise InputError(f"{gds}: no row cell under {top}, no prBoundary {row_height} um high")
    return top


def _holds_row_cell(layout, top, row_height):
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None:
        return False
    height = round(row_height / layout.dbu)
    for index in [top.cell_index(), *top.called_cells()]:
        cell = layout.cell(index)
        if any(shape.bbox().height() == height for shape in cell.shapes(boundary).each()):
            return True
    return False


def check_lef(lef):
    lef = Path(lef)
    if not lef.is_file():
        raise InputError(f"{lef}: missing LEF file")
    try:
        text = lef.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{lef}: cannot read the LEF file ({error})") from None
    if not re.search(r"^\s*MACRO\s+\S+", text, re.M):
        raise InputError(f"{lef}: no MACRO; not a cell LEF")
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*RECT\b", line) and not RECT.match(line):
            raise InputError(f"{lef}:{number}: RECT without four coordinates")


def command(gds, report, limits, top=None, lefs=(), spacers=()):
    """The deck's command line, as the interface note gives it."""
    # The deck takes lists comma-separated.
    for item in list(lefs) + list(spacers):
        if "," in str(item):
            raise InputError(f"{item}: a comma in a LEF path or cell name cannot be passed to the deck")
    line = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    for name, value in limits.items():
        line += ["-rd", f"{name}={value}"]
    if top is not None:
        line += ["-rd", f"topcell={top}"]
    if lefs:
        line += ["-rd", "lef=" + ",".join(str(lef) for lef in lefs)]
    if spacers:
        line += ["-rd", "spacers=" + ",".join(spacers)]
    return line


# DECK RUN
def run_deck(line, report, log):
    """Run the deck; raise ReportError unless it ends cleanly and leaves its report."""
    report = Path(report)
    if not DECK.is_file():
        raise ReportError(f"{DECK}: no row deck")
    try:
        with open(log, "w") as output:
            result = subprocess.run(line, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ReportError("klayout is not on PATH") from None
    if result.returncode != 0:
        # klayout's first ERROR line holds the message; a traceback follows it.
        lines = [text.strip() for text in Path(log).read_text(errors="replace").splitlines() if text.strip()]
        errors = [text for text in lines if text.startswith("ERROR:")]
        reason = errors[0] if errors else lines[-1] if lines else "no output"
        raise ReportError(f"deck exited {result.returncode} ({reason}); see {log}")
    if not report.is_file():
        raise ReportError(f"{report}: the deck wrote no report")


# REPORT
def _categories(parent, prefix=""):
    for category in parent:
        path = prefix + category.name()
        yield path, category
        yield from _categories(category.each_sub_category(), path + ".")


def _figure(item, rule, database, path):
    values = list(item.each_value())
    cell = database.cell_by_id(item.cell_id())
    where = f"{path}: figure item of {rule} in cell {cell.name() if cell else '?'}"
    if not values or not values[0].is_box():
        raise ReportError(f"{where} has no row band box")
    distance = values[1] if len(values) > 1 else None
    if distance is not None and distance.is_float():
        return values[0].box(), round(distance.float(), 3)
    if distance is not None and distance.is_string() and distance.string() == NO_TIE:
        return values[0].box(), NO_TIE
    raise ReportError(f"{where} has no distance")


def worst(figures):
    """Greatest figure; no working tie beats any distance; None when there is none."""
    if NO_TIE in figures:
        return NO_TIE
    numbers = [figure for figure in figures if figure is not None]
    return max(numbers) if numbers else None


def read_report(path):
    """Rules, row figures and worst figures of a row deck report."""
    import klayout.rdb as rdb

    path = Path(path)
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise ReportError(f"{path}: cannot read the report ({str(error).splitlines()[0]})") from None
    found, reasons, figures = {}, {}, {}
    not_judged = None
    for name, category in _categories(database.each_category()):
        if name in RULES:
            found[name] = category
        elif name.startswith(NOT_RUN + ".") and name[len(NOT_RUN) + 1:] in RULES:
            reasons[name[len(NOT_RUN) + 1:]] = category.description or "no reason given"
        elif name.startswith(FIGURES + ".") and name[len(FIGURES) + 1:] in FIGURE_KEYS:
            figures[name[len(FIGURES) + 1:]] = category
        elif name == NOT_JUDGED:
            not_judged = category
        elif name not in (NOT_RUN, FIGURES):
            raise ReportError(f"{path}: unknown category {name}")
    missing = [rule for rule in RULES if rule not in found]
    if missing:
        raise ReportError(f"{path}: no category {', '.join(missing)}")
    if not_judged is None:
        raise ReportError(f"{path}: no category {NOT_JUDGED}")
    others = {}
    for item in database.each_item_per_category(not_judged.rdb_id()):
        names = [value.string() for value in item.each_value() if value.is_string()]
        if len(names) != 1:
            raise ReportError(f"{path}: {NOT_JUDGED} item without its cell name")
        others[names[0]] = others.get(names[0], 0) + 1
    rules = {}
    for rule in RULES:
        count = found[rule].num_items()
        if rule in reasons:
            rules[rule] = {"ran": False, "count": count, "reason": reasons[rule]}
        else:
            rules[rule] = {"ran": True, "count": count, "message": found[rule].description}
    rows = {}
    for rule, key in FIGURE_KEYS.items():
        if rule not in figures:
            if rules[rule]["ran"]:
                raise ReportError(f"{path}: no category {FIGURES}.{rule}")
            continue
        for item in database.each_item_per_category(figures[rule].rdb_id()):
            band, figure = _figure(item, rule, database, path)
            row = rows.setdefault((round(band.bottom, 3), round(band.top, 3)), dict.fromkeys(FIGURE_KEYS.values()))
            row[key] = worst([row[key], figure])
    rows = [{"y0_um": y0, "y1_um": y1, **row} for (y0, y1), row in sorted(rows.items())]
    return {
        "rules": rules,
        "not_judged": dict(sorted(others.items())),
        "rows": rows,
        "worst": {key: worst([row[key] for row in rows]) for key in FIGURE_KEYS.values()},
    }


def not_run(reason):
    return {
        "rules": {rule: {"ran": False, "count": 0, "reason": reason} for rule in RULES},
        "not_judged": {},
        "rows": [],
        "worst": dict.fromkeys(FIGURE_KEYS.values()),
    }


def status(result):
    """Findings outrank rules not run; either fails."""
    rules = result["rules"].values()
    if any(rule["count"] for rule in rules):
        return "findings"
    if not all(rule["ran"] for rule in rules):
        return "not run"
    return "clean"


# SUMMARY
def _distance(figure):
    if figure is None:
        return "none"
    return figure if figure == NO_TIE else f"{figure:.3f} um"


def summary(result):
    """Rules with findings and rules not run; a clean run names no rule."""
    rules = result["rules"]
    lines = [f"{sum(rule['ran'] for rule in rules.values())} of {len(rules)} rules ran"]
    reasons = {}
    for name, rule in rules.items():
        if rule["ran"] and rule["count"]:
            lines.append(f"{name:<12}{rule['count']} found")
        if not rule["ran"]:
            reasons.setdefault(rule["reason"], []).append(name)
    for reason, names in reasons.items():
        lines.append(f"not run, {'every rule' if len(names) == len(RULES) else ' '.join(names)}: {reason}")
    others = result["not_judged"]
    if others:
        lines.append(f"not judged, placed cells not one row high: "
                     + ", ".join(f"{name} {count}" for name, count in others.items()))
    lines.append(f"worst tap reach: NWell {_distance(result['worst']['tap_nwell_um'])}, "
                 f"substrate {_distance(result['worst']['tap_substrate_um'])}")
    return "\n".join(lines)


# DRIVER
def run(gds, library, lefs=(), top=None, out=None, limits_path=LIMITS):
    """Run the row deck on a GDS; return the exit status."""
    gds = Path(gds)
    out = Path(out) if out is not None else Path("build", "pinch-check", "rows", gds.stem)
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: not a folder")
    # Remove the last run's results, so that a failed run leaves none to be read.
    for name in ("rows.json", "rows.lyrdb"):
        (out / name).unlink(missing_ok=True)
    limits = load_limits(limits_path)
    top_name = top_cell(gds, top, float(limits["row_height"]))
    lef_list = list(dict.fromkeys([*library.lef, *(Path(lef) for lef in lefs)]))
    for lef in lef_list:
        check_lef(lef)
    out.mkdir(parents=True, exist_ok=True)
    report = out / "rows.lyrdb"
    line = command(gds.resolve(), report.resolve(), limits, top, [lef.resolve() for lef in lef_list], library.spacers())
    try:
        run_deck(line, report, out / "rows.log")
        result = read_report(report)
    except ReportError as error:
        result = not_run(str(error))
    result = {"gds": str(gds), "top": top_name, **result}
    result["status"] = status(result)
    (out / "rows.json").write_text(json.dumps(result, indent=2) + "\n")
    print(summary(result))
    print(f"rows: {result['status']} ({out / 'rows.json'})")
    return 0 if result["status"] == "clean" else 1
