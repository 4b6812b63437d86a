"""fe_oterm: the OR-plane output head, Y = NOR(L, !REQ) with precharge and keeper on L."""


from feral import template as t
from feral.draw import SHARED, Box, Column, Contact, Placement, RowCell, distance
from feral.rules import (
    CNT_A, CNT_C, CNT_E, GAT_D, M1_A, M1_B, M1_C1, OTERM_INVERSE_LENGTH,
    OTERM_INVERSE_NMOS_WIDTH, OTERM_INVERSE_PMOS_WIDTH, OTERM_KEEPER_LENGTH, OTERM_KEEPER_WIDTH,
    OTERM_NOR_L_LENGTH, OTERM_NOR_L_NMOS_WIDTH, OTERM_NOR_PMOS_WIDTH, OTERM_NOR_REQN_LENGTH,
    OTERM_NOR_REQN_NMOS_WIDTH, OTERM_PRECHARGE_LENGTH, OTERM_PRECHARGE_WIDTH, V1_A, V1_C, V1_C1,
)

NAME = "fe_oterm"
VIA = V1_A / 2
# A wire that holds a Via1 reaches this far from the via's centre across and along it
VIA_SIDE = VIA + V1_C
VIA_END = VIA + V1_C1


def build():
    return draw()


def levels():
    """The y of the wires that cross the cell, bottom to top, as (bottom, top), and of L's gate
    contact.

    REQN runs just above the lowest VSS strap, L holds its vias on the fourth track, and Y runs
    on the fifth. L's gate contact sits as high as the NOR's PMOS allows, and Y's jog under it.
    """
    _, _, middle, upper, high, _ = t.METAL1_TRACKS
    reqn_bottom = t.snap(t.NMOS_BOTTOM + CNT_C + CNT_A + M1_C1 + M1_B)
    nor_pmos_bottom = t.snap(t.PMOS_TOP - OTERM_NOR_PMOS_WIDTH)
    l_contact = min(upper, t.snap_down(nor_pmos_bottom - CNT_E - CNT_A / 2))
    jog_top = t.snap(l_contact - CNT_A / 2 - M1_C1 - M1_B)
    return {
        "reqn": (reqn_bottom, t.snap(reqn_bottom + M1_A)),
        "req": (t.snap(middle - VIA_END), t.snap(upper + VIA_END)),
        "l": (t.snap(upper - VIA_SIDE), t.snap(upper + VIA_SIDE)),
        "l_contact": l_contact,
        "jog": (t.snap(jog_top - M1_A), jog_top),
        "y": (t.snap(high - M1_A / 2), t.snap(high + M1_A / 2)),
    }


def columns():
    """Gate columns left to right, by name.

    The inverse of REQ comes first, with REQN at the cell's left side; then the precharge and the
    keeper on either side of L's drain, and the NOR, REQN at the VDD side, L at the output side.
    The VSS and VDD contacts keep clear of the wires that pass over them.
    """
    at = levels()
    vss_under_reqn = t.snap(at["reqn"][0] - M1_B - M1_C1)
    vdd_over_req = t.snap(at["req"][1] + M1_B + M1_C1)
    vdd_over_y = t.snap(at["y"][1] + M1_B + M1_C1)
    vss_under_jog = t.snap(at["jog"][0] - M1_B - M1_C1)
    named = [
        ("inverse", Column("REQ", OTERM_INVERSE_LENGTH, nmos=OTERM_INVERSE_NMOS_WIDTH,
                           pmos=OTERM_INVERSE_PMOS_WIDTH, nmos_left="REQN", pmos_left="REQN")),
        ("precharge", Column("REQ", OTERM_PRECHARGE_LENGTH, pmos=OTERM_PRECHARGE_WIDTH,
                             pmos_left=Contact("VDD", low=vdd_over_req))),
        ("keeper", Column("Y", OTERM_KEEPER_LENGTH, pmos=OTERM_KEEPER_WIDTH, pmos_left="L")),
        ("nor_reqn", Column("REQN", OTERM_NOR_REQN_LENGTH, nmos=OTERM_NOR_REQN_NMOS_WIDTH,
                            pmos=OTERM_NOR_PMOS_WIDTH,
                            nmos_left=Contact("VSS", high=vss_under_reqn),
                            pmos_left=Contact("VDD", low=vdd_over_y))),
        ("nor_l", Column("L", OTERM_NOR_L_LENGTH, nmos=OTERM_NOR_L_NMOS_WIDTH,
                         pmos=OTERM_NOR_PMOS_WIDTH, nmos_left="Y", pmos_left=SHARED)),
    ]
    nmos_right = Contact("VSS", high=vss_under_jog)
    return {name: index for index, (name, _) in enumerate(named)}, \
        [column for _, column in named], nmos_right


def plan():
    index, gates, nmos_right = columns()
    return index, Placement(gates, nmos_right=nmos_right, pmos_right="Y")


def apart(first, second, what):
    """Raise unless two Metal1 boxes keep M1.b."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    if t.snap(dx) < M1_B and t.snap(dy) < M1_B:
        raise ValueError(f"{NAME}: {what} come within M1.b ({M1_B} um)")


def draw():
    index, placement = plan()
    cell = RowCell(NAME, placement.sites())
    placement.draw(cell)
    at = levels()
    _, _, middle, _, high, _ = t.METAL1_TRACKS
    left = placement.left_of
    right = placement.right_of
    gates = {key: placement.gates[value] for key, value in index.items()}

    def column(*nodes):
        return RowCell.enclosed([contact for node in nodes for contact in node.contacts], 0)

    def over(contact):
        """Metal1 over a Cont with endcaps above and below."""
        return Box(contact.left, t.snap(contact.bottom - M1_C1), contact.right,
                   t.snap(contact.top + M1_C1))

    # REQN: the inverse's drains joined at the left side, a wire over the lowest VSS strap, and
    # the NOR's REQN gate contact above its NMOS. The link is M1.a wide at the left of both
    # drains' contacts, so that REQ's bar can come close.
    reqn_n = cell.rect("Metal1", *over(column(left(index["inverse"], "nmos"))))
    reqn_p = cell.rect("Metal1", *over(column(left(index["inverse"], "pmos"))))
    link_left = min(reqn_n.left, reqn_p.left)
    link_right = t.snap(link_left + M1_A)
    if link_right <= max(reqn_n.left, reqn_p.left):
        raise ValueError(f"{NAME}: the inverse's drain contacts lie more than M1.a apart in x")
    link = cell.rect("Metal1", link_left, reqn_n.bottom, link_right, reqn_p.top)
    nmos_top = t.snap(t.NMOS_BOTTOM + max(OTERM_NOR_REQN_NMOS_WIDTH, OTERM_NOR_L_NMOS_WIDTH))
    reqn_gate = placement.gate_contact(cell, index["nor_reqn"],
                                       max(t.snap(nmos_top + CNT_E + CNT_A / 2),
                                           t.snap(at["reqn"][0] + M1_C1 + CNT_A / 2)),
                                       side="left")
    reqn_wire = cell.rect("Metal1", reqn_n.left, at["reqn"][0], reqn_gate.right, at["reqn"][1])
    reqn_drop = cell.rect("Metal1", reqn_gate.left, at["reqn"][0], reqn_gate.right,
                          reqn_gate.top + M1_C1)

    # REQ: one contact on the inverse's gate, a poly strip to the precharge gate, and a pin bar
    # over the contact that reaches the middle and fourth tracks on one Metal2 track
    req = placement.gate_contact(cell, index["inverse"], middle, side="right")
    pad = placement.pad(req)
    precharge = gates["precharge"]
    strip = cell.rect("GatPoly", gates["inverse"].left, pad.bottom, precharge.right, pad.top)
    # Overlap the strip: with only an edge in common, the LEF writer's union left them apart
    drop = cell.rect("GatPoly", precharge.left, pad.bottom, precharge.right, precharge.bottom)
    for box in placement.activ():
        if min(distance(strip, box), distance(drop, box)) < GAT_D:
            raise ValueError(f"{NAME}: REQ's poly strip comes within Gat.d of Activ at "
                             f"({box.left}, {box.bottom})")
    bound = t.snap(link.right + M1_B + VIA_SIDE)
    track = next((x for x in cell.metal2_tracks() if x >= bound), None)
    if track is None:
        raise ValueError(f"{NAME}: no Metal2 track for REQ's bar right of x = {bound} um")
    req_bar = cell.pin("REQ", min(req.left, t.snap(track - VIA_SIDE)), at["req"][0],
                       max(req.right, t.snap(track + VIA_SIDE)), at["req"][1])
    for reqn in reqn_n, reqn_p, link:
        apart(reqn, req_bar, "REQN's drains and REQ's bar")
    apart(reqn_wire, req_bar, "REQN's wire and REQ's bar")

    # L: the drains of the precharge and the keeper, down to a wire on the fourth track that
    # reaches the NOR's L gate contact under the NOR's PMOS
    l_drain = column(left(index["keeper"], "pmos"))
    l_gate = placement.gate_contact(cell, index["nor_l"], at["l_contact"], side="left")
    l_column = cell.pin("L", l_drain.left, at["l"][0], l_drain.right, l_drain.top + M1_C1)
    l_wire = cell.pin("L", l_drain.left, at["l"][0], l_gate.right, at["l"][1])
    l_drop = cell.pin("L", l_gate.left, l_gate.bottom - M1_C1, l_gate.right,
                      max(at["l"][1], t.snap(l_gate.top + M1_C1)))
    apart(reqn_drop, l_wire, "REQN's gate contact and L's wire")
    apart(req_bar, l_wire, "REQ's bar and L's wire")

    # Y: the keeper's gate contact on the fifth track, a wire from it to the NOR's PMOS drain at
    # the right side, and the NMOS drain joined under L's gate contact
    keeper = placement.gate_contact(cell, index["keeper"], high)
    y_p = column(right(index["nor_l"], "pmos"))
    y_n = column(left(index["nor_l"], "nmos"))
    y_wire = cell.pin("Y", keeper.left - M1_C1, at["y"][0], y_p.right, at["y"][1])
    apart(y_wire, l_column, "Y's wire and L's drain contacts")
    apart(y_wire, l_wire, "Y's wire and L's wire")
    last = cell.metal2_tracks()[-1]
    reach = max(y_p.right, t.snap(last + VIA_SIDE))
    if t.snap(cell.width - t.METAL1_SIDE_MARGIN - reach) < 0:
        raise ValueError(f"{NAME}: Y's column reaches past the Metal1 side margin")
    y_column = cell.pin("Y", y_p.left, at["jog"][0], reach, y_p.top + M1_C1)
    y_drain = cell.pin("Y", y_n.left, y_n.bottom - M1_C1, y_n.right,
                       max(at["jog"][1], t.snap(y_n.top + M1_C1)))
    cell.pin("Y", y_n.left, at["jog"][0], y_p.right, at["jog"][1])
    apart(reqn_drop, y_drain, "REQN's gate contact and Y's NMOS drain")
    apart(l_drop, y_column, "L's gate contact and Y's column")
    apart(l_drop, y_drain, "L's gate contact and Y's NMOS drain")
    return cell
