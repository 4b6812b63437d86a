"""fe_xpt: fe_cfgbit's bit over seven sites and its pull-down stack beside the bit's NMOS row (doc/cells.md)."""

from feral import template as t
from feral.cells.cfgbit import draw_bit, draw_gate_contact, draw_pad
from feral.draw import Box, RowCell, distance
from feral.rules import (
    ACT_B, CNT_A, CNT_C, CNT_D, CNT_F, GAT_A1, GAT_B, GAT_C, GAT_D, M1_A, M1_B, M1_C1, V1_A,
    V1_C, V1_C1, XPT_PULLDOWN_WIDTH, XPT_SITES,
)


def build():
    cell = RowCell("fe_xpt", XPT_SITES)
    bit = draw_bit(cell, 0, outputs_pinned=False)
    *_, d_track, wn_track, a_track = cell.metal2_tracks()
    _, low_track, middle_track, upper_track, high_track, _ = t.METAL1_TRACKS
    via = V1_A / 2
    right = t.snap(XPT_SITES * t.SITE_WIDTH)

    # Q's gate contact on the low track, its pad flush with the end of the bit's NMOS row
    q_contact = bit.nmos_right + CNT_D
    q_pad = draw_pad(cell, bit, q_contact, low_track)
    cell.rect("Metal1", bit.q_column.left, q_pad.bottom + CNT_D - M1_C1, q_contact + CNT_A,
              q_pad.top - CNT_D + M1_C1)

    # Pull-down stack beside Q's pad: PD, the bit's gate, the inner node, A's gate, VSS
    stack_left = q_pad.right + GAT_D
    pd_contact = stack_left + CNT_C
    q_gate = pd_contact + CNT_A + CNT_F
    a_gate = q_gate + GAT_A1 + GAT_B
    vss_contact = a_gate + GAT_A1 + CNT_F
    stack_right = vss_contact + CNT_A + CNT_C
    stack_top = t.NMOS_BOTTOM + XPT_PULLDOWN_WIDTH
    if t.snap(stack_left - bit.nmos_right) < ACT_B or stack_right > right - t.ACTIV_SIDE_MARGIN:
        raise ValueError(f"fe_xpt: the stack from {stack_left} to {stack_right} um does not fit "
                         f"between the bit's NMOS row and the cell's margin")
    cell.diffusion(stack_left, stack_right, t.NMOS_BOTTOM, stack_top)
    contact_top = bit.nmos_contact_bottom + CNT_A
    pd = cell.enclosed(cell.contact_column(pd_contact, bit.nmos_contact_bottom, contact_top), 0)
    vss = cell.enclosed(cell.contact_column(vss_contact, bit.nmos_contact_bottom, contact_top), 0)

    # Q's gate wire: from the pad over the stack's diffusion to the bit's gate
    wire_bottom = stack_top + GAT_D
    if t.snap(q_pad.top - wire_bottom) < GAT_A1:
        raise ValueError(f"fe_xpt: no room for Q's gate wire above a {XPT_PULLDOWN_WIDTH} um stack")
    cell.rect("GatPoly", q_gate, t.NMOS_BOTTOM - GAT_C, q_gate + GAT_A1, q_pad.top)
    cell.rect("GatPoly", q_pad.right, wire_bottom, q_gate + GAT_A1, q_pad.top)

    # A: its gate, a wire over the diffusion to a contact at the cell's last Metal2 track
    a_contact = a_track - CNT_A / 2
    a_pad = Box(a_contact - CNT_D, wire_bottom, a_contact + CNT_A + CNT_D,
                wire_bottom + CNT_A + 2 * CNT_D)
    if a_pad.right > right - t.POLY_EDGE_MARGIN:
        raise ValueError("fe_xpt: A's gate contact reaches past the cell's poly margin")
    cell.rect("GatPoly", a_gate, t.NMOS_BOTTOM - GAT_C, a_gate + GAT_A1, q_pad.top)
    cell.rect("GatPoly", a_gate, wire_bottom, a_pad.right, q_pad.top)
    cell.rect("GatPoly", *a_pad)
    a_y = t.snap(a_pad.bottom + CNT_D)
    cell.rect("Cont", a_contact, a_y, a_contact + CNT_A, a_y + CNT_A)
    cell.pin("A", a_track - via - V1_C, a_y - M1_C1, a_track + via + V1_C,
             upper_track + via + V1_C1)

    # WN: the write gate's contact above Q's, a bar too narrow for Via1 under D's landings, and a
    # column over the low and middle tracks on its own Metal2 track
    wn_contact = bit.q_column.right + M1_B + M1_C1
    wn_y = t.snap(q_pad.top + GAT_B + CNT_D + CNT_A / 2)
    contact = draw_gate_contact(cell, bit, bit.write_gate, wn_contact, wn_y)
    wn_top = t.snap(upper_track - via - V1_C - M1_B)
    wn_pad = cell.pin("WN", wn_contact - M1_C1, min(contact.bottom, wn_top - M1_A),
                      wn_contact + CNT_A + M1_C1, contact.top)
    cell.pin("WN", wn_pad.right, wn_top - M1_A, wn_track, wn_top)
    cell.pin("WN", wn_track - via - V1_C1, low_track - via - V1_C, wn_track + via + V1_C1,
             max(middle_track + via + V1_C, wn_top))

    # D: the stack gate's contact beside the lower PMOS row, a bar to it from D's column, and a
    # block over the upper and high tracks
    d_contact = bit.stack_d_gate + CNT_D
    d_y = upper_track
    draw_gate_contact(cell, bit, bit.stack_d_gate, d_contact, d_y)
    block = Box(d_track - via - V1_C1, upper_track - via - V1_C, d_track + via + V1_C1,
                high_track + via + V1_C)
    if min(distance(block, wn_pad), t.snap(block.bottom - wn_top)) < M1_B:
        raise ValueError("fe_xpt: D's block comes within M1.b of WN's contact or bar")
    cell.pin("D", bit.d_column.left, bit.d_column.bottom, bit.d_column.right, bit.d_column.top)
    cell.pin("D", bit.d_column.left, d_y - CNT_A / 2, d_contact + CNT_A + M1_C1, d_y + CNT_A / 2)
    cell.pin("D", *block)

    # PD: a column over its contact with landings on the first and low tracks
    cell.pin("PD", d_track - via - V1_C1, pd.bottom - M1_C1, d_track + via + V1_C1,
             low_track + via + V1_C)
    if pd.left < d_track - via - V1_C1:
        raise ValueError("fe_xpt: PD's contact lies outside its column")
    cell.rect("Metal1", vss.left - M1_C1, 0, vss.right + M1_C1, vss.top)
    return cell

