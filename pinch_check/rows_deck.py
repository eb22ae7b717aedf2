import json
import math
import re
import subprocess
from pathlib import Path

from pinch_check.library import InputError, read_toml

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
# The deck's error for one layout of a batch, before the layout's path.
LAYOUT_ERROR = "ERROR: rows.drc: "


class ReportError(Exception):
    """The deck ran badly or its report cannot be read; no rule counts as run."""


# INPUTS
# Each deck reads its own table of the limits file.
LIMIT_TABLES = ("rows", "ties")


def load_limit_table(path, table, names):
    """One table of the limits file as -rd values, each with its value and source."""
    path = Path(path)
    data = read_toml(path, "limits file")
    unknown = sorted(set(data) - set(LIMIT_TABLES))
    if unknown:
        raise InputError(f"{path}: unknown table [{unknown[0]}]")
    entries = data.get(table)
    if not isinstance(entries, dict):
        raise InputError(f"{path}: no table [{table}]")
    unknown = sorted(entries.keys() - set(names))
    if unknown:
        raise InputError(f"{path}: unknown limit {unknown[0]}")
    limits = {}
    for name in names:
        if name not in entries:
            raise InputError(f"{path}: limit {name} is missing")
        entry = entries[name]
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise InputError(f"{path}: limit {name} has no value that is a number of at least 0")
        if not isinstance(entry.get("source"), str) or not entry["source"]:
            raise InputError(f"{path}: limit {name} has no source")
        limits[name] = repr(value) if isinstance(value, float) else str(value)
    return limits


def load_limits(path=LIMITS):
    """Limits of the row deck as -rd values, from the table [rows]."""
    return load_limit_table(path, "rows", LIMIT_NAMES)


def read_gds(gds):
    """A GDS that klayout.db can read, as a layout."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"{gds}: klayout cannot read it ({str(error).splitlines()[0]})") from None
    return layout


def top_cell(gds, top=None, row_height=None):
    """Top cell of a GDS that klayout.db can read, holding a row cell when row_height is given."""
    layout = read_gds(gds)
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
    macro = pin = None
    properties = False
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*RECT\b", line) and not RECT.match(line):
            raise InputError(f"{lef}:{number}: RECT without four coordinates")
        words = line.split("#")[0].replace(";", " ").split()
        # Property definitions name object types such as MACRO.
        if words[:1] == ["PROPERTYDEFINITIONS"] or properties:
            properties = words[:2] != ["END", "PROPERTYDEFINITIONS"]
            continue
        if len(words) < 2 or words[0] not in ("MACRO", "PIN", "END"):
            continue
        if words[0] == "MACRO":
            if macro is not None:
                raise InputError(f"{lef}:{number}: MACRO {words[1]} inside MACRO {macro}")
            macro = words[1]
        elif words[0] == "PIN" and macro is not None:
            if pin is not None:
                raise InputError(f"{lef}:{number}: PIN {words[1]} inside PIN {pin}")
            pin = words[1]
        elif words[0] == "END" and pin is not None:
            if words[1] != pin:
                raise InputError(f"{lef}:{number}: END {words[1]} inside PIN {pin}")
            pin = None
        elif words[0] == "END" and macro is not None:
            if words[1] != macro:
                raise InputError(f"{lef}:{number}: END {words[1]} inside MACRO {macro}")
            macro = None
    if macro is not None:
        raise InputError(f"{lef}: MACRO {macro} has no END")


def _settings(limits, lefs, spacers, top=None):
    # The deck takes lists comma-separated.
    for item in list(lefs) + list(spacers):
        if "," in str(item):
            raise InputError(f"{item}: a comma in a LEF path or cell name cannot be passed to the deck")
    line = []
    for name, value in limits.items():
        line += ["-rd", f"{name}={value}"]
    if top is not None:
        line += ["-rd", f"topcell={top}"]
    if lefs:
        line += ["-rd", "lef=" + ",".join(str(lef) for lef in lefs)]
    if spacers:
        line += ["-rd", "spacers=" + ",".join(spacers)]
    return line


def command(gds, report, limits, top=None, lefs=(), spacers=()):
    """The deck's command line, as the interface note gives it."""
    line = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    return line + _settings(limits, lefs, spacers, top)


def batch_command(batch, limits, lefs=(), spacers=()):
    """The deck's command line for a batch list."""
    return ["klayout", "-b", "-r", str(DECK), "-rd", f"batch={batch}", *_settings(limits, lefs, spacers)]


def batch_list(pairs):
    """The deck's batch list: input and report of each layout, tab-separated, one a line."""
    lines = []
    for pair in pairs:
        for path in pair:
            if re.search(r"[\t\n\r]", str(path)):
                raise InputError(f"{path!r}: a tab or line break in a path cannot be passed to the deck")
        lines.append("\t".join(str(path) for path in pair) + "\n")
    return "".join(lines)


# DECK RUN
def run_logged(line, log, deck=None, name="row deck"):
    """Run a deck, the row deck by default, with its output in the log; return its exit status and the log's lines."""
    deck = DECK if deck is None else deck
    if not Path(deck).is_file():
        raise ReportError(f"{deck}: no {name}")
    try:
        with open(log, "w") as output:
            result = subprocess.run(line, stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ReportError("klayout is not on PATH") from None
    lines = [text.strip() for text in Path(log).read_text(errors="replace").splitlines() if text.strip()]
    return result.returncode, lines


def deck_failure(returncode, lines, log):
    # klayout's first ERROR line holds the message; a traceback follows it.
    errors = [text for text in lines if text.startswith("ERROR:")]
    reason = errors[0] if errors else lines[-1] if lines else "no output"
    return ReportError(f"deck exited {returncode} ({reason}); see {log}")


def run_deck(line, report, log, deck=None, name="row deck"):
    """Run a deck, the row deck by default; raise ReportError unless it ends cleanly and leaves its report."""
    report = Path(report)
    returncode, lines = run_logged(line, log, deck, name)
    if returncode != 0:
        raise deck_failure(returncode, lines, log)
    if not report.is_file():
        raise ReportError(f"{report}: the deck wrote no report")


def batch_report(gds, report, returncode, lines, log, layout_error=LAYOUT_ERROR):
    """Raise ReportError unless the batch judged gds, named as in its list, and left its report."""
    report = Path(report)
    # Search within lines, as stdout and stderr share the log and a line may hold both.
    named = f"{layout_error}{gds}: "
    for text in lines:
        if named in text:
            raise ReportError(f"{text[text.index(named):]}; see {log}")
    if report.is_file():
        return
    if returncode != 0:
        # Leave out the other layouts' errors.
        raise deck_failure(returncode, [text for text in lines if layout_error not in text], log)
    raise ReportError(f"{report}: the deck wrote no report; see {log}")


# REPORT
def categories(parent, prefix=""):
    for category in parent:
        path = prefix + category.name()
        yield path, category
        yield from categories(category.each_sub_category(), path + ".")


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


def load_database(path):
    """A KLayout report database, or ReportError."""
    import klayout.rdb as rdb

    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise ReportError(f"{path}: cannot read the report ({str(error).splitlines()[0]})") from None
    return database


def rule_results(found, reasons, rules):
    """Each rule's count of findings, with its message where it ran and its reason where it did not."""
    results = {}
    for rule in rules:
        count = found[rule].num_items()
        if rule in reasons:
            results[rule] = {"ran": False, "count": count, "reason": reasons[rule]}
        else:
            results[rule] = {"ran": True, "count": count, "message": found[rule].description}
    return results


def read_report(path):
    """Rules, row figures and worst figures of a row deck report."""
    path = Path(path)
    database = load_database(path)
    found, reasons, figures = {}, {}, {}
    not_judged = None
    for name, category in categories(database.each_category()):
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
    rules = rule_results(found, reasons, RULES)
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


def rule_lines(rules):
    """How many rules ran, each rule with findings, and the rules not run under their reasons."""
    lines = [f"{sum(rule['ran'] for rule in rules.values())} of {len(rules)} rules ran"]
    reasons = {}
    for name, rule in rules.items():
        if rule["ran"] and rule["count"]:
            lines.append(f"{name:<12}{rule['count']} found")
        if not rule["ran"]:
            reasons.setdefault(rule["reason"], []).append(name)
    for reason, names in reasons.items():
        lines.append(f"not run, {'every rule' if len(names) == len(rules) else ' '.join(names)}: {reason}")
    return lines


def summary(result):
    """Rules with findings and rules not run; a clean run names no rule."""
    lines = rule_lines(result["rules"])
    others = result["not_judged"]
    if others:
        lines.append(f"not judged, placed cells not one row high: "
                     + ", ".join(f"{name} {count}" for name, count in others.items()))
    lines.append(f"worst tap reach: NWell {_distance(result['worst']['tap_nwell_um'])}, "
                 f"substrate {_distance(result['worst']['tap_substrate_um'])}")
    return "\n".join(lines)


# DRIVER
LOG = "rows.log"
BATCH = "rows.batch"


def clear_results(out, names=("rows.json", "rows.lyrdb")):
    """Remove the last run's results, so that a failed run leaves none to be read."""
    if out.exists() and not out.is_dir():
        raise InputError(f"{out}: not a folder")
    for name in names:
        (out / name).unlink(missing_ok=True)


def library_lefs(library, lefs):
    """The library's LEF files and those given beside it, each checked."""
    lef_list = list(dict.fromkeys([*library.lef, *(Path(lef) for lef in lefs)]))
    for lef in lef_list:
        check_lef(lef)
    return lef_list


def _finish(gds, top_name, result, out):
    result = {"gds": str(gds), "top": top_name, **result}
    result["status"] = status(result)
    (out / "rows.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def run(gds, library, lefs=(), top=None, out=None, limits_path=LIMITS):
    """Run the row deck on a GDS; return the exit status."""
    gds = Path(gds)
    out = Path(out) if out is not None else Path("build", "pinch-check", "rows", gds.stem)
    clear_results(out)
    limits = load_limits(limits_path)
    top_name = top_cell(gds, top, float(limits["row_height"]))
    lef_list = library_lefs(library, lefs)
    out.mkdir(parents=True, exist_ok=True)
    report = out / "rows.lyrdb"
    line = command(gds.resolve(), report.resolve(), limits, top, [lef.resolve() for lef in lef_list], library.spacers())
    try:
        run_deck(line, report, out / LOG)
        result = read_report(report)
    except ReportError as error:
        result = not_run(str(error))
    result = _finish(gds, top_name, result, out)
    print(summary(result))
    print(f"rows: {result['status']} ({out / 'rows.json'})")
    return 0 if result["status"] == "clean" else 1


def run_batch(gdss, library, lefs=(), top=None, out=None, limits_path=LIMITS):
    """Run the row deck once on several GDS, each into its own folder under out; return the exit status."""
    gdss = [Path(gds) for gds in gdss]
    parent = Path(out) if out is not None else Path("build", "pinch-check", "rows")
    if parent.exists() and not parent.is_dir():
        raise InputError(f"{parent}: not a folder")
    outs = [parent / gds.stem for gds in gdss]
    for folder in outs:
        clear_results(folder)
    if top is not None:
        raise InputError(f"--top {top}: a top cell can be named for one GDS only, and {len(gdss)} are given")
    # The batch's own files lie beside the result folders.
    taken = {LOG: parent / LOG, BATCH: parent / BATCH}
    for gds in gdss:
        if gds.stem in taken:
            raise InputError(f"{gds}: its results would go to {parent / gds.stem}, as would those of {taken[gds.stem]}")
        taken[gds.stem] = gds
    limits = load_limits(limits_path)
    tops = [top_cell(gds, None, float(limits["row_height"])) for gds in gdss]
    lef_list = library_lefs(library, lefs)
    reports = [folder / "rows.lyrdb" for folder in outs]
    inputs = [gds.resolve() for gds in gdss]
    listing = batch_list(zip(inputs, [report.resolve() for report in reports]))
    batch, log = parent / BATCH, parent / LOG
    line = batch_command(batch.resolve(), limits, [lef.resolve() for lef in lef_list], library.spacers())
    for folder in outs:
        folder.mkdir(parents=True, exist_ok=True)
    batch.write_text(listing)
    try:
        returncode, lines = run_logged(line, log)
        failure = None
    except ReportError as error:
        failure = str(error)
    results = []
    for gds, path, top_name, folder, report in zip(gdss, inputs, tops, outs, reports):
        if failure is not None:
            result = not_run(failure)
        else:
            try:
                batch_report(path, report, returncode, lines, log)
                result = read_report(report)
            except ReportError as error:
                result = not_run(str(error))
        results.append((_finish(gds, top_name, result, folder), folder))
    for result, folder in results:
        print(result["gds"])
        print("\n".join("  " + text for text in summary(result).splitlines()))
    for result, folder in results:
        print(f"rows: {result['gds']}: {result['status']} ({folder / 'rows.json'})")
    return 0 if all(result["status"] == "clean" for result, _ in results) else 1
