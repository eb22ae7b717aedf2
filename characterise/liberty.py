from dataclasses import dataclass, field
from statistics import mean

from characterise.tables import TEMPLATE, slowest

POWER_TEMPLATE = "POWER_7x7ds1"


def number(value):
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def index_text(values):
    return ", ".join(number(value) for value in values)


@dataclass
class ArcTables:
    """Tables of one arc under one side state, keyed by output edge."""
    delay: dict
    slew: dict
    energy: dict

    @classmethod
    def empty(cls, rows, columns):
        def grid():
            return {edge: [[None] * columns for _ in range(rows)] for edge in (True, False)}
        return cls(grid(), grid(), grid())

    def put(self, output_rising, row, column, delay, slew, energy):
        self.delay[output_rising][row][column] = delay
        self.slew[output_rising][row][column] = slew
        self.energy[output_rising][row][column] = energy


@dataclass
class Arc:
    related: str
    sense: str
    states: dict


@dataclass
class InputPin:
    name: str
    rise: list
    fall: list


@dataclass
class OutputPin:
    name: str
    function: str
    arcs: list = field(default_factory=list)


@dataclass
class CellData:
    name: str
    area: float
    role: str
    leakage: list
    inputs: list = field(default_factory=list)
    output: OutputPin = None


@dataclass
class Library:
    name: str
    corner: object
    slews: list
    loads: list
    cells: list = field(default_factory=list)


def condition(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))


def table(lines, indent, kind, template, slews, loads, values):
    pad = " " * indent
    lines.append(f"{pad}{kind} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{index_text(slews)}");')
    lines.append(f'{pad}  index_2 ("{index_text(loads)}");')
    rows = [f'{pad}    "{index_text(row)}"' for row in values]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def timing(lines, library, arc, when, delay, slew):
    lines.append("      timing () {")
    lines.append(f'        related_pin : "{arc.related}";')
    lines.append(f"        timing_sense : {arc.sense};")
    lines.append("        timing_type : combinational;")
    if when:
        lines.append(f'        when : "{when}";')
        lines.append(f'        sdf_cond : "{when}";')
    for output_rising in (True, False):
        edge = "rise" if output_rising else "fall"
        table(lines, 8, f"cell_{edge}", TEMPLATE, library.slews, library.loads, delay[output_rising])
        table(lines, 8, f"{edge}_transition", TEMPLATE, library.slews, library.loads, slew[output_rising])
    lines.append("      }")


def write_cell(lines, library, cell):
    lines.append(f"  cell ({cell.name}) {{")
    lines.append(f"    area : {number(cell.area)};")
    powers = [power for _, power in cell.leakage]
    lines.append(f"    cell_leakage_power : {number(mean(powers))};")
    if cell.role:
        lines.append("    dont_touch : true;")
        lines.append("    dont_use : true;")
    if cell.role == "filler":
        lines.append("    is_filler_cell : true;")
    if cell.role == "decap":
        lines.append("    is_decap_cell : true;")
    if len(cell.leakage) > 1:
        for state, power in cell.leakage:
            lines.append("    leakage_power () {")
            lines.append(f"      value : {number(power)};")
            lines.append(f'      when : "{condition(state)}";')
            lines.append("    }")
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines.append(f"    pg_pin ({supply}) {{")
        lines.append(f"      pg_type : {kind};")
        lines.append(f"      voltage_name : {supply};")
        lines.append("    }")
    if cell.output:
        write_output(lines, library, cell.output)
    for pin in cell.inputs:
        capacitances = pin.rise + pin.fall
        lines.append(f"    pin ({pin.name}) {{")
        lines.append('      direction : "input";')
        lines.append("      related_power_pin : VDD;")
        lines.append("      related_ground_pin : VSS;")
        lines.append(f"      max_transition : {number(library.slews[-1])};")
        lines.append(f"      capacitance : {number(mean(capacitances))};")
        lines.append(f"      rise_capacitance : {number(mean(pin.rise))};")
        lines.append(f"      rise_capacitance_range ({number(min(pin.rise))}, {number(max(pin.rise))});")
        lines.append(f"      fall_capacitance : {number(mean(pin.fall))};")
        lines.append(f"      fall_capacitance_range ({number(min(pin.fall))}, {number(max(pin.fall))});")
        lines.append("    }")
    lines.append("  }")


def write_output(lines, library, output):
    lines.append(f"    pin ({output.name}) {{")
    lines.append('      direction : "output";')
    lines.append(f'      function : "{output.function}";')
    lines.append("      related_power_pin : VDD;")
    lines.append("      related_ground_pin : VSS;")
    if output.arcs:
        lines.append(f"      max_capacitance : {number(library.loads[-1])};")
    for arc in output.arcs:
        # Without a condition, the arc holds the slowest side state at every entry.
        delay, slew = {}, {}
        for edge in (True, False):
            delay[edge], slew[edge], _ = slowest(
                {name: (tables.delay[edge], tables.slew[edge]) for name, tables in arc.states.items()})
        timing(lines, library, arc, "", delay, slew)
        if len(arc.states) > 1:
            for name, tables in arc.states.items():
                timing(lines, library, arc, name, tables.delay, tables.slew)
    for arc in output.arcs:
        for name, tables in arc.states.items():
            lines.append("      internal_power () {")
            lines.append(f'        related_pin : "{arc.related}";')
            if len(arc.states) > 1:
                lines.append(f'        when : "{name}";')
            for output_rising in (True, False):
                edge = "rise" if output_rising else "fall"
                table(lines, 8, f"{edge}_power", POWER_TEMPLATE, library.slews, library.loads,
                      tables.energy[output_rising])
            lines.append("      }")
    lines.append("    }")


def write(library):
    corner = library.corner
    lines = [f"library ({library.name}) {{",
             '  comment : "Written by characterise/run.py from ngspice runs on the extracted netlists; do not edit.";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             f"  default_max_transition : {number(library.slews[-1])};",
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  voltage_map (VDD, {number(corner.vdd)});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({library.name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {library.name};",
             f"  lu_table_template ({TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{index_text(library.slews)}");',
             f'    index_2 ("{index_text(library.loads)}");',
             "  }",
             f"  power_lut_template ({POWER_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{index_text(library.slews)}");',
             f'    index_2 ("{index_text(library.loads)}");',
             "  }"]
    for cell in library.cells:
        write_cell(lines, library, cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
