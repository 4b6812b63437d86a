"""make char: Liberty of every cell at one corner from its extracted netlist."""

import argparse
import itertools
import os
import re
import resource
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from feral import schematic
from feral.cells import CELLS
from feral.char import bench as benches
from feral.char import latch as latches
from feral.char import grid, liberty, logic, tables, verilog
from feral.char import tristate
from feral.char.bench import Step
from feral.char.cells import FUNCTIONS, KEPT_LINES, LATCHES, PHYSICAL, SETTLE_NS, UNREAD
from feral.char.corners import CORNERS
from feral.char.ngspice import SimulationError, run

ROOT = Path(__file__).resolve().parents[2]
# Sweep of the max_capacitance search (pF): doubling from 0.0025 pF.
SEARCH_LOADS = tuple(0.02 * 2 ** step for step in range(-3, 10))
# Where the search is made: the slowest input slew of the tables, or the fastest for an output
# that an input drives through a write device, whose edge follows a slow input at any load.
SEARCH_SLEW = tables.SLEWS[-1]
PASSED_SEARCH_SLEW = tables.SLEWS[0]
# A pull-down's fall ends as an RC discharge, within 2% of 0 V less than two of its slews past its
# 20% point, so a three-state point's window lasts this many slews past the input's ramp.
PULL_DOWN_SLEWS = 3
# The table entry that input capacitances are stated at, as the Verilog delays are.
CAPACITANCE_ENTRY = verilog.ENTRY


# A point's step may exceed what its measured edge allows by this share before it is run again.
STEP_SLACK = 0.05
# The kinds of run in make char's profile, by the start of their folders' names.
KINDS = (("arc_", "arc grids"), ("setup_", "constraint searches"),
         ("hold_", "constraint searches"), ("pulse", "pulse width"),
         ("max_capacitance", "max_capacitance"), ("leakage", "leakage"),
         ("capacitance_", "three-state capacitance"), ("disable_", "three-state disables"),
         ("passive", "edges that change no output"), ("unread", "inputs that reach no output"))


class CharError(RuntimeError):
    pass


def run_kind(folder):
    for start, kind in KINDS:
        if folder.startswith(start):
            return kind
    raise CharError(f"run folder {folder}: no kind of run starts so")


def clamp(value, low, high):
    return max(low, min(high, value))


def search_hold(slew, load):
    return 2.0 + 2 * benches.ramp_ns(slew) + 60.0 * load


def passed_search_hold(slew, load):
    """A write device's output ends its edge through the feedback, far slower than a driven one."""
    return 2.0 + 2 * benches.ramp_ns(slew) + 300.0 * load


def search_step(slew, load):
    return clamp((benches.ramp_ns(slew) + 8.0 * load) / 25, 0.001, 1.0)


def grid_timing(max_capacitance, ramps_after=2, slews_after=8):
    """Window and step of a table point, from the output's slew at max_capacitance.

    The window runs ramps_after input ramps past the ramp's end, and slews_after of the output's
    own slews more as the load grows.
    """
    def expected(load):
        return tables.SLEWS[-1] * load / max_capacitance

    def hold(slew, load):
        return 1.0 + ramps_after * benches.ramp_ns(slew) + slews_after * expected(load)

    def step(slew, load):
        return clamp(min(benches.ramp_ns(slew), expected(load) + 0.01) / 25, 0.001, 0.02)

    return hold, step


def names_by_point(names):
    """{point number: its figures' names}, from names ending in _K or _K_EDGE."""
    found = {}
    for name in names:
        match = re.search(r"_(\d+)(?:_\d+)?$", name)
        if not match:
            raise CharError(f"figure {name} names no point")
        found.setdefault(int(match.group(1)), []).append(name)
    return found


def allowed_step(base, edge_ns):
    """The longest step (ns) that resolves an output edge of slew edge_ns as finely as base."""
    return max(base, min(edge_ns / benches.EDGE_STEPS, benches.LONGEST_STEP_NS))


def lef_area(path):
    if not path.is_file():
        raise CharError(f"{path}: no LEF; run make cells first")
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharError(f"{path}: no SIZE line")
    width, height = (float(value) for value in match.groups())
    return round(width * height, 6)


def netlist_ports(path, cell):
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist; run signoff extract signoff/feral.toml")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{path}: no subcircuit {cell}")


class CellJob:
    """One logic cell at one corner: its bench, arcs and runs."""

    def __init__(self, name, corner, build, kit):
        self.name = name
        self.corner = corner
        self.folder = build / "char" / corner.name / name
        self.usage = []  # (kind of run, core-seconds)
        sch = schematic.read(ROOT / "cells" / f"{name}.spice", name)
        netlist = build / "extracted" / f"{name}.spice"
        ports = netlist_ports(netlist, name)
        if ports != sch.ports:
            raise CharError(f"{netlist}: ports {' '.join(ports)} differ from the schematic's "
                            f"{' '.join(sch.ports)}")
        inputs = [port for port in ports if sch.directions[port] == "INPUT"]
        outputs = [port for port in ports if sch.directions[port] == "OUTPUT"]
        self.latch = LATCHES.get(name)
        self.unread = UNREAD.get(name, {})
        if self.latch:
            try:
                self.arcs = logic.latch_arcs(self.latch, inputs, outputs)
            except logic.FunctionError as error:
                raise CharError(f"feral/char/cells.py: {name}: {error}") from None
            self.functions = {pin: self.latch.outputs[pin] if pin in self.latch.outputs
                              else self.latch.three_state[pin].function for pin in outputs}
            self.states = self.latch.states(inputs)
        else:
            functions = FUNCTIONS[name]
            if sorted(functions) != sorted(outputs):
                raise CharError(f"feral/char/cells.py: {name} has functions for "
                                f"{sorted(functions)}, outputs {sorted(outputs)}")
            self.functions = functions
            # An input that reaches no output keeps its level in every arc instead of doubling
            # the side states (fe_pterm's D2 moved no delay by more than 0.3% at typ)
            unread = self.unread
            for output in outputs:
                read = logic.pins(logic.parse(functions[output])) & set(unread)
                if read:
                    raise CharError(f"{name}: input {', '.join(sorted(read))} reaches output "
                                    f"and is listed in UNREAD (feral/char/cells.py)")
            self.arcs = {output: logic.arcs([pin for pin in inputs if pin not in unread],
                                            functions[output], output, held=unread)
                         for output in outputs}
            self.states = [(dict(zip(inputs, values)), None)
                           for values in itertools.product((False, True), repeat=len(inputs))]
        passed = self.latch.passed if self.latch else ()
        self.three_state = self.latch.three_state if self.latch else {}
        self.bench = benches.Bench(name, ports, inputs, outputs, netlist.resolve(), corner, kit,
                                   passed, tuple(self.three_state))
        strays = [pin for pin in KEPT_LINES.get(name, ()) if pin not in inputs]
        if strays:
            raise CharError(f"{name}: KEPT_LINES names {', '.join(strays)}, which is no input "
                            f"(feral/char/cells.py)")
        for pin in inputs:
            reached = any(arc.pin == pin for arcs in self.arcs.values() for arc in arcs)
            if reached == (pin in self.unread):
                listed = "is listed in UNREAD" if reached else "is not listed in UNREAD"
                raise CharError(f"{name}: input {pin} {'reaches' if reached else 'reaches no'} "
                                f"output and {listed} (feral/char/cells.py)")

    def run(self, deck, folder, names):
        usage = []
        try:
            return run(deck, self.folder / folder, self.bench.kit, names, usage)
        finally:
            for seconds in usage:
                self.usage.append((run_kind(folder), seconds))

    def leakage(self):
        vdd = self.bench.vdd
        held = None
        if self.latch:
            nets = [*self.latch.outputs, *self.latch.nodes]
            held = [{self.node(net): self.latch.level(net, stored) for net in nets}
                    for _, stored in self.states]
        deck, names = benches.leakage_deck(self.bench, [state for state, _ in self.states], held)
        figures = self.run(deck, "leakage", names)
        result = []
        for number, (state, stored) in enumerate(self.states):
            when = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
            if stored is not None:
                name = self.latch.state_name
                when += f"&{name}" if stored else f"&!{name}"
                for node, level in held[number].items():
                    found = figures[f"out_{number}_{node}"]
                    if abs(found - (vdd if level else 0.0)) > benches.SETTLE_SHARE * vdd:
                        raise CharError(f"{self.name}: {node.removeprefix('xdut.')} is "
                                        f"{found:.4g} V in the leakage state {when}, not "
                                        f"{int(level)}")
            result.append((when, figures[f"leak_{number}"] * 1e12))
        return result

    def node(self, net):
        """The bench's name of an output, or of a net inside the cell."""
        return f"xdut.{net}" if net in self.latch.nodes else net

    def deck(self, points, hold, steps, title, segments=1):
        """The deck of points of one kind of arc, its figures' names, and the function that
        turns its figures into Edges."""
        kinds = {type(arc) for arc, _, _ in points}
        if kinds == {logic.Arc}:
            text, names = benches.transition_deck(self.bench, points, hold, steps, title, segments)
            return text, names, lambda done, figures, settled: benches.edges(
                self.bench, done, figures, hold, settled)
        if kinds == {logic.EnableArc}:
            text, names, layout = latches.enable_deck(self.bench, self.latch, points, hold, steps,
                                                      title, segments)
            return text, names, lambda done, figures, settled: latches.enable_edges(
                self.bench, done, figures, layout, settled)
        if kinds == {logic.ThreeStateArc}:
            text, names, layout = tristate.arc_deck(self.bench, self.latch, points, hold, steps,
                                                    title, segments)
            return text, names, lambda done, figures, settled: tristate.arc_edges(
                self.bench, self.latch, done, figures, layout, settled)
        raise CharError(f"{self.name} {title}: points of {len(kinds)} kinds of arc in one run")

    def max_capacitance(self, output):
        """The least load (pF) at which an arc's slower output slew reaches the last slew index.

        One run for each kind of arc sweeps the loads, and stops after the first load at which
        every arc has passed the limit: a weak output would not finish its edge within the window
        of the largest loads.
        """
        limits = []
        for kind in (logic.Arc, logic.EnableArc, logic.ThreeStateArc):
            arcs = [arc for arc in self.arcs[output] if isinstance(arc, kind)]
            if not arcs:
                continue
            folder = f"max_capacitance_{output}"
            if kind is not logic.Arc:
                folder += f"_{arcs[0].pin}" if kind is logic.EnableArc else "_three_state"
            passed = output in self.bench.passed
            slew = PASSED_SEARCH_SLEW if passed else SEARCH_SLEW
            hold = passed_search_hold if passed else search_hold
            points = [(arc, slew, load) for load in SEARCH_LOADS for arc in arcs]
            steps = [Step(search_step(slew, load)) for _, slew, load in points]
            text, names, edges = self.deck(points, hold, steps, f"max_capacitance of {output}")
            numbered = names_by_point(names)
            groups = [[[name for name in numbered[number] if name.startswith("slew_")]
                       for number in range(first, first + len(arcs))]
                      for first in range(0, len(points), len(arcs))]
            text = benches.swept_until(text, groups, tables.SLEWS[-1] * 1e-9)
            figures = self.run(text, folder, [name for number in range(len(arcs))
                                              for name in numbered[number]])
            done = 0
            while done < len(points) and all(name in figures for number in
                                             range(done, done + len(arcs))
                                             for name in numbered[number]):
                done += len(arcs)
            # Only slews are read here, so an output need not settle in the window
            found = edges(points[:done], figures, False)
            sweeps = {arc: [] for arc in arcs}
            for (arc, _, load), pair in zip(points[:done], found):
                slews = [edge.slew for edge in pair if edge.slew is not None]
                sweeps[arc].append((load, max(slews) * 1e9))
            reached = all(sweep[-1][1] >= tables.SLEWS[-1] for sweep in sweeps.values())
            if done < len(points) and not reached:
                raise CharError(f"{self.name} max_capacitance of {output}: the sweep stopped at "
                                f"{points[done - 1][2]} pF before every arc reached the limit")
            limits += [tables.crossing(sweeps[arc], tables.SLEWS[-1]) for arc in arcs]
        return round(tables.least(limits), 4)

    def table_points(self, arc, points, max_capacitance, label, measured):
        """{(slew, load): (Edges, edge ns)} of the points of one arc, each stepped as its Step
        bounds it, with the slew of its output's steepest moment.

        measured maps the points simulated before to that slew, which bounds the steps from
        below. A point whose step turns out longer than its own edge allows is run again at its
        base step.
        """
        # A latch's output has finished within a ramp of the input's: one ramp after will do.
        slews_after = PULL_DOWN_SLEWS if isinstance(arc, logic.ThreeStateArc) else 8
        drive_hold, step = grid_timing(max_capacitance, 1 if self.latch else 2, slews_after)
        settle = SETTLE_NS.get((self.name, arc.pin), 0.0)

        def hold(slew, load):
            return drive_hold(slew, load) + settle
        if isinstance(arc, logic.EnableArc):
            name = f"{arc.pin} {arc.edge} to {arc.output}"
            folder = f"arc_{arc.pin}_{arc.output}_{arc.edge}"
        elif isinstance(arc, logic.ThreeStateArc):
            side = "".join(f"_{pin}{int(value)}" for pin, value in arc.side)
            name = f"{arc.pin} {arc.enable.edge} turning {arc.output} on{side.replace('_', ' ')}"
            folder = f"arc_{arc.pin}_{arc.output}{side}_{int(arc.enable.stored)}"
        else:
            side = "".join(f"_{pin}{int(value)}" for pin, value in arc.side)
            name = f"{arc.pin} to {arc.output}{side}"
            folder = f"arc_{arc.pin}_{arc.output}{side}"
        ordered = sorted(points)
        steps = []
        for number, (slew, load) in enumerate(ordered):
            nearest = grid.nearest_before((slew, load), ordered[:number])
            steps.append(Step(step(slew, load), grid.slew_bound((slew, load), measured),
                              tuple(ordered.index(point) for point in nearest)))
        found = self.stepped(arc, ordered, steps, hold, f"{folder}_{label}", f"{name}, {label}")
        again = [point for point, (_, used, edge) in found.items()
                 if used > (1 + STEP_SLACK) * allowed_step(step(*point), edge)]
        if again:
            redone = self.stepped(arc, again, [Step(step(*point)) for point in again], hold,
                                  f"{folder}_{label}_again", f"{name}, {label} again")
            found.update(redone)
        return {point: (pair, edge) for point, (pair, _, edge) in found.items()}

    def stepped(self, arc, points, steps, hold, folder, title):
        """{(slew, load): (Edges, step used ns, edge ns)} of one run."""
        text, names, edges = self.deck([(arc, slew, load) for slew, load in points], hold, steps,
                                       title, benches.RAMP_SEGMENTS)
        figures = self.run(text, folder, names)
        found = edges([(arc, slew, load) for slew, load in points], figures, True)
        return {point: (pair, figures[f"step_{number}"] * 1e9, figures[f"edge_{number}"] * 1e9)
                for number, (point, pair) in enumerate(zip(points, found))}

    def passive(self):
        """Edges of the inputs that change no output, at every slew."""
        deck, names, found = latches.passive_deck(self.bench, self.latch, tables.SLEWS)
        figures = self.run(deck, "passive", names)
        return latches.passive_edges(self.bench, self.latch, figures, found)

    def unread_edges(self):
        """Edges of the inputs that reach no output, at every slew, the others at 0."""
        levels = {pin: False for pin in self.bench.inputs if pin not in self.unread}
        output = self.bench.outputs[0]
        level = logic.evaluate(logic.parse(self.functions[output]), levels)
        deck, names, found = latches.unread_deck(self.bench, self.unread, levels, output,
                                                 tables.SLEWS)
        figures = self.run(deck, "unread", names)
        return latches.unread_edges(self.bench, output, level, figures, found)

    def constraint(self, kind, data_edge):
        """A setup or hold table, {(data slew, enable slew): ns}."""
        searches = [latches.Search(kind, data_edge, data, enable)
                    for data in tables.CONSTRAINT_SLEWS for enable in tables.CONSTRAINT_SLEWS]
        name = f"{kind}_{data_edge}"
        deck, names = latches.search_deck(self.bench, self.latch, searches, name)
        found = latches.search_results(self.bench, searches, self.run(deck, name, names), name)
        return {(search.data_slew, search.enable_slew): value
                for search, value in zip(searches, found)}

    def disables(self, output):
        """{arc: {slew: Disable}} of each arc that turns a three-state output on and off."""
        arcs = [arc for arc in self.arcs[output] if isinstance(arc, logic.ThreeStateArc)]
        slews = tables.with_midpoints(tables.SLEWS)
        points = [(arc, slew) for arc in arcs for slew in slews]
        deck, names = tristate.disable_deck(self.bench, self.latch, points)
        found = tristate.disables(self.bench, points,
                                  self.run(deck, f"disable_{output}", names))
        result = {arc: {} for arc in arcs}
        for (arc, slew), disable in zip(points, found):
            result[arc][slew] = disable
        return result

    def output_capacitance(self, output):
        """The Charges of a three-state output driven in every state that keeps it off."""
        states = tristate.off_states(self.latch, output)
        deck, names, found = tristate.capacitance_deck(self.bench, self.latch, output, states,
                                                       tables.SLEWS)
        figures = self.run(deck, f"capacitance_{output}", names)
        return tristate.charges(self.bench, self.latch, output, figures, found)

    def pulse(self):
        """The least enable pulse that writes, {(written value, enable slew): ns}."""
        searches = [latches.Search("pulse", edge, tables.SLEWS[0], enable)
                    for edge in ("rise", "fall") for enable in tables.CONSTRAINT_SLEWS]
        deck, names = latches.search_deck(self.bench, self.latch, searches, "pulse")
        found = latches.search_results(self.bench, searches, self.run(deck, "pulse", names),
                                       "pulse")
        return {(search.data_edge == "rise", search.enable_slew): value
                for search, value in zip(searches, found)}


EDGE_WORDS = {"rise": "rising", "fall": "falling"}


def timing_type(arc):
    if isinstance(arc, logic.EnableArc):
        return f"{EDGE_WORDS[arc.edge]}_edge"
    return "combinational"


def output_pin(job, output, max_capacitance, grids):
    """The Liberty output pin and its timings, worst side state at each point."""
    pin = liberty.Output(output, job.functions[output], max_capacitance, tables.LEAST_LOAD)
    for related in job.bench.inputs:
        runs = [grids[arc] for arc in job.arcs[output] if arc.pin == related]
        if not runs:
            continue
        types = {timing_type(arc) for arc in job.arcs[output] if arc.pin == related}
        if len(types) != 1:
            raise CharError(f"{job.name}: {related} to {output} has timings of types "
                            f"{', '.join(sorted(types))}")
        index = runs[0][0]
        kinds = {}
        for name, attribute, edge in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                                      ("rise_transition", "slew", "rise"),
                                      ("fall_transition", "slew", "fall"),
                                      ("rise_power", "energy", "rise"),
                                      ("fall_power", "energy", "fall")):
            per_state = []
            for _, points, found in runs:
                per_state.append({(slew, load): getattr(e, attribute)
                                  for (_, slew, load), pair in zip(points, found)
                                  for e in pair if e.output_edge == edge})
            kinds[name] = tables.slowest(per_state)
        made = indexed_tables(index, kinds)
        senses = [arc.sense for arc in job.arcs[output] if arc.pin == related]
        pin.timings.append(liberty.Timing(related, logic.timing_sense(senses), **made,
                                          timing_type=types.pop()))
    return pin


def indexed_tables(index, kinds):
    """Liberty tables of every kind on the index (slews, loads) from their values at its points."""
    slews, loads = index
    return {name: liberty.Table.from_points(name, slews, loads, kinds[name],
                                            1e12 if name.endswith("power") else 1e9)
            for name in kinds}


def three_state_pin(job, output, max_capacitance, grids, disables, charges):
    """The Liberty pin of a three-state output: for each input that turns it on, an enable timing
    (the fall from z) and a disable timing (to z), worst side state at each point, and the
    capacitance it shows while off."""
    three_state = job.three_state[output]
    pin = liberty.Output(output, three_state.function, max_capacitance, tables.LEAST_LOAD,
                         three_state=three_state.off,
                         capacitance=output_capacitance(charges))
    for related in job.bench.inputs:
        arcs = [arc for arc in job.arcs[output] if arc.pin == related]
        if not arcs:
            continue
        index = grids[arcs[0]][0]
        kinds = {}
        for name, attribute, window in (("cell_fall", "delay", 0), ("fall_transition", "slew", 0),
                                        ("fall_power", "energy", 0), ("rise_power", "energy", 1)):
            per_state = []
            for arc in arcs:
                _, points, found = grids[arc]
                per_state.append({(slew, load): getattr(pair[window], attribute)
                                  for (_, slew, load), pair in zip(points, found)})
            kinds[name] = tables.slowest(per_state)
        # A disable does not depend on the load: each slew's figure stands at every load
        for name, attribute in (("cell_rise", "delay"), ("rise_transition", "transition")):
            kinds[name] = tables.slowest(
                {(slew, load): getattr(disables[arc][slew], attribute)
                 for slew in index[0] for load in index[1]} for arc in arcs)
        made = indexed_tables(index, kinds)
        enable_senses = {arc.sense for arc in arcs}
        disable_senses = {arc.disable_sense for arc in arcs}
        pin.timings.append(liberty.Timing(
            related, logic.timing_sense(enable_senses), cell_fall=made["cell_fall"],
            fall_transition=made["fall_transition"], rise_power=made["rise_power"],
            fall_power=made["fall_power"], timing_type="three_state_enable"))
        pin.timings.append(liberty.Timing(
            related, logic.timing_sense(disable_senses), cell_rise=made["cell_rise"],
            rise_transition=made["rise_transition"], timing_type="three_state_disable"))
    return pin


def output_capacitance(charges):
    """A three-state output's capacitance at the entry slew, the greatest over the states that
    keep it off, with its range over every state and slew."""
    entry_slew = tables.SLEWS[CAPACITANCE_ENTRY[0]]
    found = {}
    for edge in ("rise", "fall"):
        every = [charge.capacitance * 1e12 for charge in charges if charge.edge == edge]
        stated = [charge.capacitance * 1e12 for charge in charges
                  if charge.edge == edge and charge.slew == entry_slew]
        if not stated:
            raise CharError(f"no {edge} of the three-state output at the slew {entry_slew} ns")
        found[edge] = (tables.greatest(stated), (tables.least(every), tables.greatest(every)))
    return liberty.Capacitance(found["rise"][0], found["fall"][0], found["rise"][1],
                               found["fall"][1])


def input_pins(job, grids, limits, passive=()):
    """Each input's capacitance at the entry slew, and its range over every point.

    An arc's entry is at the second load. An input that charges an output's load through a
    write device counts at the least load only, since its charge grows with every load of the
    cell. A line that a keeper drives against the source counts at the entry slew only (KEPT_LINES
    in feral/char/cells.py). Edges that change no output count at the entry slew.
    """
    pins = []
    entry_slew = tables.SLEWS[CAPACITANCE_ENTRY[0]]
    for related in job.bench.inputs:
        rise, fall, rise_at, fall_at = [], [], [], []

        def take(edge, stated):
            picofarads = edge.capacitance * 1e12
            (rise if edge.input_edge == "rise" else fall).append(picofarads)
            if stated:
                (rise_at if edge.input_edge == "rise" else fall_at).append(picofarads)

        # An input that charges an output through a write device is judged at the least load
        passed = any(arc.pin == related and arc.output in job.bench.passed for arc in grids)
        kept = related in KEPT_LINES.get(job.name, ())
        for arc, (index, points, found) in grids.items():
            if arc.pin != related:
                continue
            entry_load = (index[1][0] if passed else
                          tables.loads(limits[(job.name, arc.output)])[CAPACITANCE_ENTRY[1]])
            for (_, slew, load), pair in zip(points, found):
                if passed and load != entry_load or kept and slew != entry_slew:
                    continue
                for edge in pair:
                    take(edge, (slew, load) == (entry_slew, entry_load))
        for found, edge in passive:
            if found.pin == related:
                take(edge, found.slew == entry_slew)
        if not rise_at or not fall_at:
            raise CharError(f"{job.name}: input {related} has no rising and falling edge at "
                            f"the slew {entry_slew} ns")
        if min(rise + fall) <= 0:
            raise CharError(f"{job.name}: input {related} draws a charge of the wrong sign")
        pins.append(liberty.Input(related, max(rise_at), max(fall_at),
                                  (min(rise), max(rise)), (min(fall), max(fall))))
    return pins


def latch_extras(job, pins, passive, constraints, pulse):
    """The latch's clock, pulse width, setup and hold, and the energy of edges that change no
    output, on its input pins."""
    latch = job.latch
    by_name = {pin.name: pin for pin in pins}
    enable, data = by_name[latch.enable_pin], by_name[latch.data_in]
    enable.clock = True
    # One number for every slew: the widest pulse that any slew up to max_transition needs
    width = tables.greatest(pulse.values())
    setattr(enable, "min_pulse_width_high" if latch.enable_level else "min_pulse_width_low", width)
    slews = tables.CONSTRAINT_SLEWS
    edge_word = EDGE_WORDS[latch.closing_edge]
    for kind in ("setup", "hold"):
        made = [liberty.Table.from_points(f"{edge}_constraint", slews, slews,
                                          constraints[(kind, edge)], constraint=True)
                for edge in ("rise", "fall")]
        data.constraints.append(liberty.Constraint(latch.enable_pin, f"{kind}_{edge_word}", *made))
    closed = f"!{latch.enable_pin}" if latch.enable_level else latch.enable_pin
    others = [(by_name[pin], None) for pin in latch.held]
    for pin, when in ((enable, None), (data, closed), *others):
        pin.passive.append(passive_energy(pin.name, when, passive))


def passive_energy(name, when, passive):
    """The Liberty Passive of one input: the greatest energy of its edges that change no output,
    at each slew, rising and falling."""
    energies = {}
    for found, edge in passive:
        if found.pin == name:
            energies.setdefault((found.edge, found.slew), []).append(edge.energy * 1e12)
    rows = []
    for edge in ("rise", "fall"):
        values = [tables.greatest(energies.get((edge, slew), [])) for slew in tables.SLEWS]
        rows.append(liberty.Table(f"{edge}_power", tables.SLEWS, None, [values]))
    return liberty.Passive(when, *rows)


def timing_values(job, output, arcs, results):
    """The delay and slew tables (ns) of one input's arcs to output, the slowest side state at
    each point simulated."""
    found = []
    if output in job.three_state:
        for attribute in ("delay", "slew"):
            found.append(tables.slowest({point: getattr(pair[0], attribute) * 1e9
                                         for point, pair in results[arc].items()} for arc in arcs))
        return found
    for attribute in ("delay", "slew"):
        for edge in ("rise", "fall"):
            found.append(tables.slowest({point: getattr(each, attribute) * 1e9
                                         for point, pair in results[arc].items()
                                         for each in pair if each.output_edge == edge}
                                        for arc in arcs))
    return found


def disable_bends(arcs, disables):
    """Slew midpoints where a disable's delay or transition bends, the slowest side state."""
    slews = tables.with_midpoints(tables.SLEWS)
    kept = set()
    for attribute in ("delay", "transition"):
        values = tables.slowest({slew: getattr(disables[arc][slew], attribute) * 1e9
                                 for slew in slews} for arc in arcs)
        for low, middle, high in zip(slews[::2], slews[1::2], slews[2::2]):
            line = values[low] + (values[high] - values[low]) * (middle - low) / (high - low)
            if abs(line - values[middle]) > grid.tolerance(values[middle]):
                kept.add(middle)
    return kept


def refined_grids(pool, jobs, limits, disables):
    """{(cell, arc): (index, points, Edges)} of every arc, on the kit's grid with the midpoints
    where a timing table bends.

    Three passes: the kit grid; the midpoints where a cubic through the kit points says a table
    may bend (grid.probes); then every point of the final index not simulated yet.
    """
    groups = []
    for name, job in jobs.items():
        for output, arcs in job.arcs.items():
            coarse = (tables.SLEWS, tables.loads(limits[(name, output)]))
            for related in job.bench.inputs:
                mine = [arc for arc in arcs if arc.pin == related]
                if mine:
                    groups.append((job, output, mine, coarse))
    results = {(job.name, arc): {} for job, _, arcs, _ in groups for arc in arcs}
    measured = {key: {} for key in results}

    def simulate(label, wanted):
        futures = {key: pool.submit(jobs[key[0]].table_points, key[1], points,
                                    limits[(key[0], key[1].output)], label, dict(measured[key]))
                   for key, points in wanted.items() if points}
        for key, future in futures.items():
            found = future.result()
            results[key].update({point: pair for point, (pair, _) in found.items()})
            measured[key].update({point: edge for point, (_, edge) in found.items()})

    simulate("coarse", {(job.name, arc): [(slew, load) for slew in coarse[0] for load in coarse[1]]
                        for job, _, arcs, coarse in groups for arc in arcs})
    probed = []
    for job, output, arcs, coarse in groups:
        values = timing_values(job, output, arcs, {arc: results[(job.name, arc)] for arc in arcs})
        probed.append(grid.probes(coarse, values))
    simulate("probe", {(job.name, arc): sorted(points)
                       for (job, _, arcs, _), points in zip(groups, probed) for arc in arcs})
    indexes = []
    for (job, output, arcs, coarse), points in zip(groups, probed):
        values = timing_values(job, output, arcs, {arc: results[(job.name, arc)] for arc in arcs})
        slews, loads = grid.bending(coarse, values, points)
        if output in job.three_state:
            slews = sorted(set(slews) | disable_bends(arcs, disables[(job.name, output)]))
        indexes.append((tuple(sorted(set(coarse[0]) | set(slews))),
                        tuple(sorted(set(coarse[1]) | set(loads)))))
    simulate("fill", {(job.name, arc): [(slew, load) for slew in index[0] for load in index[1]
                                        if (slew, load) not in results[(job.name, arc)]]
                      for (job, _, arcs, _), index in zip(groups, indexes) for arc in arcs})
    grids = {}
    for (job, _, arcs, _), index in zip(groups, indexes):
        for arc in arcs:
            points = [(arc, slew, load) for slew in index[0] for load in index[1]]
            grids[(job.name, arc)] = (index, points, [results[(job.name, arc)][(slew, load)]
                                                      for _, slew, load in points])
    return grids


def characterise(corner_name, build, jobs, kit, names=tuple(CELLS)):
    corner = CORNERS.get(corner_name)
    if corner is None:
        raise CharError(f"unknown corner '{corner_name}' (corners: {', '.join(CORNERS)})")
    target = build / "lib" / f"{corner.library}.lib"
    if target.exists():
        target.unlink()
    described = {**FUNCTIONS, **LATCHES}
    twice = sorted(set(FUNCTIONS) & set(LATCHES))
    if twice:
        raise CharError(f"feral/char/cells.py: {', '.join(twice)} both a function and a latch")
    undescribed = [name for name in names if name not in described and name not in PHYSICAL]
    if undescribed:
        raise CharError(f"feral/char/cells.py: no function or kind for {', '.join(undescribed)}")
    areas = {name: lef_area(build / "lef" / f"{name}.lef") for name in names}
    logic_jobs = {name: CellJob(name, corner, build, kit) for name in names if name in described}
    for job in logic_jobs.values():
        if job.folder.exists():
            shutil.rmtree(job.folder)
    latch_jobs = {name: job for name, job in logic_jobs.items() if job.latch}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        limits = {(name, output): pool.submit(job.max_capacitance, output)
                  for name, job in logic_jobs.items() for output in job.bench.outputs}
        leakage = {name: pool.submit(job.leakage) for name, job in logic_jobs.items()}
        # The searches do not wait for max_capacitance, so they fill the pool meanwhile.
        searches = {(name, kind, edge): pool.submit(job.constraint, kind, edge)
                    for name, job in latch_jobs.items()
                    for kind in ("setup", "hold") for edge in ("rise", "fall")}
        pulses = {name: pool.submit(job.pulse) for name, job in latch_jobs.items()}
        disables = {(name, output): pool.submit(job.disables, output)
                    for name, job in logic_jobs.items() for output in job.three_state}
        charges = {(name, output): pool.submit(job.output_capacitance, output)
                   for name, job in logic_jobs.items() for output in job.three_state}
        passive = {name: pool.submit(job.passive) for name, job in latch_jobs.items()}
        passive.update({name: pool.submit(job.unread_edges)
                        for name, job in logic_jobs.items() if job.unread})
        limits = {key: future.result() for key, future in limits.items()}
        disables = {key: future.result() for key, future in disables.items()}
        grids = refined_grids(pool, logic_jobs, limits, disables)
        leakage = {name: future.result() for name, future in leakage.items()}
        searches = {key: future.result() for key, future in searches.items()}
        pulses = {name: future.result() for name, future in pulses.items()}
        passive = {name: future.result() for name, future in passive.items()}
        charges = {key: future.result() for key, future in charges.items()}

    profile = profile_text(corner.name, logic_jobs.values())
    (build / "char" / corner.name).mkdir(parents=True, exist_ok=True)
    (build / "char" / corner.name / "profile.txt").write_text(profile)
    print(profile, end="")
    cells = []
    for name in names:
        if name in PHYSICAL:
            cells.append(liberty.Cell(name, areas[name], attributes=PHYSICAL[name]))
            continue
        job = logic_jobs[name]
        own = {arc: grid for (cell, arc), grid in grids.items() if cell == name}
        outputs = [three_state_pin(job, output, limits[(name, output)],
                                   {arc: own[arc] for arc in job.arcs[output]},
                                   disables[(name, output)], charges[(name, output)])
                   if output in job.three_state else
                   output_pin(job, output, limits[(name, output)],
                              {arc: own[arc] for arc in job.arcs[output]})
                   for output in job.bench.outputs]
        inputs = input_pins(job, own, limits, passive.get(name, ()))
        for pin in inputs:
            if pin.name in job.unread:
                pin.passive.append(passive_energy(pin.name, None, passive[name]))
        latch = None
        if job.latch:
            constraints = {(kind, edge): value for (cell, kind, edge), value in searches.items()
                           if cell == name}
            latch_extras(job, inputs, passive[name], constraints, pulses[name])
            latch = (job.latch.enable, job.latch.data_in)
        cells.append(liberty.Cell(name, areas[name], inputs=inputs, outputs=outputs,
                                  leakage=leakage[name], latch=latch))
    header = [f"{corner.library}: FERAL cells at {corner.section}, {corner.vdd} V, {corner.temp} C.",
              "Generated by make char (feral/char) from build/extracted/*.spice; do not edit."]
    text = liberty.library(corner.library, corner, cells, header)
    target.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=target.parent, delete=False, suffix=".part") as part:
        part.write(text)
    os.replace(part.name, target)
    if corner.name == "typ":
        write_verilog(cells, build, f"lib/{corner.library}.lib")
    return target


def profile_text(corner_name, jobs):
    """The core-seconds of each cell's ngspice runs by kind, and of this process itself."""
    jobs = list(jobs)
    kinds = list(dict.fromkeys(kind for _, kind in KINDS))
    totals = {(job.name, kind): 0.0 for job in jobs for kind in kinds}
    for job in jobs:
        for kind, seconds in job.usage:
            totals[(job.name, kind)] += seconds
    width = max(len(kind) for kind in kinds)
    names = [job.name for job in jobs]
    column = max(len(name) for name in names + ["all"]) + 2
    columns = "".join(f"{name:>{column}}" for name in names + ["all"])
    lines = [f"make char: core-seconds of the ngspice runs at {corner_name} (user plus system)",
             f"{'kind of run':<{width}}{columns}"]
    for kind in kinds + ["all"]:
        row = [sum(totals[(name, each)] for each in (kinds if kind == "all" else [kind]))
               for name in names]
        lines.append(f"{kind:<{width}}"
                     + "".join(f"{value:>{column}.1f}" for value in row + [sum(row)]))
    own = resource.getrusage(resource.RUSAGE_SELF)
    lines.append(f"make char's own process: {own.ru_utime + own.ru_stime:.1f} core-seconds")
    return "\n".join(lines) + "\n"


def write_verilog(cells, build, liberty_name):
    folder = build / "verilog"
    texts = {}
    for cell in cells:
        model = ROOT / "models" / f"{cell.name}.v"
        if not model.is_file():
            raise CharError(f"{model}: no Verilog model for {cell.name}")
        texts[cell.name] = verilog.with_delays(model.read_text(), cell, f"models/{cell.name}.v",
                                               liberty_name)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.v"):
        stale.unlink()
    for name, text in texts.items():
        (folder / f"{name}.v").write_text(text)
    (folder / "feral.v").write_text("// Generated by make char (feral/char/run.py): every cell of "
                                    "verilog/; do not edit.\n" + "\n".join(texts.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="feral.char", description=__doc__.splitlines()[0],
        epilog="Reads BUILD/extracted/CELL.spice (from signoff extract), BUILD/lef/CELL.lef and "
               "cells/CELL.spice, runs ngspice in BUILD/char/CORNER/CELL/RUN, and writes "
               "BUILD/lib/LIBRARY.lib, with the Verilog models in BUILD/verilog at typ, and the "
               "profile of its runs in BUILD/char/CORNER/profile.txt. A failed run writes no "
               "Liberty file and removes the one an earlier run left.")
    parser.add_argument("--corner", required=True, help=", ".join(CORNERS))
    parser.add_argument("--build", type=Path, default=Path("build"), help="the build folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(),
                        help="ngspice runs at a time, each on one thread")
    args = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    try:
        if not kit_root:
            raise CharError("PDK_ROOT is not set (the kit lives at $PDK_ROOT/ihp-sg13g2)")
        kit = Path(kit_root) / "ihp-sg13g2"
        if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
            raise CharError(f"{kit}: no ihp-sg13g2 ngspice models there")
        if shutil.which("ngspice") is None:
            raise CharError("ngspice is not on PATH")
        if args.jobs < 1:
            raise CharError(f"--jobs {args.jobs}: give at least one worker")
        target = characterise(args.corner, args.build, args.jobs, kit)
    except (CharError, SimulationError, schematic.SchematicError, logic.FunctionError,
            tables.TableError, liberty.LibertyError, verilog.VerilogError, latches.LatchError,
            ValueError, OSError) as error:
        print(f"make char: {error}", file=sys.stderr)
        return 1
    print(f"make char: wrote {target}")
    return 0
