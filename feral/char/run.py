"""make char: characterise every cell's extracted netlist at one corner and write its Liberty.

    python -m feral.char --corner typ|slow|fast [--build build] [--jobs N]

Reads build/extracted/CELL.spice (written by signoff extract), build/lef/CELL.lef and
cells/CELL.spice. Runs ngspice in build/char/CORNER/CELL/RUN, a pool of JOBS workers, and
writes build/lib/feral_CORNER.lib; at typ also build/verilog/CELL.v and build/verilog/feral.v.
A failed run writes no Liberty file and removes the one an earlier run left.
"""

import argparse
import itertools
import os
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from feral import schematic
from feral.cells import CELLS
from feral.char import bench as benches
from feral.char import latch as latches
from feral.char import liberty, logic, tables, verilog
from feral.char import tristate
from feral.char.cells import FUNCTIONS, LATCHES, PHYSICAL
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


class CharError(RuntimeError):
    pass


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
        sch = schematic.read(ROOT / "cells" / f"{name}.spice", name)
        netlist = build / "extracted" / f"{name}.spice"
        ports = netlist_ports(netlist, name)
        if ports != sch.ports:
            raise CharError(f"{netlist}: ports {' '.join(ports)} differ from the schematic's "
                            f"{' '.join(sch.ports)}")
        inputs = [port for port in ports if sch.directions[port] == "INPUT"]
        outputs = [port for port in ports if sch.directions[port] == "OUTPUT"]
        self.latch = LATCHES.get(name)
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
            self.arcs = {output: logic.arcs(inputs, functions[output], output)
                         for output in outputs}
            self.states = [(dict(zip(inputs, values)), None)
                           for values in itertools.product((False, True), repeat=len(inputs))]
        passed = self.latch.passed if self.latch else ()
        self.three_state = self.latch.three_state if self.latch else {}
        self.bench = benches.Bench(name, ports, inputs, outputs, netlist.resolve(), corner, kit,
                                   passed, tuple(self.three_state))
        for pin in inputs:
            if not any(arc.pin == pin for arcs in self.arcs.values() for arc in arcs):
                raise CharError(f"{name}: input {pin} reaches no output; no arc to characterise")

    def run(self, deck, folder, names):
        return run(deck, self.folder / folder, self.bench.kit, names)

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

    def transitions(self, points, hold, step, folder, title, settled=True):
        """The Edges of points of one kind of arc, from that kind's deck."""
        kinds = {type(arc) for arc, _, _ in points}
        if kinds == {logic.Arc}:
            deck, names = benches.transition_deck(self.bench, points, hold, step, title)
            return benches.edges(self.bench, points, self.run(deck, folder, names), hold, settled)
        if kinds == {logic.EnableArc}:
            deck, names, layout = latches.enable_deck(self.bench, self.latch, points, hold, step,
                                                      title)
            return latches.enable_edges(self.bench, points, self.run(deck, folder, names), layout,
                                        settled)
        if kinds == {logic.ThreeStateArc}:
            deck, names, layout = tristate.arc_deck(self.bench, self.latch, points, hold, step,
                                                    title)
            return tristate.arc_edges(self.bench, self.latch, points,
                                      self.run(deck, folder, names), layout, settled)
        raise CharError(f"{self.name} {title}: points of {len(kinds)} kinds of arc in one run")

    def max_capacitance(self, output):
        """The least load (pF) at which an arc's slower output slew reaches the last slew index.

        Each load is a run of its own, and the sweep stops at the first load past the limit: a
        weak output would not finish its edge within the window of the largest loads.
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
            sweeps = {arc: [] for arc in arcs}
            for number, load in enumerate(SEARCH_LOADS):
                points = [(arc, slew, load) for arc in arcs]
                # Only slews are read here, so an output need not settle in the window
                found = self.transitions(points, hold, search_step, f"{folder}_{number}",
                                         f"max_capacitance of {output}", settled=False)
                for (arc, _, _), pair in zip(points, found):
                    slews = [edge.slew for edge in pair if edge.slew is not None]
                    sweeps[arc].append((load, max(slews) * 1e9))
                if all(sweep[-1][1] >= tables.SLEWS[-1] for sweep in sweeps.values()):
                    break
            limits += [tables.crossing(sweeps[arc], tables.SLEWS[-1]) for arc in arcs]
        return round(tables.least(limits), 4)

    def grid(self, arc, max_capacitance):
        fine = (tables.with_midpoints(tables.SLEWS),
                tables.with_midpoints(tables.loads(max_capacitance)))
        points = [(arc, slew, load) for slew in fine[0] for load in fine[1]]
        # A latch's output has finished within a ramp of the input's: one ramp after will do.
        slews_after = PULL_DOWN_SLEWS if isinstance(arc, logic.ThreeStateArc) else 8
        hold, step = grid_timing(max_capacitance, 1 if self.latch else 2, slews_after)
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
        return fine, points, self.transitions(points, hold, step, folder, name)

    def passive(self):
        """Edges of the inputs that change no output, at every slew."""
        deck, names, found = latches.passive_deck(self.bench, self.latch, tables.SLEWS)
        figures = self.run(deck, "passive", names)
        return latches.passive_edges(self.bench, self.latch, figures, found)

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
        fine = runs[0][0]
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
        made = refined_tables(fine, kinds, ("cell_rise", "cell_fall", "rise_transition",
                                            "fall_transition"))
        senses = [arc.sense for arc in job.arcs[output] if arc.pin == related]
        pin.timings.append(liberty.Timing(related, logic.timing_sense(senses), **made,
                                          timing_type=types.pop()))
    return pin


def refined_tables(fine, kinds, timing_names):
    """Liberty tables of every kind, on the grid refined where the named timing tables bend."""
    timing_tables = [{point: value * 1e9 for point, value in kinds[name].items()}
                     for name in timing_names]
    slews, loads = tables.refine(fine, timing_tables)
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
        fine = grids[arcs[0]][0]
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
                 for slew in fine[0] for load in fine[1]} for arc in arcs)
        made = refined_tables(fine, kinds, ("cell_fall", "fall_transition", "cell_rise",
                                            "rise_transition"))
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


def input_pins(job, grids, passive=()):
    """Each input's capacitance at the entry slew, and its range over every point.

    An arc's entry is at the second load. An input that charges an output's load through a
    write device counts at the least load only, since its charge grows with every load of the
    cell. Edges that change no output count at the entry slew.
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
        for arc, (fine, points, found) in grids.items():
            if arc.pin != related:
                continue
            entry_load = fine[1][0] if passed else fine[1][2 * CAPACITANCE_ENTRY[1]]
            for (_, slew, load), pair in zip(points, found):
                if passed and load != entry_load:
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
        energies = {}
        for found, edge in passive:
            if found.pin == pin.name:
                energies.setdefault((found.edge, found.slew), []).append(edge.energy * 1e12)
        rows = []
        for edge in ("rise", "fall"):
            values = [tables.greatest(energies.get((edge, slew), [])) for slew in tables.SLEWS]
            rows.append(liberty.Table(f"{edge}_power", tables.SLEWS, None, [values]))
        pin.passive.append(liberty.Passive(when, *rows))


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
        limits = {key: future.result() for key, future in limits.items()}
        grids = {(name, arc): pool.submit(job.grid, arc, limits[(name, output)])
                 for name, job in logic_jobs.items()
                 for output, arcs in job.arcs.items() for arc in arcs}
        grids = {key: future.result() for key, future in grids.items()}
        leakage = {name: future.result() for name, future in leakage.items()}
        searches = {key: future.result() for key, future in searches.items()}
        pulses = {name: future.result() for name, future in pulses.items()}
        passive = {name: future.result() for name, future in passive.items()}
        disables = {key: future.result() for key, future in disables.items()}
        charges = {key: future.result() for key, future in charges.items()}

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
        inputs = input_pins(job, own, passive.get(name, ()))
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
    parser = argparse.ArgumentParser(prog="feral.char", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True, help=", ".join(CORNERS))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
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
