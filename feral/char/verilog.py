"""verilog/NAME.v: the hand-written model with specify delays from the typical Liberty."""

import re

from feral.char import tables
from feral.char.liberty import number

# Every specify delay is the table entry at the kit grid's second slew and second load.
ENTRY = (1, 1)


class VerilogError(ValueError):
    pass


def entry(table, max_capacitance):
    """Row and column of the stated entry: grid slew ENTRY[0] and grid load ENTRY[1]."""
    slew = tables.SLEWS[ENTRY[0]]
    load = tables.loads(max_capacitance)[ENTRY[1]]
    if slew not in table.index_1 or load not in table.index_2:
        raise VerilogError(f"{table.name}: no entry at slew {slew} ns and load {load} pF")
    return table.index_1.index(slew), table.index_2.index(load)


def constraint_entry(table):
    """Row and column of a constraint table's stated entry: both slews at grid slew ENTRY[0]."""
    slew = tables.SLEWS[ENTRY[0]]
    if slew not in table.index_1 or slew not in table.index_2:
        raise VerilogError(f"{table.name}: no entry at slews {slew} ns")
    return table.index_1.index(slew), table.index_2.index(slew)


EDGES = {"rising": "posedge", "falling": "negedge"}


def path(cell, pin, timing):
    """The path of one output timing: a plain path, or an edge path from the latch's data."""
    if timing.timing_type == "combinational":
        return f"({timing.related_pin} => {pin.name})"
    kind = timing.timing_type.removesuffix("_edge")
    if kind not in EDGES or not cell.latch:
        raise VerilogError(f"{cell.name} {pin.name}: no Verilog path for a {timing.timing_type} "
                           f"timing")
    polarity = {"IQ": "+:", "IQN": "-:"}.get(pin.function)
    if polarity is None:
        raise VerilogError(f"{cell.name} {pin.name}: function {pin.function} is not the latch's "
                           f"state")
    return f"({EDGES[kind]} {timing.related_pin} => ({pin.name} {polarity} {cell.latch[1]}))"


def limits(cell):
    """$setup, $hold and $width lines of a cell's inputs."""
    lines = []
    for pin in cell.inputs:
        for constraint in pin.constraints:
            check, _, edge = constraint.timing_type.partition("_")
            if check not in ("setup", "hold") or edge not in EDGES:
                raise VerilogError(f"{cell.name} {pin.name}: no Verilog check for a "
                                   f"{constraint.timing_type} constraint")
            reference = f"{EDGES[edge]} {constraint.related_pin}"
            for table, data_edge in ((constraint.rise_constraint, "rising"),
                                     (constraint.fall_constraint, "falling")):
                row, column = constraint_entry(table)
                data = f"{EDGES[data_edge]} {pin.name}"
                events = (data, reference) if check == "setup" else (reference, data)
                lines.append(f"    // {check} of {pin.name} {data_edge} to "
                             f"{constraint.related_pin} {edge}: {table.name} at both slews "
                             f"{number(table.index_1[row])} ns")
                lines.append(f"    ${check}({events[0]}, {events[1]}, "
                             f"{number(table.at(row, column))});")
        for name, edge in (("min_pulse_width_low", "negedge"), ("min_pulse_width_high", "posedge")):
            width = getattr(pin, name)
            if width is not None:
                lines.append(f"    // {name} of {pin.name}")
                lines.append(f"    $width({edge} {pin.name}, {number(width)});")
    return lines


def three_state_path(cell, pin, related):
    """The path into a three-state output: an edge path from the latch's enable, else a plain
    one. The output falls as data_in rises."""
    if cell.latch and related == cell.latch[0].lstrip("!"):
        edge = "negedge" if cell.latch[0].startswith("!") else "posedge"
        return f"({edge} {related} => ({pin.name} -: {cell.latch[1]}))"
    return f"({related} => {pin.name})"


def three_state_paths(cell, pin):
    """One path of six delays for each input that turns a three-state output on and off: 0 to z
    from the disable timing's cell_rise, z to 0 from the enable timing's cell_fall, and 0 for the
    four transitions that the output never makes."""
    lines = []
    kinds = ("three_state_enable", "three_state_disable")
    related = list(dict.fromkeys(timing.related_pin for timing in pin.timings))
    for name in related:
        timings = [timing for timing in pin.timings if timing.related_pin == name]
        found = {timing.timing_type: timing for timing in timings}
        if len(timings) != 2 or sorted(found) != sorted(kinds):
            raise VerilogError(f"{cell.name} {pin.name}: {name} needs one three_state_enable and "
                               f"one three_state_disable timing")
        on, off = found["three_state_enable"].cell_fall, found["three_state_disable"].cell_rise
        if not on or not off:
            raise VerilogError(f"{cell.name} {pin.name}: {name}'s three-state timings have no "
                               f"cell_fall and cell_rise")
        row, column = entry(on, pin.max_capacitance)
        if entry(off, pin.max_capacitance) != (row, column):
            raise VerilogError(f"{cell.name} {pin.name}: the enable and disable tables of {name} "
                               f"have different indexes")
        lines.append(f"    // {name} to {pin.name}: three_state_disable cell_rise (0 to z) and "
                     f"three_state_enable cell_fall (z to 0) at input slew "
                     f"{number(on.index_1[row])} ns, load {number(on.index_2[column])} pF")
        delays = (0, 0, off.at(row, column), 0, 0, on.at(row, column))
        lines.append(f"    {three_state_path(cell, pin, name)} = "
                     f"({', '.join(number(value) for value in delays)});")
    return lines


def specify(cell):
    """The specify block of a Liberty cell (feral.char.liberty.Cell), or [] without arcs."""
    paths = []
    for pin in cell.outputs:
        if pin.three_state:
            paths += three_state_paths(cell, pin)
            continue
        for timing in pin.timings:
            rise, fall = timing.cell_rise, timing.cell_fall
            row, column = entry(rise, pin.max_capacitance)
            if entry(fall, pin.max_capacitance) != (row, column):
                raise VerilogError(f"{cell.name} {pin.name}: cell_rise and cell_fall have "
                                   f"different indexes")
            paths.append(
                f"    // {timing.related_pin} to {pin.name}: cell_rise and cell_fall at input slew "
                f"{number(rise.index_1[row])} ns, load {number(rise.index_2[column])} pF")
            paths.append(f"    {path(cell, pin, timing)} = "
                          f"({number(rise.at(row, column))}, {number(fall.at(row, column))});")
    checks = limits(cell)
    if not paths and not checks:
        return []
    return ["  specify", *paths, *checks, "  endspecify"]


def with_delays(model, cell, source, liberty_name):
    """The model text with a header and the specify block before its endmodule."""
    modules = re.findall(r"^\s*module\s+(\w+)", model, re.MULTILINE)
    if modules != [cell.name]:
        raise VerilogError(f"{source}: holds modules {modules}, not one module {cell.name}")
    ends = [match.start() for match in re.finditer(r"^\s*endmodule\b", model, re.MULTILINE)]
    if len(ends) != 1:
        raise VerilogError(f"{source}: {len(ends)} endmodule lines, not one")
    if re.search(r"^\s*specify\b", model, re.MULTILINE):
        raise VerilogError(f"{source}: the hand-written model already has a specify block")
    block = specify(cell)
    header = [f"// Generated by make char (feral/char/verilog.py) from {source} and {liberty_name};",
              "// do not edit. Each specify delay is a table entry of that typical Liberty file."]
    body = model[:ends[0]] + ("\n".join(block) + "\n" if block else "") + model[ends[0]:]
    return "\n".join(header) + "\n" + body
