"""LEF macros from GDS: pins need one label each, every other Metal1 shape is OBS."""

import re

import gdstk
import pytest

from feral import lef, schematic
from feral.lef import LefError
from feral.rules import LAYERS

WIDTH = 1.44
HEIGHT = 2.94


def box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


# A small inverter-like cell: rails, A, Y and two source straps
VSS = (box(0, -0.13, WIDTH, 0.13), [("VSS", (0.72, 0))])
VDD = (box(0, 2.81, WIDTH, 3.07), [("VDD", (0.72, 2.94))])
PIN_A = (box(0.11, 1.115, 0.825, 1.405), [("A", (0.4, 1.26))])
PIN_Y = (box(1.005, 0.32, 1.305, 2.585), [("Y", (1.15, 1.5))])
STRAPS = [box(0.495, 0, 0.655, 0.92), box(0.495, 1.645, 0.655, 2.94)]


def add(cell, layer_name, points):
    gds_layer, datatype = LAYERS[layer_name]
    cell.add(gdstk.Polygon(points, layer=gds_layer, datatype=datatype))


def write_layout(path, pins, metal=(), name="lef_cell"):
    """A GDS of one cell: outline, Metal1 shapes, and pins as (shape, [(label, point)])."""
    cell = gdstk.Cell(name)
    add(cell, "prBoundary", box(0, 0, WIDTH, HEIGHT))
    for points in metal:
        add(cell, "Metal1", points)
    text_layer, text_type = LAYERS["Metal1.text"]
    for points, labels in pins:
        add(cell, "Metal1", points)
        add(cell, "Metal1.pin", points)
        for text, origin in labels:
            cell.add(gdstk.Label(text, origin, layer=text_layer, texttype=text_type))
    library = gdstk.Library("case")
    library.add(cell)
    library.write_gds(str(path))
    return path


def pin_order(macro):
    return re.findall(r"^  PIN (\S+)$", macro, re.MULTILINE)


def obstruction_lines(macro):
    """Shape lines of the OBS section, without its LAYER line."""
    section = re.search(r"^  OBS\n(.*?)^  END$", macro, re.MULTILINE | re.DOTALL)
    if section is None:
        return []
    return [line.strip() for line in section.group(1).splitlines() if "LAYER" not in line]


@pytest.fixture
def ports(cases):
    return schematic.read(cases / "lef_cell.spice", "lef_cell")


# Good cells
def test_pins_in_port_order_and_straps_as_obs(tmp_path, ports):
    gds = write_layout(tmp_path / "good.gds", [VSS, VDD, PIN_Y, PIN_A], STRAPS)
    macro = lef.macro_lef(gds, ports)
    assert pin_order(macro) == ["A", "Y", "VDD", "VSS"]
    assert obstruction_lines(macro) == ["RECT 0.495 0 0.655 0.92 ;", "RECT 0.495 1.645 0.655 2.94 ;"]


def test_polygon_obs_kept_beside_polygon_pin(tmp_path, ports):
    pin_a = ([(0.1, 0.5), (0.6, 0.5), (0.6, 0.7), (0.3, 0.7), (0.3, 1.2), (0.1, 1.2)],
             [("A", (0.2, 0.6))])
    bent_strap = [(0.8, 0.5), (0.95, 0.5), (0.95, 0.7), (0.9, 0.7), (0.9, 1.2), (0.8, 1.2)]
    gds = write_layout(tmp_path / "bent.gds", [pin_a, PIN_Y, VDD, VSS], [bent_strap])
    assert obstruction_lines(lef.macro_lef(gds, ports)) == [
        "POLYGON 0.8 0.5 0.95 0.5 0.95 0.7 0.9 0.7 0.9 1.2 0.8 1.2 ;"]


# Bad cells
def test_pin_without_label_fails(tmp_path, ports):
    unlabelled = (PIN_A[0], [])
    gds = write_layout(tmp_path / "unlabelled.gds", [unlabelled, PIN_Y, VDD, VSS])
    with pytest.raises(LefError, match="unlabelled.gds"):
        lef.macro_lef(gds, ports)


def test_pin_with_two_labels_fails(tmp_path, ports):
    doubled = (PIN_A[0], [("A", (0.3, 1.26)), ("Y", (0.6, 1.26))])
    gds = write_layout(tmp_path / "doubled.gds", [doubled, VDD, VSS])
    with pytest.raises(LefError, match="doubled.gds"):
        lef.macro_lef(gds, ports)


def test_port_without_pin_fails(tmp_path, ports):
    gds = write_layout(tmp_path / "no_y.gds", [PIN_A, VDD, VSS])
    with pytest.raises(LefError, match="no Metal1 pin for port Y"):
        lef.macro_lef(gds, ports)


def test_gds_without_the_cell_fails(tmp_path, ports):
    gds = write_layout(tmp_path / "other.gds", [PIN_A, PIN_Y, VDD, VSS], name="other_cell")
    with pytest.raises(LefError, match="no cell lef_cell"):
        lef.macro_lef(gds, ports)


def test_garbled_gds_fails(cases, ports):
    with pytest.raises(LefError, match="garbled_layout.txt: cannot read GDS"):
        lef.macro_lef(cases / "garbled_layout.txt", ports)
