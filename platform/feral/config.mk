# ORFS platform of the FERAL cells on IHP SG13G2.
# make block assembles it in build/platform/feral (feral/platform.py): these files, the kit's
# technology LEF and KLayout technology, and FERAL's LEF, Liberty and GDS as built.

export PROCESS = 130

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/feral.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/feral_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/feral_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/feral_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(PLATFORM_DIR)/gds/feral.gds

# Floorplan
export PLACE_SITE = FeralSite
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

# Fill: the fill cells only
export FILL_CELLS = fe_fill_4 fe_fill_2 fe_fill_1

# Route
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# GDS
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# Supplies
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1

# Physical cells only: taps and fill are placed by their own steps
export DONT_USE_CELLS = fe_tap fe_fill_1 fe_fill_2 fe_fill_4
