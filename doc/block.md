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
fe_inv_1, fe_cfgbit, fe_xpt, fe_pterm and fe_pterm_nb take turns, 64 of each. fe_pterm's F reads a
net as any input does, so in this block an output of the stage before drives it. Every input pin of a stage
reads an output of the stage before, each output at least once and the rest drawn with seed 1, so that nets cross the block. The outputs that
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
3. block/antenna.py reads the routed database in OpenROAD and runs check_antennas -verbose on every
   net. Its report, build/block/antenna.rpt, gives the gate area of each signal net from the LEF,
   then the checker's ratios for every gate pin and layer, then the checker's count of violating
   nets. `feral.block antennas` reads it. It fails on any ratio over its limit, whether or not the
   checker flagged it, on a count that disagrees with the ratios, on a missing or cut-short report
   and on a line it does not understand. It also fails when no net has a gate area, because the
   check then weighs nothing, and when the checker weighed no gate on a net that has one.
4. The kit's run_drc.py --antenna_only runs the kit's antenna deck on 6_final.gds, with one thread,
   in build/block/antenna. `feral.block antenna-deck` reads its result database and fails on any
   item, on a missing or garbled database, on the result of another cell and on a database without
   any one of the deck's 31 rules. make block also fails when the kit's script exits non-zero, and
   when either antenna check runs longer than 600 s.
5. block/pin_access.py reads the routed database in OpenROAD and writes, for every signal pin of
   every placed cell, how many instances have no access point that the router chose
   (build/block/pin_access.txt).
6. `feral.pinaccess` counts the Metal2 access points of every pin from the LEF and prints every pin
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
| fe_inv_1 | A | 2 | (0.24, 1.26), (0.72, 1.26) | 0 of 64 |
| fe_inv_1 | Y | 4 | (1.20, 0.84), (1.20, 1.26), (1.20, 1.68), (1.20, 2.10) | 0 of 64 |
| fe_cfgbit | D | 2 | (2.64, 1.68), (2.64, 2.10) | 0 of 46 |
| fe_cfgbit | WN | 2 | (2.64, 0.42), (2.64, 0.84) | 0 of 46 |
| fe_cfgbit | Q | 3 | (0.72, 1.26), (1.20, 1.26), (1.68, 1.26) | 0 of 46 |
| fe_cfgbit | QN | 4 | (0.24, 0.84), (0.24, 1.26), (0.24, 1.68), (0.24, 2.10) | 0 of 46 |
| fe_xpt | A | 2 | (3.60, 1.26), (3.60, 1.68) | 0 of 46 |
| fe_xpt | D | 2 | (2.64, 1.68), (2.64, 2.10) | 0 of 46 |
| fe_xpt | WN | 2 | (3.12, 0.84), (3.12, 1.26) | 0 of 46 |
| fe_xpt | PD | 2 | (2.64, 0.42), (2.64, 0.84) | 0 of 46 |
| fe_pterm | REQ | 2 | (1.20, 1.68), (1.68, 1.68) | 0 of 64 |
| fe_pterm | D1 | 3 | (6.96, 1.26), (7.44, 1.26), (7.92, 1.26) | 0 of 64 |
| fe_pterm | D2 | 3 | (6.48, 2.10), (6.48, 2.52), (6.96, 2.10) | 0 of 64 |
| fe_pterm | F | 2 | (1.68, 0.42), (1.68, 0.84) | 0 of 64 |
| fe_pterm | T | 4 | (9.84, 0.84), (9.84, 1.26), (9.84, 1.68), (9.84, 2.10) | 0 of 64 |
| fe_pterm_nb | REQ | 2 | (1.20, 1.68), (1.68, 1.68) | 0 of 64 |
| fe_pterm_nb | D1 | 2 | (5.04, 1.26), (5.52, 1.26) | 0 of 64 |
| fe_pterm_nb | F | 2 | (1.68, 0.42), (1.68, 0.84) | 0 of 64 |
| fe_pterm_nb | T | 4 | (7.44, 0.84), (7.44, 1.26), (7.44, 1.68), (7.44, 2.10) | 0 of 64 |

The last column comes from make block on commit d844d97, with 64 instances of each logic cell,
and for fe_cfgbit and fe_xpt from make block on the tree of commit 3dc94b0, with 46 of each.
The points agree with those worked out from the shapes in doc/template.md and doc/cells.md. OpenROAD also uses
(1.20, 0.42) and (1.20, 2.52) on Y, because it lets a via's own Metal1 reach past the end of the
pin (by 0.005 um at the bottom and 0.04 um at the top), which our count does not.

Our count takes a point on the Metal1 tracks next to the rails, at y = 0.42 and 2.52, as any
other. Under a TopMetal1 strap the power grid's stacked vias leave no room for such a point's
Metal2 landing, so there a pin keeps only its other points. fe_cfgbit's WN and fe_xpt's PD keep
one (doc/cells.md, fe_xpt).

## Antennas

While a wire is etched it collects charge, and if it reaches a gate and no diffusion, the charge
can break the gate oxide. The kit therefore limits the ratio of the metal on a net to the gate area
it reaches. We check the routed block twice. OpenROAD's checker takes its limits from the kit's
technology LEF and its gate and diffusion areas from FERAL's LEF, where fe_inv_1's A has a gate
area of 0.2275 um^2 (0.13 um x (0.70 + 1.05) um) and its Y a diffusion area of 0.595 um^2
(doc/cells.md gives fe_cfgbit's and fe_xpt's). The checker weighs the gates behind input pins only, since an
output's own drain protects the gates behind it, and block/antenna.py sums a net's gate area the
same way. The kit's
KLayout deck measures the drawn shapes of the GDS instead, so a wrong area in our LEF cannot hide a
violation from both.

| limit | OpenROAD, from the kit's technology LEF | kit deck |
|---|---|---|
| metal from Metal1 up, over gate area, on a net without diffusion | 200 | Ant.b, 200 |
| the same on a net with diffusion | rises with the diffusion area, 11900 on a net that one fe_inv_1 drives | Ant.e, 20000 |
| via area over gate area | 20 on each via layer | Ant.d, 20 for the vias together |

A net's limit in OpenROAD rises with the diffusion that the wires etched so far already reach.
Where a gate's piece of Metal2 meets its driver only through Metal3, that Metal2 is held to 200,
as are the block's inputs a, which have no driver inside the block.

To see both checks fail on a true violation, tests/test_block.py joins the input of one fe_inv_1
to a Metal2 wire 0.20 um wide and 600 um long, 2.6 times the limit of 200. OpenROAD reads it as a
DEF (tests/cases/antenna_inv_long_metal2.def) with the kit's technology LEF and FERAL's LEF, and the
deck reads the same wire drawn in a GDS. Both fail on Metal2, with the ratio that a hand
calculation gives.

| check | ratio on Metal2 | by hand |
|---|---|---|
| OpenROAD, cumulative area | 527.73 | 0.20 x 600.2 / 0.2275 = 527.65, the via's landing adding the rest |
| kit deck, Metal2 alone in each of its two Ant.b_Metal2 items, one for each gate | 527.47 | 0.20 x 600 / 0.2275 = 527.47 |

The DEF wire reaches half its width past each end, hence 600.2 um. With the Metal1 of the pin,
the deck's cumulative ratio is 528.38. A second test compares the gate area of every net of the
routed block with the inputs on that net in the netlist, each times its gate area by hand: 0.2275
um^2 for fe_inv_1's A, 0.1092 um^2 for the WN of fe_cfgbit and fe_xpt, 0.0195 um^2 for their D
and 0.065 um^2 for fe_xpt's A.

ORFS would repair antennas after global route and after detailed route by placing diodes, but
FERAL has no diode cell yet. repair_antennas then only warns (GRT-0246, no diode with LEF class
CORE ANTENNACELL) and changes nothing. We made the block violate on purpose once, with a copy of
the platform whose technology LEF limits every metal to a ratio of 5. ORFS still exited 0, and after
detailed route it ran the router four more times for nothing. block/config.mk therefore sets
SKIP_ANTENNA_REPAIR and SKIP_ANTENNA_REPAIR_POST_DRT. With and without them that run gave the same
antenna report, 19 ratios over the limit on 18 nets, and `feral.block antennas` failed on both.
When a diode cell exists, the repair can return.

## Results

These figures come from `.ci/run` on a clean clone of commit 1eb1fbf with an empty HOME, under
`taskset -c 0,1` with JOBS=2, from its logs in build/block/orfs, the routed database and the
signoff run it ended with. That run did not time make block on its own. In the run of commit
1613694, with three logic cells, make block took 2 min 8 s, 4.3 core-minutes of its 10.

| figure | value |
|---|---|
| instances | 64 each of fe_inv_1, fe_cfgbit, fe_xpt, fe_pterm and fe_pterm_nb, 64 fe_tap, 407 fe_fill_4, 121 fe_fill_2, 156 fe_fill_1 |
| die | 98.16 x 98.16 um |
| core | 30 rows of 187 sites, 89.76 x 88.20 um |
| utilisation | 62% of the core in the logic cells, 64% with the taps |
| detailed route | 0 violations (81 after the first iteration), 7423 um of wire on Metal2 to Metal4, 2236 vias |
| signoff routed | PASS, 11 of 11 items: every cell as drawn, DRC without violation, LVS with 2944 devices matched |

The taps stand in a checkerboard. The inner rows hold two fe_tap each, at 39.36 um and 78.72 um
from the row's start or at 19.68 um and 59.04 um in turn, and the bottom and top rows hold four
each. A row whose tap is far from one end relies on the tap of the row that shares its well, and
the kit's latch-up rule LU.a passes in signoff's run of the maximal deck. The deck has no check of
LU.b, the substrate ties, which stand at the same places.

The antenna figures come from make block's own lines in the same run.

| figure | value |
|---|---|
| gates in OpenROAD's antenna check | 576 on 341 nets |
| antenna violations | 0 in OpenROAD's check, 0 items of the kit's deck, whose 31 rules all ran |
| ratio nearest its limit | 63.99 of 200, cumulative area on Metal3 of net s7_c4_qn at the D2 of u_s8_c15, an fe_pterm |

D2's gate, N2's XMQ4 alone, is the smallest of the library at 0.039 um2, so its wire weighs
most.

## Wire capacitance

fe_pterm's largest F load counts the routed wire of one product term, so we measure the
capacitance per micrometre of the block's routed signal wire with block/wire_cap.py. Neither make
block nor .ci/run runs it, and make test runs only the tests of its arithmetic. It reads the routed
database in two steps.

    openroad -python -exit block/wire_cap.py measure build/block/6_final.odb build/block/wire_cap.txt
    build/venv/bin/python block/wire_cap.py report build/block/wire_cap.txt

The first step reads each signal net's routed length on each layer from the database's wire
segments, and the points where its vias meet the cells' Metal1 pins. It then extracts the block
with OpenRCX and the kit's default rules, IHP_rcx_patterns.rules from libs.tech/librelane/openrcx,
and sums each net's segment capacitances by layer, ground and coupling together with a Miller
factor of 1. OpenRCX extracts the routed wires alone, so the devices and the Metal1 of the pins
inside the cells stay out of the figure, as they are already in the Liberty pin capacitance. The
second step reads that table and fails on any line it does not understand.

These figures come from the block of commit 882d529, whose 443 signal nets hold 4626 um of wire,
1981 um on Metal2, 2539 um on Metal3 and 107 um on Metal4.

| figure | fF/um |
|---|---|
| mean over the nets | 0.152 |
| largest, s3_c10_qn, 2.4 um long | 0.284 |
| least, a[5] | 0.080 |
| all wire together | 0.155 |
| Metal2 | 0.153 |
| Metal3 | 0.159 |
| Metal4 | 0.108 |
| the 44 nets of 20 to 35 um, least and largest | 0.112 and 0.223 |

The technology LEF gives a lone wire 0.20 um wide 0.093 fF/um on Metal2 (1.81e-5 pF/um^2 x 0.20 um
plus 2 x 4.47e-5 pF/um) and 0.092 fF/um on Metal3. OpenRCX finds 1.6 and 1.7 times as much,
because the LEF values have no neighbour, while the block's wires pass over the cells' Metal1 and
beside other wires.

The kit's two extractions disagree. OpenRCX with the kit's rules derived from Magic,
ihp-sg13g2.nom.magic.rules, gives 0.391 fF/um for all wire together. Magic itself, run once with
the kit's technology on 6_final.gds and on a copy without the signal routing, gives 0.227 fF/um
for the difference. Neither of these runs is in the repository.

A route runs 1.076 times the half perimeter of the box of its pin contacts, summed over all nets,
and 1.036 times over the 271 nets of two pins. One term's F net joins six fe_xpt of 3.84 um in a
row and fe_pterm beside them. With 2 um for the head, a guess until fe_pterm is drawn, its pins
span 25.04 um, and with the larger detour its wire runs 26.95 um. That is 4.1 fF at the mean figure,
6.1 fF at Magic's and 7.7 fF at the largest, all below the 10 fF of the plan. Only the rules
derived from Magic reach past it, with 10.5 fF. These figures come from a sparse block, where the
routes fill about a quarter of the tracks. A row of crosspoints with its literal lines above will
put more neighbours beside F.

fe_pterm's largest F load takes 9 fF for the wire (doc/cells.md, fe_pterm). Nets as long as F
reach 0.223 fF/um in OpenRCX, and Magic, which extracts the cells themselves, finds 1.47 times
OpenRCX's figure on this block, so one term's 26.95 um come to 8.8 fF, which we round up.
