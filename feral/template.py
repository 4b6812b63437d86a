"""The FERAL row template, derived from rules.py.

doc/template.md works each value out in words. Heights are measured from the
VSS edge of an unflipped row; x from the cell's left side.
"""

import math

from feral.rules import (
    ACT_B, CNT_A, CNT_B, CNT_C, GAT_B, GAT_C, GRID, LU_A, LU_B, M1_B, M1_E,
    NMOS_WIDTH_MAX, NW_A, NW_C, NW_D, NW_E, NW_F, PSD_A, PSD_B, PSD_C, PSD_C1, PSD_D1,
    PSD_I, PSD_J,
    RAIL_WIDTH, SITE_WIDTH, TRACK_PITCH, TRACKS, V1_A, V1_C,
)


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 6)


def snap_down(value):
    return round(math.floor(round(value / GRID, 6)) * GRID, 6)


# Row and site
ROW_HEIGHT = snap(TRACKS * TRACK_PITCH)
SITE_NAME = "FeralSite"

# Rails: a Via1 landing on the first track keeps M1.b to the rail
RAIL_WIDTH_MAX = snap_down(2 * (TRACK_PITCH - V1_A / 2 - V1_C - M1_B))
RAIL_HALF = snap(RAIL_WIDTH / 2)

# Tracks: Metal1 at multiples of the pitch, Metal2 in the middle of each site
METAL1_TRACKS = [snap(TRACK_PITCH * k) for k in range(1, int(TRACKS))]
METAL2_OFFSET = snap(SITE_WIDTH / 2)
METAL2_PITCH = SITE_WIDTH


def metal2_tracks(width):
    """x of the Metal2 tracks left of width, from a cell's left side."""
    count = max(0, -(-snap(width - METAL2_OFFSET) // METAL2_PITCH))
    return [snap(METAL2_OFFSET + index * METAL2_PITCH) for index in range(int(count))]

# Vertical device budget
POLY_EDGE_MARGIN = snap(GAT_B / 2)
NMOS_BOTTOM = snap(POLY_EDGE_MARGIN + GAT_C)
NWELL_Y = snap(NMOS_BOTTOM + NMOS_WIDTH_MAX + NW_D)
PSD_Y = NWELL_Y
PMOS_BOTTOM = snap(NWELL_Y + NW_C)
PMOS_TOP = snap(ROW_HEIGHT - PSD_I)
PMOS_WIDTH_MAX = snap(PMOS_TOP - PMOS_BOTTOM)
DEVICE_BUDGET = snap(NMOS_WIDTH_MAX + PMOS_WIDTH_MAX)
WELL_GAP = snap(PMOS_BOTTOM - (NMOS_BOTTOM + NMOS_WIDTH_MAX))
GATE_CONTACT_Y = METAL1_TRACKS[int(TRACKS) // 2 - 1]

# Horizontal margins to the cell side
ACTIV_SIDE_MARGIN = snap_up(ACT_B / 2)
PMOS_SIDE_MARGIN = max(ACTIV_SIDE_MARGIN, PSD_C)
METAL1_SIDE_MARGIN = snap_up(M1_E / 2)

# Wells reach past the VDD edge and both sides, so a lone site meets NW.a and NW.c
NWELL_OVERHANG = snap(max(NW_C - PMOS_SIDE_MARGIN, (NW_A - SITE_WIDTH) / 2))
NWELL_TOP = snap(ROW_HEIGHT + NWELL_OVERHANG)

# Tap: ties stay pSD.b/2 inside the cell so no neighbour row sees their implant.
# A pSD strip runs along the tap's VDD edge, so pSD of two rows never meets at a corner.
TIE_IMPLANT_MARGIN = snap_up(PSD_B / 2)
TIE_ACTIV_MARGIN = snap(TIE_IMPLANT_MARGIN + PSD_C1)
SUBSTRATE_TIE_TOP = snap_down(min(NWELL_Y - NW_F, PSD_Y - PSD_B - PSD_C1))
NWELL_TIE_BOTTOM = snap_up(NWELL_Y + NW_E)
TAP_IMPLANT_STRIP = snap(ROW_HEIGHT - PSD_A)
NWELL_TIE_TOP = snap_down(min(TAP_IMPLANT_STRIP - PSD_D1, NWELL_TOP - NW_E))
TAP_PITCH_MAX = snap_down(math.floor(2 * min(LU_A, LU_B) / SITE_WIDTH) * SITE_WIDTH)

# Contact pitch along a device
CONTACT_PITCH = snap(CNT_A + CNT_B)
CONTACT_ENCLOSED = snap(CNT_A + 2 * CNT_C)


def check():
    """Raise ValueError if the template breaks a rule it is built on."""
    problems = []
    if RAIL_WIDTH > RAIL_WIDTH_MAX:
        problems.append(f"rail {RAIL_WIDTH} um is wider than {RAIL_WIDTH_MAX} um (R8)")
    if PMOS_WIDTH_MAX <= 0:
        problems.append("no room for a PMOS device")
    if PSD_Y - (NMOS_BOTTOM + NMOS_WIDTH_MAX) < PSD_J:
        problems.append("pSD edge closer than pSD.j to the NFET gate")
    if PMOS_TOP + GAT_C > ROW_HEIGHT - POLY_EDGE_MARGIN:
        problems.append("PMOS end cap crosses into the flipped row's poly space")
    for value in (ROW_HEIGHT, SITE_WIDTH, RAIL_WIDTH, NWELL_Y, PMOS_TOP):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            problems.append(f"{value} um is off the {GRID} um grid")
    if problems:
        raise ValueError("feral/template.py: " + "; ".join(problems))


check()
