# fe_tap along every row. tapcell places a checkerboard: taps 2 x -distance apart in each row,
# with the next row's taps offset by -distance, so every cell has a tie of each well within
# about -distance. -distance is half the template's widest tap pitch (doc/template.md, Taps).
source $::env(PLATFORM_DIR)/template.tcl

cut_rows
tapcell -tapcell_master fe_tap -distance [expr {$::feral::tap_pitch / 2.0}]
