"""Cell generators by name."""

from feral.cells import cfgbit, fill, inv, tap, xpt

GENERATORS = {
    "fe_inv_1": inv.build,
    "fe_tap": tap.build,
    "fe_cfgbit": cfgbit.build,
    "fe_xpt": xpt.build,
    **fill.GENERATORS,
}

CELLS = list(GENERATORS)
