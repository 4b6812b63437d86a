# FERAL power grid: Metal1 followpins at the cells' rail width, joined by TopMetal1 straps
# that carry the block's VDD and VSS pins.
source $::env(PLATFORM_DIR)/template.tcl

# Straps: TM1.a and TM1.b are 1.64 um; a pair of straps every 20 um
set strap_width 1.80
set strap_spacing 1.80
set strap_pitch 20.0
set strap_offset 5.0

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $::feral::rail_width -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $strap_width -spacing $strap_spacing \
  -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
