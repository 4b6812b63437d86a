"""What the characteriser makes of each cell: output functions, a latch, or a kind without logic."""

from feral.char.logic import Latch, ThreeState

FUNCTIONS = {
    "fe_inv_1": {"Y": "!A"},
    "fe_pterm": {"T": "D1 & (!REQ | F)"},
    "fe_pterm_nb": {"T": "D1 & (!REQ | F)"},
    "fe_oterm": {"Y": "REQ & !L"},
    "fe_dly": {"D1": "A", "D2": "A", "Y": "A"},
}

# Inputs that reach no output, with the level each keeps in the arcs. Only the balancing network
# N2 reads fe_pterm's D2, and at 0 it lets N2 draw a static current wherever D1 is 1 and X1 is 0,
# which no arc's energy can take in. D2 follows D1 through fe_dly's fast pair, so 1 is its level
# once an evaluate has settled.
UNREAD = {
    "fe_pterm": {"D2": True},
}

# Q is the storage node: D charges it through the PMOS write device while WN is low.
# fe_xpt's bit is fe_cfgbit's, with Q and QN inside; its latch figures are taken with A at 1,
# where XMNB's gate, which Q drives, has its channel.
LATCHES = {
    "fe_cfgbit": Latch(enable="!WN", data_in="D", outputs={"Q": "IQ", "QN": "IQN"}, passed=("Q",)),
    "fe_xpt": Latch(enable="!WN", data_in="D", outputs={}, nodes={"Q": "IQ", "QN": "IQN"},
                    three_state={"PD": ThreeState(function="0", off="!(IQ & A)")},
                    held={"A": True}),
}

# Lines that a keeper inside the cell drives while a source moves them in the arcs. fe_oterm's
# keeper conducts into L whenever Y is 0: as L rises it feeds the source from the moment Y falls,
# and as L falls it adds to the charge until Y rises. The slower the ramp, the more of that
# current the source carries, and at the slowest slew, 2.5 ns, L's rise draws a charge of the
# wrong sign at typ. A kept line's capacitance and its ranges are therefore taken at the entry
# slew.
KEPT_LINES = {
    "fe_oterm": ("L",),
}

# Cells without logic appear with area and supply pins, as the kit's fill cells do.
PHYSICAL = {
    "fe_tap": {"dont_touch": "true", "dont_use": "true"},
    "fe_fill_1": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
    "fe_fill_2": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
    "fe_fill_4": {"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
}

# Time (ns) that an input's arcs wait for their output besides the window that the output's drive
# sets. fe_pterm's F charges X1 through the foot, which follows it a threshold below, until the
# NAND trips and the keeper takes over: 1.23 ns from F rising to T at the slow corner.
# fe_dly's A reaches Y through the whole matched delay, and every output carries the point's
# load: after extraction, at the slow corner with the fastest slew and 1 fF on each output, Y ends
# within 2% of VDD 3.6 ns after A starts, 2.5 ns past the window that Y's drive sets. The window
# waits longer, until the slowly falling TAIL has turned the output inverter's NMOS off: at 4 ns
# that inverter still draws 1.2 uA, which the window's tail would count as leakage, 5 fJ off the
# edge's energy, and at 6 ns the supply draws 4 nA against a leakage of 0.8 nA.
SETTLE_NS = {
    ("fe_pterm", "F"): 2.0,
    ("fe_pterm_nb", "F"): 2.0,
    ("fe_dly", "A"): 5.0,
}
