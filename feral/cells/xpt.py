"""fe_xpt: fe_cfgbit's bit over six sites and its pull-down stack under two more (doc/cells.md)."""

from feral import template as t
from feral.cells.cfgbit import draw_bit, draw_write_contact
from feral.draw import RowCell
from feral.rules import (
    ACT_B, CFGBIT_SITES, CNT_A, CNT_C, CNT_D, CNT_E, CNT_F, GAT_A1, GAT_B, GAT_C, GAT_D, M1_A,
    M1_B, M1_C1, SITE_WIDTH, V1_A, V1_C, V1_C1, XPT_PULLDOWN_WIDTH, XPT_SITES,
)


def build():
    cell = RowCell("fe_xpt", XPT_SITES)
    bit = draw_bit(cell, (XPT_SITES - CFGBIT_SITES) * SITE_WIDTH, outputs_pinned=False)
    a_track, stack_track, bit_track, *_ = cell.metal2_tracks()
    first_track, low_track, middle_track, upper_track, high_track, _ = t.METAL1_TRACKS
    via = V1_A / 2

    # Pull-down stack: VSS, A's gate, the inner node, the bit's gate, PD
    stack_left = t.ACTIV_SIDE_MARGIN
    vss_contact = stack_left + CNT_C
    a_gate = vss_contact + CNT_A + CNT_F
    q_gate = a_gate + GAT_A1 + GAT_B
    pd_contact = q_gate + GAT_A1 + CNT_F
    stack_right = pd_contact + CNT_A + CNT_C
    stack_top = t.NMOS_BOTTOM + XPT_PULLDOWN_WIDTH
    if t.snap(bit.nmos_left - stack_right) < ACT_B:
        raise ValueError(f"fe_xpt: the stack ends at {stack_right} um, within Act.b of the bit")
    cell.diffusion(stack_left, stack_right, t.NMOS_BOTTOM, stack_top)
    contact_top = bit.nmos_contact_bottom + CNT_A
    vss = cell.contact_column(vss_contact, bit.nmos_contact_bottom, contact_top)
    pd = cell.contact_column(pd_contact, bit.nmos_contact_bottom, contact_top)

    # Q gate: a contact on the low track right of the stack, a wire over the stack to its gate
    q_pad = cell.poly_contact(stack_right + CNT_E, low_track)
    q_wire_bottom = stack_top + GAT_D
    wire_height = t.snap(q_pad.top - q_wire_bottom)
    if wire_height < GAT_A1 or t.snap(q_pad.bottom + CNT_D - bit.nmos_wide_top) < CNT_E:
        raise ValueError(f"fe_xpt: no room for Q's gate wire above a {XPT_PULLDOWN_WIDTH} um stack")
    cell.rect("GatPoly", q_gate, t.NMOS_BOTTOM - GAT_C, q_gate + GAT_A1, q_pad.top)
    cell.rect("GatPoly", q_gate, q_wire_bottom, q_pad.left, q_pad.top)
    cell.rect("Metal1", q_pad.left + CNT_D - M1_C1, low_track - CNT_A / 2, bit.q_column.right,
              low_track + CNT_A / 2)

    # A gate: contact under the pin's column on the first Metal2 track
    a_pad = cell.poly_contact(a_track - CNT_A / 2, middle_track)
    cell.rect("GatPoly", a_gate, t.NMOS_BOTTOM - GAT_C, a_gate + GAT_A1, a_pad.top)
    cell.rect("GatPoly", a_pad.left, a_pad.bottom, a_gate + GAT_A1, a_pad.top)
    cell.pin("A", a_track - via - V1_C, middle_track - via - V1_C1, a_track + via + V1_C,
             high_track + via + V1_C1)

    # WN: the write gate's contact above Q's wire, a bar on the middle track over it, and a riser
    # beside D's column to a landing on the stack's track, two Metal1 tracks above PD's
    wn_x = bit.q_column.left - M1_B - M1_C1 - CNT_A
    wn_y = q_pad.top + GAT_B + CNT_D + CNT_A / 2
    if t.snap(t.PMOS_BOTTOM - wn_y - CNT_A / 2) < CNT_E:
        raise ValueError(f"fe_xpt: WN's contact at {wn_y} um is within Cnt.e of the PMOS row")
    draw_write_contact(cell, bit, wn_x, wn_y)
    wn_top = max(middle_track + via + V1_C, wn_y + CNT_A / 2)
    if t.snap(bit.d_column.bottom - M1_C1 - wn_top) < M1_B:
        raise ValueError(f"fe_xpt: WN's bar at {wn_top} um is within M1.b of D's column")
    riser_right = bit.d_column.left - M1_B
    riser_left = riser_right - M1_A
    landing = (upper_track - via - V1_C, upper_track + via + V1_C)
    cell.pin("WN", riser_left, middle_track - via - V1_C, wn_x + CNT_A + M1_C1, wn_top)
    cell.pin("WN", riser_left, wn_top, riser_right, landing[1])
    cell.pin("WN", stack_track - via - V1_C1, landing[0], riser_right, landing[1])

    # PD: a bar on the first track over its contact, and a landing on the low track clear of the
    # rails' vias
    cell.pin("PD", stack_track - via - V1_C1, first_track - via - V1_C, bit_track + via + V1_C1,
             first_track + via + V1_C)
    cell.pin("PD", stack_track - via - V1_C1, first_track + via + V1_C, stack_track + via + V1_C1,
             low_track + via + V1_C)
    strap = cell.enclosed(vss, 0)
    cell.rect("Metal1", strap.left, 0, strap.right, strap.top + M1_C1)
    if t.snap(first_track + via + V1_C - cell.enclosed(pd, 0).top) < 0:
        raise ValueError("fe_xpt: PD's contact reaches above its bar")
    return cell
