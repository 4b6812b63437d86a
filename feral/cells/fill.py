"""fe_fill_1, fe_fill_2, fe_fill_4: rails, NWell and pSD only."""

from feral.draw import RowCell
from feral.rules import FILL_SITES


def builder(sites):
    def build():
        return RowCell(f"fe_fill_{int(sites)}", sites)
    return build


GENERATORS = {f"fe_fill_{int(sites)}": builder(sites) for sites in FILL_SITES}
