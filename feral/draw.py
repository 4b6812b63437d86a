"""gdstk primitives on the FERAL row template.

A RowCell is one cell of the row: outline, rails, NWell and the PMOS-zone pSD
are drawn when it is made; generators add devices, contacts, wires and pins.
Every coordinate passes through template.snap, so shapes stay on the grid.
"""

from collections import namedtuple

import gdstk

from feral import template as t
from feral.rules import (
    CNT_A, CNT_D, GAT_C, GRID, LAYERS, SITE_WIDTH,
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
        return [t.snap(t.METAL2_OFFSET + index * t.METAL2_PITCH) for index in range(self.sites)]

