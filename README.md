# FERAL

FERAL (Fabric Elements for Regular Asynchronous Logic) is an open cell library for small
programmable asynchronous logic on IHP SG13G2, with the 1.2 V sg13_lv devices. Its rows are 2.94 um
high against sg13g2_stdcell's 3.78 um, every cell is drawn in Python with gdstk from one table of the
kit's rule values (feral/rules.py), and the flagship will be a configurable dynamic PLA.

This landing holds the row template, the first cells (fe_inv_1, the configuration bit fe_cfgbit,
the PLA crosspoint fe_xpt, the product-term heads fe_pterm and fe_pterm_nb, the OR-plane head
fe_oterm, the delay line fe_dly, fe_tap, fe_fill_1, fe_fill_2 and fe_fill_4), the characteriser,
which gives them Liberty at three corners and Verilog models with delays, the bench of the PLA's
single-term slice, and a routed test block of every cell on an ORFS platform of our own. doc/template.md works the template out rule by rule, doc/cells.md lists the cells,
doc/characterisation.md explains make char and its results, doc/block.md the platform and the
routed block, and signoff/pending lists everything of the plan that is not built or not met yet.

## Set-up

The project runs on a machine that has the IHP SG13G2 kit and the EDA tools below. Before the
first make, set PDK_ROOT to the folder that holds ihp-sg13g2, PYTHON_EXE to a Python with
KLayout's `klayout` module, and FLOW_HOME to the flow folder of OpenROAD-flow-scripts. On this
machine they are

    export PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3 FLOW_HOME=/opt/orfs/flow

Two commands then set up and use a fresh clone. Each installs what it uses (a virtual environment
in build/venv with the package in editable mode and gdstk).

    make all      # every cell, the merged views, Liberty at three corners and the routed block, under build/
    make test     # every cell and corner, the routed block, unit tests, then signoff run

make test exits 0 when signoff's last line is SIGNOFF PASS or SIGNOFF OPEN, and non-zero on
SIGNOFF FAIL, SIGNOFF ERROR or any failed step before it.

## Tools

Besides the kit, the project needs KLayout (with its Python module in `$PYTHON_EXE`, for the kit's
run_drc.py and run_lvs.py), Magic, Netgen, ngspice, Icarus Verilog, OpenROAD, Yosys,
OpenROAD-flow-scripts and `signoff`.

`signoff` is the project's sign-off. It comes with the machine, not with this repository, and
runs under /opt/eda/bin/python3. It runs the kit's DRC, the abutment of every pair of cells, LVS
with Magic and Netgen, extraction, the LEF and originality checks, the logic of each cell in
ngspice, and the specification in signoff/feral.limits.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the
state of this library until the plan is built.

## Commands

| command | what it does |
|---|---|
| `make cells` | every cell into build/cells (GDS, CDL, LEF, model), then build/feral.gds, build/lef, build/cdl, and the pins with fewer than two Metal2 access points |
| `feral-gen NAME [NAME ...] --out DIR` | the four views of the named cells into DIR, written only once every named cell builds |
| `feral-gen --all --build DIR` | what make cells writes, into DIR |
| `feral-gen --row NAME --build DIR` | DIR/rows/row_NAME.gds and .cdl, the row that make drc and make lvs check (after --all) |
| `make extract` | `signoff extract` of every cell and of sg13g2_inv_1 into build/extracted |
| `make char CORNER=typ` | the Liberty of one corner (typ, slow or fast) in build/lib, and at typ the Verilog with delays in build/verilog; prints the core-seconds of its ngspice runs by cell and kind, also in build/char/CORNER/profile.txt |
| `make chars` | make char at the three corners |
| `make block` | the ORFS platform in build/platform/feral, then the routed test block in build/block (6_final.odb, 6_final.gds); fails on any detailed-route violation and on any antenna violation that OpenROAD's check_antennas or the kit's antenna deck finds |
| `python -m feral.char.compare OLD.lib NEW.lib [--cell NAME ...]` | each cell's worst move of each kind of table and figure between two Liberty files of make char; exits 1 when a delay or slew moves past 1% and 0.5 ps or an energy past 2% and 0.02 fJ, and 2 when a file cannot be read or the two differ in cells, pins, timings or settings |
| `make views` | copies build/lef, build/lib and build/verilog into the committed lef/, lib/ and verilog/ (CI never runs it) |
| `make drc` | the kit's run_drc.py --no_density on each cell's row, in build/drc |
| `make lvs` | the kit's run_lvs.py on each cell's row, in build/lvs |
| `make test` | make cells, make chars, make block, pytest, `signoff run signoff/feral.toml` |

feral-gen is in build/venv/bin, or runs as `python -m feral.gen`. It checks each schematic and
each model (with Icarus Verilog) before it writes, and it refuses a bad input or request with the
file, the line and the reason, writing nothing.

make drc and make lvs check each cell in a row of fe_tap, fe_inv_1, the cell and fe_tap, so that
the kit's LVS has devices to compare in the rows of the tap and the fills. A cell with a pin named
A or Y stands without fe_inv_1, because the kit's LVS flattens the row and would give two nets the
same name; such a cell has devices of its own. Each cell's check is one kit process with its own
run folder and log (build/drc/CELL and build/drc/CELL.log), JOBS of them at a time, and
`CELLS="fe_inv_1 fe_fill_1"` checks some cells only. The target fails when a kit script exits
non-zero. The kit's run_lvs.py exits 0 even when the netlists do not match, so make lvs also
requires the match line of the kit's LVS deck in the run folder's log.

## Layout of the repository

| path | contents |
|---|---|
| feral/rules.py | every kit rule value the generators use, with the rule it comes from, and FERAL's own choices |
| feral/template.py | the row template derived from rules.py |
| feral/draw.py, feral/cells/ | gdstk primitives, the gate-column placement that the PLA's heads and fe_dly use, and one generator per cell family |
| feral/lef.py, feral/schematic.py, feral/gen.py | the LEF abstract with each pin's antenna areas, the CDL from the schematic, feral-gen |
| feral/char/ | the characteriser: benches, the passes over the grid, a latch's decks and searches, a three-state output's decks, ngspice runner, Liberty and Verilog writers, and the comparison of two Liberty files |
| feral/pinaccess.py | the Metal2 access points of every pin, counted from the LEF |
| feral/stretch.py | the pending rows of the specification's missed stretch rows, held to the bench's figures by tests/test_kitcmp.py |
| feral/platform.py, platform/feral/ | the ORFS platform: its assembly in build/, and its config.mk, tracks, taps and power grid |
| feral/block.py, block/ | the routed test block: its netlist, its ORFS design configuration and constraints, and the checks of its run |
| cells/NAME.spice | each cell's schematic, written apart from the layout |
| models/NAME.v | each cell's behavioural model, written directly (not generated) |
| lef/ | site, per-cell and merged LEF (generated by make cells, copied by make views) |
| lib/ | one Liberty file per corner (generated by make char, copied by make views) |
| verilog/ | the models with specify delays from the typical Liberty (generated by make char, copied by make views) |
| benches/ | ngspice decks of signoff's [[bench]] entries (kitcmp, cfgbit, xpt, pterm_sizing, term, dly), benches/term.py, which judges the single-term slice's waveforms, and the sizing studies of fe_cfgbit, fe_xpt and fe_pterm |
| signoff/ | feral.toml, the locked specification feral.limits.toml, and pending |
| tests/ | pytest; tests/cases/ holds inputs written here, tests/faults/ deliberate test bugs |
| doc/ | template.md, cells.md, characterisation.md, block.md, design_review.rst |

## CI

`.ci/run` checks that the machine's EDA tools are present, installs what is missing from Debian,
runs `make test` and prints signoff/pending. On a clean clone of commit daed998 with an empty HOME,
under `taskset -c 0,1` with JOBS=2, it ended green in 51 min 47 s, 103.6 core-minutes, over the 100
the plan allows. make chars took 47.9 core-minutes of make char's 35 in that run and signoff run 40.1
of its 45. The same make chars of the tree before that change took 39.4 core-minutes on the same
day, against 27.3 in the run of 92ec016, so most of the growth is the machine's speed, and
brief:budget:ci_run and brief:budget:make_char stand in signoff/pending. doc/design_review.rst
records the run of each step.
