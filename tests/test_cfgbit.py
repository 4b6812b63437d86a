"""benches/cfgbit.sp against a second deck, and on three broken bits that it must count."""

import math
import re
from pathlib import Path

import pytest
from test_kitcmp import crossing, kit_root, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cfgbit.sp"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
BAND = 0.1
FIGURES = ("write_ns", "write_errors", "disturb_errors", "xpt_write_ns", "xpt_write_errors")
# Same cell and drivers, so only the time steps and the order of the writes differ
SECOND_DECK_TOLERANCE = 0.02


def header(cfgbit):
    """Models, temperature, vdd and the cells: what signoff gives a deck at typ_1p20V_25C."""
    models = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    inverter = EXTRACTED / "sg13g2_inv_1.spice"
    crosspoint = EXTRACTED / "fe_xpt.spice"
    for netlist in (cfgbit, inverter, crosspoint):
        if not netlist.is_file():
            pytest.fail(f"{netlist} is missing: run `make extract`")
    return (f".lib {models} mos_tt\n.temp 25\n.param vdd={VDD}\n"
            f".include {inverter}\n.include {cfgbit}\n.include {crosspoint}\n")


def printed(log):
    """The bench's measures, printed as 'name = number'; a figure missing or garbled fails."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1] not in values:
            values[match[1]] = match[2]
    numbers = {}
    for name, text in values.items():
        try:
            numbers[name] = float(text)
        except ValueError:
            continue
    for name in FIGURES:
        if name not in values:
            raise AssertionError(f"benches/cfgbit.sp printed no {name}")
        if name not in numbers or not math.isfinite(numbers[name]):
            raise AssertionError(f"benches/cfgbit.sp printed {name} as '{values[name]}'")
    return numbers


def run_bench(folder, cfgbit=EXTRACTED / "fe_cfgbit.spice"):
    title, body = BENCH.read_text().split("\n", 1)
    folder.mkdir()
    return ngspice(f"{title}\n{header(cfgbit)}{body}", folder)


def write_times(folder):
    """Each write's time in tests/cases/cfgbit_writes.sp, from WN falling through 50% to Q last
    entering its new rail's 10% band; 0 where Q never left it."""
    folder.mkdir()
    title, body = (ROOT / "tests" / "cases" / "cfgbit_writes.sp").read_text().split("\n", 1)
    ngspice(f"{title}\n{header(EXTRACTED / 'fe_cfgbit.spice')}{body}", folder)
    lines = (folder / "writes.dat").read_text().split("\n")
    columns = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    trace = {name: [row[index] for row in rows] for index, name in enumerate(columns)}
    times, node_d, node_wn, node_q = trace["time"], trace["v(d)"], trace["v(wn)"], trace["v(q)"]
    result = []
    for start in (1e-9, 4e-9, 7e-9, 10e-9):
        fall = crossing(times, node_wn, VDD / 2, rising=False, after=start)
        window = [k for k, time in enumerate(times) if fall <= time <= start + 2.5e-9]
        high = node_d[window[0]] > VDD / 2
        outside = [k for k in window if (node_q[k] < (1 - BAND) * VDD if high
                                         else node_q[k] > BAND * VDD)]
        if not outside:
            result.append(0.0)
            continue
        back = crossing(times, node_q, (1 - BAND) * VDD if high else BAND * VDD, rising=high,
                        after=times[outside[-1]])
        result.append(back - fall)
    return result


def test_write_time_agrees_with_second_deck(kit, tmp_path):
    bench = printed(run_bench(tmp_path / "bench"))
    times = write_times(tmp_path / "second")
    assert bench["write_errors"] == 0
    assert bench["disturb_errors"] == 0
    # The write of 0 over 1 is the slowest; the writes that keep Q do not leave its band
    assert times[2] == max(times) and times[1] < times[0] < times[2] and times[3] == 0.0
    second = max(times) * 1e9
    assert abs(bench["write_ns"] - second) <= SECOND_DECK_TOLERANCE * second, (
        f"bench write_ns {bench['write_ns']} against {second:.4f} from the second deck")


def test_strong_feedback_fails_the_write_of_0(kit, tmp_path, cases):
    bench = printed(run_bench(tmp_path / "bench", cases / "cfgbit_strong_feedback.spice"))
    assert bench["write_errors"] == 1
    # The write that never arrives is met by the probe's far rail, 1.9 ns after WN fell
    assert 1.8 < bench["write_ns"] < 1.9


def test_write_gate_on_d_flips_the_stored_1(kit, tmp_path, cases):
    bench = printed(run_bench(tmp_path / "bench", cases / "cfgbit_write_gate_on_d.spice"))
    assert bench["disturb_errors"] == 1


def test_stack_dropped_fails_the_write_of_0(kit, tmp_path, cases):
    bench = printed(run_bench(tmp_path / "bench", cases / "cfgbit_stack_dropped.spice"))
    assert bench["write_errors"] == 1
    assert bench["disturb_errors"] == 0
