"""The characteriser's parts: functions and arcs, table picks, the ngspice runner, the writers."""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from feral.char import grid, liberty, logic, tables, verilog
from feral.char.bench import Bench, edges
from feral.char.corners import CORNERS
from feral.char.ngspice import SimulationError, parse, run
from feral.char.run import CharError, characterise, input_pins, main

ROOT = Path(__file__).resolve().parents[1]


# Functions and arcs
def test_inverter_has_one_negative_arc():
    assert logic.arcs(["A"], "!A", "Y") == [logic.Arc("A", "Y", (), "negative_unate")]


def test_nand_arcs_hold_the_other_input_high():
    found = logic.arcs(["A", "B"], "!(A&B)", "Y")
    assert [(arc.pin, arc.side, arc.sense) for arc in found] == [
        ("A", (("B", True),), "negative_unate"), ("B", (("A", True),), "negative_unate")]
    assert found[0].when == "B"


def test_held_pin_keeps_its_level_in_every_side_state():
    found = logic.arcs(["REQ", "D1", "F"], "D1 & (!REQ | F)", "T", held={"D2": True})
    assert all(arc.side[-1] == ("D2", True) for arc in found)
    assert [(arc.pin, arc.side[:-1]) for arc in found] == [
        ("REQ", (("D1", True), ("F", False))),
        ("D1", (("REQ", False), ("F", False))), ("D1", (("REQ", False), ("F", True))),
        ("D1", (("REQ", True), ("F", True))),
        ("F", (("REQ", True), ("D1", True)))]


def test_xor_is_non_unate():
    senses = [arc.sense for arc in logic.arcs(["A", "B"], "A^B", "Y") if arc.pin == "A"]
    assert sorted(senses) == ["negative_unate", "positive_unate"]
    assert logic.timing_sense(senses) == "non_unate"


@pytest.mark.parametrize("text, values, expected", [
    ("A'", {"A": True}, False),
    ("A B", {"A": True, "B": False}, False),
    ("A+B", {"A": False, "B": True}, True),
    ("!(A*B)|C", {"A": True, "B": True, "C": False}, False),
    ("A^1", {"A": True}, False),
])
def test_function_forms(text, values, expected):
    assert logic.evaluate(logic.parse(text), values) is expected


@pytest.mark.parametrize("text", ["", "A&", "(A", "A)", "A $ B", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_function_of_a_pin_that_is_no_input_fails():
    with pytest.raises(logic.FunctionError, match="reads B"):
        logic.arcs(["A"], "A&B", "Y")


def test_output_that_follows_no_input_fails():
    with pytest.raises(logic.FunctionError):
        logic.timing_sense([])


# Table indexes
def test_loads_scale_with_max_capacitance():
    index = tables.loads(0.5)
    assert index[0] == tables.LEAST_LOAD and index[-1] == 0.5 and len(index) == 7
    assert list(index) == sorted(set(index))


@pytest.mark.parametrize("max_capacitance", [0.0027, 0.001])
def test_loads_refuse_a_max_capacitance_that_leaves_too_few_loads(max_capacitance):
    # 0.0027 x 0.36 is just under 0.001 pF, which leaves the least load and three more
    with pytest.raises(tables.TableError, match="too small"):
        tables.loads(max_capacitance)


def test_loads_of_a_small_output_drop_the_shares_below_the_least_load():
    # 0.0128 x 0.078 is just under 0.001 pF; 0.0028 x 0.36 is just over it
    assert tables.loads(0.0128) == (0.001, 0.001664, 0.002765, 0.004608, 0.00768, 0.0128)
    assert tables.loads(0.0028) == (0.001, 0.001008, 0.00168, 0.0028)


def test_loads_just_above_the_least_load():
    assert tables.loads(0.013)[1] > tables.LEAST_LOAD
    assert len(tables.loads(0.013)) == 7


def test_midpoints_interleave():
    assert tables.with_midpoints((1.0, 2.0, 4.0)) == (1.0, 1.5, 2.0, 3.0, 4.0)


def bent_table(middle_value):
    """A table linear in both axes but for one value at slew 1.5, load 10."""
    fine = ((1.0, 1.5, 2.0), (10.0, 15.0, 20.0))
    values = {(slew, load): slew + load / 100 for slew in fine[0] for load in fine[1]}
    values[(1.5, 10.0)] = middle_value
    return fine, values


COARSE = ((1.0, 2.0), (10.0, 20.0))
PROBED = {(1.5, 10.0)}


def test_a_linear_table_gains_no_point():
    _, values = bent_table(1.6)
    assert grid.bending(COARSE, [values], PROBED) == ([], [])


def test_a_bend_just_past_the_limit_gains_its_point():
    # Interpolation gives 1.6; 2.5% of 1.642 is 0.04105
    _, values = bent_table(1.642)
    assert grid.bending(COARSE, [values], PROBED) == ([1.5], [])


def test_a_bend_just_inside_the_limit_gains_none():
    _, values = bent_table(1.64)
    assert grid.bending(COARSE, [values], PROBED) == ([], [])


def test_bend_of_a_small_value_is_judged_in_ns():
    values = {(slew, load): 0.0 for slew in (1.0, 1.5, 2.0) for load in (10.0, 20.0)}
    values[(1.5, 10.0)] = 0.0009
    assert grid.bending(COARSE, [values], PROBED) == ([], [])
    values[(1.5, 10.0)] = 0.0011
    assert grid.bending(COARSE, [values], PROBED) == ([1.5], [])


def test_bend_without_a_simulated_point_fails():
    _, values = bent_table(1.6)
    del values[(2.0, 10.0)]
    with pytest.raises(tables.TableError, match="no simulated value"):
        grid.bending(COARSE, [values], PROBED)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_picks_the_larger_delay_in_either_order(order):
    states = [{(1, 1): 2.0, (1, 2): 5.0}, {(1, 1): 3.0, (1, 2): 4.0}]
    picked = tables.slowest([states[index] for index in order])
    assert picked == {(1, 1): 3.0, (1, 2): 5.0}


def test_slowest_of_tables_over_other_points_fails():
    with pytest.raises(tables.TableError):
        tables.slowest([{(1, 1): 1.0}, {(1, 2): 1.0}])
    with pytest.raises(tables.TableError):
        tables.slowest([])


@pytest.mark.parametrize("values", [[0.4, 0.3], [0.3, 0.4]])
def test_least_picks_the_smaller_limit_in_either_order(values):
    assert tables.least(values) == 0.3


@pytest.mark.parametrize("values", [[], [0.3, math.nan], [0.3, None]])
def test_least_of_nothing_or_garbage_fails(values):
    with pytest.raises(tables.TableError):
        tables.least(values)


@pytest.mark.parametrize("values", [[0.4, 0.3], [0.3, 0.4]])
def test_greatest_picks_the_larger_value_in_either_order(values):
    assert tables.greatest(values) == 0.4


@pytest.mark.parametrize("values", [[], [0.3, math.inf], [0.3, "0.4"]])
def test_greatest_of_nothing_or_garbage_fails(values):
    with pytest.raises(tables.TableError):
        tables.greatest(values)


@pytest.mark.parametrize("points", [[(1.0, 1.0), (2.0, 3.0), (4.0, 7.0)],
                                    [(4.0, 7.0), (2.0, 3.0), (1.0, 1.0)]])
def test_crossing_interpolates_between_the_samples_around_it(points):
    assert tables.crossing(points, 5.0) == pytest.approx(3.0)


def test_crossing_never_reached_fails():
    with pytest.raises(tables.TableError, match="never reach"):
        tables.crossing([(1.0, 1.0), (2.0, 2.0)], 2.5)


# The ngspice runner
def test_parse_reads_figures():
    assert parse("feral a = 1.5E-12\nnoise\nferal b = 2\n", ["a", "b"]) == {"a": 1.5e-12, "b": 2.0}


@pytest.mark.parametrize("log, message", [
    ("feral a = 1\n", "printed no measure b"),
    ("feral a = 1\nferal b = \n", "b is '', not a number"),
    ("feral a = 1\nferal b = nan\n", "b is nan"),
    ("Error: measure  b  trig(TARG) : out of interval\nferal a = 1\nferal b = 2\n", "out of interval"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nferal a = 1\nferal b = 2\n", "too small"),
])
def test_parse_refuses(log, message):
    with pytest.raises(SimulationError, match=message):
        parse(log, ["a", "b"])


def test_run_returns_the_printed_figure(tmp_path, cases, kit):
    figures = run((cases / "ngspice_divider.sp").read_text(), tmp_path, kit, ["middle"])
    assert figures["middle"] == pytest.approx(0.6)


def test_run_without_the_measure_fails(tmp_path, cases, kit):
    with pytest.raises(SimulationError, match="printed no measure bottom"):
        run((cases / "ngspice_divider.sp").read_text(), tmp_path, kit, ["middle", "bottom"])


@pytest.mark.parametrize("case", ["ngspice_no_operating_point.sp", "ngspice_timestep_too_small.sp"])
def test_run_that_does_not_converge_fails(tmp_path, cases, case, kit):
    with pytest.raises(SimulationError):
        run((cases / case).read_text(), tmp_path, kit)


# The Liberty writer
def table(values):
    return liberty.Table("cell_rise", (0.1, 0.2), (0.001, 0.01), values)


def test_table_lines_hold_every_point():
    text = "\n".join(table([[1.0, 2.0], [3.0, 4.0]]).lines(0, "delay_template"))
    assert '"1, 2", \\' in text and '"3, 4" \\' in text


@pytest.mark.parametrize("values, message", [
    ([[1.0, None], [3.0, 4.0]], "no value at slew 0.1 ns, load 0.01 pF"),
    ([[1.0, 2.0], [3.0]], "row 1 has 1 points"),
    ([[1.0, 2.0]], "1 rows for 2 slews"),
    ([[1.0, math.nan], [3.0, 4.0]], "not a finite number"),
])
def test_table_with_a_missing_or_bad_point_fails(values, message):
    with pytest.raises(liberty.LibertyError, match=message):
        table(values).check()


def test_table_from_points_leaves_a_missing_point_out():
    points = {(0.1, 0.001): 1.0, (0.1, 0.01): 2.0, (0.2, 0.001): 3.0}
    with pytest.raises(liberty.LibertyError, match="no value at slew 0.2 ns, load 0.01 pF"):
        liberty.Table.from_points("cell_rise", (0.1, 0.2), (0.001, 0.01), points).check()


def test_table_index_that_does_not_increase_fails():
    with pytest.raises(liberty.LibertyError, match="does not increase"):
        liberty.Table("cell_rise", (0.2, 0.1), (0.001, 0.01), [[1, 2], [3, 4]]).check()


def test_library_without_cells_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.library("feral_typ", CORNERS["typ"], [], ["header"])


def test_library_header_and_supplies():
    text = liberty.library("feral_typ_1p20V_25C", CORNERS["typ"],
                           [liberty.Cell("fe_fill_1", 1.4112, attributes={"dont_use": "true"})],
                           ["written by a test"])
    assert text.startswith("/* written by a test */\nlibrary (feral_typ_1p20V_25C) {")
    for line in ("nom_voltage : 1.2;", "voltage_map (VDD, 1.2);", "slew_lower_threshold_pct_rise : 20;",
                 "area : 1.4112;", "pg_pin (VSS) {", "dont_use : true;"):
        assert line in text


# The Verilog with specify delays
def timing_cell(rise_values, fall_values):
    slews = tables.SLEWS[:3]
    loads = tables.loads(0.5)[:3]
    made = {name: liberty.Table(name, slews, loads, values) for name, values in (
        ("cell_rise", rise_values), ("cell_fall", fall_values), ("rise_transition", rise_values),
        ("fall_transition", fall_values), ("rise_power", rise_values), ("fall_power", fall_values))}
    pin = liberty.Output("Y", "!A", 0.5, 0.001, [liberty.Timing("A", "negative_unate", **made)])
    return liberty.Cell("fe_inv_1", 4.2336, outputs=[pin])


MODEL = "module fe_inv_1 (A, Y);\n  input A;\n  output Y;\n  assign Y = ~A;\nendmodule\n"


def test_specify_takes_the_stated_entry():
    rise = [[1, 2, 3], [4, 5, 6], [7, 8, 9]]
    fall = [[11, 12, 13], [14, 15, 16], [17, 18, 19]]
    text = verilog.with_delays(MODEL, timing_cell(rise, fall), "models/fe_inv_1.v", "lib/x.lib")
    # Row 1 is slew 0.0966 ns and column 1 the load 0.039 pF (0.078 of 0.5 pF)
    assert "(A => Y) = (5, 15);" in text
    assert "input slew 0.0966 ns, load 0.039 pF" in text
    assert text.index("specify") < text.index("endmodule")


@pytest.mark.parametrize("model, message", [
    (MODEL + MODEL, "not one module"),
    (MODEL.replace("fe_inv_1", "fe_inv_2"), "not one module fe_inv_1"),
    (MODEL.replace("endmodule", "specify\nendspecify\nendmodule"), "already has a specify"),
])
def test_model_that_cannot_take_delays_fails(model, message):
    cell = timing_cell([[1] * 3] * 3, [[1] * 3] * 3)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.with_delays(model, cell, "models/fe_inv_1.v", "lib/x.lib")


def test_table_without_the_stated_entry_fails():
    cell = timing_cell([[1] * 3] * 3, [[1] * 3] * 3)
    cell.outputs[0].timings[0].cell_rise.index_2 = (0.001, 0.04, 0.065)
    with pytest.raises(verilog.VerilogError, match="no entry"):
        verilog.with_delays(MODEL, cell, "models/fe_inv_1.v", "lib/x.lib")


# make char's own refusals
def test_unknown_corner_fails(tmp_path, kit):
    with pytest.raises(CharError, match="unknown corner 'nocorner'"):
        characterise("nocorner", tmp_path, 1, kit)


def test_failed_run_leaves_no_liberty(tmp_path, kit):
    stale = tmp_path / "lib" / "feral_typ_1p20V_25C.lib"
    stale.parent.mkdir()
    stale.write_text("library (stale) {}\n")
    with pytest.raises(CharError, match="no LEF"):
        characterise("typ", tmp_path, 1, kit)
    assert not stale.exists()


def test_main_without_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--corner", "typ"]) != 0
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_main_with_a_kit_that_is_not_there_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["--corner", "typ", "--build", str(tmp_path)]) != 0
    assert "no ihp-sg13g2 ngspice models" in capsys.readouterr().err


# Energy and capacitance of one point
def inverter_bench():
    return Bench("fe_inv_1", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], Path("fe_inv_1.spice"),
                 CORNERS["typ"], Path("kit"))


def point_figures(final_fall=0.0, final_rise=1.2, lead=-2e-11):
    """Printed figures of one point: the input rises (Y falls), then falls (Y rises)."""
    return {"lead_0": lead,
            "delay_0_0": 20e-12, "slew_0_0": 15e-12, "charge_0_0": 0.5e-15, "leak_0_0": -1e-11,
            "input_0_0": -3e-15, "final_0_0": final_fall,
            "delay_0_1": 25e-12, "slew_0_1": 18e-12, "charge_0_1": -10e-15, "leak_0_1": -2e-11,
            "input_0_1": 2.9e-15, "final_0_1": final_rise}


def test_edges_work_out_internal_energy_and_capacitance():
    arc = logic.Arc("A", "Y", (), "negative_unate")
    hold = lambda slew, load: 1.0
    fall, rise = edges(inverter_bench(), [(arc, 0.06, 0.005)], point_figures(), hold)[0]
    window = (0.1 + 1.0) * 1e-9  # ramp of 0.06 ns slew, then the hold
    crossed = 0.05e-9  # the input at half the supply
    assert (fall.output_edge, rise.output_edge) == ("fall", "rise")
    # Y falls: the PMOS gate returns charge to VDD, nothing is stored in the load. The state
    # before the edge leaks 20 pA, the one after 10 pA.
    assert fall.energy == pytest.approx(
        -1.2 * 0.5e-15 - 1.2 * (2e-11 * crossed + 1e-11 * (window - crossed)), rel=1e-6, abs=0)
    # Y rises: VDD gives 12 fJ, of which the 5 fF load keeps C V^2 = 7.2 fJ
    assert rise.energy == pytest.approx(
        1.2 * 10e-15 - 1.2 * (1e-11 * crossed + 2e-11 * (window - crossed)) - 5e-15 * 1.44,
        rel=1e-6, abs=0)
    assert (fall.capacitance, rise.capacitance) == (pytest.approx(2.5e-15, rel=1e-6, abs=0),
                                                    pytest.approx(2.4167e-15, rel=1e-4, abs=0))


# A static path of 20 uA in one state, as fe_pterm's N1 draws with REQ at 0 and D1 at 1. Its
# current belongs to that state's leakage up to the input's crossing and no further, whichever
# way the edge goes.
@pytest.mark.parametrize("lead, leak_rise, leak_fall", [(-2e-5, -1e-11, -2e-5),
                                                         (-1e-11, -2e-5, -1e-11)])
def test_static_path_counts_as_leakage_of_its_own_state(lead, leak_rise, leak_fall):
    arc = logic.Arc("A", "Y", (), "negative_unate")
    figures = {**point_figures(lead=lead), "leak_0_0": leak_rise, "leak_0_1": leak_fall}
    window = (0.1 + 1.0) * 1e-9
    crossed = 0.05e-9
    # The supply carries the static current of each state on either side of the crossing, and
    # 3 fJ of switching besides
    for tag, before, after in (("0_0", lead, leak_rise), ("0_1", leak_rise, leak_fall)):
        figures[f"charge_{tag}"] = -3e-15 / 1.2 + before * crossed + after * (window - crossed)
        figures[f"delay_{tag}"] = 0.4e-9
    fall, rise = edges(inverter_bench(), [(arc, 0.06, 0.005)], figures,
                       lambda slew, load: 1.0)[0]
    assert fall.energy == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert rise.energy == pytest.approx(3e-15 - 5e-15 * 1.44, rel=1e-6, abs=0)


def test_edges_without_the_starting_current_fail():
    arc = logic.Arc("A", "Y", (), "negative_unate")
    figures = point_figures()
    del figures["lead_0"]
    with pytest.raises(KeyError, match="lead_0"):
        edges(inverter_bench(), [(arc, 0.06, 0.005)], figures, lambda slew, load: 1.0)


@pytest.mark.parametrize("finals", [(0.03, 1.2), (0.0, 1.17)])
def test_output_that_has_not_settled_fails(finals):
    arc = logic.Arc("A", "Y", (), "negative_unate")
    figures = point_figures(*finals)
    with pytest.raises(ValueError, match="not settled"):
        edges(inverter_bench(), [(arc, 0.06, 0.005)], figures, lambda slew, load: 1.0)


def test_output_settled_just_inside_the_limit_passes():
    arc = logic.Arc("A", "Y", (), "negative_unate")
    assert edges(inverter_bench(), [(arc, 0.06, 0.005)], point_figures(0.02, 1.18),
                 lambda slew, load: 1.0)


# Cells with a bidirectional line and an input that reaches no output
def pterm_job(tmp_path, kit):
    from feral.char.run import CellJob
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / "fe_pterm.spice").write_text((ROOT / "cells" / "fe_pterm.spice").read_text())
    return CellJob("fe_pterm", CORNERS["typ"], tmp_path, kit)


def test_line_is_driven_as_an_input_and_d2_keeps_its_level(tmp_path, kit):
    job = pterm_job(tmp_path, kit)
    assert job.bench.inputs == ["REQ", "D1", "D2", "F"]
    assert job.unread == {"D2": True}
    assert {arc.pin for arc in job.arcs["T"]} == {"REQ", "D1", "F"}
    assert all(("D2", True) in arc.side for arc in job.arcs["T"])


@pytest.mark.parametrize("unread, message", [
    ({}, "input D2 reaches no output and is not listed in UNREAD"),
    ({"fe_pterm": {"D2": True, "D1": True}}, "input D1 reaches output and is listed in UNREAD"),
])
def test_unread_list_that_disagrees_with_the_function_fails(tmp_path, kit, monkeypatch, unread,
                                                            message):
    import feral.char.run as run_module
    monkeypatch.setattr(run_module, "UNREAD", unread)
    with pytest.raises(CharError, match=message):
        pterm_job(tmp_path, kit)


# An input that reaches no output: D2 of fe_pterm rises and falls with the others at 0
def pterm_bench():
    return Bench("fe_pterm", ["REQ", "D1", "D2", "F", "T", "VDD", "VSS"], ["REQ", "D1", "D2", "F"],
                 ["T"], Path("fe_pterm.spice"), CORNERS["typ"], Path("kit"))


def test_unread_deck_moves_only_the_unread_pin():
    from feral.char.latch import unread_deck
    levels = {"REQ": False, "D1": False, "F": False}
    deck, names, found = unread_deck(pterm_bench(), {"D2": True}, levels, "T", [0.0186, 0.0966])
    assert [(passive.pin, passive.edge, passive.slew) for _, passive, _ in found] == [
        ("D2", "rise", 0.0186), ("D2", "fall", 0.0186), ("D2", "rise", 0.0966),
        ("D2", "fall", 0.0966)]
    alters = [line for line in deck.splitlines() if line.startswith("alter @vin_")]
    # D2 moves, the others hold 0
    assert all("1.2" not in line for line in alters if not line.startswith("alter @vin_d2"))
    assert any("1.2" in line for line in alters if line.startswith("alter @vin_d2"))
    assert "input_0_0" in names and "final_1_1" in names


@pytest.mark.parametrize("final, fails", [(0.02, False), (0.03, True)])
def test_unread_edge_that_moves_the_output_fails(final, fails):
    from feral.char.latch import LatchError, Passive, unread_edges
    figures = {"charge_0_0": -1e-16, "leak_0_0": -1e-11, "input_0_0": -1e-15, "final_0_0": final}
    found = [("0_0", Passive("D2", "rise", None, 0.0186), (0.1, 1.2))]
    if fails:
        with pytest.raises(LatchError, match="T ends the window"):
            unread_edges(pterm_bench(), "T", False, figures, found)
    else:
        (passive, edge), = unread_edges(pterm_bench(), "T", False, figures, found)
        assert edge.capacitance == pytest.approx(1e-15 / 1.2)


# A line that the cell's keeper drives against the source: fe_oterm's L
OTERM_LIMIT = 0.2663


def oterm_grid(rise_at_slowest, rise_at_entry=4.2e-15):
    """One L to Y arc on three slews: the fastest, the entry slew and the slowest."""
    arc = logic.Arc("L", "Y", (("REQ", True),), "negative_unate")
    slews = (tables.SLEWS[0], tables.SLEWS[1], tables.SLEWS[-1])
    loads = tables.loads(OTERM_LIMIT)[:3]
    rises = {slews[0]: 4.3e-15, slews[1]: rise_at_entry, slews[2]: rise_at_slowest}
    falls = {slews[0]: 4.6e-15, slews[1]: 5.4e-15, slews[2]: 16.0e-15}
    points = [(arc, slew, load) for slew in slews for load in loads]
    found = [[SimpleNamespace(input_edge="rise", capacitance=rises[slew]),
              SimpleNamespace(input_edge="fall", capacitance=falls[slew])]
             for _, slew, _ in points]
    return {arc: ((slews, loads), points, found)}


def oterm_pins(name, pin, grids):
    job = SimpleNamespace(name=name, bench=SimpleNamespace(inputs=[pin], passed=()))
    return input_pins(job, grids, {(name, "Y"): OTERM_LIMIT})


def test_kept_line_is_taken_at_the_entry_slew_only():
    (line,) = oterm_pins("fe_oterm", "L", oterm_grid(rise_at_slowest=-3.8e-15))
    assert (line.rise_capacitance, line.fall_capacitance) == (pytest.approx(4.2e-3),
                                                              pytest.approx(5.4e-3))
    assert line.rise_range == (pytest.approx(4.2e-3), pytest.approx(4.2e-3))
    assert line.fall_range == (pytest.approx(5.4e-3), pytest.approx(5.4e-3))


def test_input_that_is_not_kept_keeps_every_slew_and_fails_on_a_charge_of_the_wrong_sign():
    (line,) = oterm_pins("fe_pterm", "L", oterm_grid(rise_at_slowest=1.0e-15))
    assert line.rise_range == (pytest.approx(1.0e-3), pytest.approx(4.3e-3))
    with pytest.raises(CharError, match="input L draws a charge of the wrong sign"):
        oterm_pins("fe_pterm", "L", oterm_grid(rise_at_slowest=-3.8e-15))


def test_kept_line_with_a_charge_of_the_wrong_sign_at_the_entry_slew_fails():
    with pytest.raises(CharError, match="input L draws a charge of the wrong sign"):
        oterm_pins("fe_oterm", "L", oterm_grid(rise_at_slowest=4.0e-15, rise_at_entry=-1e-16))


def test_kept_line_that_is_no_input_fails(tmp_path, kit, monkeypatch):
    from feral.char.run import CellJob
    import feral.char.run as run_module
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "fe_oterm.spice").write_text((ROOT / "cells" / "fe_oterm.spice").read_text())
    assert CellJob("fe_oterm", CORNERS["typ"], tmp_path, kit).bench.inputs == ["REQ", "L"]
    monkeypatch.setattr(run_module, "KEPT_LINES", {"fe_oterm": ("Y",)})
    with pytest.raises(CharError, match="KEPT_LINES names Y, which is no input"):
        CellJob("fe_oterm", CORNERS["typ"], tmp_path, kit)
# A cell with three outputs of one input: fe_dly's D1, D2 and Y all follow A
def delay_job(tmp_path, kit):
    from feral.char.run import CellJob
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / "fe_dly.spice").write_text((ROOT / "cells" / "fe_dly.spice").read_text())
    return CellJob("fe_dly", CORNERS["typ"], tmp_path, kit)


def test_each_output_of_the_delay_line_has_one_arc_from_a(tmp_path, kit):
    job = delay_job(tmp_path, kit)
    assert job.bench.outputs == ["D1", "D2", "Y"]
    assert {output: [(arc.pin, arc.side, arc.sense) for arc in arcs]
            for output, arcs in job.arcs.items()} == {
        output: [("A", (), "positive_unate")] for output in ("D1", "D2", "Y")}


def delay_bench():
    return Bench("fe_dly", ["A", "D1", "D2", "Y", "VDD", "VSS"], ["A"], ["D1", "D2", "Y"],
                 Path("fe_dly.spice"), CORNERS["typ"], Path("kit"))


def delay_figures(**ends):
    """Printed figures of one point of A to D1: A rises and every output rises, then A falls and
    every output falls. VDD gives 20 fJ in the first window and 30 fJ in the second, with no
    leakage."""
    figures = {"lead_0": 0.0,
               "delay_0_0": 1e-9, "slew_0_0": 50e-12, "charge_0_0": -20e-15 / 1.2,
               "leak_0_0": 0.0, "input_0_0": -3e-15, "final_0_0": 1.2,
               "delay_0_1": 0.2e-9, "slew_0_1": 40e-12, "charge_0_1": -30e-15 / 1.2,
               "leak_0_1": 0.0, "input_0_1": 3e-15, "final_0_1": 0.0}
    for pin in ("D2", "Y"):
        figures[f"end_{pin}_0_0"] = ends.get(f"{pin}_rise", 1.2)
        figures[f"end_{pin}_0_1"] = ends.get(f"{pin}_fall", 0.0)
    return figures


def test_edge_of_one_output_takes_off_every_rising_load():
    arc = logic.Arc("A", "D1", (), "positive_unate")
    rise, fall = edges(delay_bench(), [(arc, 0.06, 0.002)], delay_figures(), lambda slew, load: 1.0)[0]
    # D1, D2 and Y each carry 2 fF, and VDD charges all three as A rises
    assert rise.energy == pytest.approx(20e-15 - 3 * 2e-15 * 1.44, rel=1e-6, abs=0)
    assert fall.energy == pytest.approx(30e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("ends", [{"Y_rise": 1.17}, {"D2_fall": 0.03}])
def test_another_output_that_has_not_settled_fails(ends):
    arc = logic.Arc("A", "D1", (), "positive_unate")
    with pytest.raises(ValueError, match="not settled at a rail"):
        edges(delay_bench(), [(arc, 0.06, 0.002)], delay_figures(**ends), lambda slew, load: 1.0)


def test_another_output_settled_just_inside_the_limit_passes():
    arc = logic.Arc("A", "D1", (), "positive_unate")
    assert edges(delay_bench(), [(arc, 0.06, 0.002)], delay_figures(Y_rise=1.177, D2_fall=0.023),
                 lambda slew, load: 1.0)


def test_specify_has_a_path_to_each_of_three_outputs():
    rise = [[1, 2, 3], [4, 5, 6], [7, 8, 9]]
    fall = [[11, 12, 13], [14, 15, 16], [17, 18, 19]]
    made = {name: liberty.Table(name, tables.SLEWS[:3], tables.loads(0.5)[:3], values)
            for name, values in (("cell_rise", rise), ("cell_fall", fall),
                                 ("rise_transition", rise), ("fall_transition", fall),
                                 ("rise_power", rise), ("fall_power", fall))}
    outputs = [liberty.Output(pin, "A", 0.5, 0.001, [liberty.Timing("A", "positive_unate", **made)])
               for pin in ("D1", "D2", "Y")]
    model = ("module fe_dly (A, D1, D2, Y);\n  input A;\n  output D1, D2, Y;\n"
             "  buf (D1, A);\n  buf (D2, A);\n  buf (Y, A);\nendmodule\n")
    text = verilog.with_delays(model, liberty.Cell("fe_dly", 35.28, outputs=outputs),
                               "models/fe_dly.v", "lib/x.lib")
    assert [line.strip() for line in text.splitlines() if "=>" in line] == [
        "(A => D1) = (5, 15);", "(A => D2) = (5, 15);", "(A => Y) = (5, 15);"]
