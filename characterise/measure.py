from dataclasses import dataclass
from pathlib import Path

LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
# An output that ends farther than this share of the swing from its rail has
# not settled, and the window is too short.
SETTLED = 0.02


class MeasureError(Exception):
    pass


@dataclass
class Waveform:
    source: Path
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulation output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
        if len(values) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(names) + 1}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    columns = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names, start=1):
        columns[name] = [row[index] for row in rows]
    return Waveform(path, columns)


def crossing(wave, name, level, rising, after=0.0):
    """Last time the signal crosses level in the given direction after a time."""
    times, values = wave["time"], wave[name]
    found = None
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            share = (level - before) / (now - before)
            found = times[index - 1] + share * (times[index] - times[index - 1])
    if found is None:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{wave.source}: {name} never crosses {level:.4g} V {direction}")
    return found


def integral(wave, name, start=None, end=None):
    """Trapezoidal integral of a column over time."""
    times, values = wave["time"], wave[name]
    total = 0.0
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if start is not None and right <= start or end is not None and left >= end:
            continue
        total += 0.5 * (values[index - 1] + values[index]) * (right - left)
    return total


@dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    charge: float


def measure_edge(wave, vdd, input_rising, output_rising, load, source_in="i_in", supply="i_vdd"):
    """Delay, output slew, internal energy and input charge of one transient.

    Delay and slew in s, energy in J, charge in C. The energy is that drawn
    from the supply less leakage, and less the load's C V^2 where the supply
    charges the load (a rising output).
    """
    start = crossing(wave, "v_in", MIDDLE * vdd, input_rising)
    out = crossing(wave, "v_out", MIDDLE * vdd, output_rising)
    end = wave["v_out"][-1]
    target = vdd if output_rising else 0.0
    if abs(end - target) > SETTLED * vdd:
        raise MeasureError(f"{wave.source}: output ends at {end:.4g} V, not settled at {target:g} V")
    if output_rising:
        slew = crossing(wave, "v_out", HIGH * vdd, True) - crossing(wave, "v_out", LOW * vdd, True)
    else:
        slew = crossing(wave, "v_out", LOW * vdd, False) - crossing(wave, "v_out", HIGH * vdd, False)
    times, current = wave["time"], wave[supply]
    # Leakage before and after the edge, taken from the first and last points.
    leakage = -vdd * (current[0] * (start - times[0]) + current[-1] * (times[-1] - start))
    energy = -vdd * integral(wave, supply) - leakage
    if output_rising:
        energy -= load * vdd * vdd
    charge = -integral(wave, source_in)
    return Edge(delay=out - start, slew=slew, energy=energy, charge=charge)
