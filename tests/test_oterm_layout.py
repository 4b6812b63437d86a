"""fe_oterm's generator under other device sizes: it builds, or names what no longer fits."""

import pytest

from feral import template as t
from feral.cells import oterm
from feral.rules import ACT_A, GRID, NMOS_WIDTH_MAX

NMOS_WIDTHS = ("OTERM_INVERSE_NMOS_WIDTH", "OTERM_NOR_REQN_NMOS_WIDTH", "OTERM_NOR_L_NMOS_WIDTH")
PMOS_WIDTHS = ("OTERM_PRECHARGE_WIDTH", "OTERM_INVERSE_PMOS_WIDTH", "OTERM_NOR_PMOS_WIDTH")
LENGTHS = ("OTERM_PRECHARGE_LENGTH", "OTERM_INVERSE_LENGTH", "OTERM_NOR_REQN_LENGTH",
           "OTERM_NOR_L_LENGTH")


def test_cell_builds_as_drawn():
    cell = oterm.build()
    assert (cell.sites, cell.width) == (8, pytest.approx(3.84))


def test_pins_are_drawn_once_each():
    assert sorted({net for net, _ in oterm.build().pins}) == ["L", "REQ", "VDD", "VSS", "Y"]


# These sizes, and the widest and narrowest that build below, passed the kit's DRC and LVS when
# written: every width at the row's limit with the keeper 0.32 um wide, every width at Act.a,
# every length at 0.30 um with the keeper 0.335 um long, and two mixes of wide and narrow devices
@pytest.mark.parametrize("choice, limit", [(name, NMOS_WIDTH_MAX) for name in NMOS_WIDTHS]
                         + [(name, t.PMOS_WIDTH_MAX) for name in PMOS_WIDTHS])
def test_widest_device_builds_and_one_step_wider_fails(monkeypatch, choice, limit):
    monkeypatch.setattr(oterm, choice, limit)
    assert oterm.build().sites == 8
    monkeypatch.setattr(oterm, choice, t.snap(limit + GRID))
    with pytest.raises(ValueError, match=f"wider than the row's {limit} um"):
        oterm.build()


def test_every_device_at_its_widest_builds(monkeypatch):
    for choice in NMOS_WIDTHS:
        monkeypatch.setattr(oterm, choice, NMOS_WIDTH_MAX)
    for choice in PMOS_WIDTHS:
        monkeypatch.setattr(oterm, choice, t.PMOS_WIDTH_MAX)
    monkeypatch.setattr(oterm, "OTERM_KEEPER_WIDTH", 0.32)
    assert oterm.build().sites == 8


def test_every_device_at_act_a_builds(monkeypatch):
    for choice in (*NMOS_WIDTHS, *PMOS_WIDTHS, "OTERM_KEEPER_WIDTH"):
        monkeypatch.setattr(oterm, choice, ACT_A)
    # Narrow devices widen their Activ around each contact, which costs one site
    assert oterm.build().sites == 9


def test_widest_keeper_under_y_contact_builds_and_one_step_wider_fails(monkeypatch):
    monkeypatch.setattr(oterm, "OTERM_KEEPER_WIDTH", 0.32)
    oterm.build()
    monkeypatch.setattr(oterm, "OTERM_KEEPER_WIDTH", 0.325)
    with pytest.raises(ValueError, match="the contact of gate Y at y = 2.1 um comes within Gat.d "
                                         "or Cnt.e of Activ"):
        oterm.build()


def test_shortest_keeper_between_its_neighbours_builds_and_one_step_shorter_fails(monkeypatch):
    monkeypatch.setattr(oterm, "OTERM_KEEPER_LENGTH", 0.335)
    oterm.build()
    monkeypatch.setattr(oterm, "OTERM_KEEPER_LENGTH", 0.33)
    with pytest.raises(ValueError, match="Y's wire and L's drain contacts come within M1.b"):
        oterm.build()


@pytest.mark.parametrize("choice", LENGTHS)
def test_longest_gate_in_eight_sites_and_one_step_longer_in_nine(monkeypatch, choice):
    monkeypatch.setattr(oterm, choice, 0.30)
    assert oterm.build().sites == 8
    monkeypatch.setattr(oterm, choice, 0.305)
    assert oterm.build().sites == 9


@pytest.mark.parametrize("width, contact", [(1.00, 1.42), (0.50, 1.68), (1.05, 1.37)])
def test_l_gate_contact_sits_under_the_nor_pmos_or_on_its_wire(monkeypatch, width, contact):
    monkeypatch.setattr(oterm, "OTERM_NOR_PMOS_WIDTH", width)
    assert oterm.levels()["l_contact"] == pytest.approx(contact)
    oterm.build()
