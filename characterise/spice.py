import re
import subprocess
from pathlib import Path

from characterise.corners import model_lines, spiceinit

# Solver settings and input edge of signoff's own arc decks: a straight ramp
# from rail to rail whose 20% to 80% time is the index slew.
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
RAMP_PER_SLEW = 1 / 0.6
START = 50e-12
# Settling allowance after the input edge: fixed, per load and per ramp.
SETTLE_FIXED = 1.5e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12
SETTLE_PER_RAMP = 2.0
# Stop each transient at this many time points (ngspice's stop after), far
# above the few hundred that an edge takes. A .option delmin is no bound here:
# ngspice 45 resets the least step of each transient to 1e-11 of its largest.
TIME_POINTS = 10000
CAPACITANCE_HZ = 1e6
FAILED = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|no such|condition met: stop"
                    r"|simulation\(s\) aborted|simulation interrupted|timestep too small", re.IGNORECASE)


class SpiceError(Exception):
    pass


def ramp(slew):
    return slew * RAMP_PER_SLEW


def window(slew, load):
    """Stop time of a transient with one input edge."""
    edge = ramp(slew)
    return START + edge + SETTLE_FIXED + SETTLE_PER_FARAD * load + SETTLE_PER_RAMP * edge


def pwl(rising, slew, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [0, low, START, low, START + ramp(slew), high, 1000, high]


def pwl_text(points):
    return " ".join(f"{value:.9g}" for value in points)


def instance(cell):
    return f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}"


def header(title, corner, netlist, root=None):
    return [f"* {title}", *model_lines(corner, root), f'.include "{Path(netlist).resolve()}"']


def edge_deck(cell, corner, netlist, pin, state, slew, loads, output, stem, root=None):
    """Both edges of pin at one input slew, stepped through the loads.

    Returns the deck and the list of (file, input rising, load) it writes.
    """
    vdd = corner.vdd
    lines = header(f"{cell.name} {pin} slew {slew:g} at {corner.name}", corner, netlist, root)
    lines += [instance(cell), f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl_text(pwl(True, slew, vdd))})")
    for name, level in sorted(state.items()):
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}")
    lines.append(f"cload {output.lower()} 0 {loads[0]:g}")
    lines += [OPTIONS, ".control", "set wr_singlescale"]
    probes = [f"v({pin.lower()})", f"v({output.lower()})", f"i(v{pin.lower()})", "i(vvdd)"]
    lines.append("save " + " ".join(dict.fromkeys(probes)))
    runs = []
    for load in loads:
        for rising in (True, False):
            stop = window(slew, load)
            step = 10e-12 + 0.01 * ramp(slew)
            name = f"{stem}.{len(runs)}.txt"
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl_text(pwl(rising, slew, vdd))} ]")
            lines.append(f"alter cload = {load:g}")
            lines.append(f"tran {step:.6g} {stop:.6g} 0 {10 * step:.6g}")
            lines.append(f"wrdata {name} {' '.join(probes)}")
            lines.append("destroy all")
            runs.append((name, rising, load))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def capacitance_deck(cell, corner, netlist, pin, points, root=None):
    """Small-signal capacitance of a pin that only loads its net, at points from 0 V to vdd.

    A transient ramp on the kit's dantenna model slows to steps of under a
    femtosecond half a nanosecond in, so the charge over the swing is the
    integral of these capacitances over the bias instead.
    """
    vdd = corner.vdd
    lines = header(f"{cell.name} {pin} capacitance at {corner.name}", corner, netlist, root)
    lines += [instance(cell), f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
              f"v{pin.lower()} {pin.lower()} 0 dc 0 ac 1", ".control"]
    for index in range(points):
        bias = vdd * index / (points - 1)
        lines += [f"alter @v{pin.lower()}[dc] = {bias:.6g}", f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"let capacitance{index} = -imag(i(v{pin.lower()})) / (2 * pi * {CAPACITANCE_HZ:g})",
                  f"print capacitance{index}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist, states, root=None):
    """Static power of each input state, every state its own copy of the cell."""
    vdd = corner.vdd
    lines = header(f"{cell.name} leakage at {corner.name}", corner, netlist, root)
    sources = ["vdd", "vss"] + [pin.lower() for pin in cell.inputs]
    for index, state in enumerate(states):
        lines += [f".subckt state{index}", instance(cell), f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
        for pin in cell.inputs:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd * state[pin]:g}")
        lines += [".ends", f"x{index} state{index}"]
    lines += [".option klu abstol=1e-15 vntol=1e-7 itl1=1000", ".control", "op"]
    for index, state in enumerate(states):
        levels = {"vdd": vdd, "vss": 0.0, **{pin.lower(): vdd * state[pin] for pin in cell.inputs}}
        terms = " ".join(f"- ({levels[s]:g}) * i(v.x{index}.v{s})" for s in sources)
        lines.append(f"let power{index} = {terms}")
        lines.append(f"print power{index}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name, root=None, points=TIME_POINTS):
    """Run one ngspice deck in its own folder, with one thread.

    ngspice stops a transient of the deck when it reaches points time points,
    and the deck fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    path = folder / f"{name}.sp"
    lines = deck.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise SpiceError(f"{path}: deck needs one .control section to bound its analyses")
    lines.insert(controls[0] + 1, f"stop after {points}")
    path.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    output = result.stdout + result.stderr
    log.write_text(output)
    said = dict.fromkeys(" ".join(line.split()) for line in output.splitlines() if FAILED.search(line))
    if said:
        raise SpiceError(f"{path}: ngspice says {', '.join(map(repr, said))}, see {log}")
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit {result.returncode}, see {log}")
    return result.stdout


def printed(text, source):
    """Values that ngspice printed as name = number."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{source}: cannot read {line.strip()!r}")
    return values
