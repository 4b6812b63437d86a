"""Cell generators by name."""

from feral.cells import fill, inv, tap

GENERATORS = {
    "fe_inv_1": inv.build,
    "fe_tap": tap.build,
    **fill.GENERATORS,
}

CELLS = list(GENERATORS)
