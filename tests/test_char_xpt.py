"""fe_xpt's figures that signoff does not simulate again, against second decks at typ."""

import re
from pathlib import Path

import pytest
from test_char_figures import cell_text, numbers

from feral.char import tables, verilog
from feral.char.bench import ramp_ns
from feral.char.ngspice import run
from feral.char.run import PULL_DOWN_SLEWS, grid_timing

ROOT = Path(__file__).resolve().parents[1]
# Read the committed Liberty in lib/, and run the decks on make extract's netlist
EXTRACTED = ROOT / "build" / "extracted" / "fe_xpt.spice"
ENTRY_SLEW = tables.SLEWS[verilog.ENTRY[0]]
# Room for two decks that treat the stack's inner node S in other ways. The characteriser holds
# PD at VDD for 1 ns after its ramp, while S creeps on to 0.82 V, and the constant current stops
# at VDD with S at 0.77 V, which leaves it 5% lower. The .ic here leaves S at 1.03 V before A
# rises, where the characteriser's pull leaves it at 0.83 V, and the energy of A's rise, 0.8 fJ,
# then differs by 0.06 fJ.
DELAY_SHARE, DELAY_NS = 0.02, 0.001
CAPACITANCE_SHARE = 0.08
ENERGY_SHARE, ENERGY_PJ = 0.10, 2e-5


def pd_text():
    text = cell_text("typ", "fe_xpt")
    start = text.find("pin (PD)")
    if start < 0:
        pytest.fail("typ: fe_xpt has no pin PD")
    return text[start:text.index("\n    pin (", start + 1)]


def pd_figure(name):
    match = re.search(rf"\n      {name} : (\S+);", pd_text())
    if not match:
        pytest.fail(f"typ: fe_xpt's PD has no {name}")
    return float(match.group(1))


def entry(timing_type, name):
    """The entry at the Verilog's slew and load of a table of A's timing of that type."""
    text = pd_text()
    group = re.search(r'related_pin : "A";\s*timing_sense : \w+;\s*timing_type : '
                      + timing_type + r";(.*?)\n      }", text, re.S)
    if not group:
        pytest.fail(f"typ: fe_xpt's PD has no {timing_type} timing from A")
    body = group.group(1)
    if name.endswith("power"):
        # The internal power follows the timing group
        power = text[group.end():]
        body = power[:power.index("\n      }")]
    match = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                      r"\s*values \((.*?)\);", body, re.S)
    if not match:
        pytest.fail(f"typ: fe_xpt's {timing_type} timing from A has no {name}")
    slews, loads = numbers(match.group(1)), numbers(match.group(2))
    rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    load = tables.loads(pd_figure("max_capacitance"))[verilog.ENTRY[1]]
    return rows[slews.index(ENTRY_SLEW)][loads.index(load)], load


def second_deck(runs, names, tmp_path, kit):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no extracted netlist; run make extract")
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    deck = (ROOT / "tests" / "cases" / "xpt_second.sp").read_text()
    deck = deck.replace("{models}", str(models)).replace("{netlist}", str(EXTRACTED))
    return run(deck.replace("{runs}", "\n".join(runs)), tmp_path, kit, names)


def alters(**params):
    return [f"alterparam {name} = {value}" for name, value in params.items()] + ["reset"]


def echo(*names):
    return [f'echo "feral {name} = $&{name}"' for name in names]


def test_pd_capacitance_against_a_constant_current(tmp_path, kit):
    runs, names = [], []
    for label, bit in (("on", 1.2), ("off", 0)):
        # 2 uA brings 1 fF from 0 V to 1.2 V in 0.6 ns; PD carries no load of its own
        runs += alters(bit=bit, start=0, rises=0, amps="2u", load=0) + [
            "tran 1p 3n 0 1p", f"meas tran full_{label} when v(pd)=1.2 rise=1", *echo(
                f"full_{label}"), "destroy all"]
        names.append(f"full_{label}")
    figures = second_deck(runs, names, tmp_path, kit)
    femtofarads = {label: 2e-6 * figures[f"full_{label}"] / 1.2 * 1e15 for label in ("on", "off")}
    # The bit's device on joins the stack's inner node to PD, so that state is the greatest
    assert femtofarads["off"] < 0.8 * femtofarads["on"]
    for name in ("rise_capacitance", "fall_capacitance"):
        assert pd_figure(name) * 1e3 == pytest.approx(femtofarads["on"], rel=CAPACITANCE_SHARE)


def test_enable_from_a_against_a_precharged_line(tmp_path, kit):
    delay, load = entry("three_state_enable", "cell_fall")
    slew, _ = entry("three_state_enable", "fall_transition")
    energy, _ = entry("three_state_enable", "fall_power")
    ramp = ramp_ns(ENTRY_SLEW)
    hold, _ = grid_timing(pd_figure("max_capacitance"), 1, PULL_DOWN_SLEWS)
    start, stop = 1 - ramp / 2, 1 + ramp / 2 + hold(ENTRY_SLEW, load)
    runs, names = [], []
    # The latch closed, and open with D at 1; the table states the slower
    for label, wn in (("closed", 1.2), ("open", 0)):
        runs += alters(wn=wn, start=1.2, rises=1, amps=0, ramp=f"{ramp}n", load=f"{load}p") + [
            f"tran 1p {stop + 0.05}n 0 1p",
            f"meas tran delay_{label} trig v(a) val=0.6 rise=1 targ v(pd) val=0.6 fall=1",
            f"meas tran slew_{label} trig v(pd) val=0.96 fall=1 targ v(pd) val=0.24 fall=1",
            f"meas tran charge_{label} integ i(vvdd) from={start}n to={stop}n",
            f"meas tran leak_{label} find i(vvdd) at={stop - 0.001}n",
            f"meas tran end_{label} find v(pd) at={stop}n",
            *echo(*(f"{figure}_{label}" for figure in ("delay", "slew", "charge", "leak",
                                                       "end"))), "destroy all"]
        names += [f"{figure}_{label}" for figure in ("delay", "slew", "charge", "leak", "end")]
    figures = second_deck(runs, names, tmp_path, kit)
    slowest = max(("closed", "open"), key=lambda label: figures[f"delay_{label}"])
    assert figures[f"end_{slowest}"] < 0.024, "PD did not settle at 0"
    assert delay == pytest.approx(figures[f"delay_{slowest}"] * 1e9, rel=DELAY_SHARE,
                                  abs=DELAY_NS)
    assert slew == pytest.approx(figures[f"slew_{slowest}"] * 1e9, rel=DELAY_SHARE, abs=DELAY_NS)
    picojoules = [(-1.2 * figures[f"charge_{label}"] + 1.2 * figures[f"leak_{label}"]
                   * (stop - start) * 1e-9) * 1e12 for label in ("closed", "open")]
    assert any(energy == pytest.approx(value, rel=ENERGY_SHARE, abs=ENERGY_PJ)
               for value in picojoules), f"{energy} pJ against {picojoules} pJ"


def test_disable_from_a_against_a_held_line(tmp_path, kit):
    delay, _ = entry("three_state_disable", "cell_rise")
    ramp = ramp_ns(ENTRY_SLEW)
    runs = alters(held=1, amps=0, start=0.6, rises=1, falls=1, ramp=f"{ramp}n") + [
        "tran 1p 5n 0 1p", "meas tran on find i(vhold) at=2.9n", "let on = -on",
        "let drawn = -i(vhold)", "let level = 0.1 * on",
        "meas tran middle when v(a)=0.6 fall=1", "meas tran lower when drawn=$&level td=2.9n fall=1",
        *echo("on", "middle", "lower")]
    figures = second_deck(runs, ["on", "middle", "lower"], tmp_path, kit)
    assert figures["on"] > 1e-6, "the pull-down did not conduct"
    assert delay == pytest.approx((figures["lower"] - figures["middle"]) * 1e9, rel=DELAY_SHARE,
                                  abs=DELAY_NS)


def constraint(kind):
    """The entry at both slews 0.0966 ns of the fall_constraint of D's setup or hold to WN."""
    text = cell_text("typ", "fe_xpt")
    group = re.search(r'related_pin : "WN";\s*timing_type : ' + kind + r"_rising;(.*?)\n      }",
                      text, re.S)
    if not group:
        pytest.fail(f"typ: fe_xpt has no {kind}_rising group on D")
    match = re.search(r"fall_constraint \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*"
                      r"index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", group.group(1), re.S)
    if not match:
        pytest.fail(f"typ: fe_xpt's {kind} has no fall_constraint")
    rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    slews, related = numbers(match.group(1)), numbers(match.group(2))
    return rows[slews.index(ENTRY_SLEW)][related.index(ENTRY_SLEW)]


# The sweep runs from 0.8 to 1.2 times the stated value, in this many steps, so that a value
# half or twice the right one leaves the sweep all passing or all failing
STEPS = 20
# Room for the two decks' time steps: the search's is 10 ps, the sweep's 1 ps
CONSTRAINT_SHARE, CONSTRAINT_NS = 0.02, 0.003


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_setup_and_hold_of_falling_data_against_an_even_sweep(kind, tmp_path, kit):
    stated = constraint(kind)
    # x is D's lag behind WN: a setup is -x, a hold x. Both are about 0.35 ns at typ.
    ends = (-1.2 * stated, -0.8 * stated) if kind == "setup" else (1.2 * stated, 0.8 * stated)
    first, step = min(ends), 0.4 * abs(stated) / STEPS
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no extracted netlist; run make extract")
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    deck = (ROOT / "tests" / "cases" / "xpt_constraint_sweep.sp").read_text().format(
        models=models, netlist=EXTRACTED, ramp=f"{ramp_ns(ENTRY_SLEW)}n", first=f"{first}n",
        step=f"{step}n", count=STEPS + 1)
    names = [f"{figure}_{number}" for number in range(STEPS + 1)
             for figure in ("x", "end", "least")]
    figures = run(deck, tmp_path, kit, names)
    # A setup writes the 0 (Q ends low); a hold keeps the 1 (Q never crosses VDD/2)
    trials = [(figures[f"x_{number}"] * 1e9,
               figures[f"end_{number}"] < 0.6 if kind == "setup"
               else figures[f"least_{number}"] > 0.6) for number in range(STEPS + 1)]
    # Passing trials lie at small x for a setup and at large x for a hold
    ordered = sorted(trials, reverse=kind == "setup")
    assert not ordered[0][1] and ordered[-1][1], f"the sweep does not cross the {kind}: {trials}"
    least = next(x for number, (x, _) in enumerate(ordered)
                 if all(ok for _, ok in ordered[number:]))
    found = -least if kind == "setup" else least
    allowed = max(CONSTRAINT_NS, CONSTRAINT_SHARE * abs(stated)) + step
    assert found == pytest.approx(stated, abs=allowed)
