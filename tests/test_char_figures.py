"""Figures of the characterised fe_inv_1 that signoff does not simulate again, each held once
against a hand calculation or a second simulation.

The Liberty files read are the committed ones in lib/, which signoff's rebuilt check holds equal to
what make char builds. The second simulations read build/extracted (make extract).
"""

import re
from pathlib import Path

import pytest

from feral import schematic
from feral.char import tables
from feral.char.corners import CORNERS
from feral.char.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "fe_inv_1.spice"


def cell_text(corner, cell="fe_inv_1"):
    path = ROOT / "lib" / f"{CORNERS[corner].library}.lib"
    if not path.is_file():
        pytest.fail(f"{path}: no committed Liberty file")
    text = path.read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        pytest.fail(f"{path}: no cell {cell}")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else None]


def numbers(text):
    return [float(value) for value in text.replace("\\", "").split(",")]


def liberty_table(corner, name):
    """index_1, index_2 and rows of the named table of fe_inv_1's only arc."""
    match = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                      r"\s*values \((.*?)\);", cell_text(corner), re.S)
    if not match:
        pytest.fail(f"{corner}: fe_inv_1 has no table {name}")
    rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    return numbers(match.group(1)), numbers(match.group(2)), rows


def max_capacitance(corner):
    return float(re.search(r"max_capacitance : (\S+);", cell_text(corner)).group(1))


def header(corner, kit):
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [f".lib {models} {CORNERS[corner].section}", f".temp {CORNERS[corner].temp}"]


# max_capacitance against a hand calculation
def average_drive(corner, tmp_path, kit):
    """Mean drain current (A) of each device of the schematic, gate fully on, while the output
    moves between 20% and 80% of VDD: PMOS for the rise, NMOS for the fall."""
    vdd = CORNERS[corner].vdd
    devices = {device[2]: device for device in
               schematic.read(ROOT / "cells" / "fe_inv_1.spice", "fe_inv_1").devices}
    sizes = {model: " ".join(f"{key}={value}" for key, value in devices[model][3].items())
             for model in devices}
    deck = [f"* drive of fe_inv_1's devices at {corner}", *header(corner, kit),
            f"xp out_p 0 vdd vdd sg13_lv_pmos {sizes['sg13_lv_pmos']}",
            f"xn out_n vdd 0 0 sg13_lv_nmos {sizes['sg13_lv_nmos']}",
            f"vvdd vdd 0 {vdd}", "vp out_p 0 0", "vn out_n 0 0", ".control",
            f"dc vp {0.2 * vdd} {0.8 * vdd} {0.01 * vdd}",
            f"meas dc rise avg i(vp) from={0.2 * vdd} to={0.8 * vdd}", 'echo "feral rise = $&rise"',
            f"dc vn {0.2 * vdd} {0.8 * vdd} {0.01 * vdd}",
            f"meas dc fall avg i(vn) from={0.2 * vdd} to={0.8 * vdd}", 'echo "feral fall = $&fall"',
            ".endc", ".end"]
    figures = run("\n".join(deck) + "\n", tmp_path, kit, ["rise", "fall"])
    return abs(figures["rise"]), abs(figures["fall"])


def hand_max_capacitance(rise_current, fall_current, vdd):
    """The load a constant current moves through 60% of VDD in the last slew index, for the
    weaker edge. A step input gives that current; the slowest input slew gives less."""
    return tables.least(current * tables.SLEWS[-1] * 1e-9 / (0.6 * vdd) * 1e12
                        for current in (rise_current, fall_current))


@pytest.mark.parametrize("rise, fall, expected", [(1e-4, 2e-4, 0.5806), (2e-4, 1e-4, 0.5806)])
def test_hand_max_capacitance_takes_the_weaker_edge(rise, fall, expected):
    assert hand_max_capacitance(rise, fall, 0.72) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_max_capacitance_against_hand_calculation(corner, tmp_path, kit):
    rise, fall = average_drive(corner, tmp_path, kit)
    hand = hand_max_capacitance(rise, fall, CORNERS[corner].vdd)
    assert 0.8 <= max_capacitance(corner) / hand <= 1.0


@pytest.mark.parametrize("corner", list(CORNERS))
def test_slowest_slew_at_max_capacitance_is_the_last_slew_index(corner):
    """The table run confirms the search: at the last slew index and max_capacitance the slower
    output edge takes the last slew index."""
    slowest = []
    for name in ("rise_transition", "fall_transition"):
        slews, loads, rows = liberty_table(corner, name)
        assert loads[-1] == max_capacitance(corner)
        slowest.append(rows[slews.index(tables.SLEWS[-1])][-1])
    assert max(slowest) == pytest.approx(tables.SLEWS[-1], rel=0.03)


# Energy against a second simulation and C V^2
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: missing; run make extract")
    return EXTRACTED


def output_rise_energy(tmp_path, kit, slew_ns, load_pf):
    """Energy (pJ) from VDD of one output rise of the extracted cell at typ, beyond leakage and
    the load's C V^2: the input falls once from a settled high, a separate deck from make char's."""
    vdd = CORNERS["typ"].vdd
    ramp = slew_ns / 0.6
    settle = 2 + 40 * load_pf
    end = 0.5 + ramp + settle
    deck = ["* one output rise of fe_inv_1", *header("typ", kit), f".include {extracted()}",
            "xdut a y vdd 0 fe_inv_1", f"vvdd vdd 0 {vdd}",
            f"va a 0 pwl(0 {vdd} 0.5n {vdd} {0.5 + ramp}n 0)", f"cl y 0 {load_pf}p",
            ".control", f"tran {ramp / 50}n {end + 0.1}n 0 {min(ramp / 20, 0.01)}n",
            f"meas tran charge integ i(vvdd) from=0.5n to={end}n",
            f"meas tran leak find i(vvdd) at={end}n",
            f"meas tran final find v(y) at={end}n",
            'echo "feral charge = $&charge"', 'echo "feral leak = $&leak"',
            'echo "feral final = $&final"', ".endc", ".end"]
    figures = run("\n".join(deck) + "\n", tmp_path, kit, ["charge", "leak", "final"])
    assert figures["final"] == pytest.approx(vdd, abs=0.01)
    supplied = -vdd * figures["charge"]
    leakage = -vdd * figures["leak"] * (end - 0.5) * 1e-9
    return (supplied - leakage - load_pf * 1e-12 * vdd ** 2) * 1e12


def test_output_rise_energy_against_a_second_simulation(tmp_path, kit):
    slews, loads, rows = liberty_table("typ", "rise_power")
    second = output_rise_energy(tmp_path, kit, slews[0], loads[0])
    assert rows[0][0] == pytest.approx(second, rel=0.05)


def test_output_rise_energy_is_the_output_node_charge_at_the_largest_load():
    """At the largest load the VDD energy of a rise is C V^2 of the load and of the extracted
    capacitors on Y. The coupling to A swings by 2 VDD, so it counts twice."""
    vdd = CORNERS["typ"].vdd
    output = 0.0
    for line in extracted().read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and "Y" in words[1:3]:
            output += float(words[3]) * (2 if "A" in words[1:3] else 1)
    assert output > 0, f"{EXTRACTED}: no capacitor on Y"
    slews, loads, rows = liberty_table("typ", "rise_power")
    load = loads[-1] * 1e-12
    hand = (load + output) * vdd ** 2 * 1e12
    assert rows[0][-1] + load * vdd ** 2 * 1e12 == pytest.approx(hand, rel=0.02)


def test_rise_and_fall_energy_are_not_swapped():
    """With a fast input and the least load an output rise draws the output node's charge from
    VDD; a fall draws only the crowbar current and gives back the PMOS gate's charge."""
    rise = liberty_table("typ", "rise_power")[2][0][0]
    fall = liberty_table("typ", "fall_power")[2][0][0]
    assert rise > 0 and rise > 2 * abs(fall)
