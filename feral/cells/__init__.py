"""Cell generators by name."""

from feral.cells import cfgbit, dly, fill, inv, oterm, pterm, tap, xpt

GENERATORS = {
    "fe_inv_1": inv.build,
    "fe_tap": tap.build,
    "fe_cfgbit": cfgbit.build,
    "fe_xpt": xpt.build,
    "fe_pterm": pterm.build,
    "fe_pterm_nb": pterm.build_nb,
    "fe_oterm": oterm.build,
    "fe_dly": dly.build,
    **fill.GENERATORS,
}

CELLS = list(GENERATORS)
