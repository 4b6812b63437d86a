"""feral-gen: what it writes, what it refuses, and that it builds the same twice."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from feral import gen
from feral import template as t
from feral.cells import CELLS
from feral.rules import LAYERS, SITE_WIDTH

ROOT = Path(__file__).resolve().parent.parent
# tempfile names its folders tmp and eight letters, digits or underscores
STAGING_NAME = re.compile(r"tmp[a-z0-9_]{8}")


def feral_gen(*arguments, tree=ROOT, cwd=None, path=None):
    """Run feral-gen from the sources in tree (by default, the tree this test file is in)."""
    environment = {**os.environ, "PYTHONPATH": str(tree)}
    if path is not None:
        environment["PATH"] = str(path)
    # Run with -P, so that the working folder does not come before PYTHONPATH
    return subprocess.run([sys.executable, "-P", "-m", "feral.gen", *arguments],
                          capture_output=True, text=True, cwd=cwd, env=environment)


@pytest.fixture
def tree(tmp_path):
    """A copy of feral/, cells/ and models/, for a case to replace one file of."""
    copy = tmp_path / "tree"
    for folder in ("feral", "cells", "models"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def contents(folder):
    """Each path under folder with its bytes (None for a folder); None if folder is missing."""
    if not folder.exists():
        return None
    return {str(path.relative_to(folder)): None if path.is_dir() else path.read_bytes()
            for path in sorted(folder.rglob("*"))}


def assert_refused(result, folder, *parts):
    """A non-zero exit with one message holding parts and naming no staging folder."""
    assert result.returncode != 0
    message = result.stderr
    assert message.count("feral-gen:") == 1, message
    for part in parts:
        assert part in message, message
    assert str(folder / "tmp") not in message, message
    assert not STAGING_NAME.search(message), message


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


def test_out_folder_is_made_when_missing(tmp_path):
    out = tmp_path / "new" / "views"
    result = feral_gen("fe_inv_1", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == [
        "fe_inv_1.cdl", "fe_inv_1.gds", "fe_inv_1.lef", "fe_inv_1.v"]


def test_out_naming_a_file_fails(tmp_path):
    (tmp_path / "README.md").write_text("A file, not a folder.\n")
    before = contents(tmp_path)
    result = feral_gen("fe_inv_1", "--out", "README.md", cwd=tmp_path)
    assert_refused(result, tmp_path / "README.md", "README.md: is a file, not a folder")
    assert contents(tmp_path) == before


def test_out_inside_a_file_fails(tmp_path):
    (tmp_path / "README.md").write_text("A file, not a folder.\n")
    before = contents(tmp_path)
    result = feral_gen("fe_inv_1", "--out", "README.md/views", cwd=tmp_path)
    assert_refused(result, tmp_path / "README.md" / "views",
                   "README.md/views: cannot make this folder (Not a directory)")
    assert contents(tmp_path) == before


def test_read_only_out_fails(tmp_path, request):
    out = tmp_path / "out"
    out.mkdir()
    out.chmod(0o555)
    request.addfinalizer(lambda: out.chmod(0o755))
    probe = out / "probe"
    try:
        probe.mkdir()
    except PermissionError:
        pass
    else:
        probe.rmdir()
        request.applymarker(pytest.mark.xfail(
            reason="running as root, which writes in a 0o555 folder, so the refusal cannot happen"))
    result = feral_gen("fe_inv_1", "--out", str(out))
    assert_refused(result, out, f"{out}: cannot write in this folder (Permission denied)")
    assert contents(out) == {}


def test_all_with_out_fails(tmp_path):
    result = feral_gen("--all", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "out"))
    assert_refused(result, tmp_path, "--all takes no --out")
    assert contents(tmp_path) == {}


# Refused schematics and models, each replacing one file of a copied tree
BAD_INPUTS = [
    ("cells/fe_inv_1.spice", "schematic_without_ends.spice",
     ["cells/fe_inv_1.spice:2: .subckt fe_inv_1 has no .ends"]),
    ("cells/fe_inv_1.spice", "schematic_bad_width.spice",
     ["cells/fe_inv_1.spice:4: XMN w=abc is not a number with an optional SPICE unit"]),
    ("cells/fe_inv_1.spice", "schematic_extra_port.spice",
     ["fe_inv_1 has no Metal1 pin for port B of ", "cells/fe_inv_1.spice:2"]),
    ("models/fe_inv_1.v", "model_empty.v", ["models/fe_inv_1.v: empty model"]),
    ("models/fe_inv_1.v", "model_not_utf8.v", ["models/fe_inv_1.v:1: not UTF-8 text"]),
    ("models/fe_inv_1.v", "model_syntax_error.v",
     ["models/fe_inv_1.v: iverilog rejects the model", "models/fe_inv_1.v:5: syntax error"]),
    ("models/fe_inv_1.v", "model_other_module.v",
     ["models/fe_inv_1.v:3: defines module fe_inv_2, not fe_inv_1"]),
    ("models/fe_inv_1.v", "model_second_module.v",
     ["models/fe_inv_1.v:9: defines module fe_inv_1_helper, not fe_inv_1"]),
]
GOOD_INPUTS = [
    ("cells/fe_inv_1.spice", "schematic_good_sizes.spice"),
    ("models/fe_inv_1.v", "model_module_in_comment.v"),
]


@pytest.mark.parametrize("target, case, parts", BAD_INPUTS, ids=[case for _, case, _ in BAD_INPUTS])
def test_bad_input_fails_and_leaves_no_out_folder(tree, cases, target, case, parts):
    shutil.copyfile(cases / case, tree / target)
    out = tree.parent / "new" / "views"
    result = feral_gen("fe_inv_1", "--out", str(out), tree=tree)
    assert_refused(result, out, *parts)
    assert not (tree.parent / "new").exists()


@pytest.mark.parametrize("target, case, parts", BAD_INPUTS, ids=[case for _, case, _ in BAD_INPUTS])
def test_bad_input_fails_and_leaves_build_as_it_was(tree, cases, target, case, parts):
    shutil.copyfile(cases / case, tree / target)
    build = tree.parent / "build"
    build.mkdir()
    (build / "feral.gds").write_text("Left from an earlier build.\n")
    before = contents(build)
    result = feral_gen("--all", "--build", str(build), tree=tree)
    assert_refused(result, build, *parts)
    assert contents(build) == before


@pytest.mark.parametrize("target, case", GOOD_INPUTS, ids=[case for _, case in GOOD_INPUTS])
def test_good_input_builds(tree, cases, target, case):
    shutil.copyfile(cases / case, tree / target)
    out = tree.parent / "out"
    result = feral_gen("fe_inv_1", "--out", str(out), tree=tree)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == [
        "fe_inv_1.cdl", "fe_inv_1.gds", "fe_inv_1.lef", "fe_inv_1.v"]


def test_copied_tree_builds(tree):
    result = feral_gen("--all", "--build", str(tree.parent / "build"), tree=tree)
    assert result.returncode == 0, result.stderr


def test_missing_model_fails(tree):
    (tree / "models" / "fe_inv_1.v").unlink()
    out = tree.parent / "out"
    result = feral_gen("fe_inv_1", "--out", str(out), tree=tree)
    assert_refused(result, out, "models/fe_inv_1.v: no Verilog model for fe_inv_1")
    assert not out.exists()


def test_missing_iverilog_fails(tree):
    empty = tree.parent / "bin"
    empty.mkdir()
    out = tree.parent / "out"
    result = feral_gen("fe_inv_1", "--out", str(out), tree=tree, path=empty)
    assert_refused(result, out, "iverilog is not on PATH; it checks ", "models/fe_inv_1.v")
    assert not out.exists()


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
def test_a_cell_without_devices_stands_beside_the_inverter(built):
    gen.write_row("fe_fill_1", built)
    netlist = (built / "rows" / "row_fe_fill_1.cdl").read_text()
    assert "XNEIGHBOUR A Y VDD VSS fe_inv_1" in netlist
    assert netlist.index("XLEFT") < netlist.index("XNEIGHBOUR") < netlist.index("XCELL") < netlist.index("XRIGHT")
    row = next(cell for cell in gdstk.read_gds(str(built / "rows" / "row_fe_fill_1.gds")).cells
               if cell.name == "row_fe_fill_1")
    placed = sorted((reference.origin[0], reference.cell.name) for reference in row.references)
    sites = [0, 2, 5, 6]
    assert placed == [(pytest.approx(count * SITE_WIDTH), name) for count, name in
                      zip(sites, ["fe_tap", "fe_inv_1", "fe_fill_1", "fe_tap"])]


def test_the_inverter_stands_alone_because_its_pin_names_repeat(built):
    gen.write_row("fe_inv_1", built)
    netlist = (built / "rows" / "row_fe_inv_1.cdl").read_text()
    assert "XLEFT VDD VSS fe_tap" in netlist and "XRIGHT VDD VSS fe_tap" in netlist
    assert "XCELL A Y VDD VSS fe_inv_1" in netlist
    assert "XNEIGHBOUR" not in netlist
    assert (built / "rows" / "row_fe_inv_1.gds").is_file()


def test_row_of_unknown_cell_fails(built):
    with pytest.raises(gen.GenError, match="unknown cell 'nosuchcell'"):
        gen.write_row("nosuchcell", built)


def test_row_without_merged_gds_fails(tmp_path):
    with pytest.raises(gen.GenError, match="no merged GDS"):
        gen.write_row("fe_inv_1", tmp_path)
    assert not (tmp_path / "rows").exists()


def test_row_from_the_command_line(built):
    result = feral_gen("--row", "fe_inv_1", "--build", str(built))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("extra, reason", [
    (["--all"], "--row fe_inv_1 cannot be combined with --all"),
    (["fe_tap"], "--row fe_inv_1 cannot be combined with cell names (fe_tap)"),
    (["--out", "views"], "--row fe_inv_1 cannot be combined with --out"),
])
def test_row_with_other_requests_fails(built, tmp_path, extra, reason):
    before = contents(built)
    result = feral_gen("--row", "fe_inv_1", "--build", str(built), *extra, cwd=tmp_path)
    assert_refused(result, built, reason)
    assert contents(built) == before
    assert contents(tmp_path) == {}


def merged_gds(built, path, without=None, bare=None):
    """The merged GDS of built, less the cell without, and with bare's prBoundary removed."""
    library = gdstk.read_gds(str(built / "feral.gds"))
    for cell in library.cells:
        if cell.name == bare:
            cell.filter([LAYERS["prBoundary"]], remove=True)
    kept = [cell for cell in library.cells if cell.name != without]
    gen.write_gds(path, kept)


@pytest.mark.parametrize("row, without, bare, reason", [
    ("fe_inv_1", "fe_tap", None, "no cell fe_tap; run feral-gen --all again"),
    ("fe_inv_1", "fe_inv_1", None, "no cell fe_inv_1; run feral-gen --all again"),
    ("fe_fill_1", "fe_inv_1", None, "no cell fe_inv_1; run feral-gen --all again"),
    ("fe_fill_1", None, "fe_fill_1", "fe_fill_1 needs one prBoundary outline, not 0"),
])
def test_row_from_incomplete_merged_gds_fails(built, tmp_path, row, without, bare, reason):
    build = tmp_path / "build"
    build.mkdir()
    merged_gds(built, build / "feral.gds", without, bare)
    before = contents(build)
    result = feral_gen("--row", row, "--build", str(build))
    assert_refused(result, build, f"{build / 'feral.gds'}: {reason}")
    assert contents(build) == before


def test_row_from_garbled_merged_gds_fails(cases, tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    shutil.copyfile(cases / "garbled_layout.txt", build / "feral.gds")
    before = contents(build)
    result = feral_gen("--row", "fe_inv_1", "--build", str(build))
    assert_refused(result, build, f"{build / 'feral.gds'}: cannot read GDS")
    assert contents(build) == before


def test_merged_lef_has_one_header(built):
    merged = (built / "lef" / "feral.lef").read_text()
    assert merged.count("VERSION 5.8 ;") == 1
    assert merged.count("SITE FeralSite\n") == 1
