"""feral-gen: what it writes, what it refuses, and that it builds the same twice."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from feral import gen
from feral import template as t
from feral.cells import CELLS
from feral.rules import SITE_WIDTH

FERAL_GEN = Path(sys.executable).parent / "feral-gen"


def feral_gen(*arguments):
    if not FERAL_GEN.is_file():
        pytest.fail(f"{FERAL_GEN}: no feral-gen beside the test's Python; install the package")
    return subprocess.run([str(FERAL_GEN), *arguments], capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    gen.build_all(build)
    return build


def lef_size(path):
    width, height = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", path.read_text(), re.MULTILINE).groups()
    return float(width), float(height)


# Named cells
@pytest.mark.parametrize("names", [["nosuchcell"], ["fe_inv_1", "nosuchcell"]])
def test_unknown_cell_fails_and_writes_nothing(tmp_path, names):
    result = feral_gen(*names, "--out", str(tmp_path))
    assert result.returncode != 0
    assert "nosuchcell" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_one_cell_writes_its_four_views(tmp_path):
    result = feral_gen("fe_inv_1", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "fe_inv_1.cdl", "fe_inv_1.gds", "fe_inv_1.lef", "fe_inv_1.v"]


# Whole library
def test_two_builds_are_identical(built, tmp_path):
    gen.build_all(tmp_path)
    assert (tmp_path / "feral.gds").read_bytes() == (built / "feral.gds").read_bytes()
    for name in CELLS:
        gds = f"cells/{name}.gds"
        assert (tmp_path / gds).read_bytes() == (built / gds).read_bytes(), gds


@pytest.mark.parametrize("name", CELLS)
def test_outline_is_whole_sites_by_row_height(built, name):
    width, height = lef_size(built / "lef" / f"{name}.lef")
    sites = width / SITE_WIDTH
    assert sites == pytest.approx(round(sites)) and round(sites) >= 1
    assert height == pytest.approx(t.ROW_HEIGHT)


def test_inverter_cdl_matches_lef(built):
    cdl = (built / "cells" / "fe_inv_1.cdl").read_text().splitlines()
    models = {line.split()[5] for line in cdl if line.startswith("M")}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert any(line.startswith("*.PININFO ") for line in cdl)
    ports = next(line.split()[2:] for line in cdl if line.upper().startswith(".SUBCKT "))
    lef_pins = re.findall(r"^\s*PIN (\S+)$", (built / "cells" / "fe_inv_1.lef").read_text(),
                          re.MULTILINE)
    assert ports == lef_pins


# Rows for the kit's own checks
def test_row_places_the_cell_between_two_taps(built):
    gen.write_row("fe_inv_1", built)
    netlist = (built / "rows" / "row_fe_inv_1.cdl").read_text()
    assert "XLEFT VDD VSS fe_tap" in netlist and "XRIGHT VDD VSS fe_tap" in netlist
    assert "XCELL A Y VDD VSS fe_inv_1" in netlist
    assert (built / "rows" / "row_fe_inv_1.gds").is_file()


def test_row_of_unknown_cell_fails(built):
    with pytest.raises(gen.GenError, match="unknown cell 'nosuchcell'"):
        gen.write_row("nosuchcell", built)


def test_row_without_merged_gds_fails(tmp_path):
    with pytest.raises(gen.GenError, match="no merged GDS"):
        gen.write_row("fe_inv_1", tmp_path)
    assert not (tmp_path / "rows").exists()


def test_merged_lef_has_one_header(built):
    merged = (built / "lef" / "feral.lef").read_text()
    assert merged.count("VERSION 5.8 ;") == 1
    assert merged.count("SITE FeralSite\n") == 1
