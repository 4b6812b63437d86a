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
from feral.char import liberty, logic, tables, verilog
from feral.char.cells import FUNCTIONS, PHYSICAL
from feral.char.corners import CORNERS
from feral.char.ngspice import SimulationError, run

ROOT = Path(__file__).resolve().parents[2]
# Sweep of the max_capacitance search (pF): doubling from 0.02 pF.
SEARCH_LOADS = tuple(0.02 * 2 ** step for step in range(10))
# Where the search is made: the slowest input slew of the tables.
SEARCH_SLEW = tables.SLEWS[-1]
# The table entry that input capacitances are stated at, as the Verilog delays are.
CAPACITANCE_ENTRY = verilog.ENTRY


class CharError(RuntimeError):
    pass


def clamp(value, low, high):
    return max(low, min(high, value))


def search_hold(slew, load):
    return 2.0 + 2 * benches.ramp_ns(slew) + 60.0 * load


def search_step(slew, load):
    return clamp((benches.ramp_ns(slew) + 8.0 * load) / 25, 0.001, 1.0)


def grid_timing(max_capacitance):
    """Window and step of a table point, from the output's slew at max_capacitance."""
    def expected(load):
        return tables.SLEWS[-1] * load / max_capacitance

    def hold(slew, load):
        return 1.0 + 2 * benches.ramp_ns(slew) + 8 * expected(load)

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
        functions = FUNCTIONS[name]
        if sorted(functions) != sorted(outputs):
            raise CharError(f"feral/char/cells.py: {name} has functions for {sorted(functions)}, "
                            f"outputs {sorted(outputs)}")
        self.functions = functions
        self.bench = benches.Bench(name, ports, inputs, outputs, netlist.resolve(), corner, kit)
        self.arcs = {output: logic.arcs(inputs, functions[output], output) for output in outputs}
        for pin in inputs:
            if not any(arc.pin == pin for arcs in self.arcs.values() for arc in arcs):
                raise CharError(f"{name}: input {pin} reaches no output; no arc to characterise")
        self.states = [dict(zip(inputs, values))
                       for values in itertools.product((False, True), repeat=len(inputs))]

    def leakage(self):
        deck, names = benches.leakage_deck(self.bench, self.states)
        figures = run(deck, self.folder / "leakage", self.bench.kit, names)
        result = []
        for number, state in enumerate(self.states):
            when = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
            result.append((when, figures[f"leak_{number}"] * 1e12))
        return result

    def max_capacitance(self, output):
        """The least load (pF) at which an arc's slower output slew reaches the last slew index."""
        arcs = self.arcs[output]
        points = [(arc, SEARCH_SLEW, load) for arc in arcs for load in SEARCH_LOADS]
        deck, names = benches.transition_deck(self.bench, points, search_hold, search_step,
                                              f"max_capacitance of {output}")
        figures = run(deck, self.folder / f"max_capacitance_{output}", self.bench.kit, names)
        found = benches.edges(self.bench, points, figures, search_hold)
        limits = []
        for arc in arcs:
            sweep = [(load, max(edge.slew for edge in pair) * 1e9)
                     for (point_arc, _, load), pair in zip(points, found) if point_arc == arc]
            limits.append(tables.crossing(sweep, tables.SLEWS[-1]))
        return round(tables.least(limits), 4)

    def grid(self, arc, max_capacitance):
        fine = (tables.with_midpoints(tables.SLEWS),
                tables.with_midpoints(tables.loads(max_capacitance)))
        points = [(arc, slew, load) for slew in fine[0] for load in fine[1]]
        hold, step = grid_timing(max_capacitance)
        side = "".join(f"_{pin}{int(value)}" for pin, value in arc.side)
        deck, names = benches.transition_deck(self.bench, points, hold, step,
                                              f"{arc.pin} to {arc.output}{side}")
        figures = run(deck, self.folder / f"arc_{arc.pin}_{arc.output}{side}", self.bench.kit,
                      names)
        return fine, points, benches.edges(self.bench, points, figures, hold)


def output_pin(job, output, max_capacitance, grids):
    """The Liberty output pin and its timings, worst side state at each point."""
    pin = liberty.Output(output, job.functions[output], max_capacitance, tables.LEAST_LOAD)
    for related in job.bench.inputs:
        runs = [grids[arc] for arc in job.arcs[output] if arc.pin == related]
        if not runs:
            continue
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
        timing_tables = [{point: value * 1e9 for point, value in kinds[name].items()}
                         for name in ("cell_rise", "cell_fall", "rise_transition",
                                      "fall_transition")]
        slews, loads = tables.refine(fine, timing_tables)
        made = {}
        for name in kinds:
            scale = 1e12 if name.endswith("power") else 1e9
            made[name] = liberty.Table.from_points(name, slews, loads, kinds[name], scale)
        senses = [arc.sense for arc in job.arcs[output] if arc.pin == related]
        pin.timings.append(liberty.Timing(related, logic.timing_sense(senses), **made))
    return pin


def input_pins(job, grids):
    pins = []
    for related in job.bench.inputs:
        rise, fall, rise_at, fall_at = [], [], [], []
        for arc, (fine, points, found) in grids.items():
            if arc.pin != related:
                continue
            entry = (tables.SLEWS[CAPACITANCE_ENTRY[0]], fine[1][2 * CAPACITANCE_ENTRY[1]])
            for (_, slew, load), pair in zip(points, found):
                for edge in pair:
                    picofarads = edge.capacitance * 1e12
                    (rise if edge.input_edge == "rise" else fall).append(picofarads)
                    if (slew, load) == entry:
                        (rise_at if edge.input_edge == "rise" else fall_at).append(picofarads)
        if min(rise + fall) <= 0:
            raise CharError(f"{job.name}: input {related} draws a charge of the wrong sign")
        pins.append(liberty.Input(related, max(rise_at), max(fall_at),
                                  (min(rise), max(rise)), (min(fall), max(fall))))
    return pins


def characterise(corner_name, build, jobs, kit):
    corner = CORNERS.get(corner_name)
    if corner is None:
        raise CharError(f"unknown corner '{corner_name}' (corners: {', '.join(CORNERS)})")
    target = build / "lib" / f"{corner.library}.lib"
    if target.exists():
        target.unlink()
    undescribed = [name for name in CELLS if name not in FUNCTIONS and name not in PHYSICAL]
    if undescribed:
        raise CharError(f"feral/char/cells.py: no function or kind for {', '.join(undescribed)}")
    areas = {name: lef_area(build / "lef" / f"{name}.lef") for name in CELLS}
    logic_jobs = {name: CellJob(name, corner, build, kit) for name in CELLS if name in FUNCTIONS}
    for job in logic_jobs.values():
        if job.folder.exists():
            shutil.rmtree(job.folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leakage = {name: pool.submit(job.leakage) for name, job in logic_jobs.items()}
        limits = {(name, output): pool.submit(job.max_capacitance, output)
                  for name, job in logic_jobs.items() for output in job.bench.outputs}
        limits = {key: future.result() for key, future in limits.items()}
        grids = {(name, arc): pool.submit(job.grid, arc, limits[(name, output)])
                 for name, job in logic_jobs.items()
                 for output, arcs in job.arcs.items() for arc in arcs}
        grids = {key: future.result() for key, future in grids.items()}
        leakage = {name: future.result() for name, future in leakage.items()}

    cells = []
    for name in CELLS:
        if name in PHYSICAL:
            cells.append(liberty.Cell(name, areas[name], attributes=PHYSICAL[name]))
            continue
        job = logic_jobs[name]
        own = {arc: grid for (cell, arc), grid in grids.items() if cell == name}
        outputs = [output_pin(job, output, limits[(name, output)],
                              {arc: own[arc] for arc in job.arcs[output]})
                   for output in job.bench.outputs]
        cells.append(liberty.Cell(name, areas[name], inputs=input_pins(job, own),
                                  outputs=outputs, leakage=leakage[name]))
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
            tables.TableError, liberty.LibertyError, verilog.VerilogError, ValueError,
            OSError) as error:
        print(f"make char: {error}", file=sys.stderr)
        return 1
    print(f"make char: wrote {target}")
    return 0
