"""benches/xpt.sp on good and broken crosspoints, and its fall against a hand calculation."""

import re
from pathlib import Path

import pytest
from test_kitcmp import FigureError, figures, kit_root, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "xpt.sp"
SCHEMATIC = ROOT / "cells" / "fe_xpt.spice"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
FIGURES = ("errors", "fall_11_ns", "lowest_10", "lowest_01", "lowest_00")
# The deck's own step, and a coarser one where no figure lies near its limit (50 ps moves the fall
# by 0.2% at typ)
STEP = ".tran 20p 21n"
COARSE_STEP = ".tran 50p 21n"

# The largest F load besides the crosspoints: the routed wire of one term and X1 of fe_pterm
WIRE = 10e-15
X1 = 20e-15
# Crosspoints on each line: the DUT and two more with the bit set, three clear
SET = 3
CLEAR = 3
# The kit's lv NMOS at typ (sg13g2_moslv_parm.lib, whose mos_tt factors are 1): zero-bias junction
# capacitance per area (cjorbot), STI-edge perimeter (cjorsti) and gate edge (cjorgat), the oxide
# (toxo, toxovo) and the overlap at each end of the gate (lov, lap)
JUNCTION_AREA = 0.00097636
JUNCTION_PERIMETER = 2.5279e-11
JUNCTION_GATE_EDGE = 3e-11
OXIDE = 2.2404e-9
OVERLAP = 2.9423e-8
OXIDE_PERMITTIVITY = 3.9 * 8.8542e-12
# The bench against the hand calculation. The bench also waits for A to rise through the stack's
# threshold and sees Q dip by coupling, both of which the DC current leaves out.
HAND_TOLERANCE = 0.10

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def header(cell, inverter):
    """Models, temperature, vdd and the cells: what signoff gives a deck at typ_1p20V_25C."""
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    for netlist in (cell, inverter):
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: run `make extract`")
    return (f".lib {models} mos_tt\n.temp 25\n.param vdd={VDD}\n"
            f".include {inverter}\n.include {cell}\n")


def kit_inverter():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def run_bench(folder, cell=SCHEMATIC, inverter=None, step=COARSE_STEP):
    """The bench's figures on one fe_xpt netlist, with the kit's schematic inverter unless named."""
    title, body = BENCH.read_text().split("\n", 1)
    if body.count(STEP) != 1:
        pytest.fail(f"benches/xpt.sp no longer holds one '{STEP}'")
    folder.mkdir()
    deck = f"{title}\n{header(cell, inverter or kit_inverter())}{body.replace(STEP, step)}"
    return figures(ngspice(deck, folder), FIGURES)


def broken(cases, folder, name, **values):
    """A broken crosspoint of tests/cases with its placeholders filled in."""
    text = (cases / name).read_text()
    for key, value in values.items():
        text = text.replace(key, value)
    folder.mkdir()
    path = folder / name
    path.write_text(text)
    return path


def held(bench, *names):
    return all(bench[f"lowest_{name}"] > 0.9 for name in names)


def test_schematic_meets_every_case(kit, tmp_path):
    bench = run_bench(tmp_path / "bench")
    assert bench["errors"] == 0
    assert 0 < bench["fall_11_ns"] < 1
    assert held(bench, "10", "01", "00")


def test_bit_dropped_lets_a_alone_pull_the_line(kit, tmp_path, cases):
    cell = broken(cases, tmp_path / "cell", "xpt_bit_dropped.spice")
    bench = run_bench(tmp_path / "bench", cell)
    assert bench["errors"] == 1
    assert bench["lowest_01"] < 0.1
    assert bench["fall_11_ns"] < 1 and held(bench, "10", "00")


def test_line_that_never_falls_is_a_failure(kit, tmp_path, cases):
    cell = broken(cases, tmp_path / "cell", "xpt_bit_on_qn.spice")
    bench = run_bench(tmp_path / "bench", cell)
    assert bench["errors"] == 2
    # The give-up rail meets the probe at 2.5 ns, about 1.95 ns after A rose
    assert 1.9 < bench["fall_11_ns"] < 2.0
    assert bench["lowest_01"] < 0.1 and held(bench, "10", "00")


# Stacks 0.48 um and 0.45 um long fall 1.037 ns and 0.978 ns after A rises at typ
@pytest.mark.parametrize("length, errors", [("0.48u", 1), ("0.45u", 0)])
def test_long_pull_down_fails_just_past_1_ns(kit, tmp_path, cases, length, errors):
    cell = broken(cases, tmp_path / "cell", "xpt_weak_pull_down.spice", LENGTH=length)
    bench = run_bench(tmp_path / "bench", cell)
    assert bench["errors"] == errors
    assert (bench["fall_11_ns"] > 1) == bool(errors) and 0.95 < bench["fall_11_ns"] < 1.05
    assert held(bench, "10", "01", "00")


# Leaks of 30 and 40 Mohm in each of the six crosspoints leave 0.879 and 0.908 of VDD at 21 ns
@pytest.mark.parametrize("leak, errors", [("30meg", 3), ("40meg", 0)])
def test_leak_fails_each_held_line_just_below_90_percent(kit, tmp_path, cases, leak, errors):
    cell = broken(cases, tmp_path / "cell", "xpt_leak.spice", LEAK=leak)
    bench = run_bench(tmp_path / "bench", cell)
    assert bench["errors"] == errors
    for name in ("10", "01", "00"):
        assert (bench[f"lowest_{name}"] < 0.9) == bool(errors)
        assert 0.85 < bench[f"lowest_{name}"] < 0.95
    assert bench["fall_11_ns"] < 1


@pytest.mark.parametrize("name, problem", [
    ("xpt_missing_figure.txt", "lowest_01: not printed"),
    ("xpt_garbled_figure.txt", "fall_11_ns: 'failed' is no number"),
])
def test_missing_or_garbled_figure_fails(cases, name, problem):
    with pytest.raises(FigureError, match=re.escape(problem)):
        figures((cases / name).read_text(), FIGURES)


# Hand calculation of the fall
def value(text):
    """A SPICE number with an optional scale suffix (f, p, n, u, m)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise ValueError(f"'{text}' is no SPICE number")
    return float(match[1]) * (1e6 if match[2] == "meg" else UNITS[match[2] or ""])


def subcircuit(text, name="fe_xpt"):
    """The MOS devices (drain, gate, source, parameters) and capacitors (node, node, farads) of one
    subcircuit; any other element fails, since the hand calculation does not know it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\b", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    devices, capacitors = [], []
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return devices, capacitors
        kind = words[0][0].upper()
        if kind == "X" and words[5].lower() == "sg13_lv_nmos":
            parameters = dict(word.lower().split("=", 1) for word in words[6:])
            devices.append((words[1].upper(), words[2].upper(), words[3].upper(),
                            {key: value(text) for key, text in parameters.items()}))
        elif kind == "X" and words[5].lower() == "sg13_lv_pmos":
            continue
        elif kind == "C":
            capacitors.append((words[1].upper(), words[2].upper(), value(words[3])))
        else:
            raise ValueError(f"{name}: '{line}' is no MOS device or capacitor")
    raise ValueError(f"{name} has no .ends")


def line_capacitance(text):
    """Capacitance that one fe_xpt adds to the line with its bit clear and with its bit set. A set
    bit joins the inner node S to the line, with the channel of the bit's device between them."""
    devices, capacitors = subcircuit(text)
    pull = [device for device in devices if "PD" in (device[0], device[2])]
    if not pull:
        raise ValueError("no NMOS on PD")
    inner = {device[2] if device[0] == "PD" else device[0] for device in pull} - {"PD"}

    def terminal(parameters, side):
        width = parameters["w"] * parameters.get("m", 1)
        # The kit model's own area and perimeter of a single-finger schematic device (z1)
        area = parameters.get(f"a{side}", width * 0.34e-6)
        perimeter = parameters.get(f"p{side}", 2 * (width + 0.34e-6))
        return (JUNCTION_AREA * area + JUNCTION_PERIMETER * perimeter + JUNCTION_GATE_EDGE * width
                + OXIDE_PERMITTIVITY / OXIDE * OVERLAP * width)

    def attached(nodes):
        wires = sum(farads for one, other, farads in capacitors if (one in nodes) != (other in nodes))
        junctions = sum(terminal(parameters, side) for drain, gate, source, parameters in devices
                        for side, node in (("d", drain), ("s", source)) if node in nodes)
        return wires + junctions

    channels = sum(OXIDE_PERMITTIVITY / OXIDE * parameters["w"] * parameters.get("m", 1)
                   * (parameters["l"] - 2 * OVERLAP) for *_, parameters in pull)
    return attached({"PD"}), attached({"PD"} | inner) + channels


def stack_time(folder, cell):
    """Integral of dV / I over the fall from VDD to 10% of VDD, from one DC sweep of the stack."""
    folder.mkdir()
    title, body = (ROOT / "tests" / "cases" / "xpt_stack.sp").read_text().split("\n", 1)
    ngspice(f"{title}\n{header(cell, kit_inverter())}{body}", folder)
    lines = (folder / "stack.dat").read_text().split("\n")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    points = [(line, -current) for line, current in rows if 0.1 * VDD - 1e-9 <= line <= VDD + 1e-9]
    if len(points) < 100 or min(current for _, current in points) <= 0:
        pytest.fail(f"{folder / 'stack.dat'}: no stack current over the fall")
    return sum((high - low) * (1 / current_low + 1 / current_high) / 2
               for (low, current_low), (high, current_high) in zip(points, points[1:]))


def test_fall_against_hand_calculation(kit, tmp_path):
    cell = EXTRACTED / "fe_xpt.spice"
    if not cell.is_file():
        pytest.fail(f"{cell} is missing: run `make extract`")
    clear, bit_set = line_capacitance(cell.read_text())
    load = WIRE + X1 + SET * bit_set + CLEAR * clear
    hand_ns = load * stack_time(tmp_path / "stack", cell) * 1e9
    bench = run_bench(tmp_path / "bench", cell, EXTRACTED / "sg13g2_inv_1.spice", STEP)
    assert bench["errors"] == 0
    assert abs(bench["fall_11_ns"] - hand_ns) <= HAND_TOLERANCE * hand_ns, (
        f"bench fall_11_ns {bench['fall_11_ns']} against {hand_ns:.4f} by hand "
        f"({load * 1e15:.2f} fF: {bit_set * 1e15:.3f} fF a set crosspoint, {clear * 1e15:.3f} clear)")
