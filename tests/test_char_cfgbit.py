"""fe_cfgbit's setup and pulse width at typ, each held against a second deck of its own.

signoff simulates the setup again but not the pulse width. The Liberty file read is the
committed one in lib/, and the decks read build/extracted (make extract).
"""

import re
from pathlib import Path

import pytest
from test_char_figures import cell_text, numbers

from feral.char import tables
from feral.char.bench import ramp_ns
from feral.char.corners import CORNERS
from feral.char.ngspice import run

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "fe_cfgbit.spice"
ENTRY_SLEW = tables.SLEWS[1]
# The sweep runs from half to one and a half times the stated setup, in this many steps.
STEPS = 100
# Room for the two decks' time steps: the characteriser's is 10 ps, the sweep's 1 ps.
SETUP_TOLERANCE_NS = 0.003
SETUP_TOLERANCE_SHARE = 0.02


def setup_table(edge):
    """index_1 (D slews), index_2 (WN slews) and rows of fe_cfgbit's setup to WN rising."""
    text = cell_text("typ", "fe_cfgbit")
    group = re.search(r'related_pin : "WN";\s*timing_type : setup_rising;(.*?)\n      }', text,
                      re.S)
    if not group:
        pytest.fail("typ: fe_cfgbit has no setup_rising group on D")
    match = re.search(edge + r"_constraint \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*"
                      r"index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);", group.group(1), re.S)
    if not match:
        pytest.fail(f"typ: fe_cfgbit's setup has no {edge}_constraint")
    rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    return numbers(match.group(1)), numbers(match.group(2)), rows


def header(kit):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: no extracted netlist; run make extract")
    return {"models": kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
            "netlist": EXTRACTED}


def test_setup_of_falling_data_against_an_even_sweep(tmp_path, cases, kit):
    slews, related, rows = setup_table("fall")
    stated = rows[slews.index(ENTRY_SLEW)][related.index(ENTRY_SLEW)]
    step = stated / STEPS
    deck = (cases / "cfgbit_setup_sweep.sp").read_text().format(
        **header(kit), ramp=f"{ramp_ns(ENTRY_SLEW)}n", first=f"{stated / 2}n",
        step=f"{step}n", count=STEPS + 1)
    names = [f"{figure}_{number}" for number in range(STEPS + 1) for figure in ("lead", "end")]
    figures = run(deck, tmp_path, kit, names)
    written = [(figures[f"lead_{number}"] * 1e9, figures[f"end_{number}"] < 0.6)
               for number in range(STEPS + 1)]
    assert not written[0][1] and written[-1][1], f"the sweep does not cross the setup: {written}"
    # The least lead from which every longer lead writes
    least = min(lead for number, (lead, _) in enumerate(written)
                if all(ok for _, ok in written[number:]))
    # A swapped edge (the rising setup is about half) or a factor of two lies far outside
    allowed = max(SETUP_TOLERANCE_NS, SETUP_TOLERANCE_SHARE * stated) + step
    assert least == pytest.approx(stated, abs=allowed)


def pulse_width():
    text = cell_text("typ", "fe_cfgbit")
    match = re.search(r"pin \(WN\) \{.*?min_pulse_width_low : (\S+);", text, re.S)
    if not match:
        pytest.fail("typ: fe_cfgbit's WN has no min_pulse_width_low")
    return float(match.group(1))


def pulses(width_ns, cases_, tmp_path, kit):
    """Q's end after each pulse (width ns, WN slew ns, old level V) of cases_."""
    lines = []
    for number, (width, slew, old) in enumerate(cases_):
        ramp = ramp_ns(slew)
        stop = 1 + ramp + width + 2
        lines += [f"alterparam width = {width}n", f"alterparam ramp = {ramp}n",
                  f"alterparam old = {old}", "reset", f"tran 2p {stop}n 0 2p",
                  "let end = v(q)[length(v(q)) - 1]", f'echo "feral end_{number} = $&end"',
                  "destroy all"]
    deck = (ROOT / "tests" / "cases" / "cfgbit_pulse.sp").read_text()
    deck = deck.replace("{models}", str(header(kit)["models"]))
    deck = deck.replace("{netlist}", str(EXTRACTED)).replace("{trials}", "\n".join(lines))
    figures = run(deck, tmp_path, kit, [f"end_{number}" for number in range(len(cases_))])
    return [figures[f"end_{number}"] for number in range(len(cases_))]


def test_pulse_width_writes_both_values_at_every_slew_and_no_less_does(tmp_path, kit):
    width = pulse_width()
    cases_ = [(width, slew, old) for slew in tables.CONSTRAINT_SLEWS for old in (0.0, 1.2)]
    # Writing 0 with the slowest WN takes the widest pulse; 3% less must leave Q at 1
    cases_.append((0.97 * width, tables.CONSTRAINT_SLEWS[-1], 1.2))
    ends = pulses(width, cases_, tmp_path, kit)
    for (pulse, slew, old), end in zip(cases_[:-1], ends):
        assert abs(end - (1.2 - old)) < 0.12, f"a {pulse} ns pulse at {slew} ns left Q at {end} V"
    assert ends[-1] > 0.6, f"a {cases_[-1][0]:.4g} ns pulse wrote 0, so {width} ns is too long"


def energy_table(corner, name):
    """index_1, index_2 and rows of QN's energy table from D."""
    text = cell_text(corner, "fe_cfgbit")
    pin = text[text.index("pin (QN)"):]
    group = pin[pin.index('internal_power () {\n        related_pin : "D";'):]
    match = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                      r"\s*values \((.*?)\);", group, re.S)
    if not match:
        pytest.fail(f"{corner}: fe_cfgbit's QN has no {name} from D")
    rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    return numbers(match.group(1)), numbers(match.group(2)), rows


# signoff's arcs check fails this entry at typ and fast (signoff/pending), so both stand here
@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_energy_of_qn_from_d_at_its_largest_load_against_a_second_deck(tmp_path, cases, kit,
                                                                        corner):
    # signoff takes Q's load off this energy too, although D charges it: this test stands in
    slews, loads, rise = energy_table(corner, "rise_power")
    _, _, fall = energy_table(corner, "fall_power")
    load = loads[-1]
    vdd = CORNERS[corner].vdd
    stated = (rise[0][-1] + fall[0][-1]) * 1e-12
    half, stop = 20.0, 40.0
    deck = (cases / "cfgbit_energy.sp").read_text().format(
        **header(kit), section=CORNERS[corner].section, temp=CORNERS[corner].temp, vdd=vdd,
        load=load, half=half, fall=half + 0.031, stop=stop)
    figures = run(deck, tmp_path, kit, ["vdd_charge", "d_charge", "leak", "q_end", "qn_end"])
    assert figures["q_end"] < 0.02 * vdd and figures["qn_end"] > 0.98 * vdd, (
        "the outputs did not settle")
    supplied = -vdd * figures["vdd_charge"] - (-vdd * figures["leak"]) * (stop - 0.1) * 1e-9
    # VDD charges QN's load once a cycle; D charges Q's, and delivers at least that charge
    assert -figures["d_charge"] > load * 1e-12 * vdd
    # In fJ: pytest.approx adds an absolute 1e-12 to any tolerance, which would pass any energy
    assert stated * 1e15 == pytest.approx((supplied - load * 1e-12 * vdd ** 2) * 1e15, rel=0.03)
