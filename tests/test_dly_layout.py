"""fe_dly's generator under other device sizes, and the spacing check of its wiring."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from feral import lef, pinaccess, schematic
from feral import template as t
from feral.cells import dly
from feral.draw import Box, RowCell
from feral.rules import GAT_B, GRID, M1_B, M1_E, M1_E_CR, M1_E_W, NMOS_WIDTH_MAX

SCHEMATIC = Path(__file__).parents[1] / "cells" / "fe_dly.spice"
# The device and parameter of cells/fe_dly.spice that each Choice sets
DEVICES = {
    "DELAY_FIRST_PMOS_WIDTH": ("XMP1", "w"), "DELAY_FIRST_NMOS_WIDTH": ("XMN1", "w"),
    "DELAY_FIRST_NMOS_LENGTH": ("XMN1", "l"), "DELAY_FIRST_CAPACITOR_WIDTH": ("XMC1", "w"),
    "DELAY_FIRST_CAPACITOR_LENGTH": ("XMC1", "l"), "DELAY_D1_PMOS_WIDTH": ("XMP2", "w"),
    "DELAY_D1_NMOS_WIDTH": ("XMN2", "w"), "DELAY_FAST_PMOS_WIDTH": ("XMP3", "w"),
    "DELAY_FAST_NMOS_WIDTH": ("XMN3", "w"), "DELAY_D2_PMOS_WIDTH": ("XMP4", "w"),
    "DELAY_D2_NMOS_WIDTH": ("XMN4", "w"), "DELAY_TAIL_PMOS_WIDTH": ("XMP5", "w"),
    "DELAY_TAIL_NMOS_WIDTH": ("XMN5", "w"), "DELAY_TAIL_NMOS_LENGTH": ("XMN5", "l"),
    "DELAY_TAIL_CAPACITOR_WIDTH": ("XMC2", "w"), "DELAY_TAIL_CAPACITOR_LENGTH": ("XMC2", "l"),
    "DELAY_Y_PMOS_WIDTH": ("XMP6", "w"), "DELAY_Y_NMOS_WIDTH": ("XMN6", "w"),
}
NMOS = [name for name in DEVICES if "NMOS_WIDTH" in name or "CAPACITOR_WIDTH" in name]
PMOS = [name for name in DEVICES if "PMOS_WIDTH" in name]
LENGTHS = [name for name in DEVICES if name.endswith("LENGTH")]
# The slice bench's ranges: NMOS up to the row's 0.70 um, PMOS up to its 1.05 um, the long
# devices and the capacitors from 0.5 to 3 um long
RANGES = {**{name: (0.15, NMOS_WIDTH_MAX) for name in NMOS},
          **{name: (0.15, t.PMOS_WIDTH_MAX) for name in PMOS},
          **{name: (0.50, 3.00) for name in LENGTHS}}


def test_every_size_is_a_choice_of_the_schematic():
    text = SCHEMATIC.read_text()
    for name, (device, key) in DEVICES.items():
        found = re.search(rf"^{device} .*\b{key}=([0-9.]+)u", text, re.M)
        assert found and float(found.group(1)) == pytest.approx(getattr(dly, name)), name
    assert sorted(DEVICES) == sorted(name for name in vars(dly) if name.startswith("DELAY_"))


def test_cell_builds_as_drawn():
    cell = dly.build()
    assert (cell.sites, cell.width) == (25, pytest.approx(12.0))


# These sizes, and those of RANGES at both ends, passed the kit's DRC and LVS when written
@pytest.mark.parametrize("choice", NMOS)
def test_widest_nmos_builds_and_one_step_wider_fails(monkeypatch, choice):
    monkeypatch.setattr(dly, choice, NMOS_WIDTH_MAX)
    dly.build()
    monkeypatch.setattr(dly, choice, t.snap(NMOS_WIDTH_MAX + GRID))
    with pytest.raises(ValueError, match="wider than the row's 0.7 um"):
        dly.build()


@pytest.mark.parametrize("choice", PMOS)
def test_widest_pmos_builds_and_one_step_wider_fails(monkeypatch, choice):
    monkeypatch.setattr(dly, choice, t.PMOS_WIDTH_MAX)
    dly.build()
    monkeypatch.setattr(dly, choice, t.snap(t.PMOS_WIDTH_MAX + GRID))
    with pytest.raises(ValueError, match="wider than the row's 1.05 um"):
        dly.build()


@pytest.mark.parametrize("choice, sites", [
    ("DELAY_FIRST_NMOS_LENGTH", (24, 29)), ("DELAY_FIRST_CAPACITOR_LENGTH", (22, 27)),
    ("DELAY_TAIL_NMOS_LENGTH", (24, 29)), ("DELAY_TAIL_CAPACITOR_LENGTH", (22, 27))])
def test_lengths_of_the_slice_bench_build(monkeypatch, choice, sites):
    widths = []
    for length in RANGES[choice]:
        monkeypatch.setattr(dly, choice, length)
        widths.append(dly.build().sites)
    assert tuple(widths) == sites


def variant_pins(tmp_path, choice, value):
    """Access points of each signal pin of fe_dly with one Choice changed, from its LEF."""
    device, key = DEVICES[choice]
    text = re.sub(rf"^({device} .*?\b{key}=)[0-9.]+u", rf"\g<1>{value:.2f}u", SCHEMATIC.read_text(),
                  flags=re.M)
    path = tmp_path / "fe_dly.spice"
    path.write_text(text)
    macro = lef.cell_macro(dly.build().cell, schematic.read(path, "fe_dly"))
    lef_path = tmp_path / "fe_dly.lef"
    lef_path.write_text(lef.library_lef([macro], "# fe_dly with one Choice changed"))
    return {entry.pin: entry.count for entry in pinaccess.count_pins(pinaccess.read_lef(lef_path))}


@pytest.mark.parametrize("choice", sorted(RANGES))
@pytest.mark.parametrize("end", [0, 1])
def test_every_pin_keeps_two_access_points_over_the_ranges(monkeypatch, tmp_path, choice, end):
    value = RANGES[choice][end]
    monkeypatch.setattr(dly, choice, value)
    counts = variant_pins(tmp_path, choice, value)
    assert sorted(counts) == ["A", "D1", "D2", "Y"]
    assert min(counts.values()) >= 2, counts


def test_tail_moves_right_where_d2_falls_between_two_tracks(monkeypatch):
    index, placement = dly.place({})
    assert dly.d2_shift(placement, index) == 0
    monkeypatch.setattr(dly, "DELAY_FIRST_NMOS_LENGTH", 1.0)
    index, placement = dly.place({})
    assert dly.d2_shift(placement, index) > 0
    index, placement = dly.plan()
    assert dly.d2_shift(placement, index) == 0


# The spacing of two shapes
def box(left, bottom, right, top):
    return Box(*(t.snap(value) for value in (left, bottom, right, top)))


def test_distance_is_corner_to_corner_in_both_orders():
    first, second = box(0, 0, 0.2, 0.2), box(0.5, 0.6, 0.7, 0.8)
    assert dly.distance(first, second) == dly.distance(second, first) == pytest.approx(0.5)


def test_inside_out_box_fails():
    with pytest.raises(ValueError, match="inside out"):
        dly.distance(box(0, 0, 0.2, 0.2), Box(0.5, 0.0, 0.3, 0.2))


@pytest.mark.parametrize("gap, close", [(M1_B, False), (t.snap(M1_B - GRID), True)])
def test_two_nets_at_m1_b_and_one_step_closer(gap, close):
    first = ("D1", box(0, 0, 0.16, 0.5))
    second = ("FAST", box(0.16 + gap, 0, 0.32 + gap, 0.5))
    assert dly.too_close(first, second, M1_B) is close
    assert dly.too_close(second, first, M1_B) is close


def test_one_net_or_the_rails_are_never_too_close():
    assert not dly.too_close(("D1", box(0, 0, 0.16, 0.5)), ("D1", box(0.2, 0, 0.36, 0.5)), M1_B)
    assert not dly.too_close(("VSS", box(0, 0, 0.16, 0.5)), ("a rail", box(0.2, 0, 0.36, 0.5)),
                             M1_B)


def test_wide_means_wider_than_m1_e_w_both_ways():
    assert not dly.wide(box(0, 0, M1_E_W, 2.0))
    assert dly.wide(box(0, 0, t.snap(M1_E_W + GRID), 2.0))
    assert not dly.wide(box(0, 0, 2.0, M1_E_W))


@pytest.mark.parametrize("run, gap, close", [
    (t.snap(M1_E_CR + GRID), M1_B, True), (t.snap(M1_E_CR + GRID), M1_E, False),
    (M1_E_CR, M1_B, False)])
def test_m1_e_beside_a_wide_shape_over_a_long_run(run, gap, close):
    wide = ("Y", box(0, 0, 0.5, run))
    narrow = ("D2", box(0.5 + gap, 0, 0.7 + gap, run))
    assert dly.too_close(wide, narrow, M1_B) is close
    assert dly.too_close(narrow, wide, M1_B) is close


def test_poly_spacing_is_gat_b_only():
    first = ("D1", box(0, 0, 0.13, 2.0))
    second = ("FAST", box(0.6, 0, 0.73, 2.0))
    assert not dly.too_close(first, second, GAT_B)
    assert dly.too_close(first, ("FAST", box(0.3, 0, 0.43, 2.0)), GAT_B)


def test_closest_pair_names_the_first_pair_or_none():
    shapes = [("A", box(0, 0, 0.2, 0.2)), ("B", box(1, 0, 1.2, 0.2)), ("C", box(1.3, 0, 1.5, 0.2))]
    assert dly.closest_pair(shapes, M1_B) == (shapes[1], shapes[2])
    assert dly.closest_pair(shapes[:2], M1_B) is None
    assert dly.closest_pair([], M1_B) is None


# The access of an output: the nearest Metal2 track that keeps clear
def empty_wiring(sites=8):
    cell = RowCell("fe_access_case", sites)
    return dly.Wiring(cell, SimpleNamespace(columns=[], gates=[], activ=list))


def drains(left):
    return box(left, 0.31, t.snap(left + 0.16), 2.62)


def test_access_takes_the_nearer_track_in_both_orders():
    # A column of drains 0.12 um right of the track at 1.20 um, then 0.12 um left of 1.68 um
    wiring = empty_wiring()
    assert dly.access(wiring, "D2", drains(1.24)) == box(1.095, 0.31, 1.40, 2.62)
    wiring = empty_wiring()
    assert dly.access(wiring, "D2", drains(1.48)) == box(1.48, 0.31, 1.785, 2.62)


def test_access_passes_a_track_that_another_net_blocks():
    wiring = empty_wiring()
    wiring.rect("TAIL", 1.88, 0.31, 2.04, 2.62)
    assert dly.access(wiring, "D2", drains(1.48)) == box(1.095, 0.31, 1.64, 2.62)


def test_access_narrows_to_the_middle_and_upper_tracks():
    _, _, middle, upper, _, _ = t.METAL1_TRACKS
    wiring = empty_wiring()
    for left in (0.9, 1.95):
        wiring.rect("VSS", left, 0, t.snap(left + 0.16), 0.9)
    found = dly.access(wiring, "D1", drains(1.48))
    assert (found.bottom, found.top) == (t.snap(middle - dly.VIA_END), t.snap(upper + dly.VIA_END))


def test_access_without_a_clear_track_fails():
    wiring = empty_wiring()
    for left in (1.08, 1.88):
        wiring.rect("FAST", left, 0.31, t.snap(left + 0.16), 2.62)
    with pytest.raises(ValueError, match="no Metal2 track over D1's drains keeps M1.b"):
        dly.access(wiring, "D1", drains(1.48))


def test_check_names_two_nets_too_close():
    wiring = empty_wiring()
    wiring.rect("D1", 1.0, 1.18, 1.5, 1.34)
    wiring.rect("FAST", 1.675, 1.18, 2.0, 1.34)
    with pytest.raises(ValueError, match=r"fe_access_case: D1 at \(1.0, 1.18\) comes within M1.b "
                                         r"of FAST at \(1.675, 1.18\)"):
        wiring.check()


def test_check_passes_two_nets_at_m1_b():
    wiring = empty_wiring()
    wiring.rect("D1", 1.0, 1.18, 1.5, 1.34)
    wiring.rect("FAST", 1.68, 1.18, 2.0, 1.34)
    wiring.check()
