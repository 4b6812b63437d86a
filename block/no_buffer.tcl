# FERAL has no buffer cell yet (fe_buf_4 comes in step 7 of the plan), and the resizer and
# clock tree synthesis stop on a library without one (RSZ-0022, RSZ-0110). The test block has
# no clock net and needs no repair, so replace both steps with a note and place the netlist
# as written. Sourced before the resize and CTS steps.
proc repair_design_helper { } {
  puts "feral: no buffer cell in the library, repair_design skipped"
}

proc clock_tree_synthesis { args } {
  puts "feral: no buffer cell in the library and no clock net, clock_tree_synthesis skipped"
}
