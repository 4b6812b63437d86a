"""Metal2 access points from the LEF: the Via1 fit, landing spacing, the reader and the command."""

import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from feral import pinaccess
from feral.pinaccess import InputError, PinCount, Rect, count_pins, covered, read_lef, read_lefs, worst
from feral.rules import M2_C1, MN_B, MN_C, V1_A

ROOT = Path(__file__).parents[1]
FERAL_LEF = ROOT / "lef" / "feral.lef"
GRID_STEP = 0.005


def points(path, **geometry):
    """Access points of every signal pin of a LEF file, by (cell, pin), as float pairs."""
    return {(entry.cell, entry.pin): [(float(x), float(y)) for x, y in entry.points]
            for entry in count_pins(read_lef(path), **geometry)}


def run(capsys, *arguments):
    """Exit code, stdout and stderr of the command."""
    code = pinaccess.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def rect(left, bottom, right, top):
    return Rect(*(Decimal(str(value)) for value in (left, bottom, right, top)))


# Hand comparison with doc/template.md, "fe_inv_1 on the template"
def test_fe_inv_1_matches_the_template_table():
    found = points(FERAL_LEF)
    assert found[("fe_inv_1", "A")] == [(0.24, 1.26), (0.72, 1.26)]
    assert found[("fe_inv_1", "Y")] == [(1.20, 0.84), (1.20, 1.26), (1.20, 1.68), (1.20, 2.10)]
    assert {cell for cell, _ in found} == {"fe_inv_1", "fe_cfgbit", "fe_xpt", "fe_pterm",
                                           "fe_pterm_nb", "fe_oterm", "fe_dly"}


# Hand comparison with doc/cells.md, "Pin access"
def test_fe_cfgbit_matches_the_cells_table():
    found = points(FERAL_LEF)
    assert found[("fe_cfgbit", "D")] == [(2.64, 1.68), (2.64, 2.10)]
    assert found[("fe_cfgbit", "WN")] == [(2.64, 0.42), (2.64, 0.84)]
    assert found[("fe_cfgbit", "Q")] == [(0.72, 1.26), (1.20, 1.26), (1.68, 1.26)]
    assert found[("fe_cfgbit", "QN")] == [(0.24, 0.84), (0.24, 1.26), (0.24, 1.68), (0.24, 2.10)]
    assert sorted(pin for cell, pin in found if cell == "fe_cfgbit") == ["D", "Q", "QN", "WN"]


def test_fe_xpt_matches_the_cells_table():
    found = points(FERAL_LEF)
    assert found[("fe_xpt", "A")] == [(3.60, 1.26), (3.60, 1.68)]
    assert found[("fe_xpt", "D")] == [(2.64, 1.68), (2.64, 2.10)]
    assert found[("fe_xpt", "WN")] == [(3.12, 0.84), (3.12, 1.26)]
    assert found[("fe_xpt", "PD")] == [(2.64, 0.42), (2.64, 0.84)]
    assert sorted(pin for cell, pin in found if cell == "fe_xpt") == ["A", "D", "PD", "WN"]


# fe_pterm's and fe_pterm_nb's positions, worked out from their layout plan: REQ's bar on the
# fourth track between the two REQ gates, F's column over its node, D1's bar on the middle track,
# D2's bar on the fifth track with a landing on the top one, and T at the right side
def test_fe_pterm_matches_its_plan():
    found = points(FERAL_LEF)
    assert found[("fe_pterm", "REQ")] == [(1.20, 1.68), (1.68, 1.68)]
    assert found[("fe_pterm", "F")] == [(1.68, 0.42), (1.68, 0.84)]
    assert found[("fe_pterm", "D1")] == [(6.96, 1.26), (7.44, 1.26), (7.92, 1.26)]
    assert found[("fe_pterm", "D2")] == [(6.48, 2.10), (6.48, 2.52), (6.96, 2.10)]
    assert found[("fe_pterm", "T")] == [(9.84, 0.84), (9.84, 1.26), (9.84, 1.68), (9.84, 2.10)]
    assert sorted(pin for cell, pin in found if cell == "fe_pterm") == ["D1", "D2", "F", "REQ", "T"]


def test_fe_pterm_nb_matches_its_plan():
    found = points(FERAL_LEF)
    assert found[("fe_pterm_nb", "REQ")] == [(1.20, 1.68), (1.68, 1.68)]
    assert found[("fe_pterm_nb", "F")] == [(1.68, 0.42), (1.68, 0.84)]
    assert found[("fe_pterm_nb", "D1")] == [(5.04, 1.26), (5.52, 1.26)]
    assert found[("fe_pterm_nb", "T")] == [(7.44, 0.84), (7.44, 1.26), (7.44, 1.68), (7.44, 2.10)]
    assert sorted(pin for cell, pin in found if cell == "fe_pterm_nb") == ["D1", "F", "REQ", "T"]


# fe_oterm's positions, worked out from its layout plan: REQ's bar on the second Metal2 track
# from the middle track to the fourth, L's wire on the fourth track from its drains to the NOR's
# gate, and Y's column under the last Metal2 track above its jog
def test_fe_oterm_matches_its_plan():
    found = points(FERAL_LEF)
    assert found[("fe_oterm", "REQ")] == [(0.72, 1.26), (0.72, 1.68)]
    assert found[("fe_oterm", "L")] == [(1.68, 1.68), (2.16, 1.68), (2.64, 1.68)]
    assert found[("fe_oterm", "Y")] == [(3.60, 1.26), (3.60, 1.68), (3.60, 2.10)]
    assert sorted(pin for cell, pin in found if cell == "fe_oterm") == ["L", "REQ", "Y"]


# fe_dly's positions, worked out from its layout plan: A's bar on the middle track over the two
# Metal2 tracks right of its gate contact, D1 widened over the track left of its drains from the
# middle track to the upper one, and D2 and Y widened over the nearest track along their drains
def test_fe_dly_matches_its_plan():
    found = points(FERAL_LEF)
    assert found[("fe_dly", "A")] == [(1.20, 1.26), (1.68, 1.26)]
    assert found[("fe_dly", "D1")] == [(4.56, 1.26), (4.56, 1.68)]
    assert found[("fe_dly", "D2")] == [(6.48, 0.84), (6.48, 1.26), (6.48, 1.68), (6.48, 2.10)]
    assert found[("fe_dly", "Y")] == [(11.28, 0.84), (11.28, 1.26), (11.28, 1.68), (11.28, 2.10)]
    assert sorted(pin for cell, pin in found if cell == "fe_dly") == ["A", "D1", "D2", "Y"]


def test_metal2_tracks_of_a_three_site_cell():
    assert pinaccess.metal2_tracks(Decimal("1.44")) == [Decimal("0.24"), Decimal("0.72"), Decimal("1.20")]


def test_landing_takes_its_size_from_the_rules():
    box = pinaccess.landing(Decimal(0), Decimal(0))
    assert float(box.right - box.left) == pytest.approx(V1_A + 2 * MN_C)
    assert float(box.top - box.bottom) == pytest.approx(V1_A + 2 * M2_C1)


# Via1 fit, just at and just past the enclosure
def test_pin_just_wide_enough_has_one_point(cases):
    assert points(cases / "pinaccess_width.lef")[("pinaccess_fits", "A")] == [(0.24, 1.26)]


def test_pin_too_narrow_by_one_grid_step_has_none(cases):
    assert points(cases / "pinaccess_width.lef")[("pinaccess_narrow", "A")] == []


def test_pin_too_short_by_one_grid_step_has_none(cases):
    assert points(cases / "pinaccess_width.lef")[("pinaccess_short", "A")] == []


def test_via_turned_with_endcaps_left_and_right_fits(cases):
    assert points(cases / "pinaccess_width.lef")[("pinaccess_flat", "A")] == [(0.24, 1.26)]


def test_supply_pins_are_not_counted(cases):
    assert {pin for _, pin in points(cases / "pinaccess_width.lef")} == {"A"}


# Metal2 landings of two pins, on tracks placed for the case
def test_landings_just_at_mn_b_keep_both_points(cases):
    found = points(cases / "pinaccess_spacing.lef", metal2=[0.24, 0.65], metal1=[1.26])
    assert found[("pinaccess_pair", "A")] == [(0.24, 1.26)]
    assert found[("pinaccess_pair", "B")] == [(0.65, 1.26)]


def test_landings_one_grid_step_under_mn_b_lose_both_points(cases):
    found = points(cases / "pinaccess_spacing.lef", metal2=[0.24, 0.645], metal1=[1.26])
    assert found[("pinaccess_pair", "A")] == []
    assert found[("pinaccess_pair", "B")] == []


def test_spacing_is_a_parameter(cases):
    found = points(cases / "pinaccess_spacing.lef", metal2=[0.24, 0.645], metal1=[1.26],
                   spacing=MN_B - GRID_STEP)
    assert found[("pinaccess_pair", "A")] == [(0.24, 1.26)]
    assert found[("pinaccess_pair", "B")] == [(0.645, 1.26)]


def test_spacing_is_measured_corner_to_corner():
    landing = rect(0, 0, 0.2, 0.29)
    # 0.15 and 0.15 apart in x and y: 0.212 corner to corner, above Mn.b although each is below.
    assert pinaccess.spaced(landing, rect(0.35, 0.44, 0.55, 0.73), MN_B)
    assert not pinaccess.spaced(landing, rect(0.35, 0.4, 0.55, 0.69), MN_B)


def test_metal2_obstruction_at_mn_b_keeps_the_point(cases):
    assert points(cases / "pinaccess_obstruction.lef")[("pinaccess_obstruction_kept", "A")] == [(0.24, 1.26)]


def test_metal2_obstruction_under_mn_b_takes_the_point(cases):
    assert points(cases / "pinaccess_obstruction.lef")[("pinaccess_obstruction_close", "A")] == []


# Pins of several rectangles
def test_l_shaped_pin_counts_points_in_both_arms(cases):
    found = points(cases / "pinaccess_l_shape.lef")[("pinaccess_ell", "A")]
    assert found == [(0.24, 1.26), (0.72, 1.26), (1.20, 0.84), (1.20, 1.26)]


def test_union_covers_across_a_seam():
    assert covered(rect(0.135, 1.115, 0.345, 1.405),
                   [rect(0.11, 1.115, 0.24, 1.405), rect(0.24, 1.115, 0.5, 1.405)])


def test_union_with_a_slit_does_not_cover():
    assert not covered(rect(0.135, 1.115, 0.345, 1.405),
                       [rect(0.11, 1.115, 0.24, 1.405), rect(0.245, 1.115, 0.5, 1.405)])


def test_union_with_a_missing_corner_does_not_cover():
    assert not covered(rect(1.095, 1.115, 1.305, 1.405),
                       [rect(0.11, 1.115, 1.2, 1.405), rect(1.095, 0.32, 1.305, 1.2)])


# Worst pin, with unequal counts in both orders
def test_worst_pin_is_a_when_a_has_fewer(capsys, cases):
    code, out, _ = run(capsys, cases / "pinaccess_worst_a.lef")
    assert code == 0
    assert "pinaccess_cell A 1 (0.24, 1.26)\n" in out
    assert "pinaccess_cell Y 3 (1.20, 0.84) (1.20, 1.26) (1.20, 1.68)\n" in out
    assert out.endswith("worst pin: pinaccess_cell A 1\n")


def test_worst_pin_is_y_when_y_has_fewer(capsys, cases):
    code, out, _ = run(capsys, cases / "pinaccess_worst_y.lef")
    assert code == 0
    assert "pinaccess_cell A 3 (0.24, 0.84) (0.24, 1.26) (0.24, 1.68)\n" in out
    assert out.endswith("worst pin: pinaccess_cell Y 1\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pin_ties_go_to_cell_then_pin_name(order):
    one = ((Decimal("0.24"), Decimal("1.26")),)
    counts = [PinCount("fe_b", "A", one), PinCount("fe_a", "Z", one), PinCount("fe_a", "Y", one),
              PinCount("fe_a", "B", one * 2)]
    assert worst(counts[::order]) == PinCount("fe_a", "Y", one)


# The command on the committed LEF
def test_committed_lef_report(capsys):
    code, out, err = run(capsys, FERAL_LEF)
    assert (code, err) == (0, "")
    assert out == ("fe_inv_1 A 2 (0.24, 1.26) (0.72, 1.26)\n"
                   "fe_inv_1 Y 4 (1.20, 0.84) (1.20, 1.26) (1.20, 1.68) (1.20, 2.10)\n"
                   "fe_cfgbit D 2 (2.64, 1.68) (2.64, 2.10)\n"
                   "fe_cfgbit WN 2 (2.64, 0.42) (2.64, 0.84)\n"
                   "fe_cfgbit Q 3 (0.72, 1.26) (1.20, 1.26) (1.68, 1.26)\n"
                   "fe_cfgbit QN 4 (0.24, 0.84) (0.24, 1.26) (0.24, 1.68) (0.24, 2.10)\n"
                   "fe_xpt A 2 (3.60, 1.26) (3.60, 1.68)\n"
                   "fe_xpt D 2 (2.64, 1.68) (2.64, 2.10)\n"
                   "fe_xpt WN 2 (3.12, 0.84) (3.12, 1.26)\n"
                   "fe_xpt PD 2 (2.64, 0.42) (2.64, 0.84)\n"
                   "fe_pterm REQ 2 (1.20, 1.68) (1.68, 1.68)\n"
                   "fe_pterm D1 3 (6.96, 1.26) (7.44, 1.26) (7.92, 1.26)\n"
                   "fe_pterm D2 3 (6.48, 2.10) (6.48, 2.52) (6.96, 2.10)\n"
                   "fe_pterm F 2 (1.68, 0.42) (1.68, 0.84)\n"
                   "fe_pterm T 4 (9.84, 0.84) (9.84, 1.26) (9.84, 1.68) (9.84, 2.10)\n"
                   "fe_pterm_nb REQ 2 (1.20, 1.68) (1.68, 1.68)\n"
                   "fe_pterm_nb D1 2 (5.04, 1.26) (5.52, 1.26)\n"
                   "fe_pterm_nb F 2 (1.68, 0.42) (1.68, 0.84)\n"
                   "fe_pterm_nb T 4 (7.44, 0.84) (7.44, 1.26) (7.44, 1.68) (7.44, 2.10)\n"
                   "fe_oterm REQ 2 (0.72, 1.26) (0.72, 1.68)\n"
                   "fe_oterm L 3 (1.68, 1.68) (2.16, 1.68) (2.64, 1.68)\n"
                   "fe_oterm Y 3 (3.60, 1.26) (3.60, 1.68) (3.60, 2.10)\n"
                   "fe_dly A 2 (1.20, 1.26) (1.68, 1.26)\n"
                   "fe_dly D1 2 (4.56, 1.26) (4.56, 1.68)\n"
                   "fe_dly D2 4 (6.48, 0.84) (6.48, 1.26) (6.48, 1.68) (6.48, 2.10)\n"
                   "fe_dly Y 4 (11.28, 0.84) (11.28, 1.26) (11.28, 1.68) (11.28, 2.10)\n"
                   "pins with fewer than two access points:\n"
                   "  none\n"
                   "worst pin: fe_cfgbit D 2\n")


def test_runs_as_a_module():
    result = subprocess.run([sys.executable, "-m", "feral.pinaccess", "lef/feral.lef"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("fe_inv_1 A 2 (0.24, 1.26) (0.72, 1.26)\n")


def test_pins_below_two_are_listed(capsys, cases):
    code, out, _ = run(capsys, cases / "pinaccess_width.lef")
    assert code == 0
    assert ("pins with fewer than two access points:\n"
            "  pinaccess_fits A 1\n  pinaccess_narrow A 0\n  pinaccess_short A 0\n"
            "  pinaccess_flat A 1\n") in out
    assert out.endswith("worst pin: pinaccess_narrow A 0\n")


# Antenna statements in the kit's form
def test_antenna_statements_leave_the_counts(cases):
    found = points(cases / "pinaccess_antenna.lef")
    assert found == points(cases / "pinaccess_worst_a.lef")
    assert found[("pinaccess_cell", "A")] == [(0.24, 1.26)]
    assert found[("pinaccess_cell", "Y")] == [(1.20, 0.84), (1.20, 1.26), (1.20, 1.68)]


# Unreadable and garbled LEF
@pytest.mark.parametrize("name, line, reason", [
    ("pinaccess_garbled_rect.lef", 12, "RECT needs four numbers"),
    ("pinaccess_rect_three.lef", 12, "RECT needs four numbers"),
    ("pinaccess_missing_end.lef", 14, "PIN Y inside PIN A (line 7), which has no END A"),
    ("pinaccess_unterminated.lef", 14, "MACRO pinaccess_unterminated at line 4 has no END"),
    ("pinaccess_empty.lef", 1, "the file is empty"),
    ("pinaccess_rect_before_layer.lef", 11, "RECT before any LAYER in PORT"),
    ("pinaccess_no_macro.lef", 10, "no MACRO in the file"),
    ("pinaccess_pin_twice.lef", 15, "PIN A appears twice in MACRO pinaccess_twice"),
    ("pinaccess_antenna_model.lef", 10, "ANTENNAMODEL needs one of OXIDE1 to OXIDE4"),
    ("pinaccess_antenna_area.lef", 11, "ANTENNAGATEAREA needs an area and a layer"),
    ("pinaccess_antenna_layer.lef", 10, "ANTENNADIFFAREA needs an area and a layer"),
])
def test_garbled_lef_fails_with_file_and_line(capsys, cases, name, line, reason):
    path = cases / name
    with pytest.raises(InputError) as error:
        read_lef(path)
    assert str(error.value).startswith(f"{path}:{line}: {reason}")
    code, out, err = run(capsys, path)
    assert (code, out) == (2, "")
    assert err.startswith(f"{path}:{line}: ")


def test_missing_lef_fails_with_its_name(capsys, cases):
    path = cases / "pinaccess_no_such_file.lef"
    with pytest.raises(InputError, match="pinaccess_no_such_file.lef: cannot read the LEF"):
        read_lef(path)
    code, out, err = run(capsys, cases / "pinaccess_width.lef", path)
    assert (code, out) == (2, "")
    assert "pinaccess_no_such_file.lef" in err


def test_property_definitions_of_macros_are_skipped(cases):
    assert points(cases / "pinaccess_property_definitions.lef") == points(cases / "pinaccess_worst_a.lef")


def test_property_definitions_without_end_fail(cases):
    path = cases / "pinaccess_property_definitions_unclosed.lef"
    with pytest.raises(InputError, match=r"pinaccess_property_definitions_unclosed.lef:\d+: "
                                         r"END \w+ does not close PROPERTYDEFINITIONS"):
        read_lef(path)


def test_the_kit_lef_reads(kit):
    path = kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    names = [line.split()[1] for line in path.read_text().splitlines() if line.startswith("MACRO ")]
    assert [macro.name for macro in read_lef(path)] == names


def test_macro_in_two_files_fails(cases):
    with pytest.raises(InputError, match=r"pinaccess_worst_y.lef:\d+: MACRO pinaccess_cell is defined again"):
        read_lefs([cases / "pinaccess_worst_a.lef", cases / "pinaccess_worst_y.lef"])


def test_lef_without_signal_pins_fails(capsys, cases):
    code, out, err = run(capsys, cases / "pinaccess_no_signal.lef")
    assert (code, out) == (2, "")
    assert "pinaccess_no_signal.lef: no signal pin to count" in err


# OpenROAD's second opinion
def test_openroad_pin_below_two_joins_the_list(capsys, cases):
    code, out, _ = run(capsys, cases / "pinaccess_worst_a.lef", "--openroad", cases / "pinaccess_openroad.txt")
    assert code == 0
    assert ("pins with fewer than two access points:\n"
            "  pinaccess_cell A 1\n"
            "  pinaccess_cell Y without access in 1 of 3 instances (OpenROAD)\n") in out


def test_garbled_openroad_line_fails(capsys, cases):
    path = cases / "pinaccess_openroad_garbled.txt"
    code, out, err = run(capsys, cases / "pinaccess_worst_a.lef", "--openroad", path)
    assert (code, out) == (2, "")
    assert err.startswith(f"{path}:3: expected CELL PIN WITHOUT PLACED")


def test_openroad_pin_the_lef_lacks_fails(capsys, cases):
    path = cases / "pinaccess_openroad.txt"
    code, out, err = run(capsys, cases / "pinaccess_l_shape.lef", "--openroad", path)
    assert (code, out) == (2, "")
    assert err.startswith(f"{path}:2: pinaccess_cell A is not a signal pin of the LEF")


def test_missing_openroad_file_fails(capsys, cases):
    code, out, err = run(capsys, FERAL_LEF, "--openroad", cases / "pinaccess_no_such_file.txt")
    assert (code, out) == (2, "")
    assert "pinaccess_no_such_file.txt: cannot read" in err


# Pending rows for pins below two
def test_pin_below_two_without_pending_row_exits_1(capsys, cases):
    code, _, err = run(capsys, cases / "pinaccess_worst_a.lef", "--pending", cases / "pinaccess_pending_none.txt")
    assert code == 1
    assert "no row brief:pinaccess:pinaccess_cell.A for pinaccess_cell A" in err


def test_pin_below_two_with_pending_row_exits_0(capsys, cases):
    code, _, err = run(capsys, cases / "pinaccess_worst_a.lef", "--pending", cases / "pinaccess_pending_a.txt")
    assert (code, err) == (0, "")


def test_openroad_pin_needs_its_pending_row(capsys, cases):
    lef = cases / "pinaccess_worst_a.lef"
    openroad = cases / "pinaccess_openroad.txt"
    code, _, err = run(capsys, lef, "--openroad", openroad, "--pending", cases / "pinaccess_pending_a.txt")
    assert code == 1
    assert "no row brief:pinaccess:pinaccess_cell.Y" in err
    code, _, _ = run(capsys, lef, "--openroad", openroad, "--pending", cases / "pinaccess_pending_both.txt")
    assert code == 0


def test_garbled_pending_row_fails(capsys, cases):
    path = cases / "pinaccess_pending_garbled.txt"
    code, out, err = run(capsys, cases / "pinaccess_worst_a.lef", "--pending", path)
    assert (code, out) == (2, "")
    assert err.startswith(f"{path}:3: brief:pinaccess:pinaccess_cell.A has no reason")


def test_committed_lef_against_the_committed_pending_list(capsys):
    code, _, err = run(capsys, FERAL_LEF, "--pending", ROOT / "signoff" / "pending")
    assert (code, err) == (0, "")


def test_openroad_more_without_access_than_placed_fails(capsys, cases):
    path = cases / "pinaccess_openroad_more_than_placed.txt"
    code, out, err = run(capsys, cases / "pinaccess_worst_a.lef", "--openroad", path)
    assert (code, out) == (2, "")
    assert err.startswith(f"{path}:3: pinaccess_cell Y: 4 without access of 3 placed")
