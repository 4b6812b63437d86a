"""fe_cfgbit: a PMOS write device and two cross-coupled inverters, six sites wide (doc/cells.md)."""

from types import SimpleNamespace

from feral import template as t
from feral.draw import RowCell
from feral.rules import (
    ACT_A, CFGBIT_FEEDBACK_LENGTH, CFGBIT_OUTPUT_NMOS_LENGTH, CFGBIT_SITES, CNT_A, CNT_C, CNT_D,
    CNT_F, GAT_A1, GAT_A2, GAT_C, GAT_D, M1_B, M1_C1, M1_E, SITE_WIDTH, V1_A, V1_C, V1_C1,
)


def build():
    cell = RowCell("fe_cfgbit", CFGBIT_SITES)
    bit = draw_bit(cell, 0, outputs_pinned=True)
    low_track, middle_track, *_ = t.METAL1_TRACKS[1:]
    via = V1_A / 2

    # WN: write gate down into the gap, contact under the pin bar
    draw_write_contact(cell, bit, bit.d_contact, middle_track)
    cell.pin("WN", t.METAL1_SIDE_MARGIN, low_track - via - V1_C1, bit.d_contact + CNT_A,
             middle_track + via + V1_C1)
    return cell


def draw_bit(cell, left, outputs_pinned):
    """The bit's devices and wiring in six sites from x = left, all but the WN contact.

    Q and QN are pins with Metal2 access in fe_cfgbit; in a cell that uses the bit inside,
    they are plain Metal1.
    """
    sites = [t.snap(left + t.METAL2_OFFSET + index * t.METAL2_PITCH)
             for index in range(int(CFGBIT_SITES))]
    first_track, second_track, *_, last_track = sites
    right = t.snap(left + CFGBIT_SITES * SITE_WIDTH)
    low_track, middle_track, upper_track, high_track, top_track = t.METAL1_TRACKS[1:]
    via = V1_A / 2
    access_height = V1_A + 2 * V1_C
    # A gate narrower than its contacts' Activ keeps Gat.d to the wider part
    narrow_gap = CNT_C + GAT_D

    def output(net, *box):
        if outputs_pinned:
            return cell.pin(net, *box)
        return cell.rect("Metal1", *box)

    # Columns of the PMOS row, left to right
    pmos_left = left + t.PMOS_SIDE_MARGIN
    d_contact = pmos_left + CNT_C
    write_gate = d_contact + CNT_A + CNT_F
    q_contact = write_gate + GAT_A2 + CNT_F
    feedback_gate = q_contact + CNT_A + narrow_gap
    vdd_contact = feedback_gate + CFGBIT_FEEDBACK_LENGTH + narrow_gap
    output_gate = vdd_contact + CNT_A + CNT_F
    qn_contact = output_gate + GAT_A2 + CNT_F
    pmos_right = qn_contact + CNT_A + CNT_C

    # NMOS row, its Q contact under the PMOS one
    vss_contact = feedback_gate + GAT_A1 + narrow_gap
    output_nmos_gate = vss_contact + CNT_A + narrow_gap
    nqn_contact = output_nmos_gate + CFGBIT_OUTPUT_NMOS_LENGTH + narrow_gap
    nmos_left = q_contact - CNT_C
    nmos_right = nqn_contact + CNT_A + CNT_C
    if pmos_right > right - t.PMOS_SIDE_MARGIN or nmos_right > right - t.ACTIV_SIDE_MARGIN:
        raise ValueError(f"{cell.name}: the bit's diffusion ends at {pmos_right} and {nmos_right} um, "
                         f"past the margins of its six sites ending at {right} um")

    # Heights
    rail_clear = t.RAIL_HALF + M1_B + M1_C1
    nmos_contact_bottom = max(t.NMOS_BOTTOM + CNT_C, rail_clear)
    nmos_contact_top = nmos_contact_bottom + CNT_A
    nmos_wide_top = nmos_contact_top + CNT_C
    nmos_strip_top = t.NMOS_BOTTOM + ACT_A
    pmos_strip_bottom = t.PMOS_TOP - ACT_A
    pmos_contact_low = t.PMOS_BOTTOM + CNT_C
    pmos_contact_high = min(t.PMOS_TOP - CNT_C, t.ROW_HEIGHT - rail_clear)
    q_wire = (middle_track - access_height / 2, middle_track + access_height / 2)
    d_strip = (top_track - access_height / 2, top_track + access_height / 2)
    qn_wire = (upper_track - CNT_A / 2, upper_track + CNT_A / 2)

    # Diffusion: full PMOS columns joined by the feedback strip, NMOS contacts joined by strips
    cell.diffusion(pmos_left, q_contact + CNT_A + CNT_C, t.PMOS_BOTTOM, t.PMOS_TOP)
    cell.diffusion(q_contact + CNT_A + CNT_C, vdd_contact - CNT_C, pmos_strip_bottom, t.PMOS_TOP)
    cell.diffusion(vdd_contact - CNT_C, pmos_right, t.PMOS_BOTTOM, t.PMOS_TOP)
    cell.diffusion(nmos_left, nmos_right, t.NMOS_BOTTOM, nmos_strip_top)
    for contact in (q_contact, vss_contact, nqn_contact):
        cell.diffusion(contact - CNT_C, contact + CNT_A + CNT_C, t.NMOS_BOTTOM, nmos_wide_top)

    # Contacts; Q's stop below D's bar on the top track, VDD's above the QN wire
    d_contacts = cell.contact_column(d_contact, pmos_contact_low, pmos_contact_high)
    q_contacts = cell.contact_column(q_contact, pmos_contact_low, d_strip[0] - M1_B - M1_C1)
    vdd_contacts = cell.contact_column(vdd_contact, qn_wire[1] + M1_B + M1_C1, pmos_contact_high)
    qn_contacts = cell.contact_column(qn_contact, pmos_contact_low, pmos_contact_high)
    nmos_contacts = {name: cell.contact_column(x, nmos_contact_bottom, nmos_contact_top)
                     for name, x in (("Q", q_contact), ("VSS", vss_contact), ("QN", nqn_contact))}

    # QN gate: feedback NMOS up to the feedback PMOS on the strip, contact beside the Q column
    feedback_top = t.PMOS_TOP + GAT_C
    cell.rect("GatPoly", feedback_gate, t.NMOS_BOTTOM - GAT_C, feedback_gate + GAT_A1, feedback_top)
    cell.rect("GatPoly", feedback_gate, pmos_strip_bottom - GAT_C,
              feedback_gate + CFGBIT_FEEDBACK_LENGTH, feedback_top)
    q_column = cell.enclosed(q_contacts + nmos_contacts["Q"], 0)
    qn_gate_contact = q_column.right + M1_B + M1_C1
    pad = cell.poly_contact(qn_gate_contact, upper_track)
    cell.rect("GatPoly", feedback_gate, pad.bottom, pad.right, pad.top)

    # Q gate: output NMOS, a riser to the contact pad, output PMOS above it; the pad keeps
    # M1.e from QN's column, which is wider than 0.3 um
    qn_column_left = min(qn_contact, nqn_contact)
    q_gate_contact = qn_column_left - M1_E - M1_C1 - CNT_A
    cell.rect("GatPoly", output_nmos_gate, t.NMOS_BOTTOM - GAT_C,
              output_nmos_gate + CFGBIT_OUTPUT_NMOS_LENGTH, nmos_strip_top + GAT_C)
    pad = cell.poly_contact(q_gate_contact, middle_track)
    cell.rect("GatPoly", pad.left, nmos_strip_top + GAT_C, pad.left + GAT_A1, pad.bottom)
    cell.rect("GatPoly", pad.left, pad.bottom, output_gate + GAT_A2, pad.top)
    cell.rect("GatPoly", output_gate, pad.bottom, output_gate + GAT_A2, feedback_top)

    # Rails
    vdd = cell.enclosed(vdd_contacts, 0)
    cell.rect("Metal1", vdd.left, vdd.bottom - M1_C1, vdd.right, t.ROW_HEIGHT)
    vss = cell.enclosed(nmos_contacts["VSS"], 0)
    cell.rect("Metal1", vss.left, 0, vss.right, vss.top + M1_C1)

    # D: contact column, a bar along the top track, and a landing on the first Metal2 track
    # from the fifth Metal1 track up, clear of WN's landings on the same Metal2 track
    d_column = cell.enclosed(d_contacts, 0)
    cell.pin("D", d_column.left, d_column.bottom - M1_C1, d_column.right, d_column.top + M1_C1)
    cell.pin("D", first_track - via - V1_C, high_track - via - V1_C1, d_column.right, d_strip[1])
    cell.pin("D", first_track - via - V1_C, d_strip[0], second_track + via + V1_C1, d_strip[1])

    # Q: one column over both rows' contacts, a wire on the middle track to its gate contact
    output("Q", q_column.left, q_column.bottom - M1_C1, q_column.right, q_column.top + M1_C1)
    output("Q", q_column.left, q_wire[0], q_gate_contact + CNT_A + M1_C1, q_wire[1])

    # QN: one column over both rows' contacts, reaching the last track as a pin, and its gate wire
    qn_column = cell.enclosed(qn_contacts + nmos_contacts["QN"], 0)
    qn_reach = last_track + via + V1_C if outputs_pinned else qn_column.right
    output("QN", qn_column.left, qn_column.bottom - M1_C1, qn_reach, qn_column.top + M1_C1)
    output("QN", qn_gate_contact - M1_C1, qn_wire[0], qn_column.left, qn_wire[1])

    return SimpleNamespace(d_contact=d_contact, write_gate=write_gate, q_column=q_column,
                           d_column=d_column, nmos_left=nmos_left,
                           nmos_contact_bottom=nmos_contact_bottom, nmos_wide_top=nmos_wide_top)


def draw_write_contact(cell, bit, x, y):
    """The write gate from the PMOS row down to a contact at (x, y), left of the gate."""
    pad_bottom = y - CNT_A / 2 - CNT_D
    cell.rect("GatPoly", bit.write_gate, pad_bottom, bit.write_gate + GAT_A2, t.PMOS_TOP + GAT_C)
    cell.rect("GatPoly", x - CNT_D, pad_bottom, bit.write_gate + GAT_A2, pad_bottom + CNT_A + 2 * CNT_D)
    return cell.poly_contact(x, y)
