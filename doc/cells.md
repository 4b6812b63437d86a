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
| fe_tap | NWell tie to VDD and substrate tie to VSS | none | 2 | 2.8224 | none (every kit cell carries its own ties) | none |
| fe_fill_1 | rails and wells only | none | 1 | 1.4112 | sg13g2_fill_1 | 1.8144 |
| fe_fill_2 | rails and wells only | none | 2 | 2.8224 | sg13g2_fill_2 | 3.6288 |
| fe_fill_4 | rails and wells only | none | 4 | 5.6448 | sg13g2_fill_4 | 7.2576 |

Areas are width times 2.94 um, and the kit's are taken from the SIZE of each cell in
sg13g2_stdcell.lef, where rows are 3.78 um high. fe_inv_1 uses the whole device budget, with
Wn = 0.70 um and Wp = 1.05 um against sg13g2_inv_1's 0.74 um and 1.12 um, and takes 0.778 of
the kit cell's area. The fills take the same share of theirs.

Every drawn cell has Liberty at the three corners of the Liberty files and a Verilog model with
the typical delays, both written by make char from the extracted netlist. doc/characterisation.md
gives fe_inv_1's figures and its comparison with sg13g2_inv_1.

FERAL cells carry no ties of their own. fe_tap holds both, each drawn inside its own outline so
that a flipped neighbour row never sees its implant. Taps stand at most 39.84 um apart (83
sites), so that no Activ is farther than LU.a and LU.b (20 um) from a tie. template.py computes
that pitch from rules.py.

## Pin access

feral/pinaccess.py counts the Metal2 access points of every signal pin from the LEF, and make
cells and make block print each pin with fewer than two (doc/block.md). Every pin drawn so far
has at least two.

| cell | pin | access points |
|---|---|---|
| fe_inv_1 | A | 2 |
| fe_inv_1 | Y | 4 |

fe_tap and the fill cells have no signal pin. In the routed test block, OpenROAD found an access
point for both pins of all 320 fe_inv_1.

## Cells not drawn yet

None of these cells is drawn. Their pins are those architecture.md plans, the interface the
other parts of the project are written against. A cell may gain a pin, and renaming one is a
design change recorded here. The step is that of architecture.md's order of work.

| cell | function | planned pins besides VDD and VSS | kit counterpart (area, um2) | step |
|---|---|---|---|---|
| fe_buf_4 | X = A, with four times fe_inv_1's drive | A, X | sg13g2_buf_4 (14.5152) | 7 |
| fe_tie | HI = 1 and LO = 0, with no gate on a rail | HI, LO | sg13g2_tiehi and sg13g2_tielo (14.5152 together) | 7 |
| fe_cfgbit | five-transistor configuration bit, a latch of two inverters with a PMOS write device and active-low write ("An Asynchronous FPGA THx2 Programmable Cell for Mitigating Side-Channel Attacks", section III) | D, WN, Q, QN | sg13g2_dlhq_1 (30.8448) | 4 |
| fe_xpt | crosspoint, a configuration bit and a series NMOS pull-down from PD to VSS that is on when A and the bit are 1. PD is a three-state output. | A, D, WN, PD | sg13g2_dlhq_1 and sg13g2_nand2_1 (38.1024 together) | 4 |
| fe_pterm | product-term head with precharge PMOS on X1, foot MN1 to the crosspoint line F, discharge of F in precharge, keeper MP2, NAND(X1, D1) to X2, output stage to T gated by REQ (rule S5 below), and balancing networks N1 and N2 | REQ, D1, D2, F, T | none | 5 |
| fe_pterm_nb | fe_pterm without N1 and N2, for the balance study and for users who need no balance | REQ, D1, D2, F, T | none | 5 |
| fe_oterm | OR-plane output head with precharge PMOS on the output line L, keeper and INV3 giving Y = !L. L is the complement the output latch takes. | REQ, L, Y | none | 6 |
| fe_dly | delay line from A (the PLA's REQ) to D1 through two inverters, D1 to D2 through the fast pair, on to Y as the matched delay | A, D1, D2, Y | sg13g2_dlygate4sd1_1, by delay per area (14.5152) | 6 |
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
are not fixed by abutment. The rules below hold between them. The first seven come from
architecture.md and the PLA paper's section 2, and the last five from the second review's cases
S1 to S5 (doc/design_review.rst). Each is a requirement on parts not built yet.

### From the plan

- **Charge sharing.** When REQ rises, X1 inside fe_pterm shares its charge with F, the routed
  line that joins every crosspoint of the term. F is long and X1 short, the opposite of a
  hand-drawn array. fe_pterm holds X1 above the NAND's switching point with the largest F load
  stated below, at every corner, before the keeper MP2 acts. The routed F nets are held to that
  load from the extracted block.
- **The D1 race.** The OR plane sees T only after X1 has settled. D1 rises after the slowest
  term evaluates with the largest F load, and fe_dly's first pair is sized where that margin is
  least.
- **Monotonic inputs.** Literals are 0 during precharge, and at most one of each pair rises in
  evaluate. The input latches return to zero, and the crosspoint stack puts A at the VSS side.
- **PMOS write.** fe_cfgbit's PMOS write device passes a weak 0. The feedback inverter of the
  written node is sized so that both values write at every corner and under mismatch, and a
  stored bit survives D toggling while WN is high.
- **Balancing windows.** N1 draws current only while REQ is 0, D1 is 1 and X2 is 0, and N2 only
  while D1 is 1, D2 is 0 and X1 is 0. The fast pair of fe_dly therefore sets the width of N2's
  window.
- **Keepers.** MP2 holds X1 and fe_oterm's keeper holds L once an evaluate has settled, so every
  dynamic node is static in both phases and a handshake may stop at any point for any time.
- **Skewed corners.** A PMOS write of 0 against a fast NMOS fails first at fs (1.32 V, -40 C),
  and the evaluate is slowest against the delay line at sf (1.08 V, 125 C) and ff. The cfgbit and
  term rows run at five corners, and the bit's mismatch is sampled at fs.

### Rules from the second review

- **S1, back-to-back vectors.** The input controller raises REQ again only after every literal
  has returned to 0. It does so by completion detection on the literals, or by a delay in the
  acknowledge path that is characterised at five corners. Back-to-back vectors are simulated at
  transistor level to show it.
- **S2, literal arrival.** The latest literal arrival after REQ rises is measured on fe_rtzlat
  with its full routed load at each corner and stated in the table below. The term_d1_margin
  bench applies its literals at that time, and the routed block is held to it. fe_oterm's model
  keeps L low once pulled down until REQ falls.
- **S3, OR plane against the matched delay.** A row of the project's own runs at five corners.
  With the largest L load stated below, fe_oterm's Y settles before the delayed request from
  fe_dly opens the output latch, with a positive margin.
- **S4, the checker's start.** The checker PLA's REQ rises only after s, d and p have settled.
  Its literals, including the complement of p, are 0 in its precharge and keep their values
  through its evaluate. L is 1 whenever the main PLA precharges, so p's pair reaches the checker
  from a return-to-zero source, not straight from fe_oterm. fe_pterm's Verilog model keeps X1 discharged until REQ falls. signoff's
  logic check drives F from a source, and a cell whose F is driven back to 1 in evaluate can
  recover X1 through MN1 and the keeper, so fe_pterm's logic stimulus keeps F from rising while
  REQ is 1.
- **S5, no pulse in precharge.** T must not pulse during precharge. fe_pterm gates its output so
  that T = REQ & D1 & F, or by an equivalent gating that leaves X2, the keeper and the balancing
  windows as they are. The gate closes before X2 can fall at the start of precharge, at every
  corner. term_function fails if Y rises at any time in precharge.

### Figures the rules need

| figure | used by | value |
|---|---|---|
| largest F load of fe_pterm (crosspoints per term and wire capacitance) | charge sharing, term_share_margin, term_d1_margin, the routed F nets | to be stated (step 5) |
| largest L load of fe_oterm (crosspoints per output line and wire capacitance) | S3's row, the routed L nets | to be stated (step 6) |
| latest literal arrival after REQ, fe_rtzlat with its full routed load, at each corner | term_d1_margin's bench, the routed block | to be measured (step 8) |

## Changes to the planned interface

S5 changes fe_pterm's function. architecture.md writes it as T = D1 & (!REQ | F), with the model
T = D1 & (!REQ | (F !== 0)). When fe_pterm is drawn at step 5, its schematic, Liberty function
and Verilog model carry T = REQ & D1 & F instead, and its pins stay as planned. The locked
specification's term_function row, which judges T and Y in every evaluate and precharge, will be
checked against this gated function.
