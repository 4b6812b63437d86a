# The routed test block

FERAL's cells count only when they route in a real block. make block places and routes a test
block of every row cell drawn so far with OpenROAD-flow-scripts (ORFS), on an ORFS platform of our
own, and signoff's routed check runs the kit's DRC and LVS on the result. Until the PLA
demonstrator exists (step 9 of the plan in architecture.md), this test block is the routed block,
and it grows with the library: every cell with input and output pins joins it, and taps and fill
come from the platform.

    make block        # build/block/6_final.odb and 6_final.gds, after make cells and make chars

## The platform

platform/feral holds the platform's own files. feral/platform.py assembles the platform in
build/platform/feral from them, from the kit and from what make cells and make chars just built.
ORFS runs from $FLOW_HOME with PLATFORM_DIR there, so nothing of $FLOW_HOME or the kit is copied
into the repository.

| file in build/platform/feral | from |
|---|---|
| config.mk, make_tracks.tcl, tapcell.tcl, pdn.tcl, fastroute.tcl, setRC.tcl | platform/feral |
| template.tcl | feral/platform.py, from feral/template.py |
| lef/sg13g2_tech.lef | the kit's technology LEF (libs.ref/sg13g2_stdcell/lef) |
| lef/feral.lef | build/lef/feral.lef, with the site FeralSite and every cell |
| lib/feral_{typ,slow,fast}_*.lib | build/lib, the three Liberty corners |
| gds/feral.gds | build/feral.gds |
| sg13g2.lyt, sg13g2.lyp, sg13g2.map | the kit's KLayout technology, with the map file's path made absolute |

The platform follows the row template of doc/template.md. The Tcl files read its values from
template.tcl, so no number of the template is written twice.

| item | setting |
|---|---|
| site | FeralSite, 0.48 x 2.94 um, rows flipped in turn so that neighbours share a rail |
| tracks | Metal1, Metal3 and Metal5 horizontal at 0.42 um from the core's bottom edge; Metal2 and Metal4 vertical at 0.48 um, 0.24 um from the core's left edge, over the middle of each site |
| power | Metal1 followpins at the cells' rail width, 0.26 um, joined by TopMetal1 straps 1.80 um wide, a VDD and VSS pair every 20 um, which carry the block's VDD and VSS pins |
| taps | fe_tap in OpenROAD's checkerboard with -distance 19.92 um, half the template's widest tap pitch of 39.84 um |
| fill | fe_fill_4, fe_fill_2 and fe_fill_1 only |
| routing | Metal2 to Metal5, pins on Metal2 and Metal3 |
| Liberty | the three corners, with the typical one used for placement and routing |

## The test block

feral/block.py writes the netlist, build/block/feral_test_block.v. It has 16 inputs a and 20
stages of 16 cells. The logic cells drawn so far take the places of each stage in turn, so today
every place holds an fe_inv_1. Every input pin of a stage reads an output of the stage before, each
output at least once and the rest drawn with seed 1, so that nets cross the block. The outputs that
nothing reads become the block's outputs y. ORFS reads the netlist through SYNTH_NETLIST_FILES, so
nothing is synthesised. block/config.mk sets the rest.

| setting | value |
|---|---|
| CORE_UTILIZATION | 60, at aspect ratio 1 with a 4 um core margin |
| PLACE_DENSITY | 0.70 |
| OR_SEED | 1 |
| constraints | block/test_block.sdc, a virtual clock of 10 ns on each path from a to y |
| repair | none: no tie, buffer or timing repair, and no gate is resized |

FERAL has no buffer cell yet (fe_buf_4 comes in step 7), and OpenROAD's resizer and clock tree
synthesis stop on a library without one. The block has no clock net and needs no repair, so
block/no_buffer.tcl, sourced before the resize and CTS steps, replaces the flow's repair_design
and clock_tree_synthesis with a note. The netlist is therefore placed and routed exactly as
written. When fe_buf_4 exists, that file goes.

## What make block checks

make block starts from an empty build/block each time, so that no earlier run's results can pass.

1. ORFS must exit 0. It stops on a failed step and on any net left unrouted.
2. `feral.block finish` reads the detailed router's report, 5_route_drc.rpt. It fails on any
   violation, on a missing report and on a line it does not understand, and only a clean report
   copies 6_final.odb and 6_final.gds into build/block, where signoff's [routed] entry reads them.
3. block/pin_access.py reads the routed database in OpenROAD and writes, for every signal pin of
   every placed cell, how many instances have no access point that the router chose
   (build/block/pin_access.txt).
4. `feral.pinaccess` counts the Metal2 access points of every pin from the LEF and prints every pin
   with fewer than two, together with every pin that OpenROAD left without access in some instance.
   Each printed pin needs a row brief:pinaccess:CELL.PIN in signoff/pending, or make block fails.
   make cells runs the same count without OpenROAD's opinion.

signoff's routed check then finds every row cell in the block as it is now drawn, and runs the
kit's KLayout DRC, the maximal rule set with the latch-up rules among it, and LVS of the block's
GDS with Magic and Netgen against the database's netlist.

## Pin access

An access point is a Via1 centred where a Metal2 track crosses an inner Metal1 track, with its
Metal1 enclosure inside the pin and its Metal2 landing at Mn.b from every other pin's landings
(architecture.md, Views of one cell). feral/pinaccess.py counts them from the LEF.

| cell | pin | access points | at (x, y), um | instances without access in OpenROAD's run |
|---|---|---|---|---|
| fe_inv_1 | A | 2 | (0.24, 1.26), (0.72, 1.26) | 0 of 320 |
| fe_inv_1 | Y | 4 | (1.20, 0.84), (1.20, 1.26), (1.20, 1.68), (1.20, 2.10) | 0 of 320 |

The points agree with those worked out from the shapes in doc/template.md. OpenROAD also uses
(1.20, 0.42) and (1.20, 2.52) on Y, because it lets a via's own Metal1 reach past the end of the
pin (by 0.005 um at the bottom and 0.04 um at the top), which our count does not.

## Results

These figures come from `.ci/run` on a clean clone of commit 613e511 with an empty HOME, under
`taskset -c 0,1` with JOBS=2, from its logs in build/block/orfs and from the signoff run it ended
with.

| figure | value |
|---|---|
| instances | 320 fe_inv_1, 17 fe_tap, 82 fe_fill_4, 49 fe_fill_2, 50 fe_fill_1 |
| die | 55.515 x 55.515 um |
| core | 15 rows of 98 sites, 47.04 x 44.10 um |
| utilisation | 65% of the core in fe_inv_1 after rounding to whole rows, 68% with the taps |
| detailed route | 0 violations (5 after the first iteration), 671 um of wire on Metal2 and Metal3, 707 vias |
| signoff routed | PASS, 7 of 7 items: every cell as drawn, DRC without violation, LVS with 640 devices matched |
| make block | 28 s of wall time with JOBS=2 on two CPUs, 0.94 core-minutes of its 10 |

The taps stand in a checkerboard. Each inner row holds one fe_tap, 19.68 um or 39.36 um from the
row's start in turn, and the bottom and top rows hold two each. A row whose tap is far from one end
relies on the tap of the row that shares its well, and the kit's latch-up rule LU.a passes in
signoff's run of the maximal deck. The deck has no check of LU.b, the substrate ties, which stand
at the same places.
