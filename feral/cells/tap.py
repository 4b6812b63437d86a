"""fe_tap: an NWell tie to VDD and a substrate tie to VSS, two sites wide.

The PMOS zone carries pSD only in a strip along the VDD edge, so the NWell tie
is N+ and the pSD of two rows never meets at a single corner above a tap. The
substrate tie and its pSD stay pSD.b/2 inside the outline: a flipped row, or a
tap beside this one, never sees their implant.
"""

from feral import template as t
from feral.draw import RowCell
from feral.rules import CNT_A, CNT_C, M1_C, M1_C1, PSD_C1, TAP_SITES


def build():
    cell = RowCell("fe_tap", TAP_SITES, upper_implant=False)
    left = t.TIE_ACTIV_MARGIN
    right = cell.width - t.TIE_ACTIV_MARGIN
    contact_left = (cell.width - CNT_A) / 2

    # Substrate tie: P+ in the PWell, to VSS
    bottom = t.TIE_ACTIV_MARGIN
    top = t.SUBSTRATE_TIE_TOP
    cell.diffusion(left, right, bottom, top)
    cell.rect("pSD", left - PSD_C1, bottom - PSD_C1, right + PSD_C1, top + PSD_C1)
    contacts = cell.contact_column(contact_left, bottom + CNT_C, top - CNT_C)
    box = cell.enclosed(contacts, M1_C)
    cell.rect("Metal1", box.left, 0, box.right, box.top + M1_C1)

    # NWell tie: N+ in the NWell, to VDD
    bottom = t.NWELL_TIE_BOTTOM
    top = t.NWELL_TIE_TOP
    cell.diffusion(left, right, bottom, top)
    contacts = cell.contact_column(contact_left, bottom + CNT_C, top - CNT_C)
    box = cell.enclosed(contacts, M1_C)
    cell.rect("Metal1", box.left, box.bottom - M1_C1, box.right, t.ROW_HEIGHT)
    cell.rect("pSD", 0, t.TAP_IMPLANT_STRIP, cell.width, t.ROW_HEIGHT)
    return cell
