"""The characteriser's three-state output: arcs, decks' results, picks, Liberty and Verilog."""

from pathlib import Path
from types import SimpleNamespace

import pytest

from feral.char import liberty, logic, tables, tristate, verilog
from feral.char.bench import Bench
from feral.char.cells import LATCHES
from feral.char.corners import CORNERS
from feral.char.latch import LatchError, passive_deck, quiet_stored
from feral.char.ngspice import SimulationError, parse
from feral.char.run import CharError, output_capacitance, three_state_pin

ROOT = Path(__file__).resolve().parents[1]
XPT = LATCHES["fe_xpt"]
INPUTS = ["A", "D", "WN"]


def xpt_bench():
    return Bench("fe_xpt", ["A", "D", "WN", "PD", "VDD", "VSS"], INPUTS, ["PD"],
                 Path("fe_xpt.spice"), CORNERS["typ"], Path("kit"), (), ("PD",))


def arcs():
    return logic.latch_arcs(XPT, INPUTS, ["PD"])["PD"]


# The description and its arcs
def test_xpt_is_turned_on_by_a_and_by_both_latch_pins():
    found = [(arc.pin, arc.side, arc.sense, arc.disable_sense) for arc in arcs()]
    assert found == [
        ("A", (("D", True), ("WN", False)), "positive_unate", "negative_unate"),
        ("A", (("D", True), ("WN", True)), "positive_unate", "negative_unate"),
        ("D", (("A", True), ("WN", False)), "positive_unate", "negative_unate"),
        ("WN", (("A", True), ("D", True)), "negative_unate", "negative_unate")]


def test_a_turns_pd_off_by_its_other_edge_and_wn_by_writing_a_0():
    by_pin = {arc.pin: arc for arc in arcs()}
    a, wn = arcs()[0], by_pin["WN"]
    assert (a.enable.edge, a.disable.edge, a.enable.stored, a.disable.stored) == (
        "rise", "fall", True, True)
    assert a.disable.before == {"A": True, "D": True, "WN": False}
    assert (wn.enable.edge, wn.disable.edge, wn.enable.stored, wn.disable.stored) == (
        "fall", "fall", False, True)
    assert wn.disable.before == {"A": True, "D": False, "WN": True}


def test_pd_floats_unless_the_bit_and_a_are_both_1():
    assert not XPT.floats("PD", {"A": True}, True)
    assert XPT.floats("PD", {"A": True}, False) and XPT.floats("PD", {"A": False}, True)


def test_a_node_names_the_state_inside_the_cell():
    assert (XPT.stored, XPT.state_name, XPT.probe("Q")) == ("Q", "IQ", "xdut.q")
    assert LATCHES["fe_cfgbit"].state_name == "Q" and LATCHES["fe_cfgbit"].probe("Q") == "q"


def three_state_latch(**change):
    fields = {"enable": "!WN", "data_in": "D", "outputs": {}, "nodes": {"Q": "IQ"},
              "three_state": {"PD": logic.ThreeState("0", "!(IQ & A)")}, "held": {"A": True}}
    return logic.Latch(**{**fields, **change})


@pytest.mark.parametrize("change, message", [
    ({"three_state": {"PD": logic.ThreeState("0", "!(IQ & B)")}}, "reads B"),
    ({"three_state": {"PD": logic.ThreeState("A", "!IQ")}}, "only a constant"),
    ({"held": {"WN": True}}, "holds WN, which is no other input"),
    ({"held": {"B": True}}, "holds B, which is no other input"),
    ({"nodes": {"PD": "IQ"}}, "nodes PD are pins"),
    ({"nodes": {"Q": "!IQ"}}, "not IQ or IQN"),
    ({"nodes": {}}, "no output of the state IQ"),
    ({"three_state": {}}, "outputs are"),
])
def test_garbled_three_state_latch_fails(change, message):
    with pytest.raises(logic.FunctionError, match=message):
        logic.latch_arcs(three_state_latch(**change), INPUTS, ["PD"])


def test_three_state_output_that_no_input_turns_on_fails():
    latch = three_state_latch(three_state={"PD": logic.ThreeState("0", "IQ | !IQ")})
    with pytest.raises(logic.FunctionError, match="no input turns the three-state output PD on"):
        logic.latch_arcs(latch, INPUTS, ["PD"])


def test_latch_with_an_input_that_held_does_not_name_fails():
    with pytest.raises(logic.FunctionError, match="only enable and data_in"):
        logic.latch_arcs(three_state_latch(), INPUTS + ["B"], ["PD"])


# Sequences of a deck
def test_a_sequence_writes_the_bit_then_closes_and_moves_the_data():
    a_closed = next(arc for arc in arcs() if arc.pin == "A" and dict(arc.side)["WN"])
    sequence = tristate.Sequence(xpt_bench(), XPT, a_closed.enable)
    sequence.reach(a_closed.enable)
    assert sequence.stored is True and sequence.levels == {"A": False, "D": True, "WN": True}
    sequence.pull()
    alters = sequence.alters()
    assert alters[2] == "alter @vin_wn[pwl] = [ 0 0 0.1n 0 0.131n 1.2 ]"
    assert alters[3] == "alter @vpull_pd[pwl] = [ 0 0 0.331n 0 0.341n 0.01 1.831n 0.01 1.841n 0 ]"


def test_a_sequence_writes_the_other_value_with_the_latch_closed():
    wn = next(arc for arc in arcs() if arc.pin == "WN")
    sequence = tristate.Sequence(xpt_bench(), XPT, wn.enable)
    sequence.reach(wn.enable)
    assert sequence.writes("WN", False) and not sequence.writes("A", False)
    sequence.edge("WN", False, 0.031, 1.0)
    assert sequence.stored is True
    sequence.reach(wn.disable)
    assert sequence.stored is True and sequence.levels == {"A": True, "D": False, "WN": True}


def test_a_sequence_that_would_move_the_data_of_an_open_latch_fails():
    event = logic.Event("A", "rise", (("A", False), ("D", False), ("WN", False)), True)
    sequence = tristate.Sequence(xpt_bench(), XPT, event)
    with pytest.raises(tristate.ThreeStateError, match="D cannot reach 0 while the latch is open"):
        sequence.reach(event)


# Windows and edges of the arc deck
def arc_figures(pd_end, q_end):
    figures = {}
    for window, final in ((0, pd_end), (1, q_end)):
        figures |= {f"delay_0_{window}": 1e-10, f"slew_0_{window}": 2e-10,
                    f"charge_0_{window}": -5e-16, f"leak_0_{window}": -1e-10,
                    f"input_0_{window}": 7e-16 * (1 if window else -1),
                    f"final_0_{window}": final}
    return figures


def arc_layout():
    return [((2.0, 3.0), (3.5, 4.5), True)]


def a_point():
    return [(arcs()[1], 0.0966, 0.01)]


def test_arc_edges_read_the_enable_and_the_disable_window():
    enable, disable = tristate.arc_edges(xpt_bench(), XPT, a_point(), arc_figures(0.0, 1.2),
                                         arc_layout())[0]
    assert (enable.input_edge, enable.output_edge, enable.delay) == ("rise", "fall", 1e-10)
    assert (disable.input_edge, disable.output_edge) == ("fall", "rise")
    assert enable.energy == pytest.approx(1.2 * 5e-16 - 1.2 * 1e-10 * 1e-9, rel=1e-6, abs=0)
    assert enable.capacitance == disable.capacitance == pytest.approx(7e-16 / 1.2, rel=1e-6, abs=0)


@pytest.mark.parametrize("pd_end, q_end, fails", [
    (0.025, 1.2, True), (0.023, 1.2, False), (0.0, 1.2 - 0.025, True), (0.0, 1.2 - 0.023, False)])
def test_an_arc_window_just_past_the_settling_limit_fails(pd_end, q_end, fails):
    figures = arc_figures(pd_end, q_end)
    if fails:
        with pytest.raises(LatchError, match="not settled"):
            tristate.arc_edges(xpt_bench(), XPT, a_point(), figures, arc_layout())
    else:
        tristate.arc_edges(xpt_bench(), XPT, a_point(), figures, arc_layout())


# The disable run
def disable_figures(on=50e-6, end=-1e-9, upper=1.02e-9, lower=1.05e-9):
    return {"on_0": on, "middle_0": 1.0e-9, "upper_0": upper, "lower_0": lower, "end_0": end}


def test_a_disable_runs_from_the_input_to_a_tenth_of_the_current():
    (found,) = tristate.disables(xpt_bench(), [(arcs()[0], 0.0966)], disable_figures())
    assert found.delay == pytest.approx(0.05e-9, rel=1e-6, abs=0)
    assert found.transition == pytest.approx(0.03e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("figures, message", [
    (disable_figures(on=0.99e-6), "draws 9.9e-07 A before it"),
    (disable_figures(end=-5.1e-6), "still draws 5.1e-06 A at the window's end"),
    (disable_figures(upper=1.06e-9), "reaches 0.1 of its on value before 0.9"),
])
def test_a_disable_just_past_a_limit_fails(figures, message):
    with pytest.raises(tristate.ThreeStateError, match=message):
        tristate.disables(xpt_bench(), [(arcs()[0], 0.0966)], figures)


@pytest.mark.parametrize("figures", [disable_figures(on=1.01e-6, end=-1e-8),
                                     disable_figures(end=-4.9e-6)])
def test_a_disable_just_inside_the_limits_passes(figures):
    tristate.disables(xpt_bench(), [(arcs()[0], 0.0966)], figures)


@pytest.mark.parametrize("case, message", [
    ("xpt_disable_missing.txt", "printed no measure lower_0"),
    ("xpt_disable_garbled.txt", "lower_0 is 'failed', not a number"),
])
def test_a_disable_run_with_a_missing_or_garbled_figure_fails(cases, case, message):
    _, names = tristate.disable_deck(xpt_bench(), XPT, [(arcs()[0], 0.0966)])
    with pytest.raises(SimulationError, match=message):
        parse((cases / case).read_text(), names)


def test_the_disable_deck_holds_pd_at_half_the_supply():
    deck, names = tristate.disable_deck(xpt_bench(), XPT, [(arcs()[0], 0.0966)])
    assert "vhold_pd pd 0 0.6" in deck
    assert "meas tran lower_0 when drawn=$&level td=" in deck
    assert names == ["on_0", "middle_0", "upper_0", "lower_0", "end_0"]


# The capacitance of the output while off
def test_the_output_is_driven_in_every_state_that_keeps_it_off():
    states = tristate.off_states(XPT, "PD")
    assert [(state.stored, state.levels) for state in states] == [
        (False, (("A", False),)), (False, (("A", True),)), (True, (("A", False),))]
    deck, names, found = tristate.capacitance_deck(xpt_bench(), XPT, "PD", states, (0.0966,))
    assert "vdrive_pd pd 0 pwl(0 0 1 0)" in deck and "cload_pd" not in deck
    assert len(found) == 6 and names[:2] == ["charge_0_rise", "stored_0_rise"]


def test_an_output_that_is_never_off_fails():
    latch = three_state_latch(three_state={"PD": logic.ThreeState("0", "IQ & !IQ")})
    with pytest.raises(tristate.ThreeStateError, match="no state turns"):
        tristate.off_states(latch, "PD")


def charge_found(state, slew=0.0966):
    return [(f"0_{edge}", state, slew, edge) for edge in ("rise", "fall")]


@pytest.mark.parametrize("stored_level, fails", [(1.2 - 0.025, True), (1.2 - 0.023, False)])
def test_a_bit_disturbed_just_past_the_limit_fails(stored_level, fails):
    state = tristate.OffState(True, (("A", False),))
    figures = {"charge_0_rise": -1.2e-15, "stored_0_rise": stored_level,
               "charge_0_fall": 1.2e-15, "stored_0_fall": 1.2}
    if fails:
        with pytest.raises(tristate.ThreeStateError, match="Q ends at 1.175 V, not 1.2 V"):
            tristate.charges(xpt_bench(), XPT, "PD", figures, charge_found(state))
    else:
        found = tristate.charges(xpt_bench(), XPT, "PD", figures, charge_found(state))
        assert [charge.capacitance for charge in found] == [pytest.approx(1e-15, rel=1e-6, abs=0)] * 2


def test_a_charge_of_the_wrong_sign_fails():
    state = tristate.OffState(False, (("A", False),))
    figures = {"charge_0_rise": 1e-16, "stored_0_rise": 0.0,
               "charge_0_fall": 1e-16, "stored_0_fall": 0.0}
    with pytest.raises(tristate.ThreeStateError, match="wrong sign"):
        tristate.charges(xpt_bench(), XPT, "PD", figures, charge_found(state))


def charges(values, slews=(0.0966,)):
    """Charges of two states, rise and fall alike, with values (fF) in the states' order."""
    states = [tristate.OffState(False, (("A", False),)), tristate.OffState(True, (("A", False),))]
    return [tristate.Charge(state, slew, edge, value * 1e-15 * (1 + 0.1 * slews.index(slew)))
            for state, value in zip(states, values) for slew in slews
            for edge in ("rise", "fall")]


@pytest.mark.parametrize("values", [(0.4, 1.1), (1.1, 0.4)])
def test_output_capacitance_is_the_greatest_state_at_the_entry_slew(values):
    found = output_capacitance(charges(values, (0.0186, 0.0966)))
    assert found.rise == pytest.approx(0.0011 * 1.1) and found.fall == found.rise
    assert found.rise_range == (pytest.approx(0.0004), pytest.approx(0.0011 * 1.1))


def test_output_capacitance_without_the_entry_slew_fails():
    with pytest.raises(CharError, match="no rise of the three-state output at the slew 0.0966"):
        output_capacitance(charges((0.4, 1.1), (0.0186,)))


# Worst side state of the tables
def grid(arc, delay, disable_delay):
    index = ((0.0186, 0.0966), (0.001, 0.002))
    points = [(arc, slew, load) for slew in index[0] for load in index[1]]
    found = [[SimpleNamespace(delay=delay * 1e-9, slew=0.1e-9, energy=1e-15),
              SimpleNamespace(energy=2e-16)] for _ in points]
    disables = {slew: tristate.Disable(disable_delay * 1e-9, 0.05e-9)
                for slew in (0.0186, 0.0576, 0.0966)}
    return (index, points, found), disables


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_three_state_tables_take_the_slowest_side_state(order):
    a_arcs = [arc for arc in arcs() if arc.pin == "A"]
    values = [(0.2, 0.03), (0.25, 0.02)]
    grids, disables = {}, {}
    for arc, index in zip(a_arcs, order):
        grids[arc], disables[arc] = grid(arc, *values[index])
    job = SimpleNamespace(three_state=XPT.three_state, arcs={"PD": a_arcs},
                          bench=SimpleNamespace(inputs=["A"]))
    made = {"rise": charges((0.4, 1.1))}
    pin = three_state_pin(job, "PD", 0.002, grids, disables, made["rise"])
    enable, disable = pin.timings
    assert (enable.timing_type, enable.sense, disable.timing_type, disable.sense) == (
        "three_state_enable", "positive_unate", "three_state_disable", "negative_unate")
    assert enable.cell_fall.values[0] == [pytest.approx(0.25)] * 2
    assert disable.cell_rise.values[0] == [pytest.approx(0.03)] * 2
    assert enable.cell_rise is None and disable.cell_fall is None and disable.fall_power is None
    assert enable.rise_power.values[0][0] == pytest.approx(2e-4)


# Liberty and Verilog
def table(name, base, slews=(0.0186, 0.0966), loads=(0.001, 0.0039)):
    return liberty.Table(name, slews, loads, [[base + row + column / 10 for column in range(2)]
                                              for row in range(2)])


def three_state_cell():
    capacitance = liberty.Capacitance(0.0012, 0.0011, (0.0005, 0.0012), (0.0005, 0.0011))
    pd = liberty.Output("PD", "0", 0.05, 0.001, three_state="!(IQ & A)", capacitance=capacitance)
    for pin, sense in (("A", "positive_unate"), ("WN", "negative_unate")):
        pd.timings += [
            liberty.Timing(pin, sense, cell_fall=table("cell_fall", 1),
                           fall_transition=table("fall_transition", 3),
                           rise_power=table("rise_power", 5), fall_power=table("fall_power", 6),
                           timing_type="three_state_enable"),
            liberty.Timing(pin, "negative_unate", cell_rise=table("cell_rise", 7),
                           rise_transition=table("rise_transition", 8),
                           timing_type="three_state_disable")]
    inputs = [liberty.Input(pin, 0.001, 0.001, (0.001, 0.001), (0.001, 0.001)) for pin in INPUTS]
    return liberty.Cell("fe_xpt", 11.2896, inputs=inputs, outputs=[pd], latch=("!WN", "D"))


def test_three_state_pin_text():
    text = liberty.library("feral_typ_1p20V_25C", CORNERS["typ"], [three_state_cell()], ["test"])
    pin = text[text.index("pin (PD)"):text.index("pin (A)")]
    for line in ('      function : "0";', '      three_state : "!(IQ & A)";',
                 "      capacitance : 0.00115;", "      rise_capacitance : 0.0012;",
                 "      fall_capacitance_range (0.0005, 0.0011);",
                 "        timing_type : three_state_enable;",
                 "        timing_type : three_state_disable;"):
        assert line in pin, line
    enable = pin[:pin.index("three_state_disable")]
    assert "cell_fall" in enable and "cell_rise" not in enable and "rise_power" in enable
    disable = pin[pin.index("three_state_disable"):pin.index('related_pin : "WN"')]
    assert "cell_rise" in disable and "internal_power" not in disable


def test_a_timing_without_a_table_fails():
    cell = three_state_cell()
    cell.outputs[0].timings[1].cell_rise = cell.outputs[0].timings[1].rise_transition = None
    with pytest.raises(liberty.LibertyError, match="fe_xpt PD: the timing from A has no table"):
        liberty.library("feral_typ_1p20V_25C", CORNERS["typ"], [cell], ["test"])


MODEL = (ROOT / "models" / "fe_xpt.v").read_text()


def test_specify_of_a_three_state_output():
    text = verilog.with_delays(MODEL, three_state_cell(), "models/fe_xpt.v", "lib/x.lib")
    # Row 1 and column 1: slew 0.0966 ns and load 0.0039 pF, 0.078 of 0.05 pF
    assert "(A => PD) = (0, 0, 8.1, 0, 0, 2.1);" in text
    assert "(negedge WN => (PD -: D)) = (0, 0, 8.1, 0, 0, 2.1);" in text


def test_specify_of_an_input_without_its_disable_fails():
    cell = three_state_cell()
    del cell.outputs[0].timings[3]
    with pytest.raises(verilog.VerilogError, match="WN needs one three_state_enable and one"):
        verilog.with_delays(MODEL, cell, "models/fe_xpt.v", "lib/x.lib")


# Edges that change no output
def test_a_moves_with_a_0_stored_in_the_passive_deck():
    assert quiet_stored(XPT, "A", {"A": True, "D": True, "WN": False}) is False
    deck, names, found = passive_deck(xpt_bench(), XPT, (0.0966,))
    passive = [item for _, item, _ in found if item.pin == "A"]
    assert [(item.edge, item.stored) for item in passive] == [("fall", False), ("rise", False)]
    assert "find v(xdut.q)" in deck


def test_a_passive_deck_with_no_quiet_state_fails():
    latch = three_state_latch(three_state={"PD": logic.ThreeState("0", "IQ & A | !IQ & !A")})
    with pytest.raises(LatchError, match="no stored value keeps the three-state outputs off"):
        passive_deck(xpt_bench(), latch, (0.0966,))
