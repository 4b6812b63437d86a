"""The characteriser's latch: description and arcs, the decks' results, Liberty and Verilog."""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from feral.char import latch as latches
from feral.char import liberty, logic, tables, verilog
from feral.char.bench import Bench, charged_loads, leakage_deck, ramp_ns
from feral.char.cells import LATCHES
from feral.char.corners import CORNERS
from feral.char.ngspice import run
from feral.char.run import CellJob, CharError, characterise, input_pins, latch_extras

ROOT = Path(__file__).resolve().parents[1]
CFGBIT = LATCHES["fe_cfgbit"]


# The latch's description
def test_cfgbit_has_a_data_and_an_enable_arc_per_output():
    found = logic.latch_arcs(CFGBIT, ["D", "WN"], ["Q", "QN"])
    assert found["Q"] == [logic.Arc("D", "Q", (("WN", False),), "positive_unate"),
                          logic.EnableArc("WN", "Q", "fall", "D", False)]
    assert found["QN"] == [logic.Arc("D", "QN", (("WN", False),), "negative_unate"),
                           logic.EnableArc("WN", "QN", "fall", "D", True)]
    assert found["Q"][0].when == "!WN"


def test_an_active_high_enable_opens_on_its_rise():
    latch = logic.Latch("G", "D", {"Q": "IQ"})
    assert (latch.opening_edge, latch.closing_edge, latch.enable_level) == ("rise", "fall", True)
    assert (CFGBIT.opening_edge, CFGBIT.closing_edge) == ("fall", "rise")
    assert CFGBIT.enable_level is False


def test_an_open_latch_stores_its_data_and_a_closed_one_either_value():
    states = CFGBIT.states(["D", "WN"])
    assert len(states) == 6
    assert ({"D": True, "WN": False}, True) in states
    assert ({"D": True, "WN": False}, False) not in states
    assert ({"D": True, "WN": True}, False) in states


@pytest.mark.parametrize("latch, message", [
    (logic.Latch("WN&D", "D", {"Q": "IQ"}), "give one pin"),
    (logic.Latch("!!WN", "D", {"Q": "IQ"}), "give one pin"),
    (logic.Latch("!EN", "D", {"Q": "IQ"}), "EN is not an input"),
    (logic.Latch("!WN", "A", {"Q": "IQ"}), "A is not an input"),
    (logic.Latch("!D", "D", {"Q": "IQ"}), "both D"),
    (logic.Latch("!WN", "D", {"Q": "IQ"}), "outputs are"),
    (logic.Latch("!WN", "D", {"Q": "IQ", "QN": "!IQ"}), "not IQ or IQN"),
    (logic.Latch("!WN", "D", {"Q": "IQN", "QN": "IQN"}), "no output of the state"),
    (logic.Latch("!WN", "D", {"Q": "IQ", "QN": "IQN"}, passed=("X",)), "X, not an output"),
])
def test_garbled_latch_fails(latch, message):
    with pytest.raises(logic.FunctionError, match=message):
        logic.latch_arcs(latch, ["D", "WN"], ["Q", "QN"])


def test_latch_with_an_input_it_does_not_know_fails():
    with pytest.raises(logic.FunctionError, match="only enable and data_in"):
        logic.latch_arcs(CFGBIT, ["D", "WN", "RN"], ["Q", "QN"])


# Searches and windows
def test_bracket_reaches_past_both_ramps():
    search = latches.Search("setup", "fall", 0.0186, 0.6408)
    fails, passes = search.bracket
    reach = (0.0186 + 0.6408) / 0.6 / 2 + latches.REACH_NS
    assert (fails, passes) == (pytest.approx(-reach), pytest.approx(reach))


def test_a_pulse_bracket_starts_short_of_any_pulse():
    fails, passes = latches.Search("pulse", "fall", 0.0186, 0.0966).bracket
    assert fails == pytest.approx(-0.9 * 0.0966 / 0.6)
    assert passes == pytest.approx(0.0966 / 0.6 + latches.RESOLVE_NS)


@pytest.mark.parametrize("kind, edge, value", [("setup", "rise", True), ("setup", "fall", False),
                                               ("hold", "rise", False), ("hold", "fall", True),
                                               ("pulse", "rise", True), ("pulse", "fall", False)])
def test_the_written_value_is_the_new_data_but_for_hold(kind, edge, value):
    assert latches.written(latches.Search(kind, edge, 0.0186, 0.0186)) is value


def searches():
    return [latches.Search("hold", "rise", 0.0186, 0.0186),
            latches.Search("hold", "rise", 0.0966, 0.0186)]


def printed(values, trials=(15, 5)):
    """Figures of a hold run whose brackets held, one found value per search."""
    figures = {}
    for number, (value, count) in enumerate(zip(values, trials)):
        figures |= {f"hold_{number}": value, f"hold_{number}_fails": 0.0,
                    f"hold_{number}_passes": 1.0, f"hold_{number}_trials": float(count)}
    return figures


def test_search_results_read_the_least_passing_value():
    bench = SimpleNamespace(cell="fe_cfgbit")
    found = latches.search_results(bench, searches(), printed([-0.03, -0.09]), "hold")
    assert found == [-0.03, -0.09]


@pytest.mark.parametrize("ends, message", [((0.0, 0.0), "fails even at 1.031 ns"),
                                           ((1.0, 1.0), "works even at -1.031 ns")])
def test_a_bracket_that_does_not_hold_fails(ends, message):
    figures = printed([-0.03])
    figures["hold_0_fails"], figures["hold_0_passes"] = ends
    bench = SimpleNamespace(cell="fe_cfgbit")
    with pytest.raises(latches.LatchError, match=f"hold of rise data .* {message}"):
        latches.search_results(bench, searches()[:1], figures, "hold")


@pytest.mark.parametrize("figure, value, message", [
    ("hold_0_trials", None, "printed no hold_0_trials"),
    ("hold_0", None, "printed no hold_0$"),
    ("hold_0", math.nan, "printed nan for hold_0"),
    ("hold_0", "-0.03", "printed '-0.03' for hold_0"),
    ("hold_0_passes", 0.5, "hold_0_passes is 0.5, not 0 or 1"),
    ("hold_0_fails", math.inf, "printed inf for hold_0_fails"),
    ("hold_0_trials", 1.0, "1.0 trials, not a whole number from 2"),
    ("hold_0_trials", 4.5, "4.5 trials"),
    # The bracket of this search runs from -1.031 to 1.031 ns
    ("hold_0", 1.0316, "1.0316 ns lies outside the bracket"),
    ("hold_0", -1.0311, "-1.0311 ns lies outside the bracket"),
])
def test_search_results_with_a_missing_or_garbled_figure_fail(figure, value, message):
    figures = printed([-0.03])
    if value is None:
        del figures[figure]
    else:
        figures[figure] = value
    with pytest.raises(latches.LatchError, match=message):
        latches.search_results(SimpleNamespace(cell="fe_cfgbit"), searches()[:1], figures,
                               "hold")


@pytest.mark.parametrize("figure, value", [("hold_0_trials", 2.0), ("hold_0", 1.0314),
                                           ("hold_0", -1.0309)])
def test_search_results_just_inside_their_limits_pass(figure, value):
    figures = printed([-0.03]) | {figure: value}
    found = latches.search_results(SimpleNamespace(cell="fe_cfgbit"), searches()[:1], figures,
                                   "hold")
    assert found == [figures["hold_0"]]


def test_search_deck_prints_every_point_its_ends_and_trials():
    deck, names = latches.search_deck(cfgbit_bench(), CFGBIT, searches(), "hold")
    assert names == ["hold_0", "hold_0_fails", "hold_0_passes", "hold_0_trials",
                     "hold_1", "hold_1_fails", "hold_1_passes", "hold_1_trials"]
    assert 'echo "feral hold_1_trials = $&trials"' in deck
    # A hold passes only if Q never crossed VDD/2
    assert "let ok = vecmax(v(q)) lt 0.6" in deck


# Predicted brackets
RAMPS = [ramp_ns(slew) for slew in tables.CONSTRAINT_SLEWS]


def table_searches(kind="setup", edge="rise", order="rows"):
    """The 16 searches of a constraint table, by rows of the data slew as run.py lists them, or
    by columns."""
    slews = tables.CONSTRAINT_SLEWS
    pairs = [(data, enable) for data in slews for enable in slews]
    if order == "columns":
        pairs = [(data, enable) for enable in slews for data in slews]
    return [latches.Search(kind, edge, data, enable) for data, enable in pairs]


def position(search):
    return (tables.CONSTRAINT_SLEWS.index(search.data_slew),
            tables.CONSTRAINT_SLEWS.index(search.enable_slew))


def test_a_table_is_predicted_along_its_first_row_and_column_then_from_three_neighbours():
    found = latches.predictions(table_searches())
    assert found[0] is None
    assert found[1] == latches.Prediction(((0, 1.0),), latches.EXTRAPOLATED_NS)
    share = (RAMPS[2] - RAMPS[1]) / (RAMPS[1] - RAMPS[0])
    assert found[2].weights == ((1, pytest.approx(1 + share)), (0, pytest.approx(-share)))
    assert found[4] == latches.Prediction(((0, 1.0),), latches.EXTRAPOLATED_NS)
    share = (RAMPS[3] - RAMPS[2]) / (RAMPS[2] - RAMPS[1])
    assert found[12].weights == ((8, pytest.approx(1 + share)), (4, pytest.approx(-share)))
    assert found[5] == latches.Prediction(((1, 1.0), (4, 1.0), (0, -1.0)), latches.SUMMED_NS)
    assert found[15].weights == ((11, 1.0), (14, 1.0), (10, -1.0))


@pytest.mark.parametrize("order", ["rows", "columns"])
def test_predictions_are_exact_on_a_table_straight_in_both_ramps(order):
    listed = table_searches(order=order)
    values = [0.1 + 0.2 * RAMPS[row] - 0.3 * RAMPS[column]
              for row, column in map(position, listed)]
    predicted = latches.predictions(listed)
    assert [number for number, guess in enumerate(predicted) if guess is None] == [0]
    # The second point of the first row and of the first column repeat the first point
    alone = [position(listed[number]) for number, guess in enumerate(predicted)
             if guess and len(guess.weights) == 1]
    assert sorted(alone) == [(0, 1), (1, 0)]
    for number, guess in enumerate(predicted):
        if guess and len(guess.weights) > 1:
            assert sum(weight * values[earlier] for earlier, weight in guess.weights) == \
                pytest.approx(values[number], abs=1e-12)


def test_each_table_of_a_run_starts_from_its_full_bracket():
    listed = [latches.Search("pulse", edge, tables.SLEWS[0], enable)
              for edge in ("rise", "fall") for enable in tables.CONSTRAINT_SLEWS]
    found = latches.predictions(listed)
    assert [number for number, guess in enumerate(found) if guess is None] == [0, 4]
    assert found[5].weights == ((4, 1.0),)


def test_two_searches_of_one_point_fail():
    with pytest.raises(latches.LatchError, match="two hold searches of fall data"):
        latches.predictions(table_searches("hold", "fall")[:2] * 2)


def test_only_the_first_search_of_a_table_starts_from_the_full_bracket():
    listed = table_searches("hold", "fall")
    deck, _ = latches.search_deck(cfgbit_bench(), CFGBIT, listed, "hold_fall")
    blocks = deck.split("let trials = 0\n")[1:]
    assert len(blocks) == 16
    for number, (search, block) in enumerate(zip(listed, blocks)):
        fails, passes = (f"{end * 1e-9:.6g}" for end in search.bracket)
        start = block[:block.index("let x = low")]
        full = f"let low = {fails}\nlet high = {passes}\n"
        if number == 0:
            assert start == full
        else:
            assert full not in start and start.startswith("let centre = ")
            assert "let low = centre - " in start and "let high = centre + " in start


def stand_in_deck(listed, thresholds):
    """A deck that runs the searches with a trial that passes from each threshold (ns) on."""
    lines = ["* searches with a stand-in trial", "v1 top 0 1", "r1 top 0 1k", ".control", "op"]
    names = []
    for number, (search, prediction) in enumerate(zip(listed, latches.predictions(listed))):
        trial = [f"let ok = x ge {thresholds[number] * 1e-9:.10g}"]
        more, printed_names = latches.search_lines(search, prediction, number,
                                                   f"stand_in_{number}", trial)
        lines += more
        names += printed_names
    return "\n".join(lines + [".endc", ".end"]) + "\n", names


def corner_searches(order):
    """A setup table of two slews, by rows or by columns: the last is predicted from three."""
    slews = tables.CONSTRAINT_SLEWS[:2]
    pairs = [(data, enable) for data in slews for enable in slews]
    if order == "columns":
        pairs = [pairs[0], pairs[2], pairs[1], pairs[3]]
    return [latches.Search("setup", "rise", data, enable) for data, enable in pairs]


# Setup thresholds (ns) of a table of two slews, by (data, enable) index, and the value that
# s(0, 1) + s(1, 0) - s(0, 0) predicts for the last point.
CORNER = {(0, 0): 0.2, (0, 1): 0.25, (1, 0): 0.3}
PREDICTED = 0.35


@pytest.mark.parametrize("order", ["rows", "columns"])
@pytest.mark.parametrize("miss, trials", [
    # Within the predicted 2 ps: the two ends, then three halvings
    (0.0003, 5),
    (-0.0003, 5),
    # The end that must pass, or the one that must fail, moves twice, out to 32 ps
    (0.010, 10),
    (-0.010, 10),
    # Five moves, the last stopped at the full bracket's end of 1.161 ns or -1.161 ns
    (0.81, 17),
    (-1.3, 18),
])
def test_a_predicted_search_finds_the_threshold(tmp_path, kit, order, miss, trials):
    listed = corner_searches(order)
    thresholds = [CORNER.get(position(search), PREDICTED + miss) for search in listed]
    deck, names = stand_in_deck(listed, thresholds)
    figures = run(deck, tmp_path, kit, names)
    found = latches.search_results(SimpleNamespace(cell="stand_in"), listed, figures,
                                   "stand_in")
    for value, threshold in zip(found, thresholds):
        assert threshold <= value <= threshold + latches.RESOLUTION_NS
    # The first runs the full bracket: its ends, then 13 halvings of 2.07 ns
    assert figures["stand_in_0_trials"] == 15
    assert figures["stand_in_3_trials"] == trials


@pytest.mark.parametrize("threshold, message", [(1.17, "fails even at 1.161 ns"),
                                                (-1.17, "works even at -1.161 ns")])
def test_a_predicted_search_whose_full_bracket_does_not_hold_fails(tmp_path, kit, threshold,
                                                                   message):
    listed = corner_searches("rows")
    thresholds = [CORNER[(0, 0)], CORNER[(0, 1)], CORNER[(1, 0)], threshold]
    deck, names = stand_in_deck(listed, thresholds)
    figures = run(deck, tmp_path, kit, names)
    with pytest.raises(latches.LatchError, match=message):
        latches.search_results(SimpleNamespace(cell="stand_in"), listed, figures, "stand_in")


def cfgbit_bench(corner="typ"):
    return Bench("fe_cfgbit", ["D", "WN", "Q", "QN", "VDD", "VSS"], ["D", "WN"], ["Q", "QN"],
                 Path("fe_cfgbit.spice"), CORNERS[corner], Path("kit"), ("Q",))


def window_figures(final):
    return {"delay_0_0": 1e-10, "slew_0_0": 2e-10, "charge_0_0": -5e-15, "leak_0_0": -1e-10,
            "input_0_0": 1e-15, "final_0_0": final}


@pytest.mark.parametrize("final", [1.2 - 0.025, 0.025])
def test_an_output_just_past_the_settling_limit_fails(final):
    level = final > 0.6
    with pytest.raises(latches.LatchError, match="not settled"):
        latches.window_edge(cfgbit_bench(), window_figures(final), "0_0", "fall", "Q", "rise",
                            level, 2.0, 0.0, "WN to Q")


@pytest.mark.parametrize("final", [1.2 - 0.023, 0.023])
def test_an_output_just_inside_the_settling_limit_passes(final):
    latches.window_edge(cfgbit_bench(), window_figures(final), "0_0", "fall", "Q", "rise",
                        final > 0.6, 2.0, 0.0, "WN to Q")


def test_window_energy_takes_off_what_the_loads_keep():
    figures = window_figures(1.2)
    edge = latches.window_edge(cfgbit_bench(), figures, "0_0", "fall", "Q", "rise", True, 2.0,
                               2e-15, "WN to Q")
    assert edge.energy == pytest.approx(1.2 * 5e-15 - 1.2 * 1e-10 * 2e-9 - 2e-15, rel=1e-6, abs=0)
    # WN falls and its source takes the charge: capacitance 1 fF / 1.2 V
    assert edge.capacitance == pytest.approx(1e-15 / 1.2, rel=1e-6, abs=0)


def ends(qn_levels):
    return {f"end_QN_{number}": level for number, level in enumerate(qn_levels)}


@pytest.mark.parametrize("qn_levels, stored", [((0.0, 1.2), (0, 1)), ((1.2, 0.0), (1, 0))])
def test_vdd_charges_the_other_output_where_it_rises_and_not_the_passed_one(qn_levels, stored):
    # Q rises then falls in windows 0 and 1; D charges Q, VDD charges QN. Window 0 starts where
    # window 1 ends.
    found = charged_loads(cfgbit_bench(), "Q", ["rise", "fall"], 0.01, ends(qn_levels),
                          ["0", "1"], "D to Q")
    assert [found["0"], found["1"]] == [pytest.approx(count * 0.01e-12 * 1.44, rel=1e-6, abs=0)
                                        for count in stored]


def test_vdd_charges_an_output_that_is_not_passed():
    figures = {"end_Q_0": 0.0, "end_Q_1": 1.2}
    found = charged_loads(cfgbit_bench(), "QN", ["rise", "fall"], 0.01, figures, ["0", "1"],
                          "D to QN")
    assert (found["0"], found["1"]) == (pytest.approx(0.01e-12 * 1.44, rel=1e-6, abs=0), 0.0)


@pytest.mark.parametrize("level, fails", [(0.025, True), (0.023, False), (1.2 - 0.025, True)])
def test_other_output_just_past_the_settling_limit_fails(level, fails):
    figures = ends((level, 1.2 if level < 0.6 else 0.0))
    if fails:
        with pytest.raises(ValueError, match="QN ends a window at"):
            charged_loads(cfgbit_bench(), "Q", ["rise", "fall"], 0.01, figures, ["0", "1"], "x")
    else:
        charged_loads(cfgbit_bench(), "Q", ["rise", "fall"], 0.01, figures, ["0", "1"], "x")


def test_timeline_refuses_an_edge_to_the_level_it_has():
    timeline = latches.Timeline(cfgbit_bench(), {"WN": False, "D": True})
    timeline.edge("WN", True, 0.031, 0.2)
    assert timeline.alters()[0] == "alter @vin_wn[pwl] = [ 0 0 0.1n 0 0.131n 1.2 ]"
    with pytest.raises(latches.LatchError, match="WN is already 1"):
        timeline.edge("WN", True, 0.031, 0.2)


def test_leakage_deck_starts_each_state_at_its_stored_value():
    deck, names = leakage_deck(cfgbit_bench(), [{"D": True, "WN": True}],
                               [{"Q": False, "QN": True}])
    assert ".nodeset v(q)={held_q}" in deck
    assert deck.index("alterparam held_q=0") < deck.index("\nreset\n") < deck.index("\nop\n")
    assert names == ["leak_0", "out_0_Q", "out_0_QN"]


# Picks over written and stored values
def passive_edges(energies):
    """(Passive, Edge) of the enable's rise at every slew, one per stored value."""
    found = []
    for stored, energy in zip((False, True), energies):
        for slew in tables.SLEWS:
            for pin, edge in (("WN", "rise"), ("WN", "fall"), ("D", "rise"), ("D", "fall")):
                found.append((latches.Passive(pin, edge, stored, slew),
                              SimpleNamespace(energy=energy * 1e-15)))
    return found


def pins():
    return [liberty.Input("D", 0.01, 0.005, (0.001, 0.02), (0.001, 0.02)),
            liberty.Input("WN", 0.001, 0.0015, (0.001, 0.002), (0.001, 0.002))]


def constraints():
    grid = {(data, enable): 0.1 for data in tables.CONSTRAINT_SLEWS
            for enable in tables.CONSTRAINT_SLEWS}
    return {(kind, edge): grid for kind in ("setup", "hold") for edge in ("rise", "fall")}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_width_is_the_greatest_over_written_values_and_slews(order):
    values = [{(True, slew): 0.1 for slew in tables.CONSTRAINT_SLEWS},
              {(False, slew): 0.2 for slew in tables.CONSTRAINT_SLEWS}]
    values[1][(False, tables.CONSTRAINT_SLEWS[-1])] = 3.5
    pulse = {**values[order[0]], **values[order[1]]}
    made = pins()
    latch_extras(SimpleNamespace(latch=CFGBIT), made, passive_edges([1.0, 1.0]), constraints(),
                 pulse)
    assert made[1].min_pulse_width_low == 3.5 and made[1].clock
    assert made[0].min_pulse_width_low is None


@pytest.mark.parametrize("energies", [(1.0, 2.0), (2.0, 1.0)])
def test_energy_of_an_edge_that_changes_nothing_is_the_greater_over_stored_values(energies):
    made = pins()
    pulse = {(True, slew): 0.1 for slew in tables.CONSTRAINT_SLEWS}
    latch_extras(SimpleNamespace(latch=CFGBIT), made, passive_edges(energies), constraints(),
                 pulse)
    data, enable = made
    assert enable.passive[0].when is None and data.passive[0].when == "WN"
    assert enable.passive[0].rise_power.values == [[2e-3] * len(tables.SLEWS)]
    assert [c.timing_type for c in data.constraints] == ["setup_rising", "hold_rising"]


def test_energy_of_a_slew_left_out_fails():
    found = [item for item in passive_edges([1.0, 1.0]) if item[0].slew != tables.SLEWS[3]]
    pulse = {(True, slew): 0.1 for slew in tables.CONSTRAINT_SLEWS}
    with pytest.raises(tables.TableError, match="greatest"):
        latch_extras(SimpleNamespace(latch=CFGBIT), pins(), found, constraints(), pulse)


def test_data_capacitance_is_taken_at_the_least_load():
    arc = logic.Arc("D", "Q", (("WN", False),), "positive_unate")
    fine = ((tables.SLEWS[1],), (0.001, 0.002, 0.004))
    points = [(arc, tables.SLEWS[1], load) for load in fine[1]]

    def edges(farads):
        return [SimpleNamespace(input_edge="rise", capacitance=farads),
                SimpleNamespace(input_edge="fall", capacitance=farads / 2)]

    # The charge grows with the load on Q, which D charges through the write device
    found = [edges(2e-15), edges(5e-15), edges(9e-15)]
    job = SimpleNamespace(name="fe_cfgbit", bench=SimpleNamespace(inputs=["D"], passed=("Q",)))
    (data,) = input_pins(job, {arc: (fine, points, found)}, {})
    assert (data.rise_capacitance, data.fall_capacitance) == (pytest.approx(0.002),
                                                              pytest.approx(0.001))
    assert data.rise_range == (pytest.approx(0.002), pytest.approx(0.002))


def test_a_leakage_state_that_did_not_hold_fails(kit):
    netlist = ROOT / "build" / "extracted" / "fe_cfgbit.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist; run make extract")
    job = CellJob("fe_cfgbit", CORNERS["typ"], ROOT / "build", kit)
    figures = {f"leak_{number}": 1e-10 for number in range(6)}
    for number, (_, stored) in enumerate(job.states):
        figures[f"out_{number}_Q"] = 1.2 if stored else 0.0
        figures[f"out_{number}_QN"] = 0.0 if stored else 1.2
    job.run = lambda deck, folder, names: figures
    assert [when for when, _ in job.leakage()][:2] == ["!D&!WN&!Q", "!D&WN&!Q"]
    figures["out_1_Q"] = 0.03
    with pytest.raises(CharError, match="Q is 0.03 V in the leakage state !D&WN&!Q, not 0"):
        job.leakage()


# The Liberty writer
def constraint_table(name, values):
    slews = tables.CONSTRAINT_SLEWS
    return liberty.Table(name, slews, slews, values, constraint=True)


def square(value):
    return [[value] * 4 for _ in range(4)]


def latch_cell():
    made = {name: liberty.Table(name, (0.0186, 0.0966), (0.001, 0.004), [[1, 2], [3, 4]])
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power")}
    q = liberty.Output("Q", "IQ", 0.05, 0.001,
                       [liberty.Timing("WN", "non_unate", **made, timing_type="falling_edge")])
    data = liberty.Input("D", 0.01, 0.005, (0.001, 0.02), (0.001, 0.02))
    rise = constraint_table("rise_constraint", [[0.1, 0.2, 0.3, 0.4]] * 4)
    fall = constraint_table("fall_constraint", [[-0.1, -0.2, -0.3, -0.4]] * 4)
    data.constraints.append(liberty.Constraint("WN", "setup_rising", rise, fall))
    row = liberty.Table("rise_power", tables.SLEWS, None, [[0.001] * 7])
    data.passive.append(liberty.Passive("WN", row, row))
    enable = liberty.Input("WN", 0.001, 0.0015, (0.001, 0.002), (0.001, 0.002), clock=True,
                           min_pulse_width_low=0.4)
    return liberty.Cell("fe_cfgbit", 8.4672, inputs=[data, enable], outputs=[q],
                        latch=("!WN", "D"))


def test_latch_cell_text():
    text = liberty.library("feral_typ_1p20V_25C", CORNERS["typ"], [latch_cell()], ["a test"])
    for line in ('    latch ("IQ", "IQN") {', '      enable : "!WN";', '      data_in : "D";',
                 "        timing_type : falling_edge;", "        timing_type : setup_rising;",
                 "        rise_constraint (constraint_template) {",
                 '          index_2 ("0.0186, 0.0966, 0.6408, 2.5074");',
                 '            "-0.1, -0.2, -0.3, -0.4", \\', "      clock : true;",
                 "      min_pulse_width_low : 0.4;", '        when : "WN";',
                 "        rise_power (passive_energy_template) {",
                 "  lu_table_template (constraint_template) {",
                 "    variable_1 : constrained_pin_transition;",
                 "  power_lut_template (passive_energy_template) {"):
        assert line in text, line
    assert text.index("latch (") < text.index("pin (Q)")


@pytest.mark.parametrize("values, message", [
    ([[0.1, 0.2, None, 0.4]] + square(0.1)[1:],
     "no value at slew 0.0186 ns, related slew 0.6408 ns"),
    (square(0.1)[:3], "3 rows for 4 slews"),
    ([[0.1] * 3] + square(0.1)[1:], "row 0 has 3 points for 4 slews"),
])
def test_constraint_table_with_a_missing_point_fails(values, message):
    with pytest.raises(liberty.LibertyError, match=message):
        constraint_table("rise_constraint", values).check()


@pytest.mark.parametrize("values, message", [
    ([[0.001] * 6], "row 0 has 6 points for 7 slews"),
    ([[0.001] * 7, [0.001] * 7], "2 rows in a table of one index"),
    ([[0.001] * 6 + [math.inf]], "at slew 2.5074 ns: 'inf' is not a finite number"),
])
def test_one_row_table_with_a_bad_row_fails(values, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.Table("rise_power", tables.SLEWS, None, values).check()


def test_one_row_table_has_no_index_2():
    text = "\n".join(liberty.Table("rise_power", (0.1, 0.2), None, [[1, 2]]).lines(0, "t"))
    assert 'index_1 ("0.1, 0.2");' in text and "index_2" not in text and '"1, 2" \\' in text


# The Verilog with specify delays and checks
MODEL = (ROOT / "models" / "fe_cfgbit.v").read_text()


def verilog_cell():
    """A latch cell whose tables hold distinct values at the stated entries."""
    loads = tables.loads(0.05)[:3]
    slews = tables.SLEWS[:3]

    def made(base):
        return {name: liberty.Table(name, slews, loads,
                                    [[base + 10 * row + column for column in range(3)]
                                     for row in range(3)])
                for name in ("cell_rise", "rise_transition", "rise_power")} | {
            name: liberty.Table(name, slews, loads,
                                [[base + 100 + 10 * row + column for column in range(3)]
                                 for row in range(3)])
            for name in ("cell_fall", "fall_transition", "fall_power")}

    outputs = []
    for pin, function, sense in (("Q", "IQ", "positive_unate"), ("QN", "IQN", "negative_unate")):
        outputs.append(liberty.Output(pin, function, 0.05, 0.001, [
            liberty.Timing("D", sense, **made(0)),
            liberty.Timing("WN", "non_unate", **made(1000), timing_type="falling_edge")]))
    grid = [[10 * row + column for column in range(4)] for row in range(4)]
    data = liberty.Input("D", 0.01, 0.005, (0.001, 0.02), (0.001, 0.02))
    data.constraints = [
        liberty.Constraint("WN", "setup_rising", constraint_table("rise_constraint", grid),
                           constraint_table("fall_constraint", [[-v for v in r] for r in grid])),
        liberty.Constraint("WN", "hold_rising", constraint_table("rise_constraint", grid),
                           constraint_table("fall_constraint", grid))]
    enable = liberty.Input("WN", 0.001, 0.0015, (0.001, 0.002), (0.001, 0.002), clock=True,
                           min_pulse_width_low=0.4)
    return liberty.Cell("fe_cfgbit", 8.4672, inputs=[data, enable], outputs=outputs,
                        latch=("!WN", "D"))


def test_specify_of_a_latch():
    text = verilog.with_delays(MODEL, verilog_cell(), "models/fe_cfgbit.v", "lib/x.lib")
    # Row and column 1 are slew 0.0966 ns and load 0.0039 pF (0.078 of 0.05 pF)
    for line in ("(D => Q) = (11, 111);", "(negedge WN => (Q +: D)) = (1011, 1111);",
                 "(D => QN) = (11, 111);", "(negedge WN => (QN -: D)) = (1011, 1111);",
                 # The constraint entry is row 1 and column 1: slews 0.0966 ns
                 "$setup(posedge D, posedge WN, 11);", "$setup(negedge D, posedge WN, -11);",
                 "$hold(posedge WN, posedge D, 11);", "$hold(posedge WN, negedge D, 11);",
                 "$width(negedge WN, 0.4);",
                 "// setup of D falling to WN rising: fall_constraint at both slews 0.0966 ns"):
        assert line in text, line
    assert text.index("endspecify") < text.index("endmodule")


def test_constraint_without_the_stated_entry_fails():
    cell = verilog_cell()
    table = cell.inputs[0].constraints[0].rise_constraint
    table.index_1 = (0.0186, 0.174, 0.6408, 2.5074)
    with pytest.raises(verilog.VerilogError, match="no entry at slews 0.0966 ns"):
        verilog.with_delays(MODEL, cell, "models/fe_cfgbit.v", "lib/x.lib")


@pytest.mark.parametrize("change, message", [
    (lambda cell: setattr(cell, "latch", None), "no Verilog path for a falling_edge"),
    (lambda cell: setattr(cell.outputs[0], "function", "D"), "function D is not the latch's"),
    (lambda cell: setattr(cell.outputs[0].timings[1], "timing_type", "three_state_enable"),
     "no Verilog path for a three_state_enable"),
    (lambda cell: setattr(cell.inputs[0].constraints[0], "timing_type", "recovery_rising"),
     "no Verilog check for a recovery_rising"),
])
def test_latch_timing_that_verilog_cannot_state_fails(change, message):
    cell = verilog_cell()
    change(cell)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.with_delays(MODEL, cell, "models/fe_cfgbit.v", "lib/x.lib")


def test_cell_described_as_a_function_and_a_latch_fails(monkeypatch, tmp_path, kit):
    monkeypatch.setattr("feral.char.run.FUNCTIONS", {"fe_cfgbit": {"Q": "D", "QN": "!D"}})
    with pytest.raises(CharError, match="fe_cfgbit both a function and a latch"):
        characterise("typ", tmp_path, 1, kit)
