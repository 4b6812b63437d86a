"""The row template's derived values, worked out again from the rules."""

import pytest

from feral import template as t
from feral.rules import (
    GAT_B, GAT_C, LU_A, M1_B, NW_C, NW_D, PSD_I, RAIL_WIDTH, SITE_WIDTH, TRACK_PITCH, TRACKS,
    V1_A, V1_C,
)


def test_row_height_is_seven_tracks():
    assert t.ROW_HEIGHT == 2.94
    assert t.ROW_HEIGHT == pytest.approx(TRACKS * TRACK_PITCH)


def test_rail_clears_via_on_first_track():
    assert RAIL_WIDTH <= t.RAIL_WIDTH_MAX
    assert t.METAL1_TRACKS[0] == 0.42
    via_metal_bottom = t.METAL1_TRACKS[0] - V1_A / 2 - V1_C
    rail_edge = RAIL_WIDTH / 2
    assert via_metal_bottom - rail_edge >= M1_B - 1e-9


def test_device_budget():
    worked = t.ROW_HEIGHT - (GAT_C + GAT_B / 2) - (NW_D + NW_C) - PSD_I
    assert t.DEVICE_BUDGET == 1.75
    assert worked == pytest.approx(1.75)


def test_tap_pitch_is_whole_sites_within_latch_up():
    assert t.TAP_PITCH_MAX <= 2 * LU_A
    sites = t.TAP_PITCH_MAX / SITE_WIDTH
    assert sites == pytest.approx(round(sites))


def test_metal2_tracks_stop_left_of_the_width():
    assert t.metal2_tracks(1.44) == [0.24, 0.72, 1.20]
    assert t.metal2_tracks(1.20) == [0.24, 0.72]
    assert t.metal2_tracks(1.205) == [0.24, 0.72, 1.20]
    assert t.metal2_tracks(0.24) == []
