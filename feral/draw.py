"""gdstk primitives on the FERAL row template.

A RowCell is one cell of the row: outline, rails, NWell and the PMOS-zone pSD
are drawn when it is made; generators add devices, contacts, wires and pins.
Every coordinate passes through template.snap, so shapes stay on the grid.
"""

import math
from collections import namedtuple
from dataclasses import dataclass, field

import gdstk

from feral import template as t
from feral.rules import (
    ACT_A, ACT_B, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, CNT_F, GAT_A1, GAT_A2, GAT_B, GAT_C, GAT_D,
    GRID, LAYERS, M1_B, M1_C1, NMOS_WIDTH_MAX, SITE_WIDTH,
)


Box = namedtuple("Box", "left bottom right top")


def layer(name):
    return LAYERS[name]


class RowCell:
    """A cell on the FERAL row: width in sites, rails, wells and implant."""

    def __init__(self, name, sites, *, upper_implant=True):
        self.name = name
        self.sites = int(sites)
        self.width = t.snap(sites * SITE_WIDTH)
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.rect("prBoundary", 0, 0, self.width, t.ROW_HEIGHT)
        self.rect("NWell", -t.NWELL_OVERHANG, t.NWELL_Y,
                  self.width + t.NWELL_OVERHANG, t.NWELL_TOP)
        if upper_implant:
            self.rect("pSD", 0, t.PSD_Y, self.width, t.ROW_HEIGHT)
        self.pin("VSS", 0, -t.RAIL_HALF, self.width, t.RAIL_HALF)
        self.pin("VDD", 0, t.ROW_HEIGHT - t.RAIL_HALF, self.width,
                 t.ROW_HEIGHT + t.RAIL_HALF)

    # Shapes
    def rect(self, name, x0, y0, x1, y1):
        gds_layer, datatype = layer(name)
        x0, x1 = sorted((t.snap(x0), t.snap(x1)))
        y0, y1 = sorted((t.snap(y0), t.snap(y1)))
        if x0 == x1 or y0 == y1:
            raise ValueError(f"{self.name}: empty {name} rectangle at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=gds_layer,
                                      datatype=datatype))
        return Box(x0, y0, x1, y1)

    def label(self, name, text, x, y):
        gds_layer, datatype = layer(name)
        self.cell.add(gdstk.Label(text, (t.snap(x), t.snap(y)), layer=gds_layer,
                                  texttype=datatype))

    def pin(self, net, x0, y0, x1, y1):
        """Metal1 shape of a port, its pin shape and its label."""
        box = self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1.pin", *box)
        self.label("Metal1.text", net, (box.left + box.right) / 2,
                   (box.bottom + box.top) / 2)
        self.pins.append((net, box))
        return box

    # Contacts
    def contact_column(self, x0, y0, y1):
        """As many Cont squares as fit between y0 and y1, left edge at x0, centred."""
        room = round((y1 - y0 + t.CONTACT_PITCH - CNT_A) / GRID)
        count = room // round(t.CONTACT_PITCH / GRID)
        if count < 1:
            raise ValueError(f"{self.name}: no Cont fits between y {y0} and {y1}")
        span = (count - 1) * t.CONTACT_PITCH + CNT_A
        start = t.snap_down(y0 + (y1 - y0 - span) / 2)
        boxes = []
        for index in range(count):
            bottom = start + index * t.CONTACT_PITCH
            boxes.append(self.rect("Cont", x0, bottom, x0 + CNT_A, bottom + CNT_A))
        return boxes

    def poly_contact(self, x0, y_centre):
        """Cont on a GatPoly pad; returns the pad."""
        y0 = t.snap(y_centre - CNT_A / 2)
        self.rect("Cont", x0, y0, x0 + CNT_A, y0 + CNT_A)
        return self.rect("GatPoly", x0 - CNT_D, y0 - CNT_D, x0 + CNT_A + CNT_D,
                         y0 + CNT_A + CNT_D)

    # Devices
    def diffusion(self, x0, x1, y0, y1):
        """Activ of one device row."""
        return self.rect("Activ", x0, y0, x1, y1)

    def gate(self, x0, length, y_bottom, y_top):
        """Vertical GatPoly crossing Activ from y_bottom to y_top with end caps."""
        return self.rect("GatPoly", x0, y_bottom - GAT_C, x0 + length, y_top + GAT_C)

    @staticmethod
    def enclosed(contacts, enclosure):
        """Bounding box of contacts grown by enclosure."""
        return Box(min(box.left for box in contacts) - enclosure,
                   min(box.bottom for box in contacts) - enclosure,
                   max(box.right for box in contacts) + enclosure,
                   max(box.top for box in contacts) + enclosure)

    def metal2_tracks(self):
        """x of the Metal2 tracks over this cell."""
        return t.metal2_tracks(t.snap(self.sites * t.SITE_WIDTH))



# Gate columns
#
# A cell of several devices is a list of gate columns on one NMOS and one PMOS row of
# diffusion. A column has one gate net and length and a device in either row or both; a
# column with devices in both rows is one poly line across the well gap. Each row places
# its own devices left to right, and a column in both rows waits for the later one.

ROWS = ("nmos", "pmos")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
PLACES = ("left", "right", "both")


@dataclass(frozen=True)
class Contact:
    """A contacted diffusion node: its net, the band its contacts keep to, which gate its
    contact column sits next to when the node is longer than it needs to be, and room (gap)
    kept between that gate and the column beyond the least spacing."""

    net: str
    low: float = None
    high: float = None
    place: str = "left"
    gap: float = 0


@dataclass(frozen=True)
class Shared:
    """An uncontacted node between two gates of equal width, gap longer than Gat.b."""

    gap: float = 0


@dataclass(frozen=True)
class Break:
    """The contacted end of one strip and the contacted start of the next."""

    end: Contact
    start: Contact


SHARED = Shared()


@dataclass(frozen=True)
class Column:
    """One gate: net, length, device width in each row (None for no device), the node to
    its left in each row, and an optional x for its left edge (at) or a least one."""

    gate: str
    length: float
    nmos: float = None
    pmos: float = None
    nmos_left: object = None
    pmos_left: object = None
    at: float = None
    at_least: float = None

    def width(self, row):
        return self.nmos if row == "nmos" else self.pmos

    def left(self, row):
        return _node_spec(self.nmos_left if row == "nmos" else self.pmos_left)


def _node_spec(spec):
    if isinstance(spec, str):
        return Contact(spec)
    if isinstance(spec, Break):
        return Break(_node_spec(spec.end), _node_spec(spec.start))
    return spec


def device_extent(row, width):
    """Bottom and top of a device's Activ: NMOS from the row's foot, PMOS down from its top."""
    if row == "nmos":
        limit = NMOS_WIDTH_MAX
        extent = (t.NMOS_BOTTOM, t.snap(t.NMOS_BOTTOM + width))
    else:
        limit = t.PMOS_WIDTH_MAX
        extent = (t.snap(t.PMOS_TOP - width), t.PMOS_TOP)
    if t.snap(width - limit) > 0:
        raise ValueError(f"a {row} device {width} um wide is wider than the row's {limit} um")
    if t.snap(width - ACT_A) < 0:
        raise ValueError(f"a {row} device {width} um wide is narrower than Act.a ({ACT_A} um)")
    return extent


def _union(*extents):
    extents = [extent for extent in extents if extent is not None]
    return (min(low for low, _ in extents), max(high for _, high in extents))


def _inside(inner, outer):
    return inner[0] >= outer[0] and inner[1] <= outer[1]


@dataclass
class Device:
    column: int
    row: str
    gate: str
    left: float
    right: float
    extent: tuple


@dataclass
class Node:
    """A diffusion node as placed: its net, its contacts and its Activ."""

    row: str
    net: str
    contacts: list = field(default_factory=list)
    activ: list = field(default_factory=list)

    @property
    def column(self):
        """Bounding box of the contacts."""
        return RowCell.enclosed(self.contacts, 0)


class RowPlan:
    """One row's devices and nodes while the columns are placed."""

    def __init__(self, row):
        self.row = row
        self.margin = t.ACTIV_SIDE_MARGIN if row == "nmos" else t.PMOS_SIDE_MARGIN
        self.devices = []
        self.nodes = []
        self.left_nodes = {}
        self.right_nodes = {}
        self.pending = None

    # Contact band and gate spacing
    def band(self, spec, extent):
        """Bottom and top of the contact column of a node whose devices span extent."""
        low = t.snap(extent[0] + CNT_C)
        high = t.snap(extent[1] - CNT_C)
        if spec.net != RAILS[self.row]:
            rail_clear = t.RAIL_HALF + M1_B + M1_C1
            if self.row == "nmos":
                low = max(low, t.snap(rail_clear))
            else:
                high = min(high, t.snap(t.ROW_HEIGHT - rail_clear))
        if spec.low is not None:
            low = max(low, t.snap(spec.low))
        if spec.high is not None:
            high = min(high, t.snap(spec.high))
        if t.snap(high - low) < CNT_A:
            # Too narrow a device: one contact on the rail side, its Activ widened around it
            if self.row == "nmos":
                high = t.snap(low + CNT_A)
            else:
                low = t.snap(high - CNT_A)
        if spec.low is not None and low < t.snap(spec.low) or \
                spec.high is not None and high > t.snap(spec.high):
            raise ValueError(f"no {self.row} contact of {spec.net} fits between y {spec.low} "
                             f"and {spec.high}")
        return (low, high)

    @staticmethod
    def spacing(band, other, extent):
        """Contact to gate: Cnt.f, or Cnt.c + Gat.d beside a node whose Activ is taller."""
        enclosure = (t.snap(band[0] - CNT_C), t.snap(band[1] + CNT_C))
        if _inside(_union(enclosure, other), extent):
            return CNT_F
        return t.snap(max(CNT_F, CNT_C + GAT_D))

    # Placement
    def earliest(self, column, spec, extent):
        """The least x of a gate's left edge, and the rule that sets it."""
        previous = self.devices[-1] if self.devices else None
        if previous is None:
            if not isinstance(spec, Contact):
                raise ValueError(f"the first {self.row} device, gate {column.gate}, needs a "
                                 f"contacted node to its left")
            band = self.band(spec, extent)
            return t.snap(self.margin + CNT_C + CNT_A + self.spacing(band, None, extent)
                          + spec.gap), "the side margin"
        if isinstance(spec, Shared):
            if previous.extent != extent:
                raise ValueError(f"{self.row} gates {previous.gate} and {column.gate} share an "
                                 f"uncontacted node but are {previous.extent} and {extent} wide")
            return t.snap(previous.right + GAT_B + spec.gap), "Gat.b"
        if isinstance(spec, Break):
            end = self.band(spec.end, previous.extent)
            end_right = t.snap(previous.right + self.spacing(end, None, previous.extent)
                               + spec.end.gap + CNT_A + CNT_C)
            start = self.band(spec.start, extent)
            return t.snap(end_right + ACT_B + CNT_C + CNT_A + self.spacing(start, None, extent)
                          + spec.start.gap), "Act.b"
        if not isinstance(spec, Contact):
            raise ValueError(f"{self.row} gate {column.gate} has no node to its left")
        band = self.band(spec, _union(previous.extent, extent))
        return t.snap(previous.right + self.spacing(band, extent, previous.extent) + CNT_A
                      + self.spacing(band, previous.extent, extent) + spec.gap), "Cnt.f"

    def add(self, index, column, spec, extent, x):
        previous = self.devices[-1] if self.devices else None
        device = Device(index, self.row, column.gate, x, t.snap(x + column.length), extent)
        if previous is None:
            node = self.start_node(spec, device)
        elif isinstance(spec, Shared):
            node = Node(self.row, None)
            node.activ.append(Box(previous.right, extent[0], x, extent[1]))
        elif isinstance(spec, Break):
            self.right_nodes[previous.column] = self.end_node(spec.end, previous)
            node = self.start_node(spec.start, device)
        else:
            node = self.middle_node(spec, previous, device)
        self.nodes.append(node)
        self.left_nodes[index] = node
        if previous is not None and previous.column not in self.right_nodes:
            self.right_nodes[previous.column] = node
        self.devices.append(device)

    def contact_at(self, node, x, band):
        node.contacts += [Box(x, bottom, t.snap(x + CNT_A), top)
                          for bottom, top in _stack(band)]
        node.activ.append(Box(t.snap(x - CNT_C), t.snap(band[0] - CNT_C),
                              t.snap(x + CNT_A + CNT_C), t.snap(band[1] + CNT_C)))

    def start_node(self, spec, device):
        band = self.band(spec, device.extent)
        node = Node(self.row, spec.net)
        x = t.snap(device.left - self.spacing(band, None, device.extent) - spec.gap - CNT_A)
        self.contact_at(node, x, band)
        node.activ.append(Box(t.snap(x - CNT_C), device.extent[0], device.left, device.extent[1]))
        return node

    def end_node(self, spec, device):
        band = self.band(spec, device.extent)
        node = Node(self.row, spec.net)
        x = t.snap(device.right + self.spacing(band, None, device.extent) + spec.gap)
        self.contact_at(node, x, band)
        node.activ.append(Box(device.right, device.extent[0], t.snap(x + CNT_A + CNT_C),
                              device.extent[1]))
        self.nodes.append(node)
        return node

    def middle_node(self, spec, previous, device):
        if spec.place not in PLACES:
            raise ValueError(f"{spec.net}: contact place '{spec.place}' is not one of {PLACES}")
        band = self.band(spec, _union(previous.extent, device.extent))
        node = Node(self.row, spec.net)
        left = t.snap(previous.right + self.spacing(band, device.extent, previous.extent)
                      + spec.gap)
        right = t.snap(device.left - self.spacing(band, previous.extent, device.extent)
                       - spec.gap - CNT_A)
        room = t.snap(right - left - CNT_A) >= CNT_B
        xs = {"left": [left], "right": [right], "both": [left, right] if room else [left]}
        for x in xs[spec.place]:
            self.contact_at(node, x, band)
        first, last = min(xs[spec.place]), max(xs[spec.place])
        node.activ.append(Box(previous.right, previous.extent[0], t.snap(last + CNT_A + CNT_C),
                              previous.extent[1]))
        node.activ.append(Box(t.snap(first - CNT_C), device.extent[0], device.left,
                              device.extent[1]))
        if room and spec.place == "both":
            narrow = _intersection(previous.extent, device.extent)
            node.activ.append(Box(first, narrow[0], last, narrow[1]))
        return node

    def finish(self, spec):
        if not self.devices:
            return self.margin
        spec = _node_spec(spec)
        if not isinstance(spec, Contact):
            raise ValueError(f"the {self.row} row must end in a contacted node")
        last = self.devices[-1]
        self.right_nodes[last.column] = self.end_node(spec, last)
        return t.snap(max(box.right for node in self.nodes for box in node.activ) + self.margin)


def _intersection(first, second):
    return (max(first[0], second[0]), min(first[1], second[1]))


def _stack(band):
    """(bottom, top) of as many Cont as fit in band, centred."""
    pitch = t.CONTACT_PITCH
    count = int(round((band[1] - band[0] + pitch - CNT_A) / GRID)) // int(round(pitch / GRID))
    span = (count - 1) * pitch + CNT_A
    start = t.snap_down(band[0] + (band[1] - band[0] - span) / 2)
    return [(t.snap(start + index * pitch), t.snap(start + index * pitch + CNT_A))
            for index in range(count)]


class Placement:
    """Gate columns placed on the two rows; draw() adds them to a RowCell."""

    def __init__(self, columns, nmos_right=None, pmos_right=None):
        self.columns = list(columns)
        self.rows = {row: RowPlan(row) for row in ROWS}
        self.gates = []
        for index, column in enumerate(self.columns):
            self.gates.append(self.place(index, column))
        self.ends = {"nmos": self.rows["nmos"].finish(nmos_right),
                     "pmos": self.rows["pmos"].finish(pmos_right)}

    def place(self, index, column):
        rows = [row for row in ROWS if column.width(row) is not None]
        if not rows:
            raise ValueError(f"gate {column.gate} has a device in neither row")
        if column.length < (GAT_A1 if rows == ["nmos"] else GAT_A2):
            raise ValueError(f"gate {column.gate} is {column.length} um long, below Gat.a1 and "
                             f"Gat.a2")
        needs = []
        extents = {}
        for row in rows:
            extents[row] = device_extent(row, column.width(row))
            x, rule = self.rows[row].earliest(column, column.left(row), extents[row])
            needs.append((x, rule, row))
        x, rule, row = max(needs)
        if column.at is not None:
            if t.snap(column.at - x) < 0:
                raise ValueError(f"gate {column.gate} at x = {column.at} um is closer than "
                                 f"{rule} allows in the {row} row; its left edge needs "
                                 f"x >= {x} um")
            x = t.snap(column.at)
        if column.at_least is not None:
            x = max(x, t.snap_up(column.at_least))
        for row in rows:
            self.rows[row].add(index, column, column.left(row), extents[row], x)
        bottom = extents["nmos"][0] if "nmos" in rows else extents["pmos"][0]
        top = extents["pmos"][1] if "pmos" in rows else extents["nmos"][1]
        return Box(x, t.snap(bottom - GAT_C), t.snap(x + column.length), t.snap(top + GAT_C))

    @property
    def width(self):
        """The least cell width that holds both rows with their side margins."""
        return max(self.ends.values())

    def sites(self):
        return -(-round(self.width / GRID) // round(SITE_WIDTH / GRID))

    def left_of(self, index, row):
        return self.rows[row].left_nodes[index]

    def right_of(self, index, row):
        return self.rows[row].right_nodes[index]

    def nodes(self, row, net):
        return [node for node in self.rows[row].nodes if node.net == net]

    def activ(self):
        return [box for plan in self.rows.values() for node in plan.nodes for box in node.activ] + \
            [Box(device.left, device.extent[0], device.right, device.extent[1])
             for plan in self.rows.values() for device in plan.devices]

    def draw(self, cell):
        if t.snap(self.width - cell.width) > 0:
            raise ValueError(f"{cell.name}: the devices need {self.width} um, more than the "
                             f"cell's {cell.width} um")
        for box in self.activ():
            cell.rect("Activ", *box)
        for box in self.gates:
            cell.rect("GatPoly", *box)
        for plan in self.rows.values():
            for node in plan.nodes:
                for box in node.contacts:
                    cell.rect("Cont", *box)
                if node.net != RAILS[plan.row]:
                    continue
                for x in sorted({box.left for box in node.contacts}):
                    column = RowCell.enclosed([box for box in node.contacts if box.left == x], 0)
                    if plan.row == "nmos":
                        cell.rect("Metal1", column.left, 0, column.right, column.top + M1_C1)
                    else:
                        cell.rect("Metal1", column.left, column.bottom - M1_C1, column.right,
                                  t.ROW_HEIGHT)
        self.cell = cell
        return cell

    def gate_contact(self, cell, index, y, side="centre"):
        """A Cont on a GatPoly pad centred at y beside or on gate index, joined to the gate."""
        gate = self.gates[index]
        pad_width = t.snap(CNT_A + 2 * CNT_D)
        lefts = {"centre": t.snap((gate.left + gate.right - pad_width) / 2),
                 "left": t.snap(gate.right - pad_width), "right": gate.left}
        if side not in lefts:
            raise ValueError(f"pad side '{side}' is not one of {sorted(lefts)}")
        contact = self.poly_contact(cell, t.snap(lefts[side] + CNT_D), y,
                                    f"the contact of gate {self.columns[index].gate}")
        pad = self.pad(contact)
        # Join the pad over the width the two share, so a long gate keeps its poly to itself
        left, right = max(gate.left, pad.left), min(gate.right, pad.right)
        cell.rect("GatPoly", left, min(gate.bottom, pad.bottom), right, max(gate.top, pad.top))
        return contact

    def poly_contact(self, cell, x, y, what="a poly contact"):
        """A Cont on a GatPoly pad, left edge x, centred at y, clear of this placement's Activ."""
        cell.poly_contact(x, y)
        contact = Box(t.snap(x), t.snap(y - CNT_A / 2), t.snap(x + CNT_A), t.snap(y + CNT_A / 2))
        pad = self.pad(contact)
        for box in self.activ():
            if distance(pad, box) < GAT_D or distance(contact, box) < CNT_E:
                raise ValueError(f"{cell.name}: {what} at y = {t.snap(y)} um comes within Gat.d or "
                                 f"Cnt.e of Activ at ({box.left}, {box.bottom})")
        return contact

    @staticmethod
    def pad(contact):
        """The GatPoly pad around a poly contact."""
        return Box(t.snap(contact.left - CNT_D), t.snap(contact.bottom - CNT_D),
                   t.snap(contact.right + CNT_D), t.snap(contact.top + CNT_D))


def distance(first, second):
    """Distance between two boxes, corner to corner; 0 where they touch or overlap."""
    for box in (first, second):
        if box.left > box.right or box.bottom > box.top:
            raise ValueError(f"box ({box.left}, {box.bottom}) to ({box.right}, {box.top}) is "
                             f"inside out")
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return t.snap(math.hypot(dx, dy))
