"""feral/char/compare.py on Liberty files trimmed from the typical corner's and on lib/."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from feral.char import compare

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "feral_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "feral_slow_1p08V_125C.lib"


def run(capsys, *args):
    status = compare.main([str(arg) for arg in args])
    return status, capsys.readouterr().out


def row(output, kind, cell="fe_inv_1"):
    """The report's row of one kind in one cell's table."""
    lines = output.splitlines()
    start = lines.index(cell)
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("  "):
            break
        if line.split()[0] == kind:
            found.append(line)
    assert len(found) == 1, f"{len(found)} rows of {kind} in {cell}"
    return found[0]


def inverter(cases, name=None):
    return cases / (f"compare_inverter_{name}.lib" if name else "compare_inverter.lib")


# Files that agree
def test_identical_files_pass(capsys, cases):
    status, output = run(capsys, inverter(cases), inverter(cases))
    assert status == 0
    for kind in ("delay", "slew", "energy", "capacitance", "max_capacitance", "leakage"):
        assert "no move" in row(output, kind)
    assert output.splitlines()[-1].startswith("COMPARE PASS")


def test_committed_library_against_itself_passes(capsys):
    status, output = run(capsys, TYPICAL, TYPICAL)
    assert status == 0
    assert "min_pulse_width" in row(output, "min_pulse_width", "fe_xpt")
    assert output.splitlines()[-1].startswith("COMPARE PASS")


def test_latch_tables_are_read(capsys, cases):
    status, output = run(capsys, cases / "compare_two_cells.lib", cases / "compare_two_cells.lib")
    assert status == 0
    # Delays: Q's cell_rise and cell_fall (2 x 4 points), D's four constraint tables (4 x 4).
    assert row(output, "delay", "fe_cfgbit").split()[1] == "24"
    # Energies: Q's rise_power and fall_power (2 x 4), the passive tables of D and WN (4 x 2).
    assert row(output, "energy", "fe_cfgbit").split()[1] == "16"
    assert "no move" in row(output, "min_pulse_width", "fe_cfgbit")


# Bars
@pytest.mark.parametrize("case, kind, status, bar", [
    ("delay_over_share", "delay", 1, "1% = 1.81 ps"),
    ("delay_under_share", "delay", 0, "1% = 1.81 ps"),
    ("delay_over_floor", "delay", 1, "0.5 ps"),
    ("delay_under_floor", "delay", 0, "0.5 ps"),
    ("energy_over_share", "energy", 1, "2% = 0.0722 fJ"),
    ("energy_under_share", "energy", 0, "2% = 0.0722 fJ"),
    ("energy_over_floor", "energy", 1, "0.02 fJ"),
    ("energy_under_floor", "energy", 0, "0.02 fJ"),
])
def test_move_at_each_bar(capsys, cases, case, kind, status, bar):
    found, output = run(capsys, inverter(cases), inverter(cases, case))
    assert found == status
    line = row(output, kind)
    assert bar in line
    assert ("FAIL" if status else "pass") in line.split()
    assert output.splitlines()[-1].startswith("COMPARE FAIL" if status else "COMPARE PASS")


def test_energy_near_zero_against_hand_calculation(capsys, cases):
    # fall_power at slew 0.0186 ns, load 0.001 pF moves from -0.000566244 to -0.000545244 pJ:
    # 0.000021 pJ = 0.021 fJ, and 0.000021 / 0.000566244 = 3.709% of the old value, past 2%
    # (0.0113 fJ) and past the floor of 0.02 fJ, which is the larger bar here.
    old = compare.read(inverter(cases)).cells["fe_inv_1"]
    new = compare.read(inverter(cases, "energy_over_floor")).cells["fe_inv_1"]
    found = compare.worst(compare.compare_cell("fe_inv_1", old, new).moves["energy"])
    assert found.relative == pytest.approx(0.037086, rel=1e-4)
    assert found.change * 1000 == pytest.approx(0.021, rel=1e-6)
    assert found.beyond
    status, output = run(capsys, inverter(cases), inverter(cases, "energy_over_floor"))
    assert status == 1
    assert "+3.71%  +0.021 fJ" in row(output, "energy")


# Worst entries
@pytest.mark.parametrize("case, kind, at", [
    ("worst_last", "delay", "cell_fall, slew 0.0966 ns, load 0.044296 pF"),
    ("worst_first", "delay", "cell_rise, slew 0.0966 ns, load 0.044296 pF"),
    ("worst_last", "energy", "rise_power, slew 0.0966 ns, load 0.044296 pF"),
    ("worst_first", "energy", "rise_power, slew 0.0966 ns, load 0.001 pF"),
    ("worst_last", "capacitance", "A fall_capacitance:"),
    ("worst_first", "capacitance", "A rise_capacitance:"),
])
def test_worst_of_unequal_moves_in_either_order(capsys, cases, case, kind, at):
    status, output = run(capsys, inverter(cases), inverter(cases, case))
    assert status == 0
    line = row(output, kind)
    assert at in line
    assert {"delay": "+0.8%", "energy": "+1.6%", "capacitance": "+5%"}[kind] in line


def delay(old, new):
    return compare.Move(compare.KINDS["delay"], ("Y", "", "cell_rise"), "", old, new)


@pytest.mark.parametrize("moves", [
    [delay(0.02, 0.0204), delay(0.2, 0.2018)],
    [delay(0.2, 0.2018), delay(0.02, 0.0204)],
])
def test_worst_is_measured_against_its_bar(moves):
    # 0.4 ps is 2% of 0.02 ns but 0.8 of its 0.5 ps bar; 1.8 ps is 0.9% of 0.2 ns, 0.9 of its bar.
    assert compare.worst(moves).old == 0.2


def test_first_of_equal_moves_is_the_worst():
    first, second = delay(0.2, 0.201), delay(0.2, 0.201)
    assert compare.worst([first, second]) is first
    assert compare.worst([second, first]) is second


# Index points
def test_added_midpoint_is_listed_and_passes(capsys, cases):
    status, output = run(capsys, inverter(cases), inverter(cases, "midpoint"))
    assert status == 0
    assert "cell_rise, rise_transition, cell_fall, fall_transition: slew new only 0.0576" in output
    assert "rise_power, fall_power: slew new only 0.0576" in output


def test_dropped_midpoint_is_listed_and_passes(capsys, cases):
    status, output = run(capsys, inverter(cases, "midpoint"), inverter(cases))
    assert status == 0
    assert "slew old only 0.0576" in output


def test_table_without_shared_point_fails(capsys, cases):
    status, output = run(capsys, inverter(cases), inverter(cases, "unshared"))
    assert status == 2
    assert "cell_rise: no index point in both files" in output
    assert output.splitlines()[-1].startswith("COMPARE ERROR")


# Inputs that cannot be compared
@pytest.mark.parametrize("case, message", [
    ("brace", "unbalanced braces"),
    ("count", "do not fill its index of 2 x 2"),
    ("number", "'0.04O6842' is not a number"),
    ("unit", "time_unit is \"1ps\""),
    ("attribute", "fanout_load is not read in pin A"),
])
def test_garbled_file_fails(capsys, cases, case, message):
    garbled = cases / f"compare_garbled_{case}.lib"
    for pair in ((inverter(cases), garbled), (garbled, inverter(cases))):
        status, output = run(capsys, *pair)
        assert status == 2
        assert message in output
        assert output.splitlines()[-1].startswith("COMPARE ERROR")


def test_missing_file_fails(capsys, cases):
    status, output = run(capsys, inverter(cases), cases / "compare_absent.lib")
    assert status == 2
    assert "compare_absent.lib: no such file" in output


def test_cell_in_one_file_fails(capsys, cases):
    status, output = run(capsys, cases / "compare_two_cells.lib", inverter(cases))
    assert status == 2
    assert "cell fe_cfgbit: old only" in output
    assert output.splitlines()[-1].startswith("COMPARE ERROR")


def test_cell_left_out_by_name_passes(capsys, cases):
    status, _ = run(capsys, cases / "compare_two_cells.lib", inverter(cases), "--cell", "fe_inv_1")
    assert status == 0


def test_cell_in_neither_file_fails(capsys, cases):
    status, output = run(capsys, inverter(cases), inverter(cases), "--cell", "fe_none")
    assert status == 2
    assert "cell fe_none: in neither file" in output


def test_timing_in_one_file_fails(capsys, cases):
    status, output = run(capsys, cases / "compare_two_cells.lib",
                         cases / "compare_two_cells_hold_dropped.lib")
    assert status == 2
    assert "fe_cfgbit D timing from WN hold_rising: old only" in output


# The command
def test_command_on_another_corner(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "feral.char.compare", str(TYPICAL), str(SLOW)],
                            capture_output=True, text=True, cwd=tmp_path, env=environment,
                            timeout=120)
    assert result.returncode == 1, result.stderr
    assert "slew old only 0.4851" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("COMPARE FAIL")
