"""Reading cell schematics: a good one reads, a bad one fails naming its file."""

import pytest

from feral import schematic
from feral.schematic import SchematicError


def test_good_schematic_reads(cases):
    read = schematic.read(cases / "schematic_good.spice", "case_cell")
    assert read.ports == ["A", "Y", "VDD", "VSS"]
    assert read.directions["Y"] == "OUTPUT"
    assert [device[2] for device in read.devices] == ["sg13_lv_nmos", "sg13_lv_pmos"]


@pytest.mark.parametrize("name, reason", [
    ("no_such_schematic.spice", "no such schematic"),
    ("schematic_without_direction.spice", "no direction for Y"),
    ("schematic_three_nodes.spice", "has 3 nodes"),
    ("schematic_bare_word.spice", "'fast' is not key=value"),
    ("schematic_subckt_without_name.spice", ".subckt without a name"),
    ("schematic_other_cell.spice", "no subcircuit case_cell"),
])
def test_bad_schematic_fails_naming_file(cases, name, reason):
    with pytest.raises(SchematicError) as failure:
        schematic.read(cases / name, "case_cell")
    assert name in str(failure.value)
    assert reason in str(failure.value)
