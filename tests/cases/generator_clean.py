"""A generator drawing only with names and 0, 1, 2; the literal check must pass it."""

from feral import template as t
from feral.draw import RowCell
from feral.rules import INV_1_SITES, M1_A


def build():
    cell = RowCell("case_clean", INV_1_SITES)
    x0 = t.METAL1_SIDE_MARGIN
    cell.rect("Metal1", x0, 0, x0 + M1_A, t.ROW_HEIGHT / 2)
    cell.rect("Metal1", x0, t.ROW_HEIGHT / 2, x0 + 2 * M1_A, t.ROW_HEIGHT - 1.0 * t.RAIL_HALF)
    return cell
