"""The test block's netlist, the readers of its checks, and the ORFS platform's assembly."""

import os
import re
import subprocess
import shutil
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from feral import block, platform, template
from feral.block import BlockError
from feral.cells import CELLS
from feral.platform import PlatformError

CASES = Path(__file__).parent / "cases"
INSTANCE = re.compile(r"^\s+(\w+) (\w+) \((.*)\);$", re.M)
CONNECTION = re.compile(r"\.(\w+)\(([^)]+)\)")


def instances(text):
    """(cell, instance, {pin: net}) of each instance line of a netlist."""
    return [(cell, name, dict(CONNECTION.findall(ports))) for cell, name, ports in INSTANCE.findall(text)]


# Netlist
def test_every_drawn_logic_cell_is_placed():
    pins = block.signal_pins(CELLS)
    assert "fe_inv_1" in pins
    assert "fe_tap" not in pins and "fe_fill_1" not in pins
    text, count = block.netlist(pins, width=16, stages=20, seed=1)
    assert count == 320
    assert {cell for cell, _, _ in instances(text)} == set(pins)


def test_a_dynamic_line_is_read_as_an_input():
    pins = block.signal_pins(["fe_pterm", "fe_pterm_nb", "fe_oterm"])
    assert pins == {"fe_pterm": (["REQ", "D1", "D2", "F"], ["T"]),
                    "fe_pterm_nb": (["REQ", "D1", "F"], ["T"]),
                    "fe_oterm": (["REQ", "L"], ["Y"])}


def test_every_driven_net_is_read_or_an_output():
    pins = block.signal_pins(CELLS)
    text, _ = block.netlist(pins, width=16, stages=20, seed=1)
    placed = instances(text)
    read = {net for cell, _, nets in placed for pin, net in nets.items() if pin in pins[cell][0]}
    driven = {net for cell, _, nets in placed for pin, net in nets.items() if pin in pins[cell][1]}
    outputs = {net for net in driven if net.startswith("y[")}
    # Every net of the earlier stages is read, so the outputs are the last stage's
    last = {net for cell, _, nets in placed[-16:] for pin, net in nets.items() if pin in pins[cell][1]}
    assert outputs == last
    assert driven - outputs <= read
    assert {f"a[{index}]" for index in range(16)} <= read


def test_cells_of_several_pins_share_the_stages():
    pins = {"two_in": (["A", "B"], ["Y"]), "two_out": (["D"], ["Q", "QN"])}
    text, count = block.netlist(pins, width=4, stages=3, seed=1)
    placed = instances(text)
    assert count == 12
    assert [cell for cell, _, _ in placed[:4]] == ["two_in", "two_out", "two_in", "two_out"]
    # Stage 0 has six inputs for four block inputs: each input is read at least once
    first = [net for _, _, pins in placed[:4] for pin, net in pins.items() if pin in ("A", "B", "D")]
    assert set(first) == {f"a[{index}]" for index in range(4)}
    assert "output [" in text


def test_the_seed_fixes_the_netlist():
    pins = block.signal_pins(CELLS)
    first, _ = block.netlist(pins, width=8, stages=6, seed=1)
    again, _ = block.netlist(pins, width=8, stages=6, seed=1)
    other, _ = block.netlist(pins, width=8, stages=6, seed=2)
    assert first == again
    assert first != other


@pytest.mark.parametrize("width, stages", [(0, 20), (16, 0)])
def test_empty_block_is_refused(width, stages):
    with pytest.raises(BlockError, match="must both be at least 1"):
        block.netlist(block.signal_pins(CELLS), width=width, stages=stages, seed=1)


def test_no_logic_cell_is_refused():
    with pytest.raises(BlockError, match="no drawn cell has both input and output pins"):
        block.netlist(block.signal_pins(["fe_tap", "fe_fill_1"]), width=4, stages=2, seed=1)


def test_cell_without_schematic_is_refused(tmp_path):
    with pytest.raises(BlockError, match="no such schematic"):
        block.signal_pins(["fe_inv_1"], folder=tmp_path)


# Detailed-route report
def test_empty_report_has_no_violation(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert block.route_violations(report) == 0


def test_one_violation_is_counted():
    assert block.route_violations(CASES / "route_drc_one.rpt") == 1


def test_report_of_the_first_iteration_counts_as_the_router_did():
    # OpenROAD's detailed_route on the test block, stopped after iteration 0, logged
    # "[INFO DRT-0199] Number of violations = 5." and wrote this report.
    assert block.route_violations(CASES / "route_drc_iteration0.rpt") == 5


def test_missing_report_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read the detailed-route report"):
        block.route_violations(tmp_path / "5_route_drc.rpt")


def test_garbled_report_fails():
    path = CASES / "route_drc_garbled.rpt"
    with pytest.raises(BlockError, match=f"{re.escape(str(path))}:3: not a line of a detailed-route report"):
        block.route_violations(path)


def test_detail_before_any_violation_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("\tsrcs: net:a net:b\n")
    with pytest.raises(BlockError, match=":1: not a line"):
        block.route_violations(report)


# OpenROAD's antenna report
def test_clean_antenna_report_passes():
    report = block.check_antennas(CASES / "antenna_clean.rpt")
    assert report.gate_areas == {"a[7]": 0.2275, "s0_c1_y": 0.2275, "y[0]": 0.0}
    assert report.pins == {"a[7]": ["u_s0_c4/A"], "s0_c1_y": ["u_s1_c5/A"], "y[0]": []}
    assert len(report.ratios) == 12
    worst = report.worst
    assert (worst.net, worst.layer, worst.kind, worst.actual, worst.required) == \
        ("a[7]", "Metal2", "cumulative area", 12.30, 200.0)


def test_one_antenna_violation_fails():
    with pytest.raises(BlockError, match=r"1 antenna violations on 1 nets\n"
                       r"  cumulative area ratio 527\.73 of 200\.00 on Metal2, net a, pin u0/A$"):
        block.check_antennas(CASES / "antenna_one_violation.rpt")


def test_report_without_a_gate_area_fails():
    # block/antenna.py on the one-inverter case with a LEF stripped of its antenna lines
    with pytest.raises(BlockError, match="no net has a gate area; the LEF carries no antenna data"):
        block.check_antennas(CASES / "antenna_no_gate.rpt")


def test_garbled_antenna_report_fails():
    path = CASES / "antenna_garbled.rpt"
    with pytest.raises(BlockError, match=rf"{re.escape(str(path))}:16: not a line of an antenna report: "
                                         r"'Cumulative area ratio:   12\.'"):
        block.check_antennas(path)


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read the antenna report"):
        block.check_antennas(tmp_path / "antenna.rpt")


def test_report_of_another_tool_fails():
    with pytest.raises(BlockError, match=":1: not a report of block/antenna.py"):
        block.check_antennas(CASES / "route_drc_one.rpt")


def test_antenna_report_cut_short_fails():
    with pytest.raises(BlockError, match="no count of check_antennas at the end"):
        block.check_antennas(CASES / "antenna_cut_short.rpt")


def test_checker_count_unlike_its_detail_fails():
    with pytest.raises(BlockError, match="check_antennas counted 1 net violations, its detail shows none"):
        block.check_antennas(CASES / "antenna_count_disagrees.rpt")


def test_gate_area_the_checker_did_not_weigh_fails():
    with pytest.raises(BlockError, match=r"weighed no gate on 1 nets with a gate area, first y\[0\]"):
        block.check_antennas(CASES / "antenna_gate_not_weighed.rpt")


def test_gate_weighed_on_a_net_without_gate_area_fails():
    with pytest.raises(BlockError, match="weighed a gate on 1 nets without a gate area, first s0_c1_y"):
        block.check_antennas(CASES / "antenna_weighed_without_gate.rpt")


def test_ratio_without_its_limit_fails():
    with pytest.raises(BlockError, match=":15: expected the limit of the partial area ratio above"):
        block.check_antennas(CASES / "antenna_ratio_without_limit.rpt")


def test_ratio_at_its_limit_passes():
    assert block.check_antennas(CASES / "antenna_at_limit.rpt").worst.actual == 200.0


def test_ratio_just_past_its_limit_fails_though_not_flagged():
    with pytest.raises(BlockError, match="cumulative area ratio 200.01 of 200.00 on Metal2, net p"):
        block.check_antennas(CASES / "antenna_past_limit_unflagged.rpt")


def test_ratio_flagged_at_its_limit_fails():
    with pytest.raises(BlockError, match="cumulative area ratio 200.00 of 200.00 on Metal2, net p"):
        block.check_antennas(CASES / "antenna_flagged_at_limit.rpt")


@pytest.mark.parametrize("name", ["antenna_worst_first.rpt", "antenna_worst_second.rpt"])
def test_worst_ratio_is_the_one_nearest_its_limit(name):
    # q's 30 of 200 against p's 150 of 11900
    worst = block.check_antennas(CASES / name).worst
    assert (worst.net, worst.actual, worst.required) == ("q", 30.0, 200.0)


# The kit's antenna deck
def test_clean_antenna_deck_passes():
    assert block.check_antenna_deck(CASES / "antenna_deck_clean.lyrdb", block.MODULE) == 31


def test_antenna_deck_item_fails():
    with pytest.raises(BlockError, match="1 antenna items: Ant.b_Metal2 1$"):
        block.check_antenna_deck(CASES / "antenna_deck_one_item.lyrdb", "antenna_probe")


def test_missing_antenna_deck_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read the antenna deck's database"):
        block.check_antenna_deck(tmp_path / "antenna.lyrdb", block.MODULE)


def test_garbled_antenna_deck_fails():
    with pytest.raises(BlockError, match="not a result database"):
        block.check_antenna_deck(CASES / "antenna_deck_garbled.lyrdb", block.MODULE)


def test_database_of_another_deck_fails():
    # The kit's metal1 table on the one-inverter case
    with pytest.raises(BlockError, match="the antenna rules did not run, 31 of 31 missing: Ant.a, Ant.c,"):
        block.check_antenna_deck(CASES / "antenna_deck_without_antenna.lyrdb", "antenna_probe")


def test_database_short_of_one_antenna_rule_fails():
    with pytest.raises(BlockError, match="1 of 31 missing: Ant.i$"):
        block.check_antenna_deck(CASES / "antenna_deck_one_rule_missing.lyrdb", block.MODULE)


def test_database_of_another_cell_fails():
    with pytest.raises(BlockError, match="a result of cell 'feral_test_block', expected other"):
        block.check_antenna_deck(CASES / "antenna_deck_clean.lyrdb", "other")


# The run's results
def run_folder(tmp_path, report):
    work = tmp_path / "orfs"
    results = work / "results" / "feral" / block.MODULE / "base"
    reports = work / "reports" / "feral" / block.MODULE / "base"
    results.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in block.FINAL:
        (results / name).write_text(name)
    shutil.copy(report, reports / block.ROUTE_REPORT)
    out = tmp_path / "block"
    out.mkdir()
    return work, results, out


def test_clean_run_is_copied(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    work, _, out = run_folder(tmp_path, empty)
    block.finish(work, out)
    assert sorted(path.name for path in out.iterdir()) == sorted(block.FINAL)


def test_run_with_a_violation_fails_and_copies_nothing(tmp_path):
    work, _, out = run_folder(tmp_path, CASES / "route_drc_one.rpt")
    (out / "6_final.gds").write_text("stale")
    with pytest.raises(BlockError, match="1 detailed-route violations"):
        block.finish(work, out)
    assert list(out.iterdir()) == []


def test_run_without_final_gds_fails(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    work, results, out = run_folder(tmp_path, empty)
    (results / "6_final.gds").unlink()
    with pytest.raises(BlockError, match="the run left no 6_final.gds"):
        block.finish(work, out)
    assert list(out.iterdir()) == []


# Platform
def test_template_values_for_the_platform():
    text = platform.template_tcl()
    values = dict(re.findall(r"variable (\w+) (\S+)", text))
    assert float(values["tap_pitch"]) == pytest.approx(39.84)
    assert float(values["tap_pitch"]) <= 2 * 20.0
    assert float(values["rail_width"]) == pytest.approx(template.RAIL_WIDTH)
    assert float(values["metal2_offset"]) == pytest.approx(0.24)
    assert float(values["track_pitch"]) * 7 == pytest.approx(template.ROW_HEIGHT)


def fake_kit(root):
    names = [platform.KIT_TECH_LEF] + [f"{platform.KIT_KLAYOUT}/{name}" for name in platform.KLAYOUT_FILES]
    for name in names:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("<map-file>sg13g2.map</map-file>\n" if name.endswith(".lyt") else name)


def fake_build(build):
    for source, _ in platform.sources(build, build / "kit"):
        if "kit" not in source.parts:
            source.parent.mkdir(parents=True, exist_ok=True)
            source.write_text(source.name)


def test_platform_is_assembled(tmp_path):
    fake_kit(tmp_path / "kit")
    fake_build(tmp_path)
    target = platform.assemble(tmp_path, tmp_path / "kit")
    assert (target / "config.mk").is_file()
    assert (target / "lef" / "feral.lef").is_file()
    assert (target / "lib" / "feral_slow_1p08V_125C.lib").is_file()
    assert f"<map-file>{target.resolve() / 'sg13g2.map'}</map-file>" in (target / "sg13g2.lyt").read_text()
    assert "variable tap_pitch 39.84" in (target / "template.tcl").read_text()


def test_missing_liberty_fails_and_leaves_the_old_platform(tmp_path):
    fake_kit(tmp_path / "kit")
    fake_build(tmp_path)
    target = platform.assemble(tmp_path, tmp_path / "kit")
    (tmp_path / "lib" / "feral_fast_1p32V_m40C.lib").unlink()
    with pytest.raises(PlatformError, match="missing .*feral_fast_1p32V_m40C.lib"):
        platform.assemble(tmp_path, tmp_path / "kit")
    assert (target / "config.mk").is_file()
    assert [path.name for path in target.parent.iterdir()] == ["feral"]


def test_technology_without_its_map_file_fails(tmp_path):
    fake_kit(tmp_path / "kit")
    fake_build(tmp_path)
    (tmp_path / "kit" / platform.KIT_KLAYOUT / "sg13g2.lyt").write_text("<technology/>\n")
    with pytest.raises(PlatformError, match="expected one <map-file>sg13g2.map</map-file>"):
        platform.assemble(tmp_path, tmp_path / "kit")
    assert not (tmp_path / "platform" / "feral").exists()


# OpenROAD's pin access on the routed block (make block)
ROOT = Path(__file__).parent.parent
PIN_ACCESS = ROOT / "block" / "pin_access.py"
ROUTED = ROOT / "build" / "block"


def openroad_script(script, odb, out):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    return subprocess.run(["openroad", "-python", "-exit", str(script), str(odb), str(out)],
                          capture_output=True, text=True, check=False)


def routed_block():
    """The routed database and netlist of make block."""
    odb = ROUTED / "6_final.odb"
    netlist = ROUTED / "feral_test_block.v"
    if not odb.is_file() or not netlist.is_file():
        pytest.fail(f"{ROUTED}: no routed block; run make block")
    return odb, netlist


def test_openroad_pin_access_counts_every_placed_instance(tmp_path):
    odb, netlist = routed_block()
    out = tmp_path / "pin_access.txt"
    result = openroad_script(PIN_ACCESS, odb, out)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    # The netlist, a second count: one row per signal pin, each placed as often as written
    placed = [cell for cell, _, _ in instances(netlist.read_text())]
    pins = block.signal_pins(set(placed))
    expected = sorted((cell, pin) for cell in pins for pin in pins[cell][0] + pins[cell][1])
    assert sorted((cell, pin) for cell, pin, _, _ in rows) == expected
    for cell, pin, without, count in rows:
        assert int(count) == placed.count(cell)
        assert 0 <= int(without) <= int(count)


def test_openroad_pin_access_of_a_missing_database_fails(tmp_path):
    out = tmp_path / "pin_access.txt"
    result = openroad_script(PIN_ACCESS, tmp_path / "none.odb", out)
    assert result.returncode != 0
    assert not out.exists()


# Antenna checks on real layouts
ANTENNA = ROOT / "block" / "antenna.py"
FERAL_LEF = ROOT / "build" / "lef" / "feral.lef"
INVERTER_GDS = ROOT / "build" / "cells" / "fe_inv_1.gds"
# fe_inv_1's gate area on A by hand: L x (Wn + Wp) of cells/fe_inv_1.spice, um^2
GATE_AREA_A = 0.13 * (0.70 + 1.05)
# Gate area of each input pin by hand, from the schematics: WN is the write PMOS, 0.13 x 0.69, and
# the write stack's XMPA, 0.13 x 0.15, D the stack's XMPB, 0.13 x 0.15, and fe_xpt's A is the
# pull-down's lower NMOS, 0.13 x 0.50. fe_pterm's REQ
# reaches XMP1, XMN1, XMPR, XMNR and N1's XMQ1, its D1 the NAND's XMPB and XMNB and the networks'
# XMQ3 and XMQ6, D2 N2's XMQ4, and F only diffusion. fe_oterm's REQ reaches XMP1, XMPR and
# XMNR, and its L the NOR's XMPL and XMNL.
GATE_AREAS = {("fe_inv_1", "A"): GATE_AREA_A, ("fe_cfgbit", "WN"): 0.13 * (0.69 + 0.15),
              ("fe_cfgbit", "D"): 0.13 * 0.15, ("fe_xpt", "A"): 0.13 * 0.50,
              ("fe_xpt", "WN"): 0.13 * (0.69 + 0.15), ("fe_xpt", "D"): 0.13 * 0.15,
              ("fe_pterm", "REQ"): 0.13 * (0.50 + 0.50 + 0.30 + 0.30 + 0.30),
              ("fe_pterm", "D1"): 0.13 * (0.30 + 0.70 + 0.30 + 0.30),
              ("fe_pterm", "D2"): 0.13 * 0.30, ("fe_pterm", "F"): 0.0,
              ("fe_pterm_nb", "REQ"): 0.13 * (0.50 + 0.50 + 0.30 + 0.30),
              ("fe_pterm_nb", "D1"): 0.13 * (0.30 + 0.70), ("fe_pterm_nb", "F"): 0.0,
              ("fe_oterm", "REQ"): 0.13 * (0.70 + 0.50 + 0.30), ("fe_oterm", "L"): 0.13 * (1.00 + 0.50),
              ("fe_dly", "A"): 0.13 * 0.70 + 1.20 * 0.15}


def test_openroad_weighs_every_gate_of_the_routed_block(tmp_path):
    odb, netlist = routed_block()
    out = tmp_path / "antenna.rpt"
    result = openroad_script(ANTENNA, odb, out)
    assert result.returncode == 0, result.stderr
    report = block.check_antennas(out)
    # The netlist, a second opinion: each net's inputs times their gate areas by hand
    pins = block.signal_pins(CELLS)
    placed = instances(netlist.read_text())
    assert {cell for cell, _, _ in placed} <= {cell for cell, _ in GATE_AREAS}
    expected = Counter()
    gates = Counter()
    for cell, _, nets in placed:
        for pin in pins[cell][0]:
            expected[nets[pin]] += GATE_AREAS[(cell, pin)]
            gates[nets[pin]] += GATE_AREAS[(cell, pin)] > 0
    for net, area in expected.items():
        assert report.gate_areas[net] == pytest.approx(area, rel=0.01, abs=1e-4), net
        assert len(report.pins.get(net, [])) == gates[net], net


def test_openroad_antenna_check_of_a_missing_database_fails(tmp_path):
    out = tmp_path / "antenna.rpt"
    result = openroad_script(ANTENNA, tmp_path / "none.odb", out)
    assert result.returncode != 0
    assert not out.exists()


def test_openroad_catches_a_long_metal2_on_one_inverter(tmp_path, kit):
    if not FERAL_LEF.is_file():
        pytest.fail(f"{FERAL_LEF}: no LEF; run make cells")
    odb = tmp_path / "probe.odb"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {{{kit.parent / platform.KIT_TECH_LEF}}}\nread_lef {{{FERAL_LEF}}}\n"
                      f"read_def {{{CASES / 'antenna_inv_long_metal2.def'}}}\nwrite_db {{{odb}}}\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0 and odb.is_file(), result.stdout + result.stderr
    out = tmp_path / "antenna.rpt"
    result = openroad_script(ANTENNA, odb, out)
    assert result.returncode == 0, result.stderr
    [violation] = block.read_antenna_report(out).violations
    # By hand: 0.20 um x 600.2 um of Metal2 over the gate; the via's landing adds 0.02 %
    assert violation.actual == pytest.approx(0.20 * 600.2 / GATE_AREA_A, rel=0.01)
    assert (violation.layer, violation.kind, violation.required) == ("Metal2", "cumulative area", 200.0)
    with pytest.raises(BlockError, match="1 antenna violations on 1 nets"):
        block.check_antennas(out)


def test_kit_deck_catches_a_long_metal2_on_one_inverter(tmp_path, kit):
    if not INVERTER_GDS.is_file():
        pytest.fail(f"{INVERTER_GDS}: no cell; run make cells")
    if not os.environ.get("PYTHON_EXE"):
        pytest.fail("PYTHON_EXE is not set: the kit's run_drc.py needs a Python with klayout")
    # One fe_inv_1 with a Via1 on A and 600 um of Metal2 above it, as in antenna_inv_long_metal2.def
    inverter = next(cell for cell in gdstk.read_gds(INVERTER_GDS).cells if cell.name == "fe_inv_1")
    top = gdstk.Cell("antenna_probe")
    top.add(gdstk.Reference(inverter))
    top.add(gdstk.rectangle((0.385, 1.165), (0.575, 1.355), layer=19))
    top.add(gdstk.rectangle((0.38, 1.16), (0.58, 601.16), layer=10))
    library = gdstk.Library()
    library.add(inverter, top)
    gds = tmp_path / "antenna_probe.gds"
    library.write_gds(gds)
    run_drc = kit / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    result = subprocess.run([os.environ["PYTHON_EXE"], str(run_drc), f"--path={gds}", "--topcell=antenna_probe",
                             f"--run_dir={tmp_path / 'deck'}", "--antenna_only", "--mp=1", "--density_thr=1"],
                            capture_output=True, text=True, check=False, timeout=600)
    assert result.returncode != 0
    lyrdb = tmp_path / "deck" / "antenna_probe_antenna_probe_antenna.lyrdb"
    # Both gates of the inverter, on Metal2 and every cumulative layer above
    counts = block.read_antenna_deck(lyrdb, "antenna_probe")
    assert {name: count for name, count in counts.items() if count} == \
        {f"Ant.b_{layer}": 2 for layer in block.ANTENNA_METALS[1:]}
    with pytest.raises(BlockError, match="12 antenna items: Ant.b_Metal2 2"):
        block.check_antenna_deck(lyrdb, "antenna_probe")
    # By hand: 0.20 um x 600 um of Metal2 over the gate
    values = [value.text for value in ElementTree.parse(lyrdb).getroot().iter("value")]
    ratios = [float(text.split()[-1]) for text in values if text.startswith("[#m2_ratio]")]
    assert ratios and all(ratio == pytest.approx(0.20 * 600 / GATE_AREA_A, rel=0.01) for ratio in ratios)
