"""A generator that draws with a bare number; the literal check must catch it."""

from feral.draw import RowCell
from feral.rules import INV_1_SITES


def build():
    cell = RowCell("case_literal", INV_1_SITES)
    x0 = 0.42
    cell.rect("Metal1", x0, 0, 2 * x0, 1)
    return cell
