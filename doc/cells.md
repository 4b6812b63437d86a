# FERAL cells

FERAL's cells are row cells for small programmable asynchronous logic on IHP SG13G2, with the
1.2 V sg13_lv devices. Besides a few static cells, they hold the configuration bit, the
crosspoint and the dynamic heads of a PLA after "An Asynchronous PLA with Improved Security
Characteristics" (Oikonomakos and Moore), and the handshake cells around it. Every cell is drawn
in Python from one table of kit rule values (feral/rules.py) on one row template, 2.94 um high
(seven Metal1 tracks of 0.42 um) with a site, FeralSite, 0.48 um wide and VDD and VSS rails of
0.26 um on Metal1. The NWell and pSD edge sits at y = 1.28 um in every cell, which gives one
device row NMOS up to 0.70 um and PMOS up to 1.05 um wide, and doc/template.md works out each of
these numbers from the rules.

## Drawn cells

| cell | function | pins besides VDD and VSS | width (sites) | area (um2) | kit counterpart | kit area (um2) |
|---|---|---|---|---|---|---|
| fe_inv_1 | Y = !A | A (input), Y (output) | 3 | 4.2336 | sg13g2_inv_1 | 5.4432 |
| fe_cfgbit | Q takes D while WN is 0 and holds while WN is 1 | D, WN (inputs), Q, QN (outputs) | 7 | 9.8784 | sg13g2_dlhq_1 | 30.8448 |
| fe_xpt | PD is pulled to 0 while A and the stored bit are both 1, and floats otherwise. The bit is fe_cfgbit's. | A, D, WN (inputs), PD (three-state output) | 8 | 11.2896 | sg13g2_dlhq_1 and sg13g2_nand2_1 | 38.1024 |
| fe_pterm | product-term head: T = D1 & (!REQ \| F), with the balancing networks N1 and N2 | REQ, D1, D2, F (inputs), T (output) | 21 | 29.6352 | none | none |
| fe_pterm_nb | fe_pterm without N1 and N2 | REQ, D1, F (inputs), T (output) | 16 | 22.5792 | none | none |
| fe_oterm | OR-plane output head: Y = REQ & !L, with L precharged and kept | REQ, L (inputs), Y (output) | 8 | 11.2896 | none | none |
| fe_dly | the PLA's matched delay: D1, D2 and Y follow A | A (input), D1, D2, Y (outputs) | 25 | 35.28 | sg13g2_dlygate4sd1_1, by delay per area | 14.5152 |
| fe_tap | NWell tie to VDD and substrate tie to VSS | none | 2 | 2.8224 | none (every kit cell carries its own ties) | none |
| fe_fill_1 | rails and wells only | none | 1 | 1.4112 | sg13g2_fill_1 | 1.8144 |
| fe_fill_2 | rails and wells only | none | 2 | 2.8224 | sg13g2_fill_2 | 3.6288 |
| fe_fill_4 | rails and wells only | none | 4 | 5.6448 | sg13g2_fill_4 | 7.2576 |

Areas are width times 2.94 um, and the kit's are taken from the SIZE of each cell in
sg13g2_stdcell.lef, where rows are 3.78 um high. fe_inv_1 uses the whole device budget, with
Wn = 0.70 um and Wp = 1.05 um against sg13g2_inv_1's 0.74 um and 1.12 um, and takes 0.778 of
the kit cell's area. The fills take the same share of theirs. fe_cfgbit takes 0.320 of
sg13g2_dlhq_1's area and misses the goal cfgbit_area_ratio of 0.30 (fe_cfgbit, Layout). fe_xpt
takes 0.296 of sg13g2_dlhq_1 and sg13g2_nand2_1 together, against xpt_area_ratio's 0.30.

Every drawn cell has Liberty at the three corners of the Liberty files and a Verilog model with
the typical delays, both written by make char from the extracted netlist. doc/characterisation.md
gives fe_inv_1's figures and its comparison with sg13g2_inv_1.

FERAL cells carry no ties of their own. fe_tap holds both, each drawn inside its own outline so
that a flipped neighbour row never sees its implant. Taps stand at most 39.84 um apart (83
sites), so that no Activ is farther than LU.a and LU.b (20 um) from a tie. template.py computes
that pitch from rules.py.

## fe_cfgbit

fe_cfgbit is the configuration bit: the five-transistor memory cell of "An Asynchronous FPGA THx2
Programmable Cell for Mitigating Side-Channel Attacks" (Emmert, Perumalla and Concha), section
III, two cross-coupled inverters and a PMOS write device written while WN is low, with a write
stack of two more PMOS. It holds the configuration of every crosspoint and of the routing mux,
so it is the library's densest and most repeated cell.

### Circuit

XMPW joins D to Q while WN is 0. Q drives the output inverter, XMPO and XMNO, whose output is QN,
and QN drives the feedback inverter, XMPF and XMNF, which holds Q. The write stack, XMPA and XMPB
in series from QN to VDD, conducts while WN and D are both 0. Q therefore equals D after a write,
and QN is its complement.

A PMOS passes a strong 1 and a weak 0. In a write of 1, XMPW pulls Q up against XMNF, and the
output inverter then pulls QN down. In a write of 0, XMPW pulls Q down only to about its own
threshold, which the body effect raises, since its NWell stays at VDD while its source falls.
That is 0.6 to 0.7 V when cold. An inverter's trip point lies at most about one PMOS threshold
below VDD, so at 1.08 V and -40 C the weak 0 stays above the output inverter's trip point, and
the five devices alone leave the bit at 1. The stack therefore writes the 0 from the other side.
It pulls QN up against XMNO, whose gate XMPW has already pulled down, and once QN passes the
feedback inverter's trip point, XMNF takes Q the rest of the way to 0. Neither write then needs
a node to cross a trip point that falls with the supply. Each is a ratio instead, XMPW against
XMNF for a 1 and the stack against XMNO for a 0.

Both ratios pit PMOS against NMOS, so they are least favourable at fs, where the PMOS are slow
and the NMOS fast. benches/sizes.py runs benches/cfgbit.sp on the schematic with other sizes,
each sample with the kit's mismatch models and its own ngspice seed. We ran it at fs, 1.08 V and
-40 C on the sizes below and on five changes, and two of the weakened bits at four more points
of the range. A write that fails reads as 1.86 ns, when the bench's probe gives up.

| sizes | runs at fs, 1.08 V, -40 C | runs with a failed write | slowest write (ns) |
|---|---|---|---|
| as drawn | 60, seeds 1 to 60 | 0 | 0.339 |
| XMNF 0.13 um long | 60, seeds 1 to 60 | 52 | 1.861 |
| XMPW 0.50 um wide | 60, seeds 1 to 60 | 8 | 1.861 |
| XMNO 0.30 um long | 60, seeds 1 to 60 | 0 | 0.360 |
| XMNO 0.13 um long | 60, seeds 1 to 60 | 0 | 0.381 |
| XMNO and XMNF 0.13 um long, XMPF 0.19 um long | 60, seeds 1 to 60 | 56 | 1.861 |

With XMNF at 0.13 um, 5 of 60 samples fail at ss with 1.08 V and either -40 C or 125 C, 13 at fs
with 1.08 V and 125 C, and 5 at tt with 1.08 V and -40 C. With XMPW at 0.50 um, none fails at
those four points. As drawn, the slowest write over 60 samples takes 0.330 ns at ss with 1.08 V
and -40 C, 0.332 ns with 1.08 V and 125 C, 0.283 ns at fs with 1.08 V and 125 C, 0.241 ns at tt
with 1.08 V and -40 C, 0.202 ns at sf with 1.08 V and -40 C and 0.178 ns at fs with 1.32 V and
-40 C. The write is therefore weakest at fs with 1.08 V and -40 C, and the project's own rows
cfgbit_write_mismatch_cold and xpt_write_mismatch_cold sample the bit's mismatch there, besides
the specification's cfgbit_write_mismatch at fs with 1.32 V.

| device | W x L (um) | role | reason |
|---|---|---|---|
| XMPW | 0.69 x 0.13 | write device, D to Q, gate WN | the widest that the lower PMOS row holds under the stack's strip, so that it wins the write of 1 |
| XMPF | 0.15 x 0.63 | feedback PMOS, holds Q at 1 | weak, so that Q follows XMPW down in a write of 0. Its length lines Q's PMOS contacts up over the NMOS ones (Layout). |
| XMNF | 0.15 x 0.30 | feedback NMOS, holds Q at 0 | long enough to lose to XMPW in the write of 1 |
| XMPO | 0.50 x 0.13 | output PMOS, drives QN | the widest under the stack's QN contact |
| XMNO | 0.15 x 0.40 | output NMOS, drives QN | weak, so that the stack wins the write of 0 quickly; seven sites hold up to 0.44 um |
| XMPA | 0.15 x 0.13 | write stack, QN side, gate WN | the least device |
| XMPB | 0.15 x 0.13 | write stack, VDD side, gate D | the least device |

The rows cfgbit_write_range and xpt_write_range run benches/cfgbit.sp at each corner's process
with the supply at 1.08 V and 1.32 V and the temperature at -40 C and 125 C, twenty points in
all, since the specification's corners never pair the lowest supply with the lowest temperature.

### Layout

The cell is seven sites wide (3.36 x 2.94 um). The lower PMOS row runs QN, the output gate,
VDD, the feedback gate, Q, the write gate and D. The feedback PMOS sits on a strip along the
row's foot. The stack lies on a strip along the top of the PMOS row. It starts at a QN contact
above the lower row's QN contact, runs over the whole lower row, crosses the write gate, whose
poly is XMPW below and XMPA above, and ends past the lower row with the D gate and a VDD contact.
The NMOS row runs QN, the output gate, VSS, the feedback gate and Q, with its QN and Q contacts
under the PMOS ones, so one Metal1 column joins each pair. XMPF's 0.63 um spans the NMOS row's
two gates, VSS's contact and their gaps, which lines the two Q contacts up.

Q's gate contact sits in the well gap on the middle track, right of QN's column, and QN's on the
low track, left of Q's column. The write gate's contact lies on the low track right of Q's
column, and the D gate's just below the PMOS row, beside the write device's diffusion. QN is a
column at the cell's left edge, Q a bar on the middle track, WN a bar on the low track with a
drop to the first track, and D a block over the upper and high tracks, WN and D both on the
sixth Metal2 track. D's bar to its gate contact is too narrow for Via1, so that D's landings on that track
keep Mn.b from WN's (Pin access).

Seven sites take 9.8784 um2, 0.320 of sg13g2_dlhq_1's area, and miss the goal cfgbit_area_ratio
of 0.30, which stands on the pending list. With XMNO at 0.40 um and XMNF at 0.30 um, the stack's
VDD contact ends 0.44 um past six sites' margin. Six sites would hold this arrangement only with
both NMOS gates at the minimum length and XMPF at 0.19 um, the last row of the table above, and
then 56 of 60 samples fail the write of 1.

### Results after extraction

benches/cfgbit.sp writes four bits, each from its own stored value, 1 over 0, 1 over 1, 0 over 1
and 0 over 0, with WN low for 1.0 ns, and writes fe_xpt's bit the same four ways, with A high and
PD on a 17 fF line pulled up to VDD. Each D and WN comes from its own sg13g2_inv_1, the kit's
weakest driver. A write counts as wrong when Q is outside its new rail's 10% band 1.5 ns after WN
rose, and its time runs from WN falling through 50% to Q entering that band for the last time. Two
more fe_cfgbit hold 0 and 1 while WN stays high and D toggles ten times, one edge every
nanosecond, and a flip is Q crossing half the supply. tests/test_cfgbit.py holds the bench's write
time at typ against a second deck that writes one bit four times in turn, within 2%, and runs the
bench on three broken bits. The write of 0 fails in the bit without its stack and in a
five-transistor bit with a strong feedback PMOS, and a five-transistor bit whose write device
takes its gate from D flips under D.

signoff runs benches/cfgbit.sp on the extracted cells. The figures below come from `signoff run
signoff/feral.toml` on the tree of commit 3dc94b0, without mismatch at each corner and with 30
samples at fs, at 1.32 V and at 1.08 V with -40 C.

| corner | writes that leave Q wrong | slowest write (ns) | slowest write of fe_xpt's bit (ns) | flips under D toggling |
|---|---|---|---|---|
| typ | 0 of 4 | 0.249 | 0.271 | 0 |
| slow | 0 of 4 | 0.456 | 0.493 | 0 |
| fast | 0 of 4 | 0.151 | 0.166 | 0 |
| fs | 0 of 4 | 0.234 | 0.254 | 0 |
| sf | 0 of 4 | 0.267 | 0.293 | 0 |
| fs, 30 samples | 0 of 4 in every sample | 0.250 | 0.274 | 0 |
| fs at 1.08 V and -40 C, 30 samples | 0 of 4 in every sample | 0.492 | 0.562 | 0 |

The rows cfgbit_write and cfgbit_disturb allow no failure, and cfgbit_write_time allows 1.0 ns.
At the twenty points of cfgbit_write_range and xpt_write_range no write is wrong, and the slowest
takes 0.456 ns in fe_cfgbit and 0.493 ns in fe_xpt, at ss with 1.08 V and 125 C. At ss with 1.08
V and -40 C it takes 0.455 ns, and at fs with 1.08 V and -40 C 0.437 ns. fe_xpt's bit, whose Q
also drives XMNB's gate, writes about 8% slower than fe_cfgbit's.

### Liberty

make char gives fe_cfgbit a latch Liberty at the three corners, with enable !WN and data D, and
doc/characterisation.md gives its figures. Q and QN are weak outputs. Q's max_capacitance is 47
fF at typ and 23 fF at slow, and a load on either output lengthens the write, which Liberty's
setup tables, indexed by slews only, do not show. The tables hold at the least load on both
outputs, so the bit is meant to drive the gates next to it, as in fe_xpt and fe_mux4c. Its
min_pulse_width_low is 2.83 ns at typ, against the 1.0 ns that benches/cfgbit.sp writes with a WN
from sg13g2_inv_1.

## fe_xpt

fe_xpt is the crosspoint of both PLA planes: one configuration bit and a pull-down from PD to VSS
that conducts while A and the bit are both 1. A product term joins six of them on its line F and
an output column ten on its line L, and the demonstrator uses 118, so fe_xpt sets the area of the
array.

### Circuit

The bit is fe_cfgbit's, with the same seven devices and sizes, so its writes and its disturb hold
as they do there. Q and QN are internal. Q drives the gate of XMNB, the upper device of a series
pair from PD to VSS, and A drives XMNA, the lower one.

| device | W x L (um) | role | reason |
|---|---|---|---|
| XMPW, XMPF, XMNF, XMPO, XMNO, XMPA, XMPB | as fe_cfgbit | the configuration bit | fe_cfgbit's sizing holds for the bit |
| XMNB | 0.50 x 0.13 | pull-down, PD to S, gate Q | with XMNA, discharges the largest F load within the row's 1 ns at every corner |
| XMNA | 0.50 x 0.13 | pull-down, S to VSS, gate A | as XMNB |

A's device sits at the VSS side and the bit's at PD. The inner node S of a crosspoint whose bit is
1 then joins F through XMNB, so it is discharged with F in every precharge and no evaluate starts
from the charge of another vector. A literal that rises in evaluate only has to discharge F
through two devices that already see their sources at 0. The price is that every set bit adds
XMNB's channel and S to F, which is why the largest F load counts three set bits of six.

The pair is 0.50 um wide. Each set crosspoint adds XMNB's channel and S to F, and F must stay small
against X1 inside fe_pterm, so the pair is no wider than the discharge needs. The layout allows
at most 0.52 um, where Q's gate wire still passes above the pair (Layout, below). benches/sizes.py
runs benches/xpt.sp (Results after extraction, below) on the schematic with both devices at other
widths, one run without mismatch at each of the two corners where the fall is slowest.

| width of XMNA and XMNB (um) | fall at slow (ns) | fall at sf (ns) | failed cases |
|---|---|---|---|
| 0.35 | 1.160 | 1.041 | 1 at slow, 1 at sf |
| 0.40 | 1.042 | 0.936 | 1 at slow |
| 0.45 | 0.947 | 0.852 | none |
| 0.50, as drawn | 0.872 | 0.784 | none |

We took 0.50 um rather than 0.45 um, so that the slowest fall keeps 13% of the row's 1 ns on the
schematic.

### Layout

The cell is eight sites wide (3.84 x 2.94 um). feral/cells/cfgbit.py draws the bit into the seven
sites on the left exactly as in fe_cfgbit, without the contacts of the write gate and the D gate,
and feral/cells/xpt.py adds the pull-down beside the bit's NMOS row and draws the pins. The NMOS
row there runs PD, Q's gate, S without a contact, A's gate and VSS. The PMOS row above it holds
the bit's write device and the end of its stack.

Q and QN become plain Metal1. Q's gate contact sits on the low track where the bit's NMOS row
ends, joined to the bit's Q column, and a poly wire runs from it above the pair's diffusion to
XMNB's gate. A's gate reaches a contact on the last Metal2 track the same way, and A's pin is a
column there over the middle and upper tracks. The write gate's contact sits above Q's, and WN's
pin runs from it as a bar too narrow for Via1 to a column over the low and middle tracks on the
seventh Metal2 track. D's gate contact lies beside the lower PMOS row's end, and D's pin is a
block over the upper and high tracks on the sixth Metal2 track. PD is a column on the same track
below it, over its contact, with landings at y = 0.42 and 0.84.

PD needs the landing at 0.84. The power grid joins the Metal1 rails to the TopMetal1 straps
through stacked vias, whose Metal2 lies within Mn.b of a Via1 landing at y = 0.42. In the first
routed block with fe_xpt, PD had access points at y = 0.42 only, and the detailed route ended
with three Metal2 and Via1 spacing violations between PD and such VSS vias under a strap.

Eight sites hold the cell at 11.2896 um2, 0.296 of sg13g2_dlhq_1 and sg13g2_nand2_1 together. In
seven sites the pair's diffusion would have 0.825 um between Q's gate contact and the cell's Activ
margin, and it needs 1.12 um.

### Results after extraction

benches/xpt.sp gives each of the four cases of bit and A its own line, precharged to VDD by an
initial condition and released at t = 0. Each line carries the largest F load of a term (Figures
the rules need, below) and X1 of fe_pterm, which the plan puts at 20 fF. We place X1 on the line
itself, as if the foot device had no resistance, which slows the fall most. The bits are set by
initial condition, A comes from an sg13g2_inv_1 and rises at 0.5 ns, and the other five crosspoints
keep A low. The fall of the case with both at 1 runs from A rising through 50% to the line at 10%
of VDD, and a line that never falls reads as 1.95 ns, when the bench's probe gives up. Each held
case gives its lowest line over 21 ns, which ends more than 20 ns after A's edge, as a share of
VDD.

The figures below come from `signoff run signoff/feral.toml` on the tree of commit 3dc94b0, one
run at each corner.

| corner | failed cases | fall, bit 1 and A 1 (ns) | lowest line, bit 1 and A 0 | bit 0 and A 1 | bit 0 and A 0 |
|---|---|---|---|---|---|
| typ | 0 of 4 | 0.515 | 0.99998 | 0.99999 | 0.99999 |
| slow | 0 of 4 | 0.856 | 0.99986 | 0.99992 | 0.99989 |
| fast | 0 of 4 | 0.357 | 0.99999 | 0.99999 | 1.00000 |
| fs | 0 of 4 | 0.381 | 1.00000 | 0.99999 | 1.00000 |
| sf | 0 of 4 | 0.770 | 0.99957 | 0.99961 | 0.99965 |

The row xpt_function allows no failed case, a fall within 1 ns and a held line above 0.9 of VDD.
The slow corner binds the fall. tests/test_xpt.py runs the bench on the schematic at typ and on
broken crosspoints, and holds the extracted fall at typ within 10% of a hand calculation: the
line's 37.7 fF discharged by the stack's current from one DC sweep of PD gives 0.497 ns, against
the bench's 0.515 ns.

## fe_pterm and fe_pterm_nb

fe_pterm is the head of every product term, the AND-plane end of "An Asynchronous PLA with Improved
Security Characteristics" (Oikonomakos and Moore), section 2, Figures 1 and 4. Its crosspoints
discharge the line F in evaluate, and the head turns F into the term T that drives the OR plane.
fe_pterm_nb is the same cell without the balancing networks N1 and N2. The balance study compares
the two, and a user who needs no balance takes the smaller one.

| pin | direction | meaning |
|---|---|---|
| REQ | input | 0 precharges the term, 1 evaluates it |
| D1 | input | the delayed request from fe_dly, which lets the term reach T |
| D2 | input, fe_pterm only | D1 delayed by fe_dly's fast pair, which closes N2's window |
| F | input | the crosspoint line, which the head also discharges in precharge |
| T | output | T = D1 & (!REQ \| F) |

### Circuit

MP1 precharges X1 while REQ is 0, and MN3 discharges F at the same time. When REQ rises, the foot
MN1 joins X1 to F, and X1 shares its charge with the line. A crosspoint that conducts then pulls
X1 to 0 through the foot. The NAND of X1 and D1 gives X2 and INV2 gives T, so T rises only once
D1 has come and X1 is still high. The keeper MP2, gated by X2, then holds X1 at VDD. In precharge
X1 is high while D1 is still 1, so T pulses high at the start of every precharge that follows a
false term. fe_pterm keeps that pulse, as the paper's cell does, because the balance of N1 and N2
is built around it (C2 in doc/design_review.rst).

MN3 takes its gate from a local inverter of REQ, XMPR and XMNR. A routed inverse of REQ would add a
pin and a net that joins every head of a PLA, and its delay would differ from term to term.

Our copy of the paper gives the networks' conditions in words and not Figure 4 itself. We drew each
as three devices in series from VDD to VSS, which conduct exactly while their three conditions hold.
N1 is a PMOS gated by REQ, a PMOS gated by X2 and an NMOS gated by D1, so it conducts while REQ is
0, D1 is 1 and X2 is 0. N2 is a PMOS gated by D2, a PMOS gated by X1 and an NMOS gated by D1, so it
conducts while D1 is 1, D2 is 0 and X1 is 0. Nothing in fe_pterm_nb reads D2, so that cell has no
D2 pin.

| device | W x L (um) | role | reason |
|---|---|---|---|
| XMP1 | 0.50 x 0.13 | precharge of X1, gate REQ | restores X1 and its capacitor within 0.41 ns of REQ falling at every corner |
| XMN1 | 0.50 x 0.13 | foot, X1 to F, gate REQ | as wide as the crosspoint pair that discharges X1 through it |
| XMPR, XMNR | 0.30 x 0.13 each | local inverse of REQ | drive only MN3's gate |
| XMN3 | 0.30 x 0.13 | discharges F while REQ is 0 | clears the largest F load within 0.28 ns of REQ falling |
| XMP2 | 0.15 x 0.50 | keeper of X1, gate X2 | weak, so that one crosspoint still pulls X1 to 0 against it |
| XMC | 0.70 x 2.00 | MOS capacitor on X1, gate X1, source and drain VSS | about 18 fF, which keeps the shared X1 above the NAND's switching point |
| XMPA | 0.15 x 0.13 | NAND pull-up, gate X1 | narrow, to lower the NAND's switching point |
| XMPB | 0.30 x 0.13 | NAND pull-up, gate D1 | raises X2 when D1 falls in precharge |
| XMNB, XMNA | 0.70 x 0.13 each | NAND pull-down, D1 at X2 and X1 at VSS | wide, to lower the switching point; D1 comes last, so it sits at the output |
| XMPT | 1.00 x 0.13 | INV2 pull-up | drives T into the OR plane's crosspoints |
| XMNT | 0.50 x 0.13 | INV2 pull-down | clears T when X2 rises |
| XMQ1, XMQ2, XMQ3 | 0.30 x 0.13 each | N1 | small, as the paper's networks are; the balance study sizes them |
| XMQ4, XMQ5, XMQ6 | 0.30 x 0.13 each | N2 | as N1 |

### The F load and the sizing

The largest F load is a true term's, 16.7 fF: six fe_xpt with their literals low, three with the
bit set (1.87 fF each) and three clear (0.71 fF each), and 9 fF of routed wire. The wire comes from
the routed test block (doc/block.md, Wire capacitance). One term's F net runs about 26.95 um. The
block's nets of 20 to 35 um carry up to 0.223 fF/um in OpenRCX's extraction, and Magic, which
extracts the cells, finds 1.47 times OpenRCX's figure on the same block. That gives 8.8 fF, which
we round up to 9 fF.

benches/pterm_sizing.sp sizes the cell on that line. It holds four copies of fe_pterm, each on its
own line of six crosspoints, three set and three clear, with the wire as a capacitor.

- The discharge case raises one set crosspoint's literal at the latest arrival that we assume
  until fe_rtzlat measures it, 0.25 ns after REQ starts to rise, and keeps D1 low. The time from
  REQ at half the supply to X1 at 10% of VDD, plus 20 ps, is the D1 delay. This is the latest time
  the D1 race allows.
- The share case turns no crosspoint on and raises D1 at that delay. Its share margin is the
  lowest X1 from REQ's rise to the end of the evaluate, less the NAND's switching point, as the
  locked row term_share_margin defines it.
- The keeper case raises D1 at the same time and one set crosspoint's literal 0.5 ns later, against
  the keeper.
- A fourth copy sweeps X1 itself with D1 and REQ high and gives the NAND's switching point, the X1
  at which X2 equals X1. The sweep drives X1 by its flattened name in ngspice, because a sweep
  through F and the foot lets the keeper snap X1 up past the crossing.

REQ rises at 1 ns and falls at 5 ns, and every edge is a 50 ps ramp from a source. The figures below
come from `signoff sim signoff/feral.toml pterm_sizing --corner C` on the extracted cells of commit
d844d97, whose crosspoints made that line 17.2 fF, one run at each corner C.

| corner | switching point (V) | lowest X1 (V) | share margin (mV) | D1 delay (ps) | REQ to T settled (ps) | X1 against the keeper (V) | keeper overcome (ps) | F cleared (ps) | X1 restored (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.534 | 0.734 | 200 | 594 | 756 | 0.000 | 429 | 174 | 276 |
| slow | 0.468 | 0.659 | 190 | 778 | 1075 | 0.000 | 616 | 272 | 401 |
| fast | 0.590 | 0.794 | 204 | 517 | 616 | 0.000 | 346 | 126 | 192 |
| fs | 0.560 | 0.805 | 245 | 523 | 643 | 0.000 | 353 | 140 | 252 |
| sf | 0.504 | 0.652 | 148 | 751 | 985 | 0.000 | 598 | 239 | 291 |

The D1 delay runs from REQ at half the supply to D1 at half the supply, and fe_dly's first pair is
to meet it at each corner. REQ to T settled is the true term's T at 90% of VDD. The keeper is
overcome when X1 falls through 10% of VDD after the late literal crossed half the supply, and X1
then ends at 0. F is cleared when it falls through 10% of VDD after REQ fell, and X1 is restored
when it passes 90% of VDD. The share margin holds the row's 100 mV at every corner, least at sf,
where the NMOS is slow and the evaluate long.

As the table shows, a crosspoint that turns on after D1 still discharges X1. T has risen by then,
though, and the OR plane has pulled its line down, so the output is wrong whatever the keeper does
(D3). term_d1_margin and the literal timing exclude such a literal.

The capacitor and the NAND's skew were chosen with benches/sizes.py, which runs the same bench on
the schematic with other sizes, one run at each of the two corners where the margin is least.

| sizes | share margin at sf (mV) | at slow (mV) | switching point at sf (V) | D1 delay at sf (ps) |
|---|---|---|---|---|
| as drawn | 139 | 180 | 0.504 | 730 |
| XMC 1.5 um long | 39 | 73 | 0.504 | 628 |
| XMC 2.5 um long | 207 | 249 | 0.504 | 834 |
| XMPA 0.30 um wide | 127 | 161 | 0.516 | 737 |
| XMPA 0.50 um wide | 99 | 135 | 0.545 | 746 |

We took 2.0 um, which leaves 39 mV over the row at sf on the schematic and 48 mV after extraction,
where the cell's own wiring adds to both nodes. A longer capacitor buys margin at the price of a
later D1 and at least one more site.

tests/test_pterm_sizing.py runs the bench on broken heads. Without XMC the share margin turns
negative. A keeper 1.00 um wide and 0.13 um long holds X1 against the crosspoint, and a weak MN3
shows in the time to clear F. The test holds the bench's switching point within 5 mV of the
NAND's four devices swept alone, and its discharge at typ within 30% of a hand calculation, X1
and F taken as one node and discharged by the current of one DC sweep through the foot and a
crosspoint (688 ps by hand against 574 ps). The hand figure runs slow because F's own charge
leaves through the crosspoint without passing the foot. The test also holds the charge-shared X1 just before D1 against
VDD x C_X1 / (C_X1 + C_F), with each node's capacitance taken from a small-signal run of the
extracted cells at the middle of its swing, the devices' included (21.6 fF on X1 and 16.8 fF on F
at typ). That comparison misses by 11.6% at typ against the 10% we set, so it stands as a listed
miss. Just before D1 the foot still conducts, F lies 158 mV below X1, and X1 has not yet fallen to
the level of full sharing. The charge balance of the two nodes, the charge X1 has lost against the
charge F has gained, holds within 10%.

### Layout

One generator, feral/cells/pterm.py, draws both cells on draw.py's gate-column primitive. A cell is
a list of gate columns on the NMOS and PMOS rows, each with its gate net and the node on each side
in each row, a contact, a shared node without a contact, or a break. draw.py places the gates,
contacts, breaks and rail straps from rules.py, and the generator draws its own Metal1 and poly
wiring and the pins. Every device size is a Choice in rules.py.

| cell | width (sites) | area (um2) | the devices' own width (um) |
|---|---|---|---|
| fe_pterm | 21 | 29.6352 | 9.785 |
| fe_pterm_nb | 16 | 22.5792 | 7.375 |

In fe_pterm_nb the NMOS row runs REQN, XMNR, VSS, XMN3, F, XMN1 and X1, then after a break VSS,
XMC, VSS, XMNA, the uncontacted node between the NAND's devices, XMNB and X2, and after another
break VSS, XMNT and T. The PMOS row runs REQN, XMPR, VDD, XMP1, X1, XMP2 and a VDD node above the
capacitor, then XMPA, X2, XMPB, VDD, XMPT and T. The REQ, X1, D1 and X2 gates each cross both rows
in one poly column. REQ is a bar on the fourth Metal1 track over its two gate contacts, D1 a bar on
the middle track, and F a column on the Metal2 track at x = 1.68 um, where the generator shifts
XMN3 so that a track lands on it. T is a column at the right side. The capacitor sits alone in
the NMOS row, and a poly line joins it to the NAND's X1 gate.

fe_pterm adds N1 and N2 above and beside the capacitor's right end. Their NMOS devices share VSS
with XMNA, their PMOS pairs sit in the PMOS row, and straight Metal1 links join each pair to its
NMOS. REQ, X1, X2 and D1 reach the networks' gates on poly lines under those links. D2 is a bar on
the fifth track with a landing on the sixth.

The generator holds Choices up to where its wiring stops fitting and raises a ValueError past them:
XMP1 and XMPR up to 0.74 um, the networks' PMOS up to 0.32 um and their NMOS below 0.50 um.
tests/test_pterm_layout.py holds the widest case that builds and one grid step past it. The long
poly lines of REQ, X1, X2 and D1, about 3 um each, carry resistance that signoff's extraction,
capacitance only, leaves out. At the 7 ohm per square of the kit's silicided poly resistor rsil
(resistors_mod.lib), such a line 0.13 um wide has about 160 ohm, which with X1's 21.6 fF makes a
time constant under 4 ps. We did not simulate it.

### Results after extraction

signoff's drc, abutment, lvs, pex, lef, original, logic at typ and slow, liberty and arcs pass for
both cells, and the routed test block holds them (doc/block.md). The extracted wiring adds 7.96 fF
to fe_pterm and 4.99 fF to fe_pterm_nb.

### Liberty and model

make char characterises T = D1 & (!REQ | F) with F driven from a source, as signoff's logic check
drives it. F is therefore an input in Liberty, LEF and Verilog alike. The model also drives F,
weaker than a crosspoint (pull0 against strong0), to 0 while REQ is 0 and to X1's state in
evaluate. X1 falls when F is pulled to 0 and stays 0 until REQ falls (S4), so a pull-down that lets
go leaves T at 0. Icarus coerces F to inout for that drive and says so in a warning.
tests/test_pterm_model.py checks the model with a crosspoint's pull-down and with every input
vector that signoff drives.

Two kinds of state draw a static current that Liberty's leakage shows. With REQ at 0 and D1 at 1,
N1 conducts from VDD to VSS, 30 uA at typ, and with REQ at 0 a source that holds F high fights
MN3, 117 uA at typ. In a block both last only while the request's fall travels down the delay line, since D1
follows REQ and F is never driven high. The mean leakage over all states, 46 uW for fe_pterm at
typ, is therefore no figure of the block. doc/characterisation.md gives the tables and the way the
characteriser treats these states.

| figure | fe_pterm typ | slow | fast | fe_pterm_nb typ |
|---|---|---|---|---|
| REQ capacitance (fF) | 4.07 | 3.96 | 4.19 | 3.35 |
| D1 capacitance (fF) | 4.11 | 4.04 | 4.28 | 2.24 |
| D2 capacitance (fF) | 0.81 | 0.79 | 0.82 | none |
| F capacitance (fF) | 14.6 | 13.5 | 15.9 | 13.9 |
| REQ to T, rise and fall (ns) | 0.398, 0.495 | | | 0.377, 0.460 |
| D1 to T, rise and fall (ns) | 0.246, 0.317 | | | 0.232, 0.293 |
| F to T, rise and fall (ns) | 0.949, 0.496 | | | 0.861, 0.462 |

The delays are the Verilog model's, at an input slew of 0.0966 ns and 42.7 fF, from make char at
commit d844d97. F's capacitance includes X1's while the foot conducts. F rising charges X1 through
the foot, a threshold below F, until the NAND trips and the keeper takes over, which makes it the
slowest arc.

## fe_oterm

fe_oterm is the head of one OR-plane output column. The OR crosspoints, fe_xpt with their PD pins
on the line L, pull L down in evaluate where their term T is 1, and fe_oterm turns L into the
output Y. L is also the complement that the output latch takes.

| pin | direction | meaning |
|---|---|---|
| REQ | input | 0 precharges L, 1 evaluates |
| L | input | the OR-plane line, which the head precharges and keeps |
| Y | output | Y = REQ & !L |

### Circuit

XMP1 precharges L while REQ is 0, and the keeper XMP2, gated by Y, holds L high in evaluate until
a crosspoint wins against it. A local inverter makes REQN from REQ, and the NOR of L and REQN
gives Y. Y is therefore 0 all through precharge, whatever L does, and Liberty, the model and the
transistors agree on Y = REQ & !L (C1). The inverse reaches the NOR one gate after REQ falls,
before anything that the precharge starts can reach L (S5).

The keeper holds only a high L. Once a crosspoint has pulled L down, Y is 1 and the keeper is
off, and L stays low because T keeps its crosspoint on until the precharge.

| device | W x L (um) | role | reason |
|---|---|---|---|
| XMP1 | 0.70 x 0.13 | precharge of L, gate REQ | restores the largest L load to 90% of VDD within 0.80 ns of REQ falling at every corner on the single-term slice, with L and the crosspoint fighting while T falls. With D1 driving ten heads, T's precharge pulse holds L down longer, and at slow L was seen below 90% of VDD when REQ rose after a 1 ns precharge, so such a PLA needs a longer precharge there. |
| XMP2 | 0.15 x 0.50 | keeper of L, gate Y | weak, so that one crosspoint wins against it |
| XMPR, XMNR | 0.50 and 0.30 x 0.13 | local inverse of REQ | its rise gates Y off at the start of the precharge |
| XMPN | 1.00 x 0.13 | NOR pull-up, gate REQN, at the supply side | wide, since Y rises through two PMOS in series |
| XMPL | 1.00 x 0.13 | NOR pull-up, gate L, at the output side | L comes last, so it sits at the output |
| XMNN, XMNL | 0.50 x 0.13 each | NOR pull-downs, gates REQN and L | XMNN clears Y at the start of every precharge |

### Layout

feral/cells/oterm.py draws the cell in 8 sites, 11.2896 um2, on draw.py's gate-column primitive.
Five gate columns run left to right: REQ for the inverse, REQ for XMP1 alone, Y for the keeper
alone, REQN for the NOR's XMNN and XMPN, and L for XMNL and XMPL. The NMOS row runs REQN, XMNR,
VSS, XMNN, Y, XMNL and VSS, and the PMOS row REQN, XMPR, VDD, XMP1, L, XMP2, VDD, XMPN, the
uncontacted node NY, XMPL and Y. L is the drain column of XMP1 and XMP2 with a wire on the fourth
track to its gate under XMPL, and Y a column at the right side. Every size is a Choice in rules.py
(OTERM_*), and tests/test_oterm_layout.py holds the limits where the wiring stops fitting: the
keeper at most 0.32 um wide and at least 0.335 um long.

### Liberty and model

make char characterises Y = REQ & !L with L driven from a source, as signoff's logic check drives
it, so L is an input in Liberty, LEF and Verilog. The model drives L as the silicon does and more
weakly than a crosspoint (pull1 against strong0): to 1 while REQ is 0, and in evaluate to its last
resolved value, so a pull-down that lets go leaves L at the model's weak 0. tests/test_oterm_model.py
checks it with a crosspoint's pull-down and with every input vector that signoff drives.

The keeper conducts into L whenever Y is 0, so a source that moves L fights it. As the source
raises L at the slowest slew, the keeper feeds the source from the moment Y falls and the charge
comes out with the wrong sign. make char therefore takes L's capacitance at the entry slew
(KEPT_LINES in feral/char/cells.py). With REQ at 0 and L held at 0 by a source, XMP1 and the
keeper draw about 160 uA at typ, which gives the state !REQ&!L its leakage of 191 uW, and the mean
leakage says nothing of a block, where no source holds L low in precharge. The same fight makes
REQ's internal power negative, from -0.6 fJ at the Verilog's table point to about -0.2 pJ at
the slowest slew, because the characteriser takes the leakage off as a step where the input
crosses half the supply while the fight current changes over the whole ramp. signoff's arcs check
passes at the point it picks, and the figure stands in signoff/pending.

| figure | typ | slow | fast |
|---|---|---|---|
| REQ capacitance (fF) | 2.51 | | |
| L capacitance (fF) | 4.98 | 4.60 | 5.46 |
| REQ to Y, rise and fall (ns) | 0.244, 0.175 | | |
| L to Y, rise and fall (ns) | 0.202, 0.130 | | |

The figures are those of lib/ and verilog/ as committed in 92ec016, from make chars on the
extracted cells of the same commit. The delays are the Verilog model's, at an input slew of
0.0966 ns and 20.8 fF. L's capacitance
includes the keeper's current at its fall, 5.1 to 12.3 fF over the loads at typ, against about
4.2 fF of the line's own.

## fe_dly

fe_dly is the PLA's matched delay. A takes the PLA's request REQ. D1 rises once every product
term has evaluated (the D1 race), D2 follows D1 through a fast pair and closes N2's window in
fe_pterm, and Y follows on through the rest of the matched delay, once the OR plane has settled.

| pin | direction | meaning |
|---|---|---|
| A | input | the PLA's request |
| D1 | output | A delayed past the slowest product term; fe_pterm's D1 |
| D2 | output | D1 delayed by the fast pair; fe_pterm's D2 |
| Y | output | A delayed past the OR plane; the request to the output latches |

### Circuit

Each slow half is an inverter whose NMOS is long and narrow and whose output node carries an NMOS
capacitor, followed by an ordinary inverter. The rise of D1 and of Y is therefore an NMOS-limited
fall of a heavy node, which follows the product term's NMOS discharge over the corners, and their
fall in precharge is quick. Between the halves, two small inverters make the fast pair.

We sized the halves on the single-term slice with fe_oterm's and fe_dly's schematics and the
other cells extracted. An inverter pair with a 1.0 um long NMOS spread from 0.66 to 1.72 times
its typical delay over the corners, against 0.87 to 1.31 for the D1 delay that fe_pterm needs
(fe_pterm, The F load and the sizing). That delay holds a fixed 0.25 ns for the latest literal,
so the fast corner binds. We sized the first pair for about 110 ps of D1 margin there on the
schematics. The late D1 that this gives at slow and sf costs little share margin, since X1 sinks
only about 4 mV for each further 100 ps: at sf, on fe_pterm's sizing bench, the margin is 148 mV
with D1 at 0.73 ns and 124 mV at 1.48 ns. For the tail we tried three sizes.

| XMN5 length (um) | XMC2 length (um) | least OR margin on the schematics (ps) | at |
|---|---|---|---|
| 1.2 | 2.0 | 177 | fast |
| 1.2 | 1.5 | 64 | fs |
| 1.0 | 2.0 | 92 | fs |
| 1.0 | 1.5 | -22 | slow |

We took 1.0 um and 2.0 um.

| device | W x L (um) | role | reason |
|---|---|---|---|
| XMP1 | 0.70 x 0.13 | first pair, pull-up of FIRST | quick rise of FIRST, and so a quick fall of D1, in precharge |
| XMN1 | 0.15 x 1.20 | first pair, pull-down of FIRST, gate A | the slow fall that sets the D1 delay |
| XMC1 | 0.70 x 2.00 | MOS capacitor on FIRST | most of FIRST's charge |
| XMP2, XMN2 | 0.70 and 0.40 x 0.13 | first pair's output inverter | drives D1 into every head of the PLA |
| XMP3, XMN3 | 0.50 and 0.30 x 0.13 | fast pair | quick; at 0.30 and 0.15 um the fall of the pair was 0.71 of the first pair's at sf |
| XMP4, XMN4 | 0.50 and 0.30 x 0.13 | fast pair, drives D2 | as XMP3 and XMN3 |
| XMP5 | 0.70 x 0.13 | tail, pull-up of TAIL | quick fall of Y in precharge |
| XMN5 | 0.15 x 1.00 | tail, pull-down of TAIL, gate D2 | the slow fall that sets the rest of the matched delay |
| XMC2 | 0.70 x 2.00 | MOS capacitor on TAIL | most of TAIL's charge |
| XMP6, XMN6 | 0.70 and 0.40 x 0.13 | tail's output inverter | drives Y into the output latches' control |

### Layout

feral/cells/dly.py draws the cell in 25 sites, 35.28 um2, on draw.py's gate-column primitive. The
NMOS row sets the width, with three strips: FIRST, XMN1, VSS, XMC1, VSS, XMN2 and D1; FAST, XMN3,
VSS, XMN4 and D2; TAIL, XMN5, VSS, XMC2, VSS, XMN6 and Y. XMP1 and XMP5 sit over the left ends of
XMN1 and XMN5, each joined to its NMOS by a vertical poly line, and the other PMOS devices share a
poly column with their NMOS. The PMOS row over the capacitors is empty, since moving PMOS devices
there would not narrow the cell. FIRST and TAIL each run from a column at the left of their half
along the 1.68 um track to a gate contact at the capacitor's end, and a poly line carries them on to
the output inverter. Every size is a Choice in rules.py (DELAY_*), and every Choice builds, from
22 to 29 sites, over 0.15 to 0.70 um for NMOS widths, 0.15 to 1.05 um for PMOS widths and 0.5 to
3.0 um for the long devices' lengths.

A PMOS capacitor in the empty PMOS row would save about two sites. On the schematic at typ a PMOS
capacitor of 1.05 x 2.6 um in place of each NMOS one gives the same delays in a placement of 23
sites, without its wiring. It follows the corners differently, and we did not draw it.

### Liberty and model

make char characterises D1 = A, D2 = A and Y = A, and the model is three buffers. Each output
table carries the same load on all three outputs, so A to Y assumes D2 as heavily loaded as Y: at
typ with 30 fF on D1 and Y, A to Y takes 3.04 ns with 30 fF on D2 and 2.74 ns with 1 fF. In a PLA
D2 drives only fe_pterm's D2 pins, and the tables are that much pessimistic. As for the other
cells with more than one output, each output's energy is the whole cell's. A's arcs wait 5 ns
(SETTLE_NS), since at slow with the fastest slew Y is within 2% of VDD only after 3.6 ns.

| figure | typ | slow | fast |
|---|---|---|---|
| A capacitance (fF) | 3.90 | 3.70 | 4.16 |
| A to D1, rise and fall (ns) | 1.380, 0.340 | | |
| A to D2, rise and fall (ns) | 1.600, 0.550 | | |
| A to Y, rise and fall (ns) | 3.055, 1.075 | | |
| leakage (pW) | 1257 | 1490 | 4361 |

The figures are those of lib/ and verilog/ as committed in 92ec016. The delays are the Verilog
model's, at an input slew of 0.0966 ns and about 30 fF on every output. Against sg13g2_dlygate4sd1_1 at the same slew and load, 0.235 ns rise and 0.245 ns fall
in 14.5152 um2 from the kit's typical Liberty file, fe_dly delays A to Y by 3.055 ns in
35.28 um2, 86.6 ps per um2 on the rise that times the PLA against 16.2 ps per um2.

## The single-term slice

The single-term slice is the PLA paper's elementary cell (section 2): three inputs, one AND term
and one OR term. It is where the dynamic cells meet their races, so benches/term.sp holds the
locked rows term_function, term_share_margin and term_d1_margin and our own row term_or_margin.
signoff runs it on the extracted cells at all five corners, and benches/term.py, which signoff
runs after each run of the deck, judges the waveforms that the deck writes.

| part | instances | load |
|---|---|---|
| AND plane | fe_pterm, and three fe_xpt on F, one for each input with its own bit | 11.1 fF on F: three fe_xpt with their bits clear and 9 fF of wire |
| OR plane | one fe_xpt on L, driven by T, its bit set | 31.8 fF on L: nine fe_xpt with their bits set and 15 fF of wire |
| output | fe_oterm | 5 fF on Y, a latch input and its wire |
| delay | fe_dly, with REQ on A; D1 and D2 drive fe_pterm | none besides fe_pterm |

With its three crosspoints set, F carries exactly the largest F load of fe_pterm (Figures the
rules need), and L always carries the largest L load. The bits are set by initial condition,
since writing them is the business of the cfgbit rows. REQ, the inputs and the literals come from
sources, with 50 ps ramps. Each cycle starts with a precharge of 1 ns. The inputs count from 000
to 111, one vector a cycle, and change halfway through the precharge. A literal is 0 in
precharge, rises 0.25 ns after REQ (the latest arrival that we assume until fe_rtzlat measures
it, S2) and falls with REQ. Each input's crosspoint reads x or its complement, or its bit is
clear, which makes the 27 literal configurations of the row.

The deck runs in four steps at each corner.

1. A DC sweep gives the switching point of fe_pterm's NAND, the X1 at which X2 equals X1, with
   REQ and D1 high. X1 is driven through its flattened name by a source behind a 1 ohm
   resistor, which becomes 1e15 ohm for the transients that follow.
2. One evaluate sets the length of the evaluate for this corner: until fe_dly's Y has risen
   through half the supply, and 0.2 ns more.
3. The fine pass, at most 5 ps a step, runs three cycles with all three bits set, each
   crosspoint reading its own input: vector 000 turns no crosspoint on, and 001 and 010 one
   each.
4. The coarse pass, at most 50 ps a step, runs the eight vectors of each of the 27
   configurations.

The judge reads the rows' figures from these waveforms.

| figure | row | taken from |
|---|---|---|
| errors | term_function | every cycle of the coarse pass. At the end of each evaluate, the moment REQ falls through 90% of the supply, T and Y must lie within 10% of the rail of the configured term's value. In each precharge Y must fall through half the supply within 200 ps of REQ doing so and never rise again by more than 10% of VDD above the lowest level it has reached, and T and Y must be within 10% of VSS when REQ rises again. |
| share_margin_mv | term_share_margin | the fine pass's evaluates with no crosspoint on: the lowest X1 from REQ's rise to its fall, less the switching point |
| d1_margin_ps | term_d1_margin | the fine pass's evaluates with one crosspoint on: D1 through half the supply less X1 through 10% of VDD, the least of them, which is the slowest discharge |
| or_margin_ps | term_or_margin | the fine pass's evaluates with no crosspoint on, where T pulls L down: fe_dly's Y through half the supply less the last rise of fe_oterm's Y through 90% of the supply |

A configuration that is missing or repeated, an evaluate too many or too few, a run without an
evaluate for one of the margins, and a file or line that the judge cannot read all make the judge
fail, and signoff with it. A margin whose waveform the slice does not produce, an X1 that does not
fall with a crosspoint on, or a D1 or fe_dly's Y that does not rise once, is printed as a reason
and left without a figure, and signoff fails its row for the missing figure. The function's
errors still print, so a broken head fails term_function as well.

Y's fall in precharge passes two gates, fe_oterm's local inverse of REQ and its NOR, which take
63 ps at fast to 142 ps at slow together. We allow 200 ps, which lies below the fall of a Y that
REQ does not gate. With the gates of the NOR's XMNN and XMPN on VSS instead of REQN, Y falls only
as the precharge restores L, 268 ps after REQ at fast and 445 ps at typ with fe_oterm's and
fe_dly's schematics and the other cells extracted, and the judge counts eight errors in the first
configuration. tests/test_term_bench.py runs that case.

At a step of 200 ps the coarse pass let the OR crosspoint's bit flip at fast during the second
evaluate, in the integration and not in the circuit: at 50 ps and at 10 ps the bit held, with Q
never below 1.26 V. The coarse pass therefore steps at most 50 ps.

### Results

The rows below come from `signoff sim signoff/feral.toml term` and `signoff sim
signoff/feral.toml dly` on the extracted cells of commit 3dc94b0, the dly bench with F at 16.7 fF,
the largest F load. Every row is met at all five corners.

| corner | term_function (errors) | term_share_margin (mV) | term_d1_margin (ps) | term_or_margin (ps) | dly_fast_pair |
|---|---|---|---|---|---|
| typ | 0 | 190.4 | 443.5 | 193.1 | 0.557 |
| slow | 0 | 173.6 | 1023.9 | 339.8 | 0.595 |
| fast | 0 | 202.2 | 164.1 | 133.1 | 0.527 |
| fs | 0 | 240.7 | 264.0 | 136.4 | 0.528 |
| sf | 0 | 134.9 | 729.2 | 310.7 | 0.598 |

The fine pass of the same term runs gives the slice's timeline, each time from REQ at half the
supply in the evaluate with no crosspoint on, except X1's fall, which is the slower of the two
evaluates with one crosspoint on.

| corner | switching point (V) | lowest X1 (V) | X1 at 10% (ps) | D1 (ps) | T (ps) | L at half (ps) | Y settled (ps) | fe_dly's Y (ps) | evaluate (ns) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.534 | 0.724 | 579 | 1028 | 1237 | 1526 | 1786 | 1979 | 2.18 |
| slow | 0.468 | 0.642 | 767 | 1798 | 2203 | 2692 | 3119 | 3459 | 3.66 |
| fast | 0.590 | 0.792 | 501 | 670 | 791 | 985 | 1148 | 1281 | 1.49 |
| fs | 0.560 | 0.801 | 506 | 773 | 917 | 1127 | 1345 | 1482 | 1.69 |
| sf | 0.504 | 0.639 | 738 | 1476 | 1794 | 2230 | 2519 | 2829 | 3.03 |

D1 comes 164 ps (fast) to 1024 ps (slow) after X1 has fallen, where the row asks for 20 ps. The
D1 race binds at fast because the latest literal is a fixed 0.25 ns, while fe_dly's delay
shrinks with the corner, and fe_dly's late D1 at slow and sf costs little share margin. T takes
a long time to rise after D1, 122 ps at fast to 405 ps at slow, since X1 sits at the
charge-shared level and drives the NAND's lower NMOS with little overdrive until the keeper
restores it.

In precharge, Y falls through half the supply 63 ps (fast) to 142 ps (slow) after REQ, and L is
back at 90% of VDD 332 ps (fast) to 794 ps (slow) after REQ, within the slice's 1 ns precharge.
T does not pulse at the start of a precharge on this slice. After a false evaluate, X1 passes the
NAND's switching point while D1 is still high, 67 ps (fast) to 128 ps (slow) after REQ, but D1
falls through half the supply only 44 ps (fast) to 124 ps (slow) later. That is too soon for the
NAND to pull X2 far, and T stays below 6 mV after every false evaluate. The balance of N1 and N2
was planned around that pulse (C2), so the balance study of step 6 has to look at it again.

The planted fault foot_node_cut (tests/faults/foot_node_cut.patch) cuts the node between
fe_pterm's foot and F in the schematic and the layout alike. On that copy term_function counts
304 errors at typ: the 152 evaluates of the 27 configurations whose term is false leave T and Y
at 1. benches/term.py then finds no discharge of X1 for term_d1_margin and prints no figure for
it, and signoff fails that row too.

## Pin access

feral/pinaccess.py counts the Metal2 access points of every signal pin from the LEF, and make
cells and make block print each pin with fewer than two (doc/block.md). Every pin drawn so far
has at least two.

| cell | pin | access points | Via1 positions on tracks (x, y) |
|---|---|---|---|
| fe_inv_1 | A | 2 | (0.24, 1.26), (0.72, 1.26) |
| fe_inv_1 | Y | 4 | (1.20, 0.84), (1.20, 1.26), (1.20, 1.68), (1.20, 2.10) |
| fe_cfgbit | D | 2 | (2.64, 1.68), (2.64, 2.10) |
| fe_cfgbit | WN | 2 | (2.64, 0.42), (2.64, 0.84) |
| fe_cfgbit | Q | 3 | (0.72, 1.26), (1.20, 1.26), (1.68, 1.26) |
| fe_cfgbit | QN | 4 | (0.24, 0.84), (0.24, 1.26), (0.24, 1.68), (0.24, 2.10) |
| fe_xpt | A | 2 | (3.60, 1.26), (3.60, 1.68) |
| fe_xpt | D | 2 | (2.64, 1.68), (2.64, 2.10) |
| fe_xpt | WN | 2 | (3.12, 0.84), (3.12, 1.26) |
| fe_xpt | PD | 2 | (2.64, 0.42), (2.64, 0.84) |
| fe_pterm | REQ | 2 | (1.20, 1.68), (1.68, 1.68) |
| fe_pterm | D1 | 3 | (6.96, 1.26), (7.44, 1.26), (7.92, 1.26) |
| fe_pterm | D2 | 3 | (6.48, 2.10), (6.48, 2.52), (6.96, 2.10) |
| fe_pterm | F | 2 | (1.68, 0.42), (1.68, 0.84) |
| fe_pterm | T | 4 | (9.84, 0.84), (9.84, 1.26), (9.84, 1.68), (9.84, 2.10) |
| fe_pterm_nb | REQ | 2 | (1.20, 1.68), (1.68, 1.68) |
| fe_pterm_nb | D1 | 2 | (5.04, 1.26), (5.52, 1.26) |
| fe_pterm_nb | F | 2 | (1.68, 0.42), (1.68, 0.84) |
| fe_pterm_nb | T | 4 | (7.44, 0.84), (7.44, 1.26), (7.44, 1.68), (7.44, 2.10) |
| fe_oterm | REQ | 2 | (0.72, 1.26), (0.72, 1.68) |
| fe_oterm | L | 3 | (1.68, 1.68), (2.16, 1.68), (2.64, 1.68) |
| fe_oterm | Y | 3 | (3.60, 1.26), (3.60, 1.68), (3.60, 2.10) |
| fe_dly | A | 2 | (1.20, 1.26), (1.68, 1.26) |
| fe_dly | D1 | 2 | (4.56, 1.26), (4.56, 1.68) |
| fe_dly | D2 | 4 | (6.48, 0.84), (6.48, 1.26), (6.48, 1.68), (6.48, 2.10) |
| fe_dly | Y | 4 | (11.28, 0.84), (11.28, 1.26), (11.28, 1.68), (11.28, 2.10) |

We worked fe_cfgbit's and fe_xpt's positions out by hand from their shapes, and
tests/test_pinaccess.py holds the count from the LEF to them. Two pins' Metal2 landings on one
track must lie two Metal1 tracks apart, so in fe_cfgbit WN keeps to the lower two tracks of the
sixth Metal2 track and D to the upper and high tracks. D's bar to its gate contact crosses the
middle track too narrow for Via1, which leaves that track free between them. In fe_xpt, PD at
y = 0.42 and 0.84 and D at 1.68 and 2.10 share the sixth Metal2 track in the same way, WN's bar
passes under D's landings too narrow for Via1 to WN's own track, and A has the last.

fe_tap and the fill cells have no signal pin. OpenROAD's own count in the routed test block is
in doc/block.md.

## Antenna areas

Each signal pin of the LEF carries the antenna areas of the devices on its net, in the kit's own
form, so that a router can weigh the wire it hangs on a gate. feral/lef.py reads them from the
drawn shapes. The gate area is GatPoly over Activ on the pin's net, and the diffusion area is the
source or drain Activ that a contact joins to that net, following Metal1, Metal2, Cont and Via1.
make cells fails when a pin's drawn gate area differs from the schematic's sum of W x L x m on
that pin, so a device drawn at another size than the schematic's stops the build before LVS.

| cell | pin | ANTENNAGATEAREA (um2) | ANTENNADIFFAREA (um2) | sg13g2_inv_1 (um2) |
|---|---|---|---|---|
| fe_inv_1 | A | 0.2275, 0.13 x (0.70 + 1.05) | none | 0.2418 |
| fe_inv_1 | Y | none | 0.595, 0.34 x (0.70 + 1.05) | 0.6324 |
| fe_cfgbit | D | 0.0195, 0.13 x 0.15 | 0.2346, 0.34 x 0.69 | |
| fe_cfgbit | WN | 0.1092, 0.13 x (0.69 + 0.15) | none | |
| fe_cfgbit | Q | 0.125, 0.13 x 0.50 + 0.40 x 0.15 | 0.3516 | |
| fe_cfgbit | QN | 0.1395, 0.63 x 0.15 + 0.30 x 0.15 | 0.6095 | |
| fe_xpt | A | 0.065, 0.13 x 0.50 | none | |
| fe_xpt | D | 0.0195, 0.13 x 0.15 | 0.2346, 0.34 x 0.69 | |
| fe_xpt | WN | 0.1092, 0.13 x (0.69 + 0.15) | none | |
| fe_xpt | PD | none | 0.17, 0.34 x 0.50 | |
| fe_pterm | REQ | 0.247, 0.13 x (0.50 + 0.50 + 0.30 + 0.30 + 0.30) | none | |
| fe_pterm | D1 | 0.208, 0.13 x (0.30 + 0.70 + 0.30 + 0.30) | none | |
| fe_pterm | D2 | 0.039, 0.13 x 0.30 | none | |
| fe_pterm | F | none | 0.191 | |
| fe_pterm | T | none | 0.51, 0.34 x (1.00 + 0.50) | |
| fe_pterm_nb | REQ | 0.208, 0.13 x (0.50 + 0.50 + 0.30 + 0.30) | none | |
| fe_pterm_nb | D1 | 0.13, 0.13 x (0.30 + 0.70) | none | |
| fe_pterm_nb | F | none | 0.191 | |
| fe_pterm_nb | T | none | 0.51, 0.34 x (1.00 + 0.50) | |
| fe_oterm | REQ | 0.195, 0.13 x (0.70 + 0.50 + 0.30) | none | |
| fe_oterm | L | 0.195, 0.13 x (1.00 + 0.50) | 0.2485 | |
| fe_oterm | Y | 0.075, 0.50 x 0.15 | 0.53 | |
| fe_dly | A | 0.271, 0.13 x 0.70 + 1.20 x 0.15 | none | |
| fe_dly | D1 | 0.104, 0.13 x (0.50 + 0.30) | 0.374, 0.34 x (0.70 + 0.40) | |
| fe_dly | D2 | 0.241, 0.13 x 0.70 + 1.00 x 0.15 | 0.287 | |
| fe_dly | Y | none | 0.374, 0.34 x (0.70 + 0.40) | |

The drain Activ of fe_inv_1 reaches 0.34 um from the gate, Cnt.f + Cnt.a + Cnt.c, the same
length as the kit inverter's.

## Cells not drawn yet

None of these cells is drawn. Their pins are those architecture.md plans, the interface the
other parts of the project are written against. A cell may gain a pin, and renaming one is a
design change recorded here. The step is that of architecture.md's order of work.

| cell | function | planned pins besides VDD and VSS | kit counterpart (area, um2) | step |
|---|---|---|---|---|
| fe_buf_4 | X = A, with four times fe_inv_1's drive | A, X | sg13g2_buf_4 (14.5152) | 7 |
| fe_tie | HI = 1 and LO = 0, with no gate on a rail | HI, LO | sg13g2_tiehi and sg13g2_tielo (14.5152 together) | 7 |
| fe_c2 | Muller C-element with active-low reset | A, B, RN, Y | none | 7 |
| fe_rtzlat | return-to-zero latch fed by a PLA (the PLA paper, Figure 7c). It registers only while EN and REQ are 1, and returns Q and QN to 0 while REQ and ACK are 0. | D, DN, EN, REQ, ACK, Q, QN | none | 8 |
| fe_mux4c | configured 4:1 routing mux, with a static select from two fe_cfgbit, a pass-gate tree and a restoring output | D0, D1, D2, D3, S0, S1, Y | sg13g2_mux4_1 (38.1024) | 8 |

The next release adds three more kinds, none drawn and none with pins fixed yet.

| cell | function | planned pins | step |
|---|---|---|---|
| fe_thx2 | programmable TH12/TH22 threshold cell with its own mode storage (the FPGA paper, section III) | not fixed (the paper's cell has A, B, Z and the memory cell's I and Wb) | after 10 |
| tri-state route drivers | routing drivers with a three-state output | not fixed | after 10 |
| switch-box cells | the switch boxes of the routing | not fixed | after 10 |

The map of the configuration port, the row and column of every bit, joins this document with the
demonstrator at step 9.

## Design rules between the PLA cells

The PLA's cells meet in a routed block instead of a hand-drawn array, so their timing and loads
are not fixed by abutment. The rules below hold between them. They come from architecture.md
(Logic of the dynamic cells, Design constraints between the PLA cells, The PLA demonstrator) and
the PLA paper's section 2, and they take in the cases S1 to S5 and the findings C1 to C5 of
doc/design_review.rst. The single-term slice (above) holds those of fe_pterm, fe_oterm and fe_dly
at five corners. The rest are requirements on parts not built yet.

### Functions of the head cells

- **fe_pterm keeps the paper's INV2.** T = D1 & (!REQ | F). T pulses high at the start of every
  precharge, because X1 precharges while D1 is still 1. That pulse and the OR-plane current it
  draws are part of the power signature that N1 and N2 balance, so the cell keeps it exactly
  (C2).
- **fe_oterm gates its output with REQ.** Y = NOR(L, !REQ), from a local inverse of REQ. The
  inverse reaches the NOR one gate after REQ falls, several gates before T's pulse can reach L,
  and L is precharged again before REQ rises. So Y, and with it the checker's unlatched check,
  stays at 0 through every precharge (S5). The cell draws the gate, so Liberty, model and
  transistors agree (C1). The single-term bench fails if the slice's Y rises at any time in
  precharge.
- **fe_rtzlat holds once set.** L still dips at the start of a precharge whose evaluate left it
  high, so fe_rtzlat keeps Q and QN once either is 1, until its return to zero, and never follows
  D or DN after that.
- **The head cells' models drive their line.** fe_oterm's model drives L to 1 while REQ is 0 (the
  precharge PMOS) and holds its last value in evaluate (the keeper). fe_pterm's model drives F to
  0 while REQ is 0 (MN3) and keeps X1 at 1, and in evaluate X1 follows F, so a discharged X1
  stays low until REQ falls (S4). Both drive more weakly than the crosspoints' three-state
  pull-downs (pull1 against strong0), so a pull-down always wins, a source in signoff's logic
  check overrides the model's own drive, and no net a cell reads is ever z (C3).

### Timing and loads

- **Charge sharing.** When REQ rises, X1 inside fe_pterm shares its charge with F, the routed
  line that joins every crosspoint of the term. F is long and X1 short, the opposite of a
  hand-drawn array. fe_pterm holds X1 above the NAND's switching point with the largest F load
  stated below, at every corner, before the keeper MP2 acts. The routed F nets are held to that
  load from the extracted block.
- **The D1 race.** The OR plane sees T only after X1 has settled. D1 rises after the slowest term
  evaluates with the largest F load, and fe_dly's first pair is sized where that margin is
  least.
- **The OR plane against the matched delay.** The output latch takes Y and L when the delayed
  request (fe_dly's Y) arrives, and before the OR plane evaluates, Y = 0 and L = 1 read as a
  valid 0. fe_oterm's Y therefore settles before fe_dly's Y with the largest L load stated below.
  The project's own spec row term_or_margin holds this at five corners (S3). At 1.08 V and -40 C
  it holds only with ff devices, by 15 ps. With the other four processes Y reaches 90% of VDD
  only after fe_dly's Y has crossed half the supply, though Y is past half the supply by then.
  In benches/term.sp, run outside signoff on the extracted cells at 1.08 V and -40 C with each
  process, Y is at 70% (ss) to 93% (ff) of VDD when fe_dly's Y crosses half the supply.
- **Monotonic inputs.** Literals are 0 during precharge, and at most one of each pair rises in
  evaluate. The input latches return to zero, and the crosspoint stack puts A at the VSS side.
  Every literal of a PLA comes from an fe_rtzlat, the checker's included, because an fe_oterm's L
  is 1 in precharge and would discharge a checker term before the main PLA has evaluated.
- **Literal timing.** The table below states, at each corner, the latest time after REQ at which
  a literal can still rise and the time it takes a literal to fall back to 0, both measured on
  fe_rtzlat driving ten crosspoints and the routed wire. The term bench raises its latest literal
  at that time, so term_d1_margin covers the input latch (S2). The next REQ rises only after
  every literal has fallen (S1).
- **Both latch controllers wait for the literals to clear.** The input controller and the output
  controller, whose request starts the checker, each pass their return to zero through a matched
  delay that covers the fall with their largest literal load: ten crosspoints and the wire for an
  input, and four crosspoints, fe_mux4c, fe_buf_4 and the pin wire for an output. The project's
  own spec row lit_clear_margin holds both at five corners (S1, C5).
- **PMOS write.** fe_cfgbit's PMOS write device passes a weak 0, which stays above the output
  inverter's trip point at low supply and temperature, so the write stack pulls QN up to write a
  0. Each write is then a ratio of PMOS against a weak NMOS, and both values write at every
  corner's process with the supply and temperature at either end of their ranges, and under
  mismatch where the write is slowest. A stored bit survives D toggling while WN is high.
- **Balancing windows.** N1 draws current only while REQ is 0, D1 is 1 and X2 is 0, and N2 only
  while D1 is 1, D2 is 0 and X1 is 0. The fast pair of fe_dly therefore sets the width of N2's
  window.
- **Keepers.** MP2 holds X1 and fe_oterm's keeper holds L once an evaluate has settled, so every
  dynamic node is static in both phases and a handshake may stop at any point for any time.
- **Skewed corners.** The bit's writes are weakest at fs with the lowest supply and temperature
  (1.08 V, -40 C), which no corner of the specification pairs, so our own rows write the bit at
  both ends of both ranges and sample its mismatch there as well as at fs (1.32 V, -40 C). The OR
  plane is slowest against the delay line at 1.08 V and -40 C, with every process. The cfgbit
  and term rows run at five corners.

### The demonstrator

The demonstrator has six fe_rtzlat: three input latches with EN tied high by fe_tie (the PLA
paper, Figure 7b) and three output latches for s, d and p (Figure 7c). The checker reads s, d and
p and their complements from the output latches, and its REQ is the output latches' request. It
therefore starts only after all three have settled, and every literal it sees starts at 0 (S4).
The project's own spec row demo_vectors runs the eight vectors back to back at transistor level,
at sf only, because about 1,400 transistors over eight handshakes cost about 9 core-minutes a
corner (C4). sf is not where the bundling margins are least. On the single-term slice the D1 and
OR margins are least at fast and the share margin at sf, and the OR margin is less at 1.08 V and
-40 C than at any corner (Timing and loads). term_d1_margin, term_or_margin and lit_clear_margin
hold the same races at all five corners on the slices.

### Figures the rules need

| figure | used by | value |
|---|---|---|
| largest F load of fe_pterm (crosspoints per term and wire capacitance) | charge sharing, term_share_margin, term_d1_margin, xpt_function, the routed F nets | 16.7 fF: six fe_xpt with their literals low, three with the bit set (1.87 fF each) and three clear (0.71 fF each) as tests/test_xpt.py reads them from the extracted cell, and 9 fF of routed wire from the routed test block (fe_pterm, The F load and the sizing). benches/xpt.sp, written before fe_pterm was drawn, loads its lines with the plan's 10 fF of wire and 20 fF for X1, together 0.6 fF less than the 9 fF and the 21.6 fF of X1 now measured at typ. |
| D1 delay, from REQ to D1 at half the supply | fe_dly's first pair, term_d1_margin | at least 594 ps at typ, 778 at slow, 517 at fast, 523 at fs and 751 at sf (fe_pterm, The F load and the sizing). fe_dly gives more at every corner (The single-term slice). |
| largest L load of fe_oterm (ten OR crosspoints and wire capacitance) | term_or_margin, the routed L nets | 33.7 fF: ten fe_xpt with their bits set (1.87 fF each) and 15 fF of routed wire. The wire is worked out as F's: ten fe_xpt of 3.84 um in a row and 2 um to the head span 40.4 um, the block's detour of 1.076 makes 43.5 um, and at OpenRCX's 0.223 fF/um times Magic's 1.47 that is 14.3 fF, which we round up. In a PLA an output column crosses ten term rows and runs shorter. |
| latest literal rise after REQ and literal fall time, fe_rtzlat with ten crosspoints and the routed wire, at each corner | term_d1_margin's bench, lit_clear_margin, the routed block | to be measured (step 8). Until then fe_pterm's sizing assumes a literal that starts to rise 0.25 ns after REQ at every corner. |

## Changes to the planned interface

fe_pterm_nb has no D2 pin. architecture.md plans REQ, D1, D2, F and T for it, but only N2 reads D2,
and fe_pterm_nb has no N2. The other functions and pins are those of architecture.md. An earlier
version of this document gated fe_pterm's T with REQ to meet S5, and the revised plan moved that
gate into fe_oterm instead (C1, C2).
