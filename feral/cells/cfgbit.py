"""fe_cfgbit: a PMOS write device, two cross-coupled inverters and a write stack, seven sites wide (doc/cells.md)."""

from types import SimpleNamespace

from feral import template as t
from feral.draw import Box, RowCell, distance
from feral.rules import (
    ACT_A, ACT_B, CFGBIT_FEEDBACK_LENGTH, CFGBIT_FEEDBACK_NMOS_LENGTH, CFGBIT_OUTPUT_NMOS_LENGTH,
    CFGBIT_SITES, CNT_A, CNT_C, CNT_D, CNT_E, CNT_F, GAT_A1, GAT_A2, GAT_B, GAT_C, GAT_D, M1_B,
    M1_C1, V1_A, V1_C, V1_C1,
)


def build():
    cell = RowCell("fe_cfgbit", CFGBIT_SITES)
    bit = draw_bit(cell, 0, outputs_pinned=True)
    first_track, low_track, _, _, high_track, _ = t.METAL1_TRACKS
    access_track = cell.metal2_tracks()[-2]
    via = V1_A / 2

    # WN: write gate down to a contact on the low track, a bar to a Metal2 track, a drop to
    # the first track
    contact = draw_gate_contact(cell, bit, bit.write_gate, bit.q_column.right + M1_B, low_track)
    wn_right = access_track + via + V1_C1
    wn_top = contact.top + M1_C1
    cell.pin("WN", contact.left, contact.bottom - M1_C1, wn_right, wn_top)
    cell.pin("WN", access_track - via - V1_C1, first_track - via - V1_C, wn_right, wn_top)

    # D: the stack gate's contact just below the PMOS row, a bar to it from D's column, and a
    # block over the upper and high tracks; the bar is too narrow for Via1, so that D's landings
    # keep Mn.b from WN's
    d_y = t.snap(t.PMOS_BOTTOM - GAT_D - CNT_D - CNT_A / 2)
    contact = draw_gate_contact(cell, bit, bit.stack_d_gate, bit.stack_d_gate, d_y)
    block = Box(access_track - via - V1_C1, contact.bottom, access_track + via + V1_C1,
                high_track + via + V1_C)
    if distance(block, bit.stack_vdd) < M1_B or t.snap(contact.bottom - wn_top) < M1_B:
        raise ValueError("fe_cfgbit: D's shapes come within M1.b of WN's or of VDD's")
    cell.pin("D", bit.d_column.left, contact.bottom, bit.d_column.right, bit.d_column.top)
    cell.pin("D", bit.d_column.left, contact.bottom, contact.right + M1_C1, contact.top)
    cell.pin("D", *block)
    return cell


def draw_bit(cell, left, outputs_pinned):
    """The bit's devices and wiring in seven sites from x = left, all but the contacts of the
    write gate and the stack's D gate.

    Q and QN are pins with Metal2 access in fe_cfgbit; in a cell that uses the bit inside,
    they are plain Metal1.
    """
    right = t.snap(left + CFGBIT_SITES * t.SITE_WIDTH)
    _, low_track, middle_track, *_ = t.METAL1_TRACKS
    via = V1_A / 2
    narrow_gap = CNT_C + GAT_D

    def output(net, *box):
        if outputs_pinned:
            return cell.pin(net, *box)
        return cell.rect("Metal1", *box)

    # Columns of the lower PMOS row, left to right; the feedback PMOS on a strip along its foot
    pmos_left = left + t.PMOS_SIDE_MARGIN
    qn_contact = pmos_left + CNT_C
    output_gate = qn_contact + CNT_A + CNT_F
    vdd_contact = output_gate + GAT_A2 + CNT_F
    feedback_gate = vdd_contact + CNT_A + narrow_gap
    q_contact = feedback_gate + CFGBIT_FEEDBACK_LENGTH + narrow_gap
    write_gate = q_contact + CNT_A + CNT_F
    d_contact = write_gate + GAT_A2 + CNT_F
    lower_right = d_contact + CNT_A + CNT_C

    # The write stack on a strip along the top: QN over the first column, the write gate's
    # poly, then the D gate and VDD beyond the lower row
    stack_d_gate = max(lower_right + GAT_D, write_gate + GAT_A2 + GAT_B)
    stack_vdd_contact = stack_d_gate + GAT_A2 + narrow_gap
    upper_right = stack_vdd_contact + CNT_A + CNT_C

    # NMOS row, its QN and Q contacts under the PMOS ones
    output_nmos_gate = qn_contact + CNT_A + narrow_gap
    vss_contact = output_nmos_gate + CFGBIT_OUTPUT_NMOS_LENGTH + narrow_gap
    feedback_nmos_gate = vss_contact + CNT_A + narrow_gap
    nmos_q_contact = feedback_nmos_gate + CFGBIT_FEEDBACK_NMOS_LENGTH + narrow_gap
    nmos_right = nmos_q_contact + CNT_A + CNT_C
    if t.snap(nmos_q_contact - q_contact):
        raise ValueError(f"{cell.name}: the bit's NMOS Q contact at {t.snap(nmos_q_contact)} um is "
                         f"not under its PMOS one at {t.snap(q_contact)} um")
    if t.snap(upper_right) > t.snap(right - t.PMOS_SIDE_MARGIN):
        raise ValueError(f"{cell.name}: the bit's diffusion ends at {t.snap(upper_right)} um, past "
                         f"the margin of its sites ending at {right} um")

    # Heights
    rail_clear = t.RAIL_HALF + M1_B + M1_C1
    strip_bottom = t.PMOS_TOP - ACT_A
    widened_bottom = t.PMOS_TOP - t.CONTACT_ENCLOSED
    write_top = strip_bottom - ACT_B
    output_top = widened_bottom - GAT_D - GAT_C
    feedback_top = t.PMOS_BOTTOM + ACT_A
    nmos_strip_top = t.NMOS_BOTTOM + ACT_A
    nmos_contact_bottom = max(t.NMOS_BOTTOM + CNT_C, rail_clear)
    nmos_wide_top = nmos_contact_bottom + CNT_A + CNT_C
    stack_contact_bottom = widened_bottom + CNT_C
    stack_contact_top = min(t.PMOS_TOP - CNT_C, t.ROW_HEIGHT - rail_clear)

    # Diffusion
    activ = [
        cell.diffusion(pmos_left, vdd_contact + CNT_A + CNT_C, t.PMOS_BOTTOM, output_top),
        cell.diffusion(vdd_contact + CNT_A + CNT_C, q_contact - CNT_C, t.PMOS_BOTTOM, feedback_top),
        cell.diffusion(q_contact - CNT_C, lower_right, t.PMOS_BOTTOM, write_top),
        cell.diffusion(pmos_left, qn_contact + CNT_A + CNT_C, widened_bottom, t.PMOS_TOP),
        cell.diffusion(qn_contact + CNT_A + CNT_C, stack_vdd_contact - CNT_C, strip_bottom,
                       t.PMOS_TOP),
        cell.diffusion(stack_vdd_contact - CNT_C, upper_right, widened_bottom, t.PMOS_TOP),
        cell.diffusion(qn_contact - CNT_C, nmos_right, t.NMOS_BOTTOM, nmos_strip_top),
    ]
    for contact in (qn_contact, vss_contact, nmos_q_contact):
        activ.append(cell.diffusion(contact - CNT_C, contact + CNT_A + CNT_C, t.NMOS_BOTTOM,
                                    nmos_wide_top))

    # Contacts
    lower = (t.PMOS_BOTTOM + CNT_C, output_top - CNT_C)
    qn_contacts = cell.contact_column(qn_contact, *lower)
    vdd_contacts = cell.contact_column(vdd_contact, *lower)
    q_contacts = cell.contact_column(q_contact, t.PMOS_BOTTOM + CNT_C, write_top - CNT_C)
    d_contacts = cell.contact_column(d_contact, t.PMOS_BOTTOM + CNT_C, write_top - CNT_C)
    stack_qn = cell.contact_column(qn_contact, stack_contact_bottom, stack_contact_top)
    stack_vdd = cell.contact_column(stack_vdd_contact, stack_contact_bottom, stack_contact_top)
    nmos_top = nmos_contact_bottom + CNT_A
    nmos_contacts = {net: cell.contact_column(x, nmos_contact_bottom, nmos_top)
                     for net, x in (("QN", qn_contact), ("VSS", vss_contact),
                                    ("Q", nmos_q_contact))}

    # Q gate: output NMOS and PMOS joined through a contact pad in the well gap on the middle
    # track, right of QN's column
    qn_column = cell.enclosed(qn_contacts + stack_qn + nmos_contacts["QN"], 0)
    qn_column_left = t.snap(left + t.METAL2_OFFSET - via - V1_C)
    q_bar_left = qn_column.right + M1_B
    q_pad_contact = q_bar_left + M1_C1
    q_pad = Box(output_gate, middle_track - CNT_A / 2 - CNT_D, q_pad_contact + CNT_A + CNT_D,
                middle_track + CNT_A / 2 + CNT_D)
    cell.rect("GatPoly", output_nmos_gate, t.NMOS_BOTTOM - GAT_C,
              output_nmos_gate + CFGBIT_OUTPUT_NMOS_LENGTH, nmos_strip_top + GAT_C)
    cell.rect("GatPoly", output_nmos_gate, nmos_strip_top + GAT_C, output_nmos_gate + GAT_A1,
              q_pad.bottom)
    cell.rect("GatPoly", *q_pad)
    cell.rect("Cont", q_pad_contact, middle_track - CNT_A / 2, q_pad_contact + CNT_A,
              middle_track + CNT_A / 2)
    cell.rect("GatPoly", output_gate, q_pad.top, output_gate + GAT_A2, output_top + GAT_C)

    # QN gate: feedback NMOS, a riser as wide as its gate, the feedback PMOS; a contact pad on
    # the low track
    cell.rect("GatPoly", feedback_nmos_gate, t.NMOS_BOTTOM - GAT_C,
              feedback_nmos_gate + CFGBIT_FEEDBACK_NMOS_LENGTH, t.PMOS_BOTTOM - GAT_C)
    cell.rect("GatPoly", feedback_gate, t.PMOS_BOTTOM - GAT_C,
              feedback_gate + CFGBIT_FEEDBACK_LENGTH, feedback_top + GAT_C)
    qn_pad_contact = t.snap(q_contact - M1_B - M1_C1 - CNT_A)
    qn_pad = cell.poly_contact(qn_pad_contact, low_track)

    # Write gate, through both PMOS rows; its contact is the cell's
    cell.rect("GatPoly", write_gate, t.PMOS_BOTTOM - GAT_C, write_gate + GAT_A2,
              t.PMOS_TOP + GAT_C)

    # Stack D gate, over the strip down past the lower row; its contact is the cell's
    cell.rect("GatPoly", stack_d_gate, t.PMOS_BOTTOM - GAT_C, stack_d_gate + GAT_A2,
              t.PMOS_TOP + GAT_C)

    # Poly pads stay clear of the diffusion
    check_pad(cell, activ, q_pad, Box(q_pad_contact, middle_track - CNT_A / 2,
                                      q_pad_contact + CNT_A, middle_track + CNT_A / 2))
    check_pad(cell, activ, qn_pad, inner(qn_pad))

    # Rails
    for contacts in (vdd_contacts, stack_vdd):
        vdd = cell.enclosed(contacts, 0)
        cell.rect("Metal1", vdd.left, vdd.bottom - M1_C1, vdd.right, t.ROW_HEIGHT)
    vss = cell.enclosed(nmos_contacts["VSS"], 0)
    cell.rect("Metal1", vss.left, 0, vss.right, vss.top + M1_C1)

    # QN: a column over its three contacts, wide enough for Via1 on the first Metal2 track, and
    # a wire on the low track to its gate contact
    output("QN", qn_column_left, qn_column.bottom - M1_C1, qn_column.right,
           qn_column.top + M1_C1)
    output("QN", qn_column_left, qn_pad.bottom + CNT_D, qn_pad.right - CNT_D + M1_C1,
           qn_pad.top - CNT_D)

    # Q: a column over both rows' contacts, a bar on the middle track to its gate contact
    q_column = cell.enclosed(q_contacts + nmos_contacts["Q"], 0)
    output("Q", q_column.left, q_column.bottom - M1_C1, q_column.right, q_column.top + M1_C1)
    output("Q", q_bar_left, middle_track - via - V1_C1, q_column.right,
           middle_track + via + V1_C1)

    d_column = cell.enclosed(d_contacts, 0)
    return SimpleNamespace(
        write_gate=write_gate, stack_d_gate=stack_d_gate, activ=activ, nmos_right=nmos_right,
        nmos_contact_bottom=nmos_contact_bottom,
        q_column=Box(q_column.left, q_column.bottom - M1_C1, q_column.right,
                     q_column.top + M1_C1),
        d_column=Box(d_column.left, d_column.bottom - M1_C1, d_column.right,
                     d_column.top + M1_C1),
        stack_vdd=Box(stack_vdd[0].left, stack_vdd[0].bottom - M1_C1, stack_vdd[0].right,
                      t.ROW_HEIGHT))


def draw_gate_contact(cell, bit, gate, x, y):
    """A contact on a pad at (x, y) joined to a gate that reaches down from the PMOS row."""
    pad = draw_pad(cell, bit, x, y)
    cell.rect("GatPoly", gate, pad.bottom, gate + GAT_A2, t.PMOS_BOTTOM)
    return inner(pad)


def draw_pad(cell, bit, x, y):
    """A contact on a poly pad at (x, y), clear of the bit's diffusion; returns the pad."""
    pad = cell.poly_contact(x, y)
    check_pad(cell, bit.activ, pad, inner(pad))
    return pad


def inner(pad):
    """The contact inside a poly contact's pad."""
    return Box(pad.left + CNT_D, pad.bottom + CNT_D, pad.right - CNT_D, pad.top - CNT_D)


def check_pad(cell, activ, pad, contact):
    """Raise ValueError if a poly pad or its contact comes within Gat.d or Cnt.e of Activ."""
    for box in activ:
        if distance(pad, box) < GAT_D or distance(contact, box) < CNT_E:
            raise ValueError(f"{cell.name}: a gate contact at ({contact.left}, {contact.bottom}) "
                             f"comes within Gat.d or Cnt.e of Activ")
