import argparse
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "pinch_block.gds"
OUT = ROOT / "build" / "decks" / "scaling"
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
               "ihp-sg13g2.drc")
BOUNDARY = (189, 4)
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
GAP = 20.0
SIZES = (1, 2, 4, 8)
RUNS = 3
DECKS = {"kit": "kit's main deck", "ours": "row deck"}
KIT_COMMAND = ("klayout -b -r {kit_drc} -rd input={gds} -rd report={run}/kit.lyrdb -rd topcell={top} "
               "-rd threads=1 -rd run_mode=deep -rd log={run}/kit.log")
ROWS_COMMAND = "{python} -m pinch_check rows {gds} --out {run}"
WORST_KEYS = ("tap_nwell_um", "tap_substrate_um")
RULE_COUNT = 10


class ScalingError(Exception):
    """The benchmark cannot give a result."""


# STATISTICS
def median(values):
    values = sorted(values)
    if not values:
        raise ScalingError("median of no values")
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def fit(points):
    """Least-squares line time = start + cost x area through (area, time) points."""
    areas = [area for area, _ in points]
    if len(set(areas)) < 2:
        raise ScalingError("a line needs at least two different areas")
    mean_area = sum(areas) / len(points)
    mean_time = sum(seconds for _, seconds in points) / len(points)
    cost = (sum((area - mean_area) * (seconds - mean_time) for area, seconds in points)
            / sum((area - mean_area) ** 2 for area in areas))
    return {"start_s": mean_time - cost * mean_area, "cost_s_per_mm2": cost}


def goals(sizes, kit_cost, ours_cost):
    """Our deck below the kit's at every size, and at most half its cost per unit area."""
    below = all(size["ours"]["median_s"] < size["kit"]["median_s"] for size in sizes)
    # A kit cost that is not positive leaves the ratio undecided.
    half = kit_cost > 0 and ours_cost <= 0.5 * kit_cost
    return {"below_kit_at_every_size": below, "cost_at_most_half": half}


# ARRAY
def die_box(layout, cell):
    """The die from the cell's own prBoundary, else its bounding box."""
    index = layout.find_layer(*BOUNDARY)
    box = None
    if index is not None:
        for shape in cell.shapes(index).each():
            box = shape.bbox() if box is None else box + shape.bbox()
    box = box if box is not None else cell.bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise ScalingError(f"cell {cell.name} has no die area")
    return box


def on_grid(um, dbu):
    units = um / dbu
    if abs(units - round(units)) > 1e-6:
        raise ScalingError(f"{um} um is off the database grid of {dbu} um")
    return round(units)


def pitch(length, gap, step):
    """Smallest multiple of step that holds length and gap, in database units."""
    return -(-(length + gap) // step) * step


def array(block_gds, size, path, gap=GAP):
    """Write the block arrayed size by size under one top cell, with the block level flattened."""
    import klayout.db as db

    block_gds = Path(block_gds)
    if not block_gds.is_file():
        raise ScalingError(f"{block_gds}: no block GDS")
    layout = db.Layout()
    try:
        layout.read(str(block_gds))
    except RuntimeError as error:
        raise ScalingError(f"{block_gds}: klayout cannot read it ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ScalingError(f"{block_gds}: {len(tops)} top cells, not one")
    block = tops[0]
    die = die_box(layout, block)
    dbu = layout.dbu
    pitch_x = pitch(die.width(), on_grid(gap, dbu), on_grid(SITE_WIDTH, dbu))
    pitch_y = pitch(die.height(), on_grid(gap, dbu), on_grid(ROW_HEIGHT, dbu))
    top = layout.create_cell(f"{block.name}_{size}x{size}")
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(), db.Vector(pitch_x, 0), db.Vector(0, pitch_y),
                                size, size))
    # Flatten one level: the block's shapes and instances move up, its cells stay.
    top.flatten(1, True)
    if [cell.name for cell in layout.top_cells()] != [top.name]:
        raise ScalingError(f"{block_gds}: the array of {block.name} left more than one top cell")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return {
        "gds": str(path),
        "top": top.name,
        "die_um": [round(die.width() * dbu, 6), round(die.height() * dbu, 6)],
        "pitch_um": [round(pitch_x * dbu, 6), round(pitch_y * dbu, 6)],
        "area_mm2": size * size * die.width() * dbu * die.height() * dbu * 1e-6,
    }


# RUNS
def command(template, **fields):
    return [word.format(**fields) for word in shlex.split(template)]


def run_deck(deck, line, core, run, label):
    """Run one deck pinned to a core; return its wall-clock seconds."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    log = run / "output.log"
    start = time.perf_counter()
    try:
        with open(log, "w") as output:
            result = subprocess.run(["taskset", "-c", str(core), *line], stdout=output, stderr=subprocess.STDOUT,
                                    cwd=ROOT)
    except FileNotFoundError:
        raise ScalingError("taskset is not on PATH") from None
    seconds = time.perf_counter() - start
    # Our driver exits 1 on findings, which an array has at its seams.
    allowed = (0, 1) if deck == "ours" else (0,)
    if result.returncode not in allowed:
        raise ScalingError(f"{label}, {DECKS[deck]}: exited {result.returncode}; see {log}")
    return seconds, result.returncode


def kit_result(run, label):
    report = run / "kit.lyrdb"
    if not report.is_file():
        raise ScalingError(f"{label}, {DECKS['kit']}: no report {report}; see {run / 'output.log'}")


def seams(size):
    """ROW.ABUT.a findings of the array: the gap between two copies side by side
    is a gap in every row they share, merged into one finding a seam."""
    return size * (size - 1)


def rows_result(run, label, size, status):
    """Worst tap figures of a run of our driver that gives the array's findings and no other."""
    path = run / "rows.json"
    try:
        result = json.loads(path.read_text())
        rules, worst = result["rules"], result["worst"]
        figures = {key: worst[key] for key in WORST_KEYS}
        ran = {name: rule["ran"] for name, rule in rules.items()}
        counts = {name: rule["count"] for name, rule in rules.items() if rule["count"]}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ScalingError(f"{label}, {DECKS['ours']}: cannot read {path} ({error}); see {run / 'output.log'}") from None
    expected = {"ROW.ABUT.a": seams(size)} if seams(size) else {}
    if len(ran) != RULE_COUNT or not all(ran.values()) or counts != expected:
        raise ScalingError(f"{label}, {DECKS['ours']}: {path} gives {counts} with {sum(ran.values())} of "
                           f"{len(ran)} rules run, not {expected} with all {RULE_COUNT}; see {run / 'output.log'}")
    if status != (1 if expected else 0):
        raise ScalingError(f"{label}, {DECKS['ours']}: exited {status} with {counts}; see {run / 'output.log'}")
    return figures


def benchmark(block_gds, sizes, out, core, runs=RUNS, gap=GAP, kit_command=KIT_COMMAND, rows_command=ROWS_COMMAND,
              kit_drc=KIT_DRC):
    """Array the block at each size and time both decks on it, interleaved."""
    table = []
    for size in sizes:
        label = f"{size}x{size}"
        layout = array(block_gds, size, out / f"{Path(block_gds).stem}_{label}.gds", gap)
        times = {"kit": [], "ours": []}
        worst = []
        for number in range(1, runs + 1):
            for deck in ("kit", "ours"):
                run = out / label / f"{deck}_{number}"
                template = kit_command if deck == "kit" else rows_command
                line = command(template, gds=Path(layout["gds"]).resolve(), top=layout["top"], run=run.resolve(),
                               kit_drc=kit_drc, python=sys.executable)
                seconds, status = run_deck(deck, line, core, run, label)
                if deck == "kit":
                    kit_result(run, label)
                else:
                    worst.append(rows_result(run, label, size, status))
                times[deck].append(seconds)
                print(f"{label} {DECKS[deck]} run {number}: {seconds:.2f} s", flush=True)
        if any(figures != worst[0] for figures in worst):
            raise ScalingError(f"{label}, {DECKS['ours']}: worst tap figures differ between runs ({worst})")
        kit_median, ours_median = median(times["kit"]), median(times["ours"])
        table.append({
            "size": label,
            **layout,
            "kit": {"seconds": times["kit"], "median_s": kit_median},
            "ours": {"seconds": times["ours"], "median_s": ours_median},
            "ratio": ours_median / kit_median,
            "worst": worst[0],
        })
    lines = {deck: fit([(size["area_mm2"], size[deck]["median_s"]) for size in table]) for deck in DECKS}
    kit_cost, ours_cost = lines["kit"]["cost_s_per_mm2"], lines["ours"]["cost_s_per_mm2"]
    return {
        "block": str(block_gds),
        "core": core,
        "runs": runs,
        "gap_um": gap,
        "sizes": table,
        "fit": {**lines, "cost_ratio": ours_cost / kit_cost if kit_cost > 0 else None},
        "goals": goals(table, kit_cost, ours_cost),
    }


# TABLE
def figure(value):
    if value is None:
        return "none"
    return value if isinstance(value, str) else f"{value:.3f}"


def markdown(result):
    first = result["sizes"][0]
    lines = [
        f"Block {result['block']}, die {first['die_um'][0]} x {first['die_um'][1]} um, arrayed on a pitch of "
        f"{first['pitch_um'][0]} x {first['pitch_um'][1]} um, {result['runs']} runs of each deck at each size, "
        f"each run on core {result['core']}. The row deck must find ROW.ABUT.a at each seam between copies "
        f"side by side, N x (N - 1) in all, and nothing else.",
        "",
        "| size | area mm2 | kit's deck runs s | kit's deck median s | row deck runs s | row deck median s | ratio "
        "| worst tap NWell um | worst tap substrate um |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for size in result["sizes"]:
        lines.append(
            f"| {size['size']} | {size['area_mm2']:.4f} "
            f"| {' '.join(f'{seconds:.2f}' for seconds in size['kit']['seconds'])} | {size['kit']['median_s']:.2f} "
            f"| {' '.join(f'{seconds:.2f}' for seconds in size['ours']['seconds'])} | {size['ours']['median_s']:.2f} "
            f"| {size['ratio']:.2f} | {figure(size['worst']['tap_nwell_um'])} "
            f"| {figure(size['worst']['tap_substrate_um'])} |")
    fitted = result["fit"]
    ratio = fitted["cost_ratio"]
    verdict = {True: "yes", False: "no"}
    lines += [
        "",
        "Median time fitted over the sizes by least squares, time = start + cost x area:",
        "",
        "| deck | start s | cost s/mm2 |",
        "| --- | --- | --- |",
        f"| kit's main deck | {fitted['kit']['start_s']:.2f} | {fitted['kit']['cost_s_per_mm2']:.2f} |",
        f"| row deck | {fitted['ours']['start_s']:.2f} | {fitted['ours']['cost_s_per_mm2']:.2f} |",
        "",
        f"- cost ratio, row deck over kit's: {'undecided, the kit cost is not positive' if ratio is None else f'{ratio:.2f}'}",
        f"- row deck below the kit's at every size: {verdict[result['goals']['below_kit_at_every_size']]}",
        f"- row deck cost at most half the kit's: {verdict[result['goals']['cost_at_most_half']]}",
    ]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def sizes_option(text):
    try:
        sizes = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: not a comma-separated list of whole numbers") from None
    if any(size < 1 for size in sizes):
        raise argparse.ArgumentTypeError(f"{text}: a size is at least 1")
    if len(set(sizes)) < 2:
        raise argparse.ArgumentTypeError(f"{text}: the fit needs at least two different sizes")
    return sizes


def parser():
    options = argparse.ArgumentParser(description="Time the row deck against the kit's main DRC deck on the routed block arrayed N by N.")
    options.add_argument("--block", type=Path, default=BLOCK, help="routed block GDS (default: %(default)s)")
    options.add_argument("--sizes", type=sizes_option, default=list(SIZES),
                         help="array sizes N, comma-separated (default: 1,2,4,8)")
    options.add_argument("--out", type=Path, default=OUT, help="output folder (default: %(default)s)")
    options.add_argument("--core", type=int, default=os.cpu_count() - 1,
                         help="core each run is pinned to (default: the last, %(default)s)")
    options.add_argument("--runs", type=int, default=RUNS, help="runs of each deck at each size (default: 3)")
    options.add_argument("--gap", type=float, default=GAP, help="least gap between copies, um (default: 20)")
    options.add_argument("--kit-drc", type=Path, default=KIT_DRC, help="kit's main DRC deck (default: %(default)s)")
    options.add_argument("--kit-command", default=KIT_COMMAND,
                         help="command of the kit's deck, with fields {kit_drc} {gds} {top} {run}")
    options.add_argument("--rows-command", default=ROWS_COMMAND,
                         help="command of the row deck, with fields {python} {gds} {top} {run}")
    return options


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.runs < 1:
        parser().error("--runs is at least 1")
    out = arguments.out
    # Remove the last table first, so that a failed run leaves none to be read.
    for name in ("scaling.md", "scaling.json"):
        (out / name).unlink(missing_ok=True)
    try:
        if not arguments.block.is_file():
            raise ScalingError(f"{arguments.block}: no block GDS")
        if arguments.kit_command == KIT_COMMAND and not arguments.kit_drc.is_file():
            raise ScalingError(f"{arguments.kit_drc}: no kit DRC deck")
        result = benchmark(arguments.block, arguments.sizes, out, arguments.core, arguments.runs, arguments.gap,
                           arguments.kit_command, arguments.rows_command, arguments.kit_drc)
    except ScalingError as error:
        print(f"scaling: {error}", file=sys.stderr)
        return 1
    table = markdown(result)
    (out / "scaling.json").write_text(json.dumps(result, indent=2) + "\n")
    (out / "scaling.md").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
