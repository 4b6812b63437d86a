"""The Liberty writer: header, cells with area, supply pins, functions, tables.

Units are the kit's: ns, pF, V, uA, pW, kohm; energies are in pJ (1 V x 1 pF).
"""

import math
from dataclasses import dataclass, field

from feral.char.tables import CONSTRAINT_SLEWS, SLEWS

TEMPLATE = "delay_template"
POWER_TEMPLATE = "energy_template"
CONSTRAINT_TEMPLATE = "constraint_template"
PASSIVE_TEMPLATE = "passive_energy_template"


class LibertyError(ValueError):
    pass


def number(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"'{value}' is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


@dataclass
class Table:
    """Values over index_1 (input slew, ns) and index_2 (load, pF, or the related pin's slew).

    A table without index_2 has one row of values over index_1.
    """
    name: str
    index_1: tuple
    index_2: tuple
    values: list
    constraint: bool = False  # index_2 is the related pin's slew

    def where(self, row, column):
        if self.index_2 is None:
            return f"slew {self.index_1[column]} ns"
        if self.constraint:
            return f"slew {self.index_1[row]} ns, related slew {self.index_2[column]} ns"
        return f"slew {self.index_1[row]} ns, load {self.index_2[column]} pF"

    def check(self):
        indexes = [("index_1", self.index_1)]
        if self.index_2 is not None:
            indexes.append(("index_2", self.index_2))
        for label, index in indexes:
            if not index:
                raise LibertyError(f"{self.name}: {label} is empty")
            for value in index:
                number(value)
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"{self.name}: {label} {list(index)} does not increase")
        if self.index_2 is None:
            columns = self.index_1
            if len(self.values) != 1:
                raise LibertyError(f"{self.name}: {len(self.values)} rows in a table of one index")
        else:
            columns = self.index_2
            if len(self.values) != len(self.index_1):
                raise LibertyError(f"{self.name}: {len(self.values)} rows for {len(self.index_1)} "
                                   f"slews")
        for row, values in enumerate(self.values):
            if len(values) != len(columns):
                across = "loads" if self.index_2 is not None and not self.constraint else "slews"
                raise LibertyError(f"{self.name}: row {row} has {len(values)} points for "
                                   f"{len(columns)} {across}")
            for column, value in enumerate(values):
                if value is None:
                    raise LibertyError(f"{self.name}: no value at {self.where(row, column)}")
                try:
                    number(value)
                except LibertyError as error:
                    raise LibertyError(f"{self.name}: at {self.where(row, column)}: "
                                       f"{error}") from None

    @classmethod
    def from_points(cls, name, index_1, index_2, points, scale=1.0, constraint=False):
        """A table from a dict (slew, load) -> value; a point left out stays None."""
        values = [[None if (slew, load) not in points else points[(slew, load)] * scale
                   for load in index_2] for slew in index_1]
        return cls(name, tuple(index_1), tuple(index_2), values, constraint)

    def at(self, row, column):
        return self.values[row][column]

    def lines(self, indent, template):
        self.check()
        pad = " " * indent
        rows = [", ".join(number(value) for value in row) for row in self.values]
        text = [f"{pad}{self.name} ({template}) {{",
                f"{pad}  index_1 (\"{', '.join(number(v) for v in self.index_1)}\");"]
        if self.index_2 is not None:
            text.append(f"{pad}  index_2 (\"{', '.join(number(v) for v in self.index_2)}\");")
        text += [f"{pad}  values ( \\"]
        endings = [", \\"] * (len(rows) - 1) + [" \\"]
        text += [f"{pad}    \"{row}\"{ending}" for row, ending in zip(rows, endings)]
        text += [f"{pad}  );", f"{pad}}}"]
        return text


@dataclass
class Timing:
    """A timing group and the internal power of its related pin. A three-state arc has the tables
    of one output edge only, and a disable arc no power."""
    related_pin: str
    sense: str
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    rise_power: Table = None
    fall_power: Table = None
    timing_type: str = "combinational"


@dataclass
class Constraint:
    """A setup or hold of an input to an edge of related_pin: index_1 the input's slew,
    index_2 the related pin's."""
    related_pin: str
    timing_type: str
    rise_constraint: Table
    fall_constraint: Table


@dataclass
class Passive:
    """Energy of an input's edges that change no output, over the input's slew."""
    when: str
    rise_power: Table
    fall_power: Table


@dataclass
class Capacitance:
    """A pin's capacitance (pF) for each edge, with its range over the points measured."""
    rise: float
    fall: float
    rise_range: tuple
    fall_range: tuple

    @property
    def mean(self):
        return (self.rise + self.fall) / 2

    def lines(self, pad):
        return [f"{pad}capacitance : {number(self.mean)};",
                f"{pad}rise_capacitance : {number(self.rise)};",
                f"{pad}rise_capacitance_range ({number(self.rise_range[0])}, "
                f"{number(self.rise_range[1])});",
                f"{pad}fall_capacitance : {number(self.fall)};",
                f"{pad}fall_capacitance_range ({number(self.fall_range[0])}, "
                f"{number(self.fall_range[1])});"]


@dataclass
class Output:
    """An output pin; a three-state one floats while three_state is true and has the
    capacitance that it shows to its net then."""
    name: str
    function: str
    max_capacitance: float
    min_capacitance: float
    timings: list = field(default_factory=list)
    three_state: str = None
    capacitance: Capacitance = None


@dataclass
class Input:
    name: str
    rise_capacitance: float
    fall_capacitance: float
    rise_range: tuple
    fall_range: tuple
    clock: bool = False
    constraints: list = field(default_factory=list)
    passive: list = field(default_factory=list)
    min_pulse_width_low: float = None
    min_pulse_width_high: float = None

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class Cell:
    name: str
    area: float
    supplies: tuple = ("VDD", "VSS")
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)  # (when, pW)
    attributes: dict = field(default_factory=dict)
    latch: tuple = None  # (enable, data_in)


def _cell_lines(cell):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    lines += [f"    {key} : {value};" for key, value in cell.attributes.items()]
    if cell.leakage:
        mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"    cell_leakage_power : {number(mean)};")
        for when, value in cell.leakage:
            lines += ["    leakage_power () {", f"      value : {number(value)};",
                      f"      when : \"{when}\";", "    }"]
    for supply in cell.supplies:
        kind = "primary_power" if supply == "VDD" else "primary_ground"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};",
                  f"      pg_type : {kind};", "    }"]
    if cell.latch:
        enable, data_in = cell.latch
        lines += ['    latch ("IQ", "IQN") {', f'      enable : "{enable}";',
                  f'      data_in : "{data_in}";', "    }"]
    for pin in cell.outputs:
        lines += [f"    pin ({pin.name}) {{", "      direction : output;",
                  f"      function : \"{pin.function}\";"]
        if pin.three_state:
            lines.append(f"      three_state : \"{pin.three_state}\";")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin.capacitance:
            lines += pin.capacitance.lines(" " * 6)
        lines += [f"      min_capacitance : {number(pin.min_capacitance)};",
                  f"      max_capacitance : {number(pin.max_capacitance)};"]
        for timing in pin.timings:
            lines += ["      timing () {", f"        related_pin : \"{timing.related_pin}\";",
                      f"        timing_sense : {timing.sense};",
                      f"        timing_type : {timing.timing_type};"]
            delays = [table for table in (timing.cell_rise, timing.rise_transition,
                                          timing.cell_fall, timing.fall_transition) if table]
            if not delays:
                raise LibertyError(f"{cell.name} {pin.name}: the timing from "
                                   f"{timing.related_pin} has no table")
            for table in delays:
                lines += table.lines(8, TEMPLATE)
            lines.append("      }")
            powers = [table for table in (timing.rise_power, timing.fall_power) if table]
            if powers:
                lines += ["      internal_power () {",
                          f"        related_pin : \"{timing.related_pin}\";"]
                for table in powers:
                    lines += table.lines(8, POWER_TEMPLATE)
                lines.append("      }")
        lines.append("    }")
    for pin in cell.inputs:
        lines += [f"    pin ({pin.name}) {{", "      direction : input;"]
        if pin.clock:
            lines.append("      clock : true;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_transition : {number(SLEWS[-1])};"]
        lines += Capacitance(pin.rise_capacitance, pin.fall_capacitance, pin.rise_range,
                             pin.fall_range).lines(" " * 6)
        for name in ("min_pulse_width_low", "min_pulse_width_high"):
            if getattr(pin, name) is not None:
                lines.append(f"      {name} : {number(getattr(pin, name))};")
        for constraint in pin.constraints:
            lines += ["      timing () {", f"        related_pin : \"{constraint.related_pin}\";",
                      f"        timing_type : {constraint.timing_type};"]
            lines += constraint.rise_constraint.lines(8, CONSTRAINT_TEMPLATE)
            lines += constraint.fall_constraint.lines(8, CONSTRAINT_TEMPLATE)
            lines.append("      }")
        for passive in pin.passive:
            lines.append("      internal_power () {")
            if passive.when:
                lines.append(f"        when : \"{passive.when}\";")
            lines += passive.rise_power.lines(8, PASSIVE_TEMPLATE)
            lines += passive.fall_power.lines(8, PASSIVE_TEMPLATE)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(name, corner, cells, header):
    """The whole Liberty file as text."""
    if not cells:
        raise LibertyError(f"{name}: no cells")
    slews = ", ".join(number(value) for value in SLEWS)
    constraint_slews = ", ".join(number(value) for value in CONSTRAINT_SLEWS)
    lines = [f"/* {line} */" for line in header] + [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.002;",
        "  default_input_pin_cap : 0.002;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(SLEWS[-1])};",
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
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{slews}\");",
        "    index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{slews}\");",
        "    index_2 (\"0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3\");",
        "  }",
        f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 (\"{constraint_slews}\");",
        f"    index_2 (\"{constraint_slews}\");",
        "  }",
        f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 (\"{slews}\");",
        "  }",
    ]
    for cell in cells:
        lines += _cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
