"""fe_inv_1: one NMOS and one PMOS on a shared gate, three sites wide.

Pin A is a Metal1 bar in the well gap over the gate contact, reaching the
first two Metal2 tracks; pin Y is a Metal1 column on the drains under the
third. The horizontal order follows from A's second access point: its bar
end, M1.b, the drain contacts, Cnt.f and the gate, in that order.
"""

from feral import template as t
from feral.draw import RowCell
from feral.rules import (
    CNT_A, CNT_C, CNT_D, CNT_F, GAT_A1, INV_1_SITES, M1_B, M1_C, M1_C1, NMOS_WIDTH_MAX,
    V1_A, V1_C, V1_C1,
)

def build():
    cell = RowCell("fe_inv_1", INV_1_SITES)
    track_a, track_a2, track_y = cell.metal2_tracks()
    via = V1_A / 2

    # Pin A bar, with its Via1 endcap above and below
    bar_bottom = t.GATE_CONTACT_Y - via - V1_C1
    bar_top = t.GATE_CONTACT_Y + via + V1_C1
    bar_right = track_a2 + via + V1_C

    # Drains, gate and sources, left of the drain column
    drain_left = bar_right + M1_B
    gate_right = drain_left - CNT_F
    gate_left = gate_right - GAT_A1
    source_left = gate_left - CNT_F - CNT_A
    activ_left = source_left - CNT_C
    activ_right = drain_left + CNT_A + CNT_C

    nmos_top = t.NMOS_BOTTOM + NMOS_WIDTH_MAX
    cell.diffusion(activ_left, activ_right, t.NMOS_BOTTOM, nmos_top)
    cell.diffusion(activ_left, activ_right, t.PMOS_BOTTOM, t.PMOS_TOP)
    cell.gate(gate_left, GAT_A1, t.NMOS_BOTTOM, t.PMOS_TOP)

    # Gate contact under the A bar, pad flush with the gate's right edge
    contact_left = gate_right - CNT_D - CNT_A
    cell.poly_contact(contact_left, t.GATE_CONTACT_Y)
    cell.pin("A", t.METAL1_SIDE_MARGIN, bar_bottom, bar_right, bar_top)

    # Contacts of each device row, clear of the rails and the A bar
    rail_clear = t.RAIL_HALF + M1_B + M1_C1
    nmos_low = max(t.NMOS_BOTTOM + CNT_C, rail_clear)
    nmos_high = min(nmos_top - CNT_C, bar_bottom - M1_B - M1_C1)
    pmos_low = max(t.PMOS_BOTTOM + CNT_C, bar_top + M1_B + M1_C1)
    pmos_high = min(t.PMOS_TOP - CNT_C, t.ROW_HEIGHT - rail_clear)
    sources = []
    drains = []
    for low, high in ((nmos_low, nmos_high), (pmos_low, pmos_high)):
        sources.append(cell.contact_column(source_left, low, high))
        drains.append(cell.contact_column(drain_left, low, high))

    # Sources to the rails
    nmos_source = cell.enclosed(sources[0], M1_C)
    pmos_source = cell.enclosed(sources[1], M1_C)
    cell.rect("Metal1", nmos_source.left, 0, nmos_source.right, nmos_source.top + M1_C1)
    cell.rect("Metal1", pmos_source.left, pmos_source.bottom - M1_C1, pmos_source.right,
              t.ROW_HEIGHT)

    # Pin Y: both drains, under the third track
    low = cell.enclosed(drains[0], M1_C)
    high = cell.enclosed(drains[1], M1_C)
    cell.pin("Y", drain_left, low.bottom - M1_C1, track_y + via + V1_C, high.top + M1_C1)
    return cell
