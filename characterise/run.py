import argparse
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from characterise import liberty
from characterise.cells import CellError, load_cells, sense, side_states
from characterise.corners import CornerError, load_corners
from characterise.measure import MeasureError, measure_edge, read_wrdata
from characterise.spice import SpiceError, capacitance_deck, edge_deck, leakage_deck, printed, run
from characterise.tables import kit_index
from pinch_check.rows import KitError, pdk_root

WAVE_NAMES = ["v_in", "v_out", "i_in", "i_vdd"]
# Bias points from 0 V to vdd for the capacitance of a pin without an arc.
CAPACITANCE_POINTS = 13
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


class CharacteriseError(Exception):
    pass


def workers():
    """One ngspice process for each core this process may use."""
    return len(os.sched_getaffinity(0))


def lef_area(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no LEF")
    match = re.search(rf"MACRO\s+{name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if match is None:
        raise CharacteriseError(f"{path}: no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


@dataclass
class Job:
    cell: object
    pin: str
    state: dict
    slew_index: int
    slew: float
    loads: list
    folder: Path
    stem: str
    deck: str = ""
    runs: list = field(default_factory=list)


def edge_jobs(cell, corner, netlist, slews, loads, folder, root):
    """One job for each input, side state and input slew; each steps the loads."""
    jobs = []
    for pin in cell.inputs:
        for number, state in enumerate(side_states(cell, pin)):
            for index, slew in enumerate(slews):
                stem = f"{pin}{number}s{index}"
                job = Job(cell, pin, state, index, slew, loads, Path(folder) / stem, stem)
                job.deck, job.runs = edge_deck(cell, corner, netlist, pin, state, slew / NS,
                                               [load / PF for load in loads], cell.output, stem, root)
                jobs.append(job)
    return jobs


def load_capacitance(values, vdd, source):
    """Charge over the swing, from the capacitance at evenly spaced biases."""
    try:
        capacitances = [values[f"capacitance{index}"] for index in range(CAPACITANCE_POINTS)]
    except KeyError as error:
        raise CharacteriseError(f"{source}: no {error.args[0]}")
    step = vdd / (CAPACITANCE_POINTS - 1)
    charge = sum(0.5 * (a + b) * step for a, b in zip(capacitances, capacitances[1:]))
    return charge / vdd


def run_job(job, root):
    run(job.deck, job.folder, job.stem, root)
    return job


def measure_job(job, corner):
    """Measured figures of every transient of a job, keyed by (input rising, load)."""
    results = {}
    for name, rising, load in job.runs:
        wave = read_wrdata(job.folder / name, WAVE_NAMES)
        before = job.cell.value({**job.state, job.pin: 0 if rising else 1})
        after = job.cell.value({**job.state, job.pin: 1 if rising else 0})
        results[(rising, load)] = measure_edge(wave, corner.vdd, rising, after > before, load)
    return results


def characterise_corner(corner, cells, netlists, lefs, out, folder, root, pool):
    slews, loads = kit_index(root, corner)
    library = liberty.Library(name=Path(out).stem, corner=corner, slews=slews, loads=loads)
    jobs, leakage_decks = [], []
    for cell in cells:
        netlist = Path(netlists) / f"{cell.name}.spice"
        cell_folder = Path(folder) / corner.name / cell.name
        if cell.logic:
            jobs += edge_jobs(cell, corner, netlist, slews, loads, cell_folder, root)
        states = [dict(zip(cell.inputs, levels))
                  for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
        leakage_decks.append((cell, states, leakage_deck(cell, corner, netlist, states, root), cell_folder))
    leakage_runs = [pool.submit(run, deck, cell_folder / "leakage", "leakage", root)
                    for cell, states, deck, cell_folder in leakage_decks]
    capacitance_runs = {}
    for cell in cells:
        if cell.logic:
            continue
        netlist = Path(netlists) / f"{cell.name}.spice"
        for pin in cell.inputs:
            deck = capacitance_deck(cell, corner, netlist, pin, CAPACITANCE_POINTS, root)
            folder_pin = Path(folder) / corner.name / cell.name / f"{pin}capacitance"
            future = pool.submit(run, deck, folder_pin, "capacitance", root)
            capacitance_runs[(cell.name, pin)] = (folder_pin, future)
    edge_runs = [pool.submit(run_job, job, root) for job in jobs]
    leakages = {}
    for (cell, states, deck, cell_folder), future in zip(leakage_decks, leakage_runs):
        values = printed(future.result(), cell_folder / "leakage" / "leakage.sp")
        powers = []
        for index, state in enumerate(states):
            key = f"power{index}"
            if key not in values:
                raise CharacteriseError(f"{cell_folder / 'leakage' / 'leakage.log'}: no {key}")
            powers.append((state, values[key] * PW))
        leakages[cell.name] = powers
    measured = {}
    for future in edge_runs:
        job = future.result()
        key = (job.cell.name, job.pin, liberty.condition(job.state), job.slew_index)
        measured[key] = (job, measure_job(job, corner))

    for cell in cells:
        entry = liberty.CellData(name=cell.name, area=lef_area(Path(lefs) / f"{cell.name}.lef", cell.name),
                                 role=cell.role, leakage=leakages[cell.name])
        for pin in cell.inputs:
            if not cell.logic:
                folder_pin, future = capacitance_runs[(cell.name, pin)]
                source = folder_pin / "capacitance.sp"
                value = load_capacitance(printed(future.result(), source), corner.vdd, source) * PF
                entry.inputs.append(liberty.InputPin(pin, rise=[value], fall=[value]))
                continue
            charges = {True: [], False: []}
            for key, (job, results) in measured.items():
                if key[0] != cell.name or key[1] != pin:
                    continue
                for (rising, load), edge in results.items():
                    charges[rising].append(abs(edge.charge) / corner.vdd * PF)
            entry.inputs.append(liberty.InputPin(pin, rise=charges[True], fall=charges[False]))
        if cell.output:
            output = liberty.OutputPin(cell.output, cell.function)
            for pin in cell.inputs:
                states = side_states(cell, pin)
                arcs = {}
                for state in states:
                    tables = liberty.ArcTables.empty(len(slews), len(loads))
                    for index in range(len(slews)):
                        job, results = measured[(cell.name, pin, liberty.condition(state), index)]
                        for column, load in enumerate(loads):
                            for rising in (True, False):
                                edge = results[(rising, load / PF)]
                                after = cell.value({**state, pin: 1 if rising else 0})
                                before = cell.value({**state, pin: 0 if rising else 1})
                                tables.put(after > before, index, column, edge.delay * NS, edge.slew * NS,
                                           edge.energy * PJ)
                    arcs[liberty.condition(state)] = tables
                output.arcs.append(liberty.Arc(pin, sense(cell, pin), arcs))
            entry.output = output
        library.cells.append(entry)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the row cells at each corner.")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--out", default="build/lib", help="folder for pinch_CORNER.lib")
    parser.add_argument("--runs", default="build/characterise", help="folder for the ngspice runs")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--cell", action="append", help="only these cells")
    arguments = parser.parse_args(argv)
    try:
        root = pdk_root()
        corners = [c for c in load_corners() if not arguments.corner or c.name in arguments.corner]
        if not corners:
            raise CharacteriseError(f"no corner named {', '.join(arguments.corner)}")
        cells = load_cells(arguments.netlists, only=arguments.cell)
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            for corner in corners:
                start = time.monotonic()
                out = Path(arguments.out) / f"pinch_{corner.name}.lib"
                library = characterise_corner(corner, cells, arguments.netlists, arguments.lef, out,
                                              arguments.runs, root, pool)
                out.write_text(liberty.write(library))
                runs = len(list(Path(arguments.runs, corner.name).glob("*/*/*.sp")))
                print(f"characterise: {corner.name}: {runs} ngspice processes on {workers()} cores,"
                      f" {time.monotonic() - start:.1f} s")
    except (CharacteriseError, CellError, CornerError, KitError, MeasureError, SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
