# Routing tracks on FERAL's template (template.tcl, written by feral/platform.py).
# Metal1 runs along the rows on their 0.42 um grid and Metal2 over the middle of each site,
# both counted from the core's lower left corner, where the first row and site start.
source $::env(PLATFORM_DIR)/template.tcl

set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core_x [expr {double([$core xMin]) / $dbu}]
set core_y [expr {double([$core yMin]) / $dbu}]

proc feral_offset { origin offset pitch } {
  set value [expr {fmod($origin + $offset, $pitch)}]
  return [format %.3f $value]
}

set m1_y [feral_offset $core_y 0 $::feral::track_pitch]
set m2_x [feral_offset $core_x $::feral::metal2_offset $::feral::metal2_pitch]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $m2_x -x_pitch $::feral::metal2_pitch \
    -y_offset $m1_y -y_pitch $::feral::track_pitch
}
make_tracks TopMetal1
make_tracks TopMetal2
