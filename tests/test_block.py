"""The test block's netlist, the route report reader, and the ORFS platform's assembly."""

import re
import subprocess
import shutil
from pathlib import Path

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


def test_every_driven_net_is_read_or_an_output():
    text, _ = block.netlist(block.signal_pins(CELLS), width=16, stages=20, seed=1)
    placed = instances(text)
    read = {net for cell, _, pins in placed for pin, net in pins.items() if pin == "A"}
    driven = {net for cell, _, pins in placed for pin, net in pins.items() if pin == "Y"}
    outputs = {net for net in driven if net.startswith("y[")}
    assert len(outputs) == 16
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
PIN_ACCESS = Path(__file__).parent.parent / "block" / "pin_access.py"
ROUTED = Path(__file__).parent.parent / "build" / "block"


def pin_access(odb, out):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    return subprocess.run(["openroad", "-python", "-exit", str(PIN_ACCESS), str(odb), str(out)],
                          capture_output=True, text=True, check=False)


def test_openroad_pin_access_counts_every_placed_instance(tmp_path):
    odb = ROUTED / "6_final.odb"
    netlist = ROUTED / "feral_test_block.v"
    if not odb.is_file() or not netlist.is_file():
        pytest.fail(f"{ROUTED}: no routed block; run make block")
    out = tmp_path / "pin_access.txt"
    result = pin_access(odb, out)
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
    result = pin_access(tmp_path / "none.odb", out)
    assert result.returncode != 0
    assert not out.exists()
