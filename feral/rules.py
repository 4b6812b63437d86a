"""Kit rule values and FERAL's own layout choices.

Every number a generator draws with comes from this file, by name. A Rule
carries the kit rule it is taken from (SG13G2 Layout Rules, Rev. 0.4, or the
deck's rule name) and whether the kit value is a minimum, a maximum or both.
A Choice is a value FERAL sets for itself; doc/template.md gives its reason.
tests/test_rules.py holds every Rule against the kit's rule-value table,
libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json.
"""


class Rule(float):
    """A kit rule value: rule name, sense (min, max or exact), section."""

    def __new__(cls, value, rule, sense, section, text):
        self = super().__new__(cls, value)
        self.rule = rule
        self.sense = sense
        self.section = section
        self.text = text
        return self

    @property
    def kit_key(self):
        return self.rule.replace(".", "_")


class Choice(float):
    """A value FERAL chooses; it must lie on the manufacturing grid."""

    def __new__(cls, value, text):
        self = super().__new__(cls, value)
        self.text = text
        return self


# Grid
GRID = Rule(0.005, "grid", "exact", "3.1", "manufacturing grid")

# NWell
NW_A = Rule(0.62, "NW.a", "min", "5.1", "NWell width")
NW_B = Rule(0.62, "NW.b", "min", "5.1", "NWell space or notch (same net)")
NW_C = Rule(0.31, "NW.c", "min", "5.1", "NWell enclosure of P+Activ")
NW_D = Rule(0.31, "NW.d", "min", "5.1", "NWell space to external N+Activ")
NW_E = Rule(0.24, "NW.e", "min", "5.1", "NWell enclosure of NWell tie")
NW_F = Rule(0.24, "NW.f", "min", "5.1", "NWell space to substrate tie")

# Activ
ACT_A = Rule(0.15, "Act.a", "min", "5.5", "Activ width")
ACT_B = Rule(0.21, "Act.b", "min", "5.5", "Activ space or notch")
ACT_C = Rule(0.23, "Act.c", "min", "5.5", "Activ drain/source extension")
ACT_D = Rule(0.122, "Act.d", "min", "5.5", "Activ area (um2)")

# GatPoly
GAT_A = Rule(0.13, "Gat.a", "min", "5.8", "GatPoly width")
GAT_A1 = Rule(0.13, "Gat.a1", "min", "5.8", "GatPoly width for 1.2 V NFET channel length")
GAT_A2 = Rule(0.13, "Gat.a2", "min", "5.8", "GatPoly width for 1.2 V PFET channel length")
GAT_B = Rule(0.18, "Gat.b", "min", "5.8", "GatPoly space or notch")
GAT_C = Rule(0.18, "Gat.c", "min", "5.8", "GatPoly extension over Activ (end cap)")
GAT_D = Rule(0.07, "Gat.d", "min", "5.8", "GatPoly space to Activ")
GAT_E = Rule(0.09, "Gat.e", "min", "5.8", "GatPoly area (um2)")

# pSD
PSD_A = Rule(0.31, "pSD.a", "min", "5.10", "pSD width")
PSD_B = Rule(0.31, "pSD.b", "min", "5.10", "pSD space or notch")
PSD_C = Rule(0.18, "pSD.c", "min", "5.10", "pSD enclosure of P+Activ in NWell")
PSD_C1 = Rule(0.03, "pSD.c1", "min", "5.10", "pSD enclosure of P+Activ in PWell")
PSD_D = Rule(0.18, "pSD.d", "min", "5.10", "pSD space to unrelated N+Activ in PWell")
PSD_D1 = Rule(0.03, "pSD.d1", "min", "5.10", "pSD space to N+Activ in NWell")
PSD_I = Rule(0.30, "pSD.i", "min", "5.10", "pSD enclosure of PFET gate")
PSD_J = Rule(0.30, "pSD.j", "min", "5.10", "pSD space to NFET gate")
PSD_K = Rule(0.25, "pSD.k", "min", "5.10", "pSD area (um2)")

# Cont
CNT_A = Rule(0.16, "Cnt.a", "exact", "5.14", "Cont width")
CNT_B = Rule(0.18, "Cnt.b", "min", "5.14", "Cont space")
CNT_C = Rule(0.07, "Cnt.c", "min", "5.14", "Activ enclosure of Cont")
CNT_D = Rule(0.07, "Cnt.d", "min", "5.14", "GatPoly enclosure of Cont")
CNT_E = Rule(0.14, "Cnt.e", "min", "5.14", "Cont on GatPoly space to Activ")
CNT_F = Rule(0.11, "Cnt.f", "min", "5.14", "Cont on Activ space to GatPoly")
CNT_G1 = Rule(0.09, "Cnt.g1", "min", "5.14", "pSD space to Cont on nSD-Activ")
CNT_G2 = Rule(0.09, "Cnt.g2", "min", "5.14", "pSD overlap of Cont on pSD-Activ")

# Metal1
M1_A = Rule(0.16, "M1.a", "min", "5.16", "Metal1 width")
M1_B = Rule(0.18, "M1.b", "min", "5.16", "Metal1 space or notch")
M1_C = Rule(0.0, "M1.c", "min", "5.16", "Metal1 enclosure of Cont")
M1_C1 = Rule(0.05, "M1.c1", "min", "5.16", "Metal1 endcap enclosure of Cont")
M1_D = Rule(0.09, "M1.d", "min", "5.16", "Metal1 area (um2)")
M1_E = Rule(0.22, "M1.e", "min", "5.16", "Metal1 space next to a line wider than 0.3 um")
M1_E_W = Rule(0.30, "M1.e_w", "exact", "5.16", "Metal1 width above which M1.e applies")
M1_E_CR = Rule(1.0, "M1.e_cr", "exact", "5.16",
               "parallel run of Metal1 lines above which M1.e applies")

# Via1 and Metal2
V1_A = Rule(0.19, "V1.a", "exact", "5.19", "Via1 width")
V1_B = Rule(0.22, "V1.b", "min", "5.19", "Via1 space")
V1_C = Rule(0.01, "V1.c", "min", "5.19", "Metal1 enclosure of Via1")
V1_C1 = Rule(0.05, "V1.c1", "min", "5.19", "Metal1 endcap enclosure of Via1")
MN_A = Rule(0.20, "Mn.a", "min", "5.17", "Metal(n) width")
MN_B = Rule(0.21, "Mn.b", "min", "5.17", "Metal(n) space or notch")
MN_C = Rule(0.005, "Mn.c", "min", "5.17", "Metal(n) enclosure of Via(n-1)")
MN_D = Rule(0.144, "Mn.d", "min", "5.17", "Metal(n) area (um2)")
# The rule table has no Mn_c1, so the deck's M2.c1 cites Vn.c1, which holds the same 0.05.
M2_C1 = Rule(0.05, "Vn.c1", "min", "5.20",
             "Metal2 endcap enclosure of Via1 (deck rule M2.c1), cited as Vn.c1, the Metal(n-1) "
             "endcap enclosure of Via(n), because the table has no Mn_c1")

# Latch-up ties
LU_A = Rule(20.0, "LU.a", "max", "7.2.2", "space from P+Activ in NWell to an NWell tie")
LU_B = Rule(20.0, "LU.b", "max", "7.2.2", "space from N+Activ in PWell to a substrate tie")

# FERAL's choices (doc/template.md)
TRACKS = Choice(7, "Metal1 track pitches in one row")
TRACK_PITCH = Choice(0.42, "Metal1 horizontal track pitch, the kit's technology LEF pitch")
SITE_WIDTH = Choice(0.48, "FeralSite width, the Metal2 vertical pitch")
RAIL_WIDTH = Choice(0.26, "VDD and VSS rail width on Metal1")
NMOS_WIDTH_MAX = Choice(0.70, "widest NMOS of one device row; sets the NWell edge")

# Cell widths in sites (doc/cells.md)
INV_1_SITES = Choice(3, "fe_inv_1: source, gate and drain contacts with Act.b to both sides")
TAP_SITES = Choice(2, "fe_tap: a tie with its pSD kept pSD.b/2 inside the outline")
FILL_SITES = (Choice(1, "fe_fill_1"), Choice(2, "fe_fill_2"), Choice(4, "fe_fill_4"))
CFGBIT_SITES = Choice(7, "fe_cfgbit: the bit, and its write stack beyond the write device's diffusion")
XPT_SITES = Choice(8, "fe_xpt: fe_cfgbit's seven sites and the pull-down stack under its own NMOS room and one more")

# Channel lengths beyond the minimum (doc/cells.md)
CFGBIT_FEEDBACK_LENGTH = Choice(0.63, "fe_cfgbit feedback PMOS: weak, and spans the NMOS row's lengths so Q's contacts line up")
CFGBIT_FEEDBACK_NMOS_LENGTH = Choice(0.30, "fe_cfgbit feedback NMOS: loses to the write device writing 1")
CFGBIT_OUTPUT_NMOS_LENGTH = Choice(0.40, "fe_cfgbit output NMOS: loses to the write stack writing 0")

# Device widths beyond a row's template (doc/cells.md)
XPT_PULLDOWN_WIDTH = Choice(0.50, "fe_xpt pull-down NMOS: the widest that lets Q's gate wire pass above it")

# fe_pterm and fe_pterm_nb device sizes (cells/fe_pterm.spice); the sizing study may change them
PTERM_PRECHARGE_WIDTH = Choice(0.50, "XMP1: precharges X1 while REQ is 0")
PTERM_FOOT_WIDTH = Choice(0.50, "XMN1: joins X1 to the crosspoint line F while REQ is 1")
PTERM_INVERSE_PMOS_WIDTH = Choice(0.30, "XMPR: pull-up of REQ's local inverse")
PTERM_INVERSE_NMOS_WIDTH = Choice(0.30, "XMNR: pull-down of REQ's local inverse")
PTERM_DISCHARGE_WIDTH = Choice(0.30, "XMN3: discharges F while REQ is 0")
PTERM_KEEPER_WIDTH = Choice(0.15, "XMP2: keeper of X1, weak so that one crosspoint wins")
PTERM_KEEPER_LENGTH = Choice(0.50, "XMP2: keeper of X1, long so that it stays weak")
PTERM_CAPACITOR_WIDTH = Choice(0.70, "XMC: MOS capacitor on X1, the widest NMOS of the row")
PTERM_CAPACITOR_LENGTH = Choice(2.00, "XMC: MOS capacitor on X1 against charge sharing with F")
PTERM_NAND_X1_PMOS_WIDTH = Choice(0.15, "XMPA: narrow, for the NAND's low switching point")
PTERM_NAND_D1_PMOS_WIDTH = Choice(0.30, "XMPB: narrow, for the NAND's low switching point")
PTERM_NAND_NMOS_WIDTH = Choice(0.70, "XMNA and XMNB: one width, as they share an uncontacted node")
PTERM_OUTPUT_PMOS_WIDTH = Choice(1.00, "XMPT: INV2's pull-up, which drives T into the OR plane")
PTERM_OUTPUT_NMOS_WIDTH = Choice(0.50, "XMNT: INV2's pull-down")
PTERM_BALANCE_PMOS_WIDTH = Choice(0.30, "XMQ1, XMQ2, XMQ4 and XMQ5: one width, as each pair shares "
                                        "an uncontacted node")
PTERM_BALANCE_NMOS_WIDTH = Choice(0.30, "XMQ3 and XMQ6: the balancing networks' pull-downs")

# fe_oterm device sizes (cells/fe_oterm.spice); the sizing of the slice may change them
OTERM_PRECHARGE_WIDTH = Choice(0.70, "XMP1: precharges L while REQ is 0")
OTERM_PRECHARGE_LENGTH = Choice(0.13, "XMP1: precharges L while REQ is 0")
OTERM_KEEPER_WIDTH = Choice(0.15, "XMP2: keeper of L, weak so that one crosspoint wins")
OTERM_KEEPER_LENGTH = Choice(0.50, "XMP2: keeper of L, long so that it stays weak")
OTERM_INVERSE_PMOS_WIDTH = Choice(0.50, "XMPR: its rise of REQN gates Y off in precharge")
OTERM_INVERSE_NMOS_WIDTH = Choice(0.30, "XMNR: pull-down of REQ's local inverse")
OTERM_INVERSE_LENGTH = Choice(0.13, "XMPR and XMNR: one length, as they share a gate")
OTERM_NOR_PMOS_WIDTH = Choice(1.00, "XMPN and XMPL: one width, as they share an uncontacted node")
OTERM_NOR_REQN_NMOS_WIDTH = Choice(0.50, "XMNN: pulls Y down while REQ is 0")
OTERM_NOR_L_NMOS_WIDTH = Choice(0.50, "XMNL: pulls Y down while L is 1")
OTERM_NOR_REQN_LENGTH = Choice(0.13, "XMPN and XMNN: one length, as they share a gate")
OTERM_NOR_L_LENGTH = Choice(0.13, "XMPL and XMNL: one length, as they share a gate")
# fe_dly device sizes (cells/fe_dly.spice), named by the node each device drives; the slice bench
# may change them
DELAY_FIRST_PMOS_WIDTH = Choice(0.70, "XMP1: the quick rise of FIRST in precharge")
DELAY_FIRST_NMOS_WIDTH = Choice(0.15, "XMN1: narrow, for the slow fall of FIRST that sets the D1 delay")
DELAY_FIRST_NMOS_LENGTH = Choice(1.20, "XMN1: long, for the slow fall of FIRST that sets the D1 delay")
DELAY_FIRST_CAPACITOR_WIDTH = Choice(0.70, "XMC1: MOS capacitor on FIRST, the widest NMOS of the row")
DELAY_FIRST_CAPACITOR_LENGTH = Choice(2.00, "XMC1: MOS capacitor on FIRST, which slows its fall")
DELAY_D1_PMOS_WIDTH = Choice(0.70, "XMP2: the first pair's output inverter, which drives D1")
DELAY_D1_NMOS_WIDTH = Choice(0.40, "XMN2: the first pair's output inverter, which drives D1")
DELAY_FAST_PMOS_WIDTH = Choice(0.50, "XMP3: the fast pair's first inverter, quick on D1's fall")
DELAY_FAST_NMOS_WIDTH = Choice(0.30, "XMN3: the fast pair's first inverter, quick on D1's rise")
DELAY_D2_PMOS_WIDTH = Choice(0.50, "XMP4: the fast pair's second inverter, which drives D2")
DELAY_D2_NMOS_WIDTH = Choice(0.30, "XMN4: the fast pair's second inverter, which drives D2")
DELAY_TAIL_PMOS_WIDTH = Choice(0.70, "XMP5: the quick rise of TAIL in precharge")
DELAY_TAIL_NMOS_WIDTH = Choice(0.15, "XMN5: narrow, for the slow fall of TAIL that sets the rest of "
                                     "the matched delay")
DELAY_TAIL_NMOS_LENGTH = Choice(1.00, "XMN5: long, for the slow fall of TAIL that sets the rest of "
                                      "the matched delay")
DELAY_TAIL_CAPACITOR_WIDTH = Choice(0.70, "XMC2: MOS capacitor on TAIL, the widest NMOS of the row")
DELAY_TAIL_CAPACITOR_LENGTH = Choice(2.00, "XMC2: MOS capacitor on TAIL, which slows its fall")
DELAY_Y_PMOS_WIDTH = Choice(0.70, "XMP6: the tail's output inverter, which drives Y")
DELAY_Y_NMOS_WIDTH = Choice(0.40, "XMN6: the tail's output inverter, which drives Y")

# Layer map: name -> (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def rules():
    """Every Rule of this module, by constant name."""
    return {name: value for name, value in globals().items() if isinstance(value, Rule)}


def choices():
    """Every Choice of this module, by constant name."""
    found = {}
    for name, value in globals().items():
        if isinstance(value, Choice):
            found[name] = value
        elif isinstance(value, tuple):
            for index, item in enumerate(value):
                if isinstance(item, Choice):
                    found[f"{name}[{index}]"] = item
    return found
