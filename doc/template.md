# The FERAL row template

FERAL cells stand in rows 2.94 um high, on a site of 0.48 um named FeralSite. A row holds seven
Metal1 track pitches of 0.42 um, with VDD and VSS on Metal1 along its edges, one NMOS device row
above VSS and one PMOS device row below VDD. Cells carry no well ties; fe_tap ties both wells and
is placed along each row at a pitch the latch-up rules set. Rows flip, so two rows share each rail.

Every value below is an expression in feral/template.py of the names in feral/rules.py. This page
works each one out once. Heights are from the VSS edge of an unflipped row, x from a cell's left
side, all in um. Rule names are those of the SG13G2 Layout Rules (Rev. 0.4).

## Row height and site

| quantity | value | from |
|---|---|---|
| Metal1 track pitch | 0.42 | the kit's technology LEF pitch for Metal1 |
| tracks per row | 7 | chosen |
| row height | 2.94 | 7 x 0.42 |
| site | 0.48 | the kit's Metal2 pitch and its CoreSite width |
| sg13g2_stdcell row | 3.78 | 9 tracks of 0.42 |

The area goals bound the height. fill_area_ratio and inv_area_ratio allow at most 0.78 of the
kit's area for a cell of the same number of sites, and 0.78 x 3.78 = 2.948. So 2.94 is the tallest
row on the 0.42 track grid that meets them, at 2.94 / 3.78 = 0.778. Eight tracks (3.36) would fail
both goals, and six (2.52) would leave only 1.33 for both devices, against the 1.75 worked out below.

## Rails

VDD and VSS are Metal1 bars 0.26 wide, centred on the row edges, so 0.13 of each lies in the cell.
The widest rail that still lets a Via1 land on the first inner track (y = 0.42) is

    2 x (0.42 - V1.a/2 - V1.c - M1.b) = 2 x (0.42 - 0.095 - 0.01 - 0.18) = 0.27

and we take 0.26, whose half lies on the 0.005 grid. The Metal1 landing of a Via1 on the track
starts at 0.42 - 0.095 - 0.01 = 0.315, which is 0.185 above the rail edge (M1.b is 0.18). All six
inner tracks, 0.42 to 2.52, can therefore carry access points. The ORFS platform's followpins use
the same width (doc/block.md).

## Vertical budget

One device row of each type fits between the rails. The levels, bottom to top:

| level | y | rule |
|---|---|---|
| VSS edge | 0 | |
| lowest GatPoly | 0.09 | Gat.b / 2, so a flipped row's poly keeps Gat.b |
| NMOS Activ bottom | 0.27 | 0.09 + Gat.c (0.18) |
| NMOS Activ top | 0.97 | 0.27 + 0.70, the widest NMOS we allow |
| NWell and pSD edge | 1.28 | 0.97 + NW.d (0.31) |
| PMOS Activ bottom | 1.59 | 1.28 + NW.c (0.31) |
| PMOS Activ top | 2.64 | 2.94 - pSD.i (0.30) |
| highest GatPoly | 2.82 | 2.64 + Gat.c, 0.12 below the edge |
| VDD edge | 2.94 | |

The device budget is the sum of the widest NMOS and PMOS:

    Wn + Wp = 2.94 - (Gat.c + Gat.b/2) - (NW.d + NW.c) - pSD.i
            = 2.94 - 0.27 - 0.62 - 0.30 = 1.75

sg13g2_inv_1 uses 0.74 + 1.12 = 1.86. We split the budget 0.70 and 1.05, the kit's ratio of 1.5,
by fixing the widest NMOS at 0.70 in rules.py (NMOS_WIDTH_MAX). That choice sets the NWell edge.

The PMOS top is set by pSD.i rather than by the poly end cap because pSD stops at the VDD edge in a
lone cell. In a row, the flipped neighbour's pSD meets it there and the two merge.

## NWell and pSD

The NWell edge and the pSD edge sit at y = 1.28 in every cell. The NFET gates end 0.31 below it,
which meets pSD.j (0.30), and the PMOS Activ starts 0.31 above it, which meets NW.c (0.31), pSD.c
(0.18) and pSD.i (0.30).

NWell reaches 0.13 past both sides and past the VDD edge, to y = 3.07. In a row the wells of
neighbours and of the flipped row above overlap and merge. The overhang is the larger of two needs:

- NW.c for a PMOS Activ 0.18 from the side: 0.31 - 0.18 = 0.13.
- NW.a for a lone one-site cell: (0.62 - 0.48) / 2 = 0.07.

pSD covers the PMOS zone from y = 1.28 to the VDD edge and from side to side, in every cell but
fe_tap.

## Margins to the cell side

| layer | margin | rule |
|---|---|---|
| Activ | 0.105 | Act.b / 2 |
| PMOS Activ | 0.18 | pSD.c, as pSD ends at the side |
| Metal1 | 0.11 | M1.e / 2, so two lines wider than 0.3 still meet M1.e |
| GatPoly | 0.09 | Gat.b / 2 |

With these margins any two cells abut, in either flip.

## The gate contact

A cell's input contact sits in the well gap between the NMOS top (0.97) and the PMOS bottom (1.59),
centred on the middle Metal1 track at y = 1.26. The Cont spans 1.18 to 1.34, 0.21 and 0.25 from the
two Activ edges (Cnt.e is 0.14). Its GatPoly pad spans 1.11 to 1.41, 0.14 and 0.18 from Activ
(Gat.d is 0.07). The gap needs 0.16 + 2 x 0.14 = 0.44 of its 0.62.

## Tracks

| layer | direction | pitch | offset |
|---|---|---|---|
| Metal1 | horizontal | 0.42 | 0 from the row edge |
| Metal2 | vertical | 0.48 | 0.24 from the cell side |

The Metal1 tracks fall at the same heights in a flipped row, because 2.94 is a whole number of
pitches. The Metal2 offset of half a site puts one track over the middle of each site, so no track
runs along a cell side shared with a neighbour, and a cell mirrored in x keeps its tracks in place.

## DigiBnd

FERAL does not draw DigiBnd (16/0). Inside it the kit relaxes Cnt.c from 0.07 to 0.05 ("Rules of
Digital Design", section 8.1.2). The saving of 0.04 per contacted Activ would not bring fe_inv_1
down to two sites, since source, gate and drain then need 0.77 of Activ plus Act.b (0.21) between
neighbours, which is 0.98 against 0.96. rules.py keeps Cnt.c at 0.07, so every cell is clean with or
without the marker, and a user may place DigiBnd over a block without changing any result here.

## Taps

fe_tap is two sites wide. Its substrate tie is P+ Activ from y = 0.185 to 0.94 under pSD from 0.155
to 0.97, with one column of contacts to VSS. Its NWell tie is N+ Activ from y = 1.52 to 2.60, with
one column of contacts to VDD. Both ties span x = 0.185 to 0.775.

| edge | y | rule |
|---|---|---|
| substrate tie pSD bottom | 0.155 | pSD.b / 2, so a tap in the flipped row below keeps pSD.b |
| substrate tie Activ top | 0.94 | the lower of 1.28 - NW.f (1.04) and 1.28 - pSD.b - pSD.c1 (0.94) |
| NWell tie bottom | 1.52 | 1.28 + NW.e (0.24) |
| NWell tie top | 2.60 | 2.94 - pSD.a (0.31) - pSD.d1 (0.03) |

The tap has no pSD in its PMOS zone except a strip 0.31 high (pSD.a) along its VDD edge. Without the
strip, a tap in one row and a tap one cell over in the flipped row above leave the pSD of their
neighbours meeting at a single corner on the shared VDD edge. signoff's abutment check found exactly
that in the first run of this template (pSD.a and pSD.b at x = 3.36, y = 26.46 of
abutment/placed.gds), and the strip removes it.

LU.a and LU.b allow 20 um from any Activ to the nearest tie of its well. Two ties may therefore be
40 um apart, and the widest whole number of sites under that is 83 sites, 39.84 um
(TAP_PITCH_MAX). The ORFS platform places fe_tap at that pitch along each row, in a checkerboard
whose rows are offset by half of it (doc/block.md).

## fe_inv_1 on the template

fe_inv_1 is three sites wide (1.44 x 2.94, 4.2336 um2, 0.778 of sg13g2_inv_1's 5.4432 um2). Two sites
cannot hold it: one contacted source, gate and drain need 0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 +
0.07 = 0.81 of Activ, plus Act.b to the neighbours, 1.02 against 0.96.

Pin A is a Metal1 bar in the well gap over the gate contact, from x = 0.11 to 0.825 and y = 1.115 to
1.405, so that Via1 lands on both the first and second Metal2 tracks at y = 1.26. Pin Y is a Metal1
column on both drains, x = 1.005 to 1.305, under the third track. The horizontal order follows from
the bar's second landing: its end (0.825), then M1.b to the drain contacts, Cnt.f to the gate, the
gate, Cnt.f and the source contacts. The sources run to the rails on Metal1.

| pin | Via1 positions on tracks (x, y) |
|---|---|
| A | (0.24, 1.26), (0.72, 1.26) |
| Y | (1.20, 0.84), (1.20, 1.26), (1.20, 1.68), (1.20, 2.10) |

We worked these positions out from the shapes above. feral/pinaccess.py, which counts them from
the LEF with the Metal2 landing rule, finds the same six, and a unit test holds it to this table.

## Results on the drawn cells

In the signoff run of this landing (signoff run signoff/feral.toml, report in
build/signoff/feral/report.json), drc, abutment, lvs, pex, lef and original pass for fe_inv_1,
fe_tap, fe_fill_1, fe_fill_2 and fe_fill_4, and the goals inv_area_ratio and fill_area_ratio are
both 0.778 against 0.78. make drc and make lvs check each cell in a row of fe_tap,
fe_inv_1, the cell and fe_tap (fe_inv_1's own row has one inverter). On the rows of the five
cells, the kit's own DRC deck reports no violation, and the kit's KLayout LVS matches every row,
with both bulks on their rails through the ties.
