"""fe_dly: the PLA's matched delay, two slow halves around a fast pair (cells/fe_dly.spice)."""

from dataclasses import dataclass

from feral import template as t
from feral.draw import Box, Break, Column, Contact, Placement, RowCell, distance
from feral.rules import (
    CNT_A, CNT_D, DELAY_D1_NMOS_WIDTH, DELAY_D1_PMOS_WIDTH, DELAY_D2_NMOS_WIDTH,
    DELAY_D2_PMOS_WIDTH, DELAY_FAST_NMOS_WIDTH, DELAY_FAST_PMOS_WIDTH,
    DELAY_FIRST_CAPACITOR_LENGTH, DELAY_FIRST_CAPACITOR_WIDTH, DELAY_FIRST_NMOS_LENGTH,
    DELAY_FIRST_NMOS_WIDTH, DELAY_FIRST_PMOS_WIDTH, DELAY_TAIL_CAPACITOR_LENGTH,
    DELAY_TAIL_CAPACITOR_WIDTH, DELAY_TAIL_NMOS_LENGTH, DELAY_TAIL_NMOS_WIDTH,
    DELAY_TAIL_PMOS_WIDTH, DELAY_Y_NMOS_WIDTH, DELAY_Y_PMOS_WIDTH, GAT_A1, GAT_A2, GAT_B, GAT_D,
    LAYERS, M1_B, M1_C1, M1_E, M1_E_CR, M1_E_W, V1_A, V1_C, V1_C1,
)

LENGTH = max(GAT_A1, GAT_A2)
VIA = V1_A / 2
# Metal1 around a Via1: its side enclosure, and its endcap
VIA_SIDE = VIA + V1_C
VIA_END = VIA + V1_C1
# A contact's Metal1 with its endcaps above and below
CONTACT_END = CNT_A / 2 + M1_C1


def build():
    return draw("fe_dly")


def below(track, half):
    """The highest contact top that keeps M1.b under Metal1 of half-height half on track."""
    return t.snap(track - half - M1_B - M1_C1)


def above(track, half):
    """The lowest contact bottom that keeps M1.b over Metal1 of half-height half on track."""
    return t.snap(track + half + M1_B + M1_C1)


@dataclass(frozen=True)
class Half:
    """One slow half: its input, the node that falls slowly, and its sizes."""

    name: str
    input: str
    inner: str
    pmos_width: float
    nmos_width: float
    nmos_length: float
    capacitor_width: float
    capacitor_length: float
    output_pmos_width: float
    output_nmos_width: float


def halves():
    return (Half("first", "A", "FIRST", DELAY_FIRST_PMOS_WIDTH, DELAY_FIRST_NMOS_WIDTH,
                 DELAY_FIRST_NMOS_LENGTH, DELAY_FIRST_CAPACITOR_WIDTH,
                 DELAY_FIRST_CAPACITOR_LENGTH, DELAY_D1_PMOS_WIDTH, DELAY_D1_NMOS_WIDTH),
            Half("tail", "D2", "TAIL", DELAY_TAIL_PMOS_WIDTH, DELAY_TAIL_NMOS_WIDTH,
                 DELAY_TAIL_NMOS_LENGTH, DELAY_TAIL_CAPACITOR_WIDTH, DELAY_TAIL_CAPACITOR_LENGTH,
                 DELAY_Y_PMOS_WIDTH, DELAY_Y_NMOS_WIDTH))


def half_columns(half, start, output_vss, output_vdd):
    """The four gate columns of a slow half: its long NMOS, its PMOS above it, the capacitor and
    the output inverter. start is the node left of the long NMOS and the PMOS, output_vss the
    highest top of the VSS contacts left of the capacitor and the output gate, and output_vdd the
    lowest bottoms of the VDD contacts that end and start the PMOS strips before the output."""
    return [
        (f"{half.name}_nmos", Column(half.input, half.nmos_length, nmos=half.nmos_width,
                                     nmos_left=start)),
        (f"{half.name}_pmos", Column(half.input, LENGTH, pmos=half.pmos_width, pmos_left=start)),
        (f"{half.name}_capacitor", Column(half.inner, half.capacitor_length,
                                          nmos=half.capacitor_width,
                                          nmos_left=Contact("VSS", high=output_vss))),
        (f"{half.name}_output", Column(half.inner, LENGTH, nmos=half.output_nmos_width,
                                       pmos=half.output_pmos_width,
                                       nmos_left=Contact("VSS", high=output_vss),
                                       pmos_left=Break(Contact("VDD", low=output_vdd[0]),
                                                       Contact("VDD", low=output_vdd[1])))),
    ]


def columns(at_least):
    """Gate columns left to right and their index by name; at_least holds the least x of some.

    The rail contacts keep clear of D1's access points on the middle and upper tracks, of the
    inner nodes' wires on the upper track, and of FAST's wire and gate contact on the middle one.
    """
    _, _, middle, upper, _, _ = t.METAL1_TRACKS
    first, tail = halves()
    under_access = below(middle, VIA_END)
    over_wire = above(upper, CNT_A / 2)
    over_access = above(upper, VIA_END)
    named = half_columns(first, first.inner, under_access, (over_wire, over_access))
    named += [
        ("fast", Column("D1", LENGTH, nmos=DELAY_FAST_NMOS_WIDTH, pmos=DELAY_FAST_PMOS_WIDTH,
                        nmos_left=Break("D1", "FAST"), pmos_left=Break("D1", "FAST"))),
        ("d2", Column("FAST", LENGTH, nmos=DELAY_D2_NMOS_WIDTH, pmos=DELAY_D2_PMOS_WIDTH,
                      nmos_left=Contact("VSS", high=below(middle, CONTACT_END)),
                      pmos_left=Contact("VDD", low=above(middle, CONTACT_END)))),
    ]
    named += half_columns(tail, Break("D2", "TAIL"), None, (over_wire, None))
    named = [(name, Column(**{**column.__dict__, "at_least": at_least.get(name)}))
             for name, column in named]
    return {name: index for index, (name, _) in enumerate(named)}, [column for _, column in named]


def place(at_least):
    index, gates = columns(at_least)
    return index, Placement(gates, nmos_right="Y", pmos_right="Y")


def plan():
    """Place the columns, move the tail half right until a Metal2 track fits between FAST's gate
    contact and TAIL's column over D2's drains, and put each half's PMOS over its long NMOS, so
    that one poly line joins their gates."""
    at_least = {}
    index, placement = place(at_least)
    shift = d2_shift(placement, index)
    if shift > 0:
        at_least["tail_nmos"] = t.snap(placement.gates[index["tail_nmos"]].left + shift)
        index, placement = place(at_least)
    at_least.update({f"{half.name}_pmos": placement.gates[index[f"{half.name}_nmos"]].left
                     for half in halves()})
    index, placement = place(at_least)
    for half in halves():
        nmos = placement.gates[index[f"{half.name}_nmos"]]
        pmos = placement.gates[index[f"{half.name}_pmos"]]
        if t.snap(pmos.left - nmos.left) < 0 or t.snap(nmos.right - pmos.right) < 0:
            raise ValueError(f"fe_dly: the {half.input} gate of the {half.name} half's PMOS "
                             f"(x = {pmos.left} um) does not lie over its NMOS "
                             f"(x = {nmos.left} to {nmos.right} um)")
    return index, placement


def d2_shift(placement, index):
    """How far TAIL's column must move right, so that Metal1 over D2's drains can widen to the
    first Metal2 track clear of FAST's gate contact and keep M1.b from TAIL's column."""
    d2 = placement.gates[index["d2"]]
    drains = RowCell.enclosed([contact for row in ("nmos", "pmos")
                               for contact in placement.right_of(index["d2"], row).contacts], 0)
    clear = t.snap(d2.right - CNT_D + M1_B + VIA_SIDE)
    track = next(track for track in t.metal2_tracks(t.snap(placement.width + t.METAL2_PITCH))
                 if t.snap(track - clear) >= 0)
    contact = t.snap(d2.right + GAT_B + CNT_D + CNT_A)
    reach = max(t.snap(track + VIA_SIDE), drains.right, contact)
    wide = t.snap(reach - min(drains.left, track - VIA_SIDE)) > M1_E_W
    space = M1_E if wide and t.snap(drains.top - drains.bottom - M1_E_CR) > 0 else M1_B
    tail = min(placement.left_of(index["tail_nmos"], "nmos").column.left,
               placement.left_of(index["tail_pmos"], "pmos").column.left)
    return max(0, t.snap(reach + space - tail))


class Wiring:
    """The generator's Metal1 and poly by net, with the spacing of different nets checked.

    Metal1 that the wiring did not draw (the rails and the straps that Placement draws to them)
    counts as a rail's, and the device gates as their columns' nets.
    """

    def __init__(self, cell, placement):
        self.cell = cell
        self.placement = placement
        self.metal = []
        self.poly = [(column.gate, gate) for column, gate in zip(placement.columns,
                                                                  placement.gates)]

    def rect(self, net, left, bottom, right, top):
        box = self.cell.rect("Metal1", left, bottom, right, top)
        self.metal.append((net, box))
        return box

    def pin(self, net, left, bottom, right, top):
        box = self.cell.pin(net, left, bottom, right, top)
        self.metal.append((net, box))
        return box

    def line(self, net, left, bottom, right, top, what):
        """A GatPoly line outside the devices, kept Gat.d from every Activ."""
        box = self.cell.rect("GatPoly", left, bottom, right, top)
        for activ in self.placement.activ():
            if distance(box, activ) < GAT_D:
                raise ValueError(f"{self.cell.name}: {what} comes within Gat.d of Activ at "
                                 f"({activ.left}, {activ.bottom})")
        self.poly.append((net, box))
        return box

    def gate_contact(self, net, index, y, side):
        contact = self.placement.gate_contact(self.cell, index, y, side)
        self.poly.append((net, self.placement.pad(contact)))
        return contact

    def poly_contact(self, net, x, y, what):
        contact = self.placement.poly_contact(self.cell, x, y, what)
        self.poly.append((net, self.placement.pad(contact)))
        return contact

    def clear(self, net, box):
        """Whether Metal1 of net at box keeps M1.b from every other net's Metal1."""
        return not any(too_close((net, box), shape, M1_B) for shape in self.shapes())

    def shapes(self):
        """The Metal1 by net, the rails' included."""
        drawn = {(box.left, box.bottom, box.right, box.top) for _, box in self.metal}
        rails = [Box(*(t.snap(value) for value in (*low, *high)))
                 for low, high in (polygon.bounding_box() for polygon in self.cell.cell.polygons
                                   if (polygon.layer, polygon.datatype) == LAYERS["Metal1"])]
        return self.metal + [("a rail", box) for box in rails
                             if (box.left, box.bottom, box.right, box.top) not in drawn]

    def check(self):
        """Raise ValueError where Metal1 of two nets comes closer than M1.b (M1.e beside wide
        Metal1), or poly of two nets closer than Gat.b."""
        for shapes, rule, name in ((self.shapes(), M1_B, "M1.b"), (self.poly, GAT_B, "Gat.b")):
            problem = closest_pair(shapes, rule)
            if problem:
                (first, one), (second, other) = problem
                raise ValueError(f"{self.cell.name}: {first} at ({one.left}, {one.bottom}) "
                                 f"comes within {name} of {second} at "
                                 f"({other.left}, {other.bottom})")


def closest_pair(shapes, least):
    """The first two shapes [(net, Box)] of different nets that lie closer than least, or None.
    The rails' shapes count as one net."""
    for number, first in enumerate(shapes):
        for second in shapes[number + 1:]:
            if too_close(first, second, least):
                return first, second
    return None


def too_close(first, second, least):
    """Whether two shapes (net, Box) of different nets lie closer than least. Where least is
    M1.b, M1.e takes its place beside a shape wider than M1.e's width in both directions along
    a parallel run longer than M1.e's. The rails' shapes count as one net."""
    rails = ("VDD", "VSS", "a rail")
    (net, box), (other_net, other) = first, second
    if net == other_net or net in rails and other_net in rails:
        return False
    if least == M1_B and (wide(box) or wide(other)) and t.snap(run(box, other) - M1_E_CR) > 0:
        least = M1_E
    return distance(box, other) < least


def run(first, second):
    """The parallel run of two boxes: how far their sides face each other."""
    across = min(first.right, second.right) - max(first.left, second.left)
    along = min(first.top, second.top) - max(first.bottom, second.bottom)
    return t.snap(max(across, along, 0))


def wide(box):
    """Whether Metal1 of box is wider than M1.e's width in both directions."""
    return min(t.snap(box.right - box.left), t.snap(box.top - box.bottom)) > M1_E_W


def draw(name):
    index, placement = plan()
    cell = RowCell(name, placement.sites())
    placement.draw(cell)
    wiring = Wiring(cell, placement)
    _, _, middle, _, _, _ = t.METAL1_TRACKS
    first, tail = halves()
    gates = {key: placement.gates[value] for key, value in index.items()}
    left = placement.left_of
    right = placement.right_of

    def link(net, *nodes, pin=False):
        """One Metal1 column over the contacts of nodes in both rows."""
        box = RowCell.enclosed([contact for node in nodes for contact in node.contacts], 0)
        return (wiring.pin if pin else wiring.rect)(net, box.left, box.bottom - M1_C1, box.right,
                                                    box.top + M1_C1)

    for half in (first, tail):
        draw_half(wiring, index, half, link)

    # A: a gate contact on the first half's poly line, right of FIRST's column, and a pin bar
    # on the middle track over the next two Metal2 tracks
    contact = wiring.gate_contact("A", index["first_pmos"], middle, side="right")
    # Fill the notch that a gate top just under the pad would leave
    pad = placement.pad(contact)
    top = gates["first_nmos"].top
    if 0 < t.snap(pad.bottom - top) < GAT_B:
        wiring.line("A", pad.left, top, pad.right, pad.bottom, "A's pad down to its NMOS gate")
    tracks = [track for track in cell.metal2_tracks()
              if t.snap(track - VIA_END - contact.left) >= 0]
    if len(tracks) < 2:
        raise ValueError(f"{name}: A's bar has fewer than two Metal2 tracks")
    wiring.pin("A", contact.left, contact.bottom - M1_C1, contact.right, contact.top + M1_C1)
    wiring.pin("A", contact.left, middle - VIA_SIDE, tracks[1] + VIA_END, middle + VIA_SIDE)

    # FAST: the fast pair's first drains at its left side, and a wire on the middle track to a
    # gate contact left of the second inverter's gate
    fast = link("FAST", left(index["fast"], "nmos"), left(index["fast"], "pmos"))
    contact = wiring.gate_contact("FAST", index["d2"], middle, side="left")
    wiring.rect("FAST", fast.left, contact.bottom, contact.right, contact.top)
    wiring.rect("FAST", contact.left, contact.bottom - M1_C1, contact.right, contact.top + M1_C1)

    # D1 and D2: each output's drains, a gate contact beside them, and a poly line on the middle
    # track under the next column to the gate of the next stage
    outputs = {}
    for net, column, following in (("D1", "first_output", "fast"), ("D2", "d2", "tail_pmos")):
        drains = link(net, right(index[column], "nmos"), right(index[column], "pmos"), pin=True)
        x = t.snap(gates[column].right + GAT_B + CNT_D)
        contact = wiring.poly_contact(net, x, middle, f"{net}'s gate contact beside its drains")
        wiring.pin(net, drains.left, contact.bottom, contact.right, contact.top)
        wiring.pin(net, contact.left, contact.bottom - M1_C1, contact.right, contact.top + M1_C1)
        pad = placement.pad(contact)
        wiring.line(net, pad.left, t.snap(middle - GAT_A1 / 2), gates[following].right,
                    t.snap(middle + GAT_A1 / 2), f"{net}'s poly line")
        outputs[net] = drains

    # Y: the tail's output drains
    outputs["Y"] = link("Y", right(index["tail_output"], "nmos"),
                        right(index["tail_output"], "pmos"), pin=True)

    # Access: each output's column widened over a Metal2 track, the whole column where that
    # keeps clear of the other nets, else from the middle track to the upper one
    for net in ("D1", "D2", "Y"):
        access(wiring, net, outputs[net])
    wiring.check()
    return cell


def draw_half(wiring, index, half, link):
    """A slow half's poly line from its long NMOS gate to its PMOS gate, its inner node's
    drains joined at its left side and wired on the upper track to a gate contact at the
    capacitor's left end, and a poly line from the capacitor to the output inverter's gate."""
    _, _, _, upper, _, _ = t.METAL1_TRACKS
    placement = wiring.placement
    nmos = placement.gates[index[f"{half.name}_nmos"]]
    pmos = placement.gates[index[f"{half.name}_pmos"]]
    capacitor = placement.gates[index[f"{half.name}_capacitor"]]
    output = placement.gates[index[f"{half.name}_output"]]
    wiring.line(half.input, pmos.left, nmos.top, pmos.right, pmos.bottom,
                f"the {half.input} poly line from the {half.name} half's NMOS to its PMOS")

    inner = link(half.inner, placement.left_of(index[f"{half.name}_nmos"], "nmos"),
                 placement.left_of(index[f"{half.name}_pmos"], "pmos"))
    contact = wiring.gate_contact(half.inner, index[f"{half.name}_capacitor"], upper,
                                  side="right")
    pad = placement.pad(contact)
    wiring.rect(half.inner, inner.left, t.snap(upper - CNT_A / 2), t.snap(contact.right + M1_C1),
                t.snap(upper + CNT_A / 2))

    # The line keeps Gat.d over the NMOS Activ between the capacitor and the output gate, and
    # starts under the pad where a short capacitor would leave a notch beside the pad's poly
    line = t.snap(t.NMOS_BOTTOM + max(half.capacitor_width, half.output_nmos_width) + GAT_D)
    start = t.snap(capacitor.right - LENGTH)
    if t.snap(start - pad.right) < GAT_B:
        start = pad.left
    wiring.line(half.inner, start, line, output.right, t.snap(line + GAT_A1),
                f"the {half.inner} poly line from the capacitor")
    if t.snap(line - capacitor.top) > 0:
        wiring.line(half.inner, start, capacitor.top, capacitor.right, line,
                    f"the {half.inner} capacitor's poly up to its line")


def access(wiring, net, drains):
    """Widen an output's drain column over the nearest Metal2 track that keeps M1.b from the
    other nets: over the column's whole height, or else from the middle track to the upper."""
    _, _, middle, upper, _, _ = t.METAL1_TRACKS
    cell = wiring.cell
    centre = (drains.left + drains.right) / 2
    spans = [(drains.bottom, drains.top),
             (t.snap(middle - VIA_END), t.snap(upper + VIA_END))]
    tracks = sorted(cell.metal2_tracks(), key=lambda track: abs(track - centre))
    for bottom, top in spans:
        for track in tracks:
            box = Box(t.snap(min(drains.left, track - VIA_SIDE)), bottom,
                      t.snap(max(drains.right, track + VIA_SIDE)), top)
            if box.left < t.METAL1_SIDE_MARGIN or box.right > cell.width - t.METAL1_SIDE_MARGIN:
                continue
            if wiring.clear(net, box):
                return wiring.pin(net, *box)
    raise ValueError(f"{cell.name}: no Metal2 track over {net}'s drains keeps M1.b from the other "
                     f"nets")
