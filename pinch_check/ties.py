import json
from pathlib import Path

from pinch_check import rows_deck
from pinch_check.library import InputError
from pinch_check.rows_deck import ReportError, batch_list, batch_report, categories, load_database

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "decks" / "ties.lvs"
LIMIT_NAMES = ("diode_area_min",)
RULES = ("TIE.a", "TIE.b", "TIE.c", "ANT.a", "ANT.b", "ANT.c")
NOT_RUN = "not run"
NOT_JUDGED = "not judged"
NOT_JUDGED_KINDS = ("pin", "tie output", "antenna cell", "tie role")
DEVICES = "devices"
FIGURES = "figures"
# Library roles that the deck takes, each as a variable of its name.
DECK_ROLES = ("tie_high", "tie_low", "antenna")
LAYOUT_ERROR = "ERROR: ties.lvs: "
LOG = "ties.log"
BATCH = "ties.batch"
RESULTS = ("ties.json", "ties.lyrdb", "ties.cir")


# INPUTS
def load_limits(path=rows_deck.LIMITS):
    """Limits of the connection deck as -rd values, from the table [ties]."""
    return rows_deck.load_limit_table(path, "ties", LIMIT_NAMES)


def _settings(limits, lefs, roles, routed):
    line = []
    for name, value in limits.items():
        line += ["-rd", f"{name}={value}"]
    line += ["-rd", f"routed={1 if routed else 0}"]
    lists = {"lef": [str(lef) for lef in lefs]}
    lists.update(roles)
    for name, items in lists.items():
        # The deck takes lists comma-separated.
        for item in items:
            if "," in item:
                raise InputError(f"{item}: a comma in a LEF path or cell name cannot be passed to the deck")
        if items:
            line += ["-rd", f"{name}={','.join(items)}"]
    return line


def command(gds, report, netlist, limits, top=None, lefs=(), roles=None, routed=False):
    """The deck's command line for one layout."""
    line = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
            "-rd", f"netlist={netlist}"]
    if top is not None:
        line += ["-rd", f"topcell={top}"]
    return line + _settings(limits, lefs, roles or {}, routed)


def batch_command(batch, limits, lefs=(), roles=None, routed=False):
    """The deck's command line for a batch list."""
    return ["klayout", "-b", "-r", str(DECK), "-rd", f"batch={batch}", *_settings(limits, lefs, roles or {}, routed)]


def library_roles(library):
    """Tie and antenna cells that the library TOML names."""
    return {role: list(library.roles.get(role, [])) for role in DECK_ROLES}


# REPORT
def _strings(item):
    return [value.string() for value in item.each_value() if value.is_string()]


def _floats(item):
    return [value.float() for value in item.each_value() if value.is_float()]


def read_report(path):
    """Rules, nets not judged, device counts and the least dantenna area of a connection deck report."""
    path = Path(path)
    database = load_database(path)
    found, reasons, kinds = {}, {}, {}
    devices_category = figures_category = None
    for name, category in categories(database.each_category()):
        if name in RULES:
            found[name] = category
        elif name.startswith(NOT_RUN + ".") and name[len(NOT_RUN) + 1:] in RULES:
            reasons[name[len(NOT_RUN) + 1:]] = category.description or "no reason given"
        elif name.startswith(NOT_JUDGED + ".") and name[len(NOT_JUDGED) + 1:] in NOT_JUDGED_KINDS:
            kinds[name[len(NOT_JUDGED) + 1:]] = category
        elif name == DEVICES:
            devices_category = category
        elif name == FIGURES:
            figures_category = category
        elif name not in (NOT_RUN, NOT_JUDGED):
            raise ReportError(f"{path}: unknown category {name}")
    missing = [rule for rule in RULES if rule not in found]
    missing += [f"{NOT_JUDGED}.{kind}" for kind in NOT_JUDGED_KINDS if kind not in kinds]
    missing += [name for name, category in ((DEVICES, devices_category), (FIGURES, figures_category)) if category is None]
    if missing:
        raise ReportError(f"{path}: no category {', '.join(missing)}")
    for rule in RULES:
        for item in database.each_item_per_category(found[rule].rdb_id()):
            if not any(value.is_box() or value.is_polygon() for value in item.each_value()):
                raise ReportError(f"{path}: {rule} item without a marker")
    rules = rows_deck.rule_results(found, reasons, RULES)
    not_judged = {}
    for kind in NOT_JUDGED_KINDS:
        items = []
        for item in database.each_item_per_category(kinds[kind].rdb_id()):
            texts = _strings(item)
            if len(texts) != 1:
                raise ReportError(f"{path}: {NOT_JUDGED}.{kind} item without its description")
            items.append(texts[0])
        not_judged[kind] = {"count": len(items), "items": items}
    devices = {}
    for item in database.each_item_per_category(devices_category.rdb_id()):
        texts, numbers = _strings(item), _floats(item)
        if len(texts) != 1 or len(numbers) != 1 or numbers[0] != int(numbers[0]) or texts[0] in devices:
            raise ReportError(f"{path}: {DEVICES} item is not one class and its count")
        devices[texts[0]] = int(numbers[0])
    least = [_floats(item) for item in database.each_item_per_category(figures_category.rdb_id())]
    if len(least) > 1 or any(len(numbers) != 1 for numbers in least):
        raise ReportError(f"{path}: {FIGURES} holds other than one least dantenna area")
    if bool(least) != bool(devices.get("dantenna", 0) + devices.get("dantenna_in_nwell", 0)):
        raise ReportError(f"{path}: the least dantenna area and the dantenna count disagree")
    return {
        "rules": rules,
        "not_judged": not_judged,
        "devices": dict(sorted(devices.items())),
        "least_diode_area_um2": round(least[0][0], 6) if least else None,
    }


def not_run(reason):
    return {
        "rules": {rule: {"ran": False, "count": 0, "reason": reason} for rule in RULES},
        "not_judged": {kind: {"count": 0, "items": []} for kind in NOT_JUDGED_KINDS},
        "devices": {},
        "least_diode_area_um2": None,
    }


def status(result):
    """Findings outrank rules not run and what was not judged; each fails."""
    rules = result["rules"].values()
    if any(rule["count"] for rule in rules):
        return "findings"
    if not all(rule["ran"] for rule in rules) or any(kind["count"] for kind in result["not_judged"].values()):
        return "not run"
    return "clean"


# SUMMARY
def summary(result):
    """Rules with findings, rules not run and what was not judged; a clean run names no rule."""
    lines = rows_deck.rule_lines(result["rules"])
    for kind, entry in result["not_judged"].items():
        if entry["count"]:
            shown = "; ".join(entry["items"][:3]) + ("; ..." if entry["count"] > 3 else "")
            lines.append(f"not judged, {kind}: {entry['count']} ({shown})")
    devices = result["devices"]
    lines.append("devices: " + (", ".join(f"{name} {count}" for name, count in devices.items()) or "none"))
    least = result["least_diode_area_um2"]
    lines.append(f"least dantenna area: {'none' if least is None else f'{least:.4f} um2'}")
    return "\n".join(lines)


# DRIVER
def _finish(gds, top_name, routed, result, out):
    result = {"gds": str(gds), "top": top_name, "routed": routed, **result}
    result["status"] = status(result)
    (out / "ties.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def run(gds, library, lefs=(), top=None, out=None, limits_path=rows_deck.LIMITS, routed=False):
    """Run the connection deck on one GDS; return the exit status."""
    gds = Path(gds)
    out = Path(out) if out is not None else Path("build", "pinch-check", "ties", gds.stem)
    rows_deck.clear_results(out, RESULTS)
    limits = load_limits(limits_path)
    top_name = rows_deck.top_cell(gds, top)
    lef_list = rows_deck.library_lefs(library, lefs)
    out.mkdir(parents=True, exist_ok=True)
    report, netlist = out / "ties.lyrdb", out / "ties.cir"
    line = command(gds.resolve(), report.resolve(), netlist.resolve(), limits, top,
                   [lef.resolve() for lef in lef_list], library_roles(library), routed)
    try:
        rows_deck.run_deck(line, report, out / LOG, DECK, "connection deck")
        result = read_report(report)
    except ReportError as error:
        result = not_run(str(error))
    result = _finish(gds, top_name, routed, result, out)
    print(summary(result))
    print(f"ties: {result['status']} ({out / 'ties.json'})")
    return 0 if result["status"] == "clean" else 1


def judge_many(jobs, library, lefs=(), parent=None, limits_path=rows_deck.LIMITS, routed=False):
    """Run the deck once on several layouts, each a (GDS, top cell or None, result folder); return the results."""
    parent = Path(parent) if parent is not None else Path("build", "pinch-check", "ties")
    if parent.exists() and not parent.is_dir():
        raise InputError(f"{parent}: not a folder")
    jobs = [(Path(gds), top, Path(folder)) for gds, top, folder in jobs]
    taken = {}
    for gds, top, folder in jobs:
        key = folder.resolve()
        if key in taken:
            raise InputError(f"{gds}: its results would go to {folder}, as would those of {taken[key]}")
        taken[key] = gds
        rows_deck.clear_results(folder, RESULTS)
    limits = load_limits(limits_path)
    tops = [rows_deck.top_cell(gds, top) for gds, top, _ in jobs]
    lef_list = rows_deck.library_lefs(library, lefs)
    listing = batch_list([(gds.resolve(), (folder / "ties.lyrdb").resolve(), top_name, (folder / "ties.cir").resolve())
                          for (gds, _, folder), top_name in zip(jobs, tops)])
    parent.mkdir(parents=True, exist_ok=True)
    for _, _, folder in jobs:
        folder.mkdir(parents=True, exist_ok=True)
    batch, log = parent / BATCH, parent / LOG
    batch.write_text(listing)
    line = batch_command(batch.resolve(), limits, [lef.resolve() for lef in lef_list], library_roles(library), routed)
    try:
        returncode, lines = rows_deck.run_logged(line, log, DECK, "connection deck")
        failure = None
    except ReportError as error:
        failure = str(error)
    results = []
    for (gds, _, folder), top_name in zip(jobs, tops):
        if failure is not None:
            result = not_run(failure)
        else:
            try:
                batch_report(f"{gds.resolve()}:{top_name}", folder / "ties.lyrdb", returncode, lines, log, LAYOUT_ERROR)
                result = read_report(folder / "ties.lyrdb")
            except ReportError as error:
                result = not_run(str(error))
        results.append((_finish(gds, top_name, routed, result, folder), folder))
    return results


def run_batch(gdss, library, lefs=(), top=None, out=None, limits_path=rows_deck.LIMITS, routed=False):
    """Run the deck once on several GDS, each into its own folder under out; return the exit status."""
    if top is not None:
        raise InputError(f"--top {top}: a top cell can be named for one GDS only, and {len(gdss)} are given")
    parent = Path(out) if out is not None else Path("build", "pinch-check", "ties")
    gdss = [Path(gds) for gds in gdss]
    for gds in gdss:
        if gds.stem in (LOG, BATCH):
            raise InputError(f"{gds}: its results would go to {parent / gds.stem}, beside the batch's own files")
    results = judge_many([(gds, None, parent / gds.stem) for gds in gdss], library, lefs, parent, limits_path, routed)
    for result, _ in results:
        print(result["gds"])
        print("\n".join("  " + text for text in summary(result).splitlines()))
    for result, folder in results:
        print(f"ties: {result['gds']}: {result['status']} ({folder / 'ties.json'})")
    return 0 if all(result["status"] == "clean" for result, _ in results) else 1
