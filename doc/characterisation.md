# Characterisation

make char turns each cell's extracted netlist into timing, power and capacitance tables at one
corner, and writes them as one Liberty file. We characterise build/extracted/CELL.spice, the
netlist that `signoff extract` writes and that signoff's arcs check simulates again, with the
kit's own ngspice models of the corner. At the typical corner make char also writes the Verilog
models with specify delays. Every cell drawn so far is characterised. fe_inv_1 has logic,
fe_cfgbit is a latch, fe_xpt is a latch with a three-state output, fe_pterm, fe_pterm_nb and
fe_oterm have logic around a dynamic node, and fe_dly has three outputs of one input.

    make char CORNER=typ      # or slow, fast; JOBS workers, one ngspice thread each
    make chars                # the three corners, as make test and make all run them
    make views                # copies build/lib and build/verilog into lib/ and verilog/

## Corners

| CORNER | kit models | VDD | temperature | Liberty file |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | lib/feral_typ_1p20V_25C.lib |
| slow | mos_ss | 1.08 V | 125 C | lib/feral_slow_1p08V_125C.lib |
| fast | mos_ff | 1.32 V | -40 C | lib/feral_fast_1p32V_m40C.lib |

## How a cell is measured

feral/char/cells.py gives each output's Liberty function, or describes a latch and its
three-state outputs (see Latches and Three-state outputs below). From a function
feral/char/logic.py finds every arc, an input with the other inputs held in a state where the
output follows it, and the arc's sense. Cells without logic (fe_tap and the
fills) appear with their area and supply pins only, marked dont_use as the kit marks its fill
cells.

Each ngspice run has its own folder under build/char/CORNER/CELL/, a .spiceinit that loads the
kit's OSDI models on one thread, and one .control block that sweeps all its points. The runs of a
corner share a pool of JOBS workers.

1. The leakage run holds the inputs in every state and takes the operating point. A state's
   leakage is the power of all sources, VDD and every input held high, since gate leakage drawn
   through an input is dissipated in the cell.
2. The max_capacitance run drives each arc with the table's slowest input slew, 2.5074 ns, into
   loads doubling from 0.0025 pF, and stops after the first load at which every arc is past
   the limit. max_capacitance is the load at which the slower output edge of the worst arc
   takes 2.5074 ns from 20% to 80%, interpolated between the two loads around it. An output
   within that limit therefore never drives an input beyond the tables. This run reads only
   slews, so an output need not settle in it.
3. The table runs measure each arc over the kit's seven slews and seven loads, and over the
   midpoints between them where a table bends. The loads are the kit's own pattern scaled to
   the output's max_capacitance (0.001 pF, then 0.078, 0.13, 0.216, 0.36, 0.6 and 1.0 times
   it). A share that falls at or below 0.001 pF drops out, and make char stops when fewer than
   four loads remain. A midpoint joins the table wherever linear interpolation between its
   neighbours misses the simulated delay or slew by more than 2.5% and 1 ps, half of what
   signoff's arcs check allows.

Each point of a table run drives the input with one rise and one fall, straight ramps whose 20% to
80% part takes the table's slew, as signoff's own re-simulation does. Every output carries the
point's load. Delays run from 50% to 50%, slews from 20% to 80%. Where several side states give
an arc, the table takes the slowest at each point. Each window lasts until the output has
settled within 2% of its rail, and make char stops with the cell, arc and point when one has not.

### Three passes over the grid

The table runs of an arc come in three passes, and every arc of one input and output shares
their points, so that the slowest side state can be taken at each.

| pass | points |
|---|---|
| coarse | the kit's 7 x 7 grid |
| probe | each midpoint of one axis at each kit point of the other, where a table may bend |
| fill | every point of the final index not simulated yet |

A table may bend at a midpoint where the cubic through the four nearest kit points lies further
from the straight line between its two neighbours than half the bend tolerance (feral/char/grid.py,
PROBE_SHARE). The probe pass simulates those points, and a midpoint joins the index only where a
probed point misses the line by more than the tolerance, the same rule as before. We replayed the
probe rule on the full 13 x 13 grids that make char simulated before this rule, for every arc of
the three cells at the three corners. At half the tolerance no midpoint that bends went
unprobed, and at 0.7 of it two did. Three-state disables are load-independent and are measured
at every midpoint of the slews anyway, so their own bends add slew midpoints directly.

### Time steps

A point's largest time step is the one the runs always used, a 25th of the shorter of the input's
ramp and the output's expected slew, within 1 ps and 20 ps, unless the point's outputs are known
to move more slowly. Every table run measures the steepest slope of each output, and of a
three-state cell's bit, within the point's windows, and prints it as an edge, the 20% to 80% time
of a straight edge as steep. An output's edges grow no steeper as its input's slew or its load
grows, we assume, so the edges of points with no greater slew and load bound a point's own from
below. Its step is then a tenth of that bound, up to 40 ps, where that is longer. Within a run the bound
comes from the points before it at the next lower slew and load, and across passes from every
point simulated before. Each input ramp is cut into ten straight pieces, whose corners ngspice
lands on, so the ramp stays resolved whatever the step.

After each run make char compares every point's step with the one its own edge allows, which
catches a point where the assumption fails. A point whose step was more than 5% longer is
simulated again at the first rule's step. We take the
steepest slope and not the 20% to 80% slew because a latch's output can follow a slow input
through the write device and then snap as the feedback takes over. With the slew as the bound,
fe_cfgbit's D to Q fall at fast moved by 1.3 ps (2.4%) at the slowest slew and least load.

## Energy and capacitance

The internal energy of an edge is the energy drawn from VDD over its window, less the leakage,
less C V^2 of each load that VDD charges as its output rises. In a table run the leakage is the
starting state's supply current until the input crosses half the supply, and the mean supply
current over the window's last 0.2 ns after that. The latch and three-state runs take that mean
over the whole window. This is Liberty's convention and the one signoff's arcs check uses.
Liberty's leakage states change with the input pins, so we split the window where the input does.
fe_pterm's N1 conducts about 30 uA from VDD to VSS while REQ is 0 and D1 is 1, and the mean at the
window's end alone then took that current off the whole window of an edge that ends there,
giving energies below zero. The split moved no energy of fe_inv_1, fe_cfgbit and fe_xpt by more
than 0.1% or 0.0007 fJ, and no delay or slew. A cell with several outputs loads
them all with the point's load, as signoff's re-simulation does, and each output's tables carry
the whole cell's energy, as signoff compares it. A power tool that adds the internal power of
both outputs for one input edge therefore counts that energy twice. When the input rises, the
PMOS gate returns charge to VDD, so fall_power is slightly negative at most points. Only the sum of rise_power and
fall_power is physical for a whole cycle, and signoff compares that sum.

We average the leakage over a tail because a single sample at the window's end could land on a
spike of the supply current on a heavy load. With the old grid and steps, a run at typ whose
steps were only 1% longer moved fe_inv_1's rise_power at 0.2517 ns and 0.001 pF by 0.41 fJ (9%),
from one sample of 148 nA at the window's end where the other run read 26 pA. Under the same
change of step the mean over the tail moved no entry of the three cells by more than 0.21 of the
comparison bar below (2% or 0.02 fJ). The single samples of the tables before this change lie up
to 1.9 fJ from the mean, at fe_xpt's enable by D at 0.4851 ns and 0.001 pF (-3.0 fJ against
-1.1 fJ).

An input's capacitance is the charge its source delivers over the edge's window, divided by VDD.
Liberty states it at the second slew and the second load of the grid, with its range over every
point of the table. An input that charges an output through a write device, as D does Q, counts
at the least load only, since its charge grows with the load it drives.

## Latches

A latch in cells.py names its enable, with ! when it is active low, its data input, and the state
that each output carries. fe_cfgbit's enable is !WN and its data input D, Q carries the state IQ
and QN its complement IQN. Q is also listed as passed, because D charges it through the write
device, so D and not VDD supplies the energy of Q's load. Liberty gets the kit's latch group,
`latch ("IQ", "IQN") { enable : "!WN"; data_in : "D"; }`, and WN is marked as a clock.

### Arcs

While the latch is open, D drives both outputs as a combinational input does. We measure D to Q
and D to QN with WN held at 0, as for fe_inv_1, and Liberty states them as combinational arcs. The
enable arcs run from WN's opening edge, with each output starting at the other rail from D, as
signoff's arcs check starts them. In each point the latch closes, D moves to the other rail, and
WN falls on the table's slew, once for each edge of the output. The closing edge and D's move take
the fastest slew and 0.2 ns each to settle. Liberty states these arcs as falling_edge and
non_unate, as the kit states its latches' enable arcs.

Q follows a slow D through the write device whatever its load, so with the slowest D its edge
can pass the last slew index at the smallest load. The max_capacitance search of an output that
an input drives through a write device therefore uses the fastest slew, and measures the cell's
own drive. Such an edge ends through the feedback, so the search gives it a window of 300 ns per
pF of load instead of 60. The table windows of a latch run one input ramp past the ramp's end,
not two.

A further run for each slew measures the edges that change no output, with either value stored.
WN closes, D moves while it is closed, and WN opens onto equal data. They give WN's rise
capacitance, and internal_power on WN (no when) and on D (when WN), each the greater of the two
stored values. A write of 1 with the latch open waits 2 ns before the latch closes, since QN's weak
pull-down ends that write, and each window lasts 1 ns past its ramp, for the feedback to pull back
the kick that the closing edge gives a stored 1.

A latch's leakage states name the stored value, as the kit's latches do. fe_cfgbit has six: both
values of Q with WN high, and Q equal to D with WN low. A nodeset starts each operating point at
its stored value, and make char stops if an output is then off its rail.

### Setup, hold and pulse width

Setup and hold are those of D to WN's closing (rising) edge, over a grid of four of the kit's
slews for D and for WN, 0.0186, 0.0966, 0.6408 and 2.5074 ns. Each is found by a search, not by a
guess. A trial is one tran with both outputs at the least load, D and WN on straight ramps, and
times taken between 50% points. Each trial passes or fails as below.

| constraint | the trial | passes when |
|---|---|---|
| setup_rising | D moves x before WN rises | Q ends on the new value's side of VDD/2 |
| hold_rising | D moves x after WN rises, with the old value written | Q never crosses VDD/2 |
| min_pulse_width_low | WN is low for x, with D at the new value and the old one stored | Q ends on the new value's side of VDD/2 |

A search runs its trials in ngspice's control language between two ends, one that must fail and
one that must pass. Once both hold, it bisects until they are at most 0.5 ps apart, and states
the least x that passes. One run holds all 16 points of a table, row by row of D's slew, and
each trial steps by a quarter of the shorter of its two ramps, within 4 ps and 20 ps. A pulse
trial steps by an eighth of WN's ramp, within 2 ps and 10 ps, because at the coarser step the
stated width came out 1 ps short of a write of 0 at the slowest WN in the second deck below. A pulse narrower than WN's ramp is a notch, the two ramps
crossing short of 0 V.

The first search of a table starts from the full bracket, which reaches 1 ns past the overlap of
the two ramps each way (for a pulse, from a notch that stays within 5% of VDD to 1 ns past a
whole ramp). Every later search starts from a narrow bracket about a value that it predicts from
the points that the run has already found. With i the index of D's slew, j that of WN's and R
the ramp of a slew (slew / 0.6), the predictions are these.

| point | predicted value | bracket |
|---|---|---|
| i and j from 1 | s(i-1, j) + s(i, j-1) - s(i-1, j-1) | 2 ps each way |
| first row or column | the straight line in R through the two points before it, or the one point before it | 16 ps each way |

When the end that must fail passes, or the end that must pass fails, that end moves out to 4,
16, 64 and more times the half-width from the prediction, and the end it leaves becomes the
other end. No end moves past the full bracket's, and a search whose full bracket does not hold
stops make char. The pulse run holds two tables of one row each, a written value over WN's four
slews. Each search prints its value, the results at its two final ends and its number of trials.

We took the half-widths from the 24 committed tables of both cells at the three corners. There
an extrapolation along the first row or column missed by 56 ps at the median, and the sum of
three neighbours by 4.8 ps, though by 0.32 to 0.55 ns where D and WN both take the slowest slew
and D rises. A trial whose result grows with x gives the same value from either bracket, to
within 0.5 ps.

We ran the four tables and the pulse of both cells at each corner from the full brackets and
from predicted ones, on an extraction from which the full brackets gave lib/ again entry for
entry. Of the 144 values at each corner, all but one moved by at most 0.46 ps. A table took 134
to 175 trials instead of 249, and a pulse run 100 to 104 instead of 120. The CPU seconds are
those of the ngspice runs on three cores of a machine that other runs shared, where two runs at
typ differed by up to 18%.

| corner | trials per cell, full brackets | predicted, fe_cfgbit / fe_xpt | CPU of both cells (s), full brackets | predicted |
|---|---|---|---|---|
| typ | 1116 | 720 / 721 | 147, 174 | 104, 115 |
| slow | 1116 | 713 / 719 | 173 | 112 |
| fast | 1116 | 733 / 737 | 141 | 88 |

At slow, fe_xpt's hold of a rising D at D slew 2.5074 ns and WN slew 0.0966 ns moved by 0.52 ps.
Its trial passes and fails in turn over 0.36 ps about -1.4062 ns, so a bisection may end
anywhere in that band. The whole of make char at typ, every cell with three workers, took 503 s
of CPU where the full brackets took 544 s.

signoff's arcs check simulates one grid point of each setup and hold table again. It runs the cell
at the stated value plus 5% of its size or 3 ps, whichever is more, where the cell must work, and
at the stated value less 30% of its size or 5% of the longer ramp, whichever is more, where it
must be disturbed. A negative value moves the same way, towards later data for the first trial
and earlier data for the second, and zero moves by 3 ps and by 5% of the ramp. For a hold,
working means that the output that should stand moves by at most half its swing. That is why a
hold trial fails when Q crosses VDD/2 at any time, not only when it ends there. Judged by Q's end
alone, fe_cfgbit's hold would be almost exactly its setup negated, and Q would cross VDD/2 and
come back at such a value, which signoff counts as a failure. We state each bound as the search
finds it, negative where it is negative. signoff then finds the cell working 5% after it and
failing 30% before it, and so accepts it without the value being pushed pessimistic.

The tables hold at the least load on both outputs, where signoff simulates them. A load on Q or
QN slows the write, and Liberty indexes a setup by slews only, so a larger load lengthens the
setup beyond the table (see fe_cfgbit below).

Liberty's min_pulse_width_low is one number for every slew. We state the greatest over WN's four
slews and both written values, which is the write of 0 on the slowest WN. signoff does not
simulate a pulse width, so tests/test_char_cfgbit.py holds it against a second deck whose pulses
are built from the two ramps: the stated width writes both values at all four slews, and 3% less
leaves a 1 where the width was found.

## Three-state outputs

A three-state output in cells.py names the level it drives and the condition under which it
floats, Liberty's function and three_state. fe_xpt's PD drives 0 and floats while
`!(IQ & A)`, where IQ is the state of its bit. The bit is fe_cfgbit's latch, enabled by !WN with
data D, but its Q and QN are nets inside the cell, which cells.py names as the latch's nodes. The
searches, the edges that change no output and the leakage states therefore read Q as xdut.q.
Inputs besides the latch's enable and data are held at a level that cells.py gives while the
latch's own figures are measured. fe_xpt holds A at 1, where XMNB, whose gate Q drives, has its
channel and loads Q most. OpenSTA, Yosys and signoff read the state variable IQ in three_state
and in the leakage states' when without complaint.

### Arcs

Each input edge that turns the output on gives a three_state_enable timing, and the edge that
turns it off again a three_state_disable timing. An enable timing holds cell_fall,
fall_transition and the energy of both edges, and a disable timing cell_rise and
rise_transition, Liberty's tables of a change to z from 0.

| input | enabling edge | disabling edge | side state | sense (enable, disable) |
|---|---|---|---|---|
| A | rises | falls | bit 1, with WN low and D at 1, or WN high | positive_unate, negative_unate |
| D | rises | falls | WN low, A at 1 | positive_unate, negative_unate |
| WN | falls, writing 1 | falls, writing 0 | A at 1 | negative_unate, negative_unate |

With the latch closed, D reaches the bit only through the write device, which is off, so one
level of D stands for both. On the extraction at typ the two levels gave A's delays and slews
within 0.4 ps of each other at the fastest and slowest slew, each at the least and the second
load. The table takes the slower of A's two side states at each point.

Each point of an enable run pulls the output to VDD through 10 mS for 1.5 ns and lets go, as
signoff's arcs check pulls a floating output to the other rail before the edge. The enabling edge
then turns the pull-down on, and delay and slew are taken as for any falling output. The
disabling edge follows in the same run, and its window gives the energy of the change to z and
the input's charge. PD's max_capacitance is the least over its three enabling inputs of the load
at which the fall takes 2.5074 ns at the slowest slew, and the load index is the kit's pattern
scaled to it, as for other outputs.

An output that turns off does not move, so a disable has no delay at the output's 50% point. We
hold the output at VDD/2 with a source instead, turn the pull-down on, and turn it off on each
slew of the grid and each midpoint between them. The disable's delay runs from the input's 50% point to the moment the
pull-down's current has fallen to a tenth of its on value, where a keeper a tenth as strong
would take the line, and its transition from nine tenths to one tenth. Neither depends on the
load, so each slew's figure stands at every load of the table, as the kit states the disable of
sg13g2_ebufn_2. OpenSTA warns of a disable timing without a rise_transition, so it has one. At
A's slowest slews the current falls to a tenth before A reaches 50%, and the delay is negative.

signoff's liberty check counts an input edge that floats the output as an arc, and reports it
missing without a disable timing. Its arcs check simulates the enable timings again, and lists
three_state_disable among the entry types it does not simulate. Its energy check compares an
output's energy only over changes between 0 and 1, which PD never makes, and its setup and hold
trials need the output at a rail on both sides of the race, which PD is not when the bit is 0.
tests/test_char_xpt.py holds these figures of fe_xpt instead (fe_xpt, below).

### Capacitance

A three-state output's capacitance is measured with the pull-down off, as an input's is. A
source drives the output up and down on each of the grid's slews, in each state of the bit and
the held inputs that keeps it off, and the capacitance is the source's charge over the edge's
window divided by VDD. Liberty states the greatest state at the second slew, with its range over
every state and slew. Each window must also end with the bit at its rail, so that a line that
swings does not disturb it. For fe_xpt the states are the bit at 0 with A at 0 and at 1, and the
bit at 1 with A at 0, the greatest, because XMNB then joins the stack's inner node S to PD.

A moves once more in the run of edges that change no output, with 0 stored, and its energy is
A's internal power with no when, as the kit states its three-state buffers' data input. The
leakage states name the stored value as IQ, and PD floats in nine of the twelve. The operating
point leaves it where the leakage currents balance.

## Verilog delays

verilog/CELL.v is the hand-written models/CELL.v with a specify block. Each path delay is the
typical Liberty's cell_rise and cell_fall at the grid's second slew (0.0966 ns) and second load
(0.078 of max_capacitance), and a comment beside it names that entry. Cells without arcs get no
specify block.

A latch's enable arcs become edge paths, such as `(negedge WN => (Q +: D))`, with -: for QN. Its
setup and hold become $setup and $hold checks, each the constraint table's entry at 0.0966 ns for
both D and WN, and its pulse width a $width check of min_pulse_width_low. fe_cfgbit's holds are
negative. Icarus Verilog ignores timing checks, and a simulator that refuses a negative $hold
limit would need a $setuphold check instead.

A three-state output gets one path of six delays from each input that turns it on and off, such
as `(A => PD) = (0, 0, t0z, 0, 0, tz0)`. t0z is the disable timing's cell_rise and tz0 the enable
timing's cell_fall at the entry above. PD never makes the other four transitions, so their delays
are 0, which signoff's specify check passes over. From the latch's enable the path is an edge
path, `(negedge WN => (PD -: D))`. Icarus applies these delays only with -gspecify.

## Errors

A run fails when ngspice exits non-zero, prints an error, stops on a too small timestep, does not
find an operating point, or leaves out a figure the deck should print. A table with a missing
point, a function that reads a pin that is no input, or a missing LEF or extracted netlist also
stops make char, and so does a latch description that names a pin that is no input, a search whose
bracket does not hold, or a latch state that does not hold in the leakage run. A three-state
output stops it where its pull-down draws less than 1 uA before a disable, still draws a tenth of
that at the window's end, or where a swing of the output moves the bit off its rail. A failed run
writes no Liberty file and removes the one an earlier run left. So does a max_capacitance sweep
that stops before every arc has passed the limit.

## The cost of make char

make char measures the user and system time of every ngspice run it starts, and prints each
cell's core-seconds by kind of run at the end of each corner. It writes the same table to
build/char/CORNER/profile.txt. The architecture's budget gives make char 35 of CI's 100
core-minutes, measured with JOBS=2 on two CPUs (taskset -c 0,1).

On a clean clone of commit 4239ea0 with an empty HOME, `make chars JOBS=2` under taskset -c 0,1
took 3 min 45 s and 420 core-seconds of user and system time, 7.0 core-minutes. That includes
the virtual environment, make cells and signoff extract, about 20 core-seconds together. The
runs of the same clone gave this profile, in core-seconds.

| kind of run | typ | slow | fast | all |
|---|---|---|---|---|
| arc grids | 69.3 | 58.3 | 88.6 | 216.2 |
| constraint searches | 39.8 | 34.4 | 43.1 | 117.3 |
| pulse width | 9.4 | 8.8 | 9.6 | 27.8 |
| three-state disables | 4.4 | 4.3 | 4.4 | 13.1 |
| max_capacitance | 3.7 | 3.3 | 3.7 | 10.7 |
| edges that change no output | 3.1 | 3.2 | 3.4 | 9.7 |
| three-state capacitance | 1.1 | 1.2 | 1.4 | 3.7 |
| leakage | 0.8 | 0.6 | 0.6 | 2.0 |
| all | 131.6 | 114.0 | 154.9 | 400.5 |

| cell | typ | slow | fast |
|---|---|---|---|
| fe_inv_1 | 3.5 | 3.4 | 3.9 |
| fe_cfgbit | 55.3 | 50.7 | 62.4 |
| fe_xpt | 72.7 | 59.9 | 88.7 |

Before this repair, make chars on a clean clone of commit 53b45c3, run the same way, took
13 min 57 s and 1568 core-seconds, 26.1 core-minutes. There each run's folder gives its time
from its first file to its last, which for one thread is its CPU time.

| kind of run | typ | slow | fast | all |
|---|---|---|---|---|
| arc grids | 320.3 | 336.4 | 389.7 | 1046.4 |
| constraint searches | 135.9 | 125.4 | 141.5 | 402.8 |
| pulse width | 12.6 | 12.1 | 15.7 | 40.4 |
| max_capacitance | 10.6 | 8.2 | 13.0 | 31.8 |
| other runs | 11.7 | 11.0 | 14.3 | 37.0 |
| all | 491.1 | 493.0 | 574.3 | 1558.4 |

The CPU time of a run varies from one run to the next on this machine. Three runs of the
characteriser of commit b8ba479, which differs only in the step of the pulse trials, at the three
corners on the same two CPUs with nothing else running, gave 375 s, 472 s and 537 s of ngspice in
all. The last of these, with the rest of make chars, would be about 9.4 core-minutes. Inside the
two CI runs of commits 4239ea0 and 7c660e4 (doc/design_review.rst), whose characterisers are the
same, the ngspice runs of make chars took 415 and 524 core-seconds. make chars therefore sits at
about the 9 core-minutes that we set as this repair's target, a quarter of its cost before, and
brief:budget:make_char stays in signoff/pending with these figures.

With fe_pterm and fe_pterm_nb, the CI run of commit 1eb1fbf (doc/design_review.rst) printed this
profile for make chars, in core-seconds of ngspice.

| cell | typ | slow | fast | all |
|---|---|---|---|---|
| fe_inv_1 | 3.7 | 3.5 | 4.4 | 11.6 |
| fe_cfgbit | 49.6 | 51.7 | 56.1 | 157.4 |
| fe_xpt | 65.1 | 63.0 | 73.3 | 201.4 |
| fe_pterm | 115.0 | 108.5 | 112.2 | 335.7 |
| fe_pterm_nb | 80.8 | 61.3 | 82.3 | 224.4 |
| all | 314.1 | 288.1 | 328.3 | 930.5 |

The three earlier cells took 370 core-seconds, 6.2 core-minutes, and the two heads 560. In the
next CI run, of commit 56e2800, the same work took 1245 core-seconds, 552 for the three earlier
cells and 693 for the heads. Arc grids
are nearly all of the heads' time. Each of fe_pterm's five arcs costs about 20 core-seconds a
corner, four times an arc of fe_inv_1. The keeper and X1's capacitor make every edge slow, and F's
arcs wait 2 ns more.

Five changes make the difference to the repair, each measured on the extraction of these cells.

- Table runs simulate the kit grid and the probed midpoints, 49 points and a few rows, where
  they simulated all 169 points of the grid with every midpoint (Three passes over the grid).
- A point's time step follows its outputs' edges (Time steps). fe_cfgbit's D to Q grid at typ
  took 34 s of CPU on the fine grid with the old step and 22 s with the new one.
- Setup, hold and pulse searches start from a predicted bracket, and take 0.63 to 0.66 of the
  trials (Setup, hold and pulse width).
- Setup and hold trials step by a quarter of the shorter ramp, within 4 ps and 20 ps, where
  they stepped by an eighth within 2 ps and 10 ps. This halved a search run's CPU time at typ.
- One max_capacitance run per kind of arc sweeps the loads, instead of one run per load.

## Comparison with the tables before the repair

We compared the Liberty files of commit 4239ea0 with those that make chars built on the clean
clone of 53b45c3, at every table entry of the three cells at the three corners, with
`python -m feral.char.compare`. A delay or slew passes when it moved by at most 1% or 0.5 ps,
an energy by at most 2% or 0.02 fJ. The floor is for entries near zero. fall_power lies within
1 fJ of zero at many points, where 2% is less than the noise of the energy's old measure (Energy
and capacitance), and 0.02 fJ is 0.7% of fe_inv_1's energy for a cycle at the fastest slew and
least load.

Every table keeps today's index, with no midpoint added or dropped at any corner.
max_capacitance and the leakage states did not move. min_pulse_width moved by at most 0.14 ps,
and the pin capacitances and their ranges by at most 1.2% (fe_xpt's WN, the low end
of its range at fast, 0.0083 fF), which signoff's arcs check holds within a factor of 1.35.

| corner | fe_inv_1's delays | fe_cfgbit's and fe_xpt's delays | setup and hold | slews |
|---|---|---|---|---|
| typ | 0.04% (0.14 ps) | 0.24% (0.04 ps) | 0.65% (0.25 ps) | 0.29% (0.41 ps) |
| slow | 0.03% (0.11 ps) | 0.09% (0.69 ps) | 0.53% (0.25 ps) | 0.52% (0.70 ps) |
| fast | 0.04% (0.02 ps) | 0.21% (0.12 ps) | 0.84% (0.44 ps) | 0.33% (0.49 ps) |

Each entry is the largest relative move of its kind at that corner, with its move in ps. The
setup and hold entries are within the searches' resolution of 0.5 ps.

The energies moved by more, because the leakage is now a mean over the window's tail (Energy
and capacitance). To tell the two changes apart, we built a third set of Liberty files with the
characteriser of 53b45c3 in which only the leakage's measure was changed to the new mean, at
the three corners from the same netlists. Against that set, the Liberty files of 4239ea0 pass
at every entry.

| corner | entries of 53b45c3 past the energy bar, against the mean's set | worst energy move of 4239ea0 against the mean's set |
|---|---|---|
| typ | 64 (fe_xpt's WN fall_power at 0.174 ns, 0.175 pF: 0.235 to -0.169 fJ) | 0.011 fJ (fe_xpt) |
| slow | 45 | 0.008 fJ |
| fast | 109 | 0.018 fJ (fe_xpt's D fall_power at 0.6408 ns, 0.418 pF) |

The delays and slews of the mean's set equal those of 53b45c3 entry for entry.

## Forecast for the plan's cells

The logic cells of architecture.md's Cells table, costed per corner by their kinds of arc. From
the runs above, rounded up, a combinational arc costs about 5 core-seconds a corner (fe_inv_1),
an arc of a cell with feedback about 10 (fe_cfgbit's four and fe_xpt's four), a 4 x 4 setup or
hold table about 6, and a latch's pulse width and edges that change no output about 5 together. The counts
of arcs and tables are ours, from each cell's pins and function. Of the new cells fe_pterm,
fe_pterm_nb, fe_oterm and fe_dly exist, and their rows are measured, fe_oterm's and fe_dly's in the
CI run of commit 92ec016 (doc/design_review.rst).

| cell | arcs and searches | core-seconds a corner |
|---|---|---|
| fe_inv_1 | 1 combinational arc (measured, mean of the corners) | 4 |
| fe_cfgbit | 4 latch arcs, 4 tables, pulse (measured) | 56 |
| fe_xpt | 4 three-state arcs, 4 tables, pulse (measured) | 74 |
| fe_buf_4 | 1 combinational arc | 6 |
| fe_tie | leakage only | 1 |
| fe_pterm | 5 arcs to T (D1 in three side states, REQ, F), with a keeper (measured) | 112 |
| fe_pterm_nb | as fe_pterm (measured) | 75 |
| fe_oterm | 2 arcs (REQ, L), with a keeper (measured) | 27 |
| fe_dly | 3 combinational arcs, one to each of D1, D2 and Y, 5 ns windows (measured) | 111 |
| fe_c2 | 3 arcs with feedback, recovery and removal of RN | 45 |
| fe_rtzlat | 10 arcs with feedback, 6 tables, pulse | 145 |
| fe_mux4c | 8 combinational arcs, one side state a path | 45 |
| all | | 701 |

Three corners make 2103 core-seconds, 35 core-minutes, and make cells and signoff extract about
1 more, at make char's 35. The unit costs are rounded up from the runs above, and the
slowest of the runs before them took a third more CPU. fe_dly took seven times its forecast,
because each of its three outputs takes a table of its own and A's arcs wait 5 ns at every point.
In the CI run of 92ec016, make chars took 27.3 core-minutes with the cells drawn so far, and the
cells still to come add about 730 core-seconds at the rates above.
brief:budget:make_char stays in signoff/pending with these figures.
fe_mux4c is the larger risk. feral/char/logic.py gives an arc for every
side state in which the output follows the input, which is 64 arcs for a 4:1 multiplexer (eight
states of the other data inputs for each data input, sixteen for each select), about 380
core-seconds a corner on its own. Its characterisation will have to pick the slowest side state
of a path by a rule that signoff's arcs check accepts, before step 8 adds the cell.

## fe_inv_1

The sections of the cells give the figures of the commits they name. The Liberty files of
commit 4239ea0 differ from those by the moves of the comparison above.

These figures are those of lib/ as committed in fdf6c84. make chars on a clean clone of that commit
built the same files, with no entry differing in signoff's rebuilt check. Delays and slews
are at the Verilog entry, a slew of 0.0966 ns and the grid's second load, which scales with the
corner's max_capacitance. Energy is rise_power plus fall_power at the fastest slew and the least
load.

| corner | max_capacitance (pF) | A capacitance (fF) | leakage !A / A (pW) | second load (pF) | cell_rise / cell_fall (ps) | rise / fall slew (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|
| typ | 0.5679 | 2.960 | 34.9 / 74.1 | 0.0443 | 181.5 / 155.1 | 196.2 / 145.4 | 3.05 |
| slow | 0.3703 | 2.852 | 122.3 / 445.7 | 0.0289 | 191.7 / 171.0 | 202.1 / 160.9 | 2.72 |
| fast | 0.8699 | 3.078 | 61.2 / 141.4 | 0.0679 | 171.7 / 152.2 | 189.9 / 150.4 | 3.59 |

Each table gained one slew (0.0576 ns) and one load (the midpoint of the first two) where it bends.
In that clone's signoff run the arcs check simulated 36 delay and slew entries again, which agreed
within 0.9%, and the rise plus fall energy at each corner, which agreed within 1.9%.

We hold the figures that signoff does not simulate again against a second estimate in
tests/test_char_figures.py. max_capacitance lies 0.91 to 0.94 times a hand calculation at each
corner, the load that each device's mean current (gate fully on, output between 20% and 80%)
moves through 60% of VDD in 2.5074 ns. The hand calculation assumes a step input, so it must lie
above. A second deck that lets the input fall once gives the output-rise energy at the fastest
slew and least load as 3.612 fJ, against 3.612 fJ in the table. At the largest load the energy of a
rise is C V^2 of the load and of the extracted capacitors on Y, within 2%.

## fe_cfgbit

These figures are those of lib/ as committed in 3dc94b0, which make chars built from that
commit's extracted layout and make views copied. Delays are at the Verilog entry, a slew of
0.0966 ns and the second load of each output's index, and the setup and hold at 0.0966 ns for D
and for WN.

| corner | max_capacitance Q / QN (pF) | capacitance D / WN (fF) | leakage, six states (pW) | min_pulse_width_low (ns) |
|---|---|---|---|---|
| typ | 0.0470 / 0.0729 | 7.80 / 1.29 | 72.7 to 146.9 | 2.833 |
| slow | 0.0227 / 0.0370 | 7.37 / 1.26 | 401.7 to 701.5 | 3.120 |
| fast | 0.0864 / 0.1343 | 8.27 / 1.33 | 163.8 to 276.4 | 2.488 |

| corner | D to Q rise / fall (ps) | WN to Q rise / fall (ps) | WN to QN rise / fall (ps) | setup, D rise / fall (ps) | hold, D rise / fall (ps) |
|---|---|---|---|---|---|
| typ | 91.4 / 285.5 | 88.1 / 315.6 | 373.2 / 323.1 | 179.4 / 235.2 | -134.5 / -234.5 |
| slow | 93.8 / 421.6 | 91.8 / 447.3 | 481.2 / 385.4 | 236.0 / 384.0 | -145.5 / -383.3 |
| fast | 87.0 / 199.3 | 82.3 / 236.5 | 325.2 / 298.1 | 142.9 / 156.2 | -122.1 / -155.5 |

The write device XMPW passes D to Q while WN is low, XMPF and XMNF hold Q from QN, and XMPO and
XMNO make QN from Q. The write stack, XMPA and XMPB in series from QN to VDD, pulls QN up while WN
and D are both 0. A write of 1 is XMPW pulling Q up against XMNF. In a write of 0 XMPW pulls Q
only part of the way down, while the stack pulls QN up against XMNO, and XMNF then finishes Q's
fall. The write of 0 is therefore the slower one at Q. Q's fall takes 2.3 to 4.9 times its rise,
and the setup of a falling D 1.1 to 1.6 times that of a rising D. QN's rise, which the stack
drives until Q has fallen, takes 1.09 to 1.25 times QN's fall, which XMNO drives. A hold is
negative because Q reacts so slowly that D may move well before WN closes. For a falling D the
hold is nearly the setup negated: Q crosses VDD/2 only when the write succeeds. D's capacitance
is large because a rising D charges Q through the write device against the feedback NMOS until
QN falls.

Q and QN load each other. A heavier QN slows the stack's pull-up and so the end of the write of
0, and a heavier Q slows that write directly. The tables assume both outputs carry the same load,
as signoff's re-simulation does, and the setup and hold assume the least load on both. make
char's own setup search (feral/char/latch.py, from its full bracket), run on the extraction of
3dc94b0 at typ with both slews 0.0966 ns and one output's load raised, gave these setups of a
falling D:

| load raised | 1 fF | 5 fF | 20 fF | 50 fF |
|---|---|---|---|---|
| on Q | 235 ps | 257 ps | 359 ps | 577 ps |
| on QN | 235 ps | 319 ps | 607 ps | 1156 ps |

The last lies just inside the search's bracket, which ends at 1161 ps. A rising D grows less, from
179 ps to 486 ps with 50 fF on Q and to 992 ps with 50 fF on QN. Liberty indexes a setup by slews
only, so a design must keep both outputs near the least load, or add the growth above to its
setup margin.

In a signoff run of the cells and views of 3dc94b0 (signoff 1.6c, all checks), the arcs check
simulated 48 delay and slew entries of fe_cfgbit again, which agreed within 0.8%. At every
corner the setup and hold worked 5% after the stated value and were disturbed 30% before it, and
the logic, liberty and rebuilt checks passed. fe_cfgbit passed 87 of its 89 arcs items, the
capacitances, leakage states and the energy of D, WN and Q among them. The arcs check does not
simulate min_pulse_width.

signoff's energy figures for the two outputs differ from ours by the C V^2 of the other output's
load. For Q, whose load D charges, it takes no load off, though VDD charges QN's. For QN it takes
both loads off, though D charges Q's. In that run energy/Q passed at every corner, at typ with
30.66 fJ in the table against signoff's 98.1 fJ at Q's largest load of 47 fF, an item whose
text notes that D charges the load. energy/QN passed at slow, where signoff took an entry at 1 fF,
and failed at typ and at fast at QN's largest load, where Q's C V^2 outgrows the check's rough
bound. At typ the table gives 42.2 fJ against signoff's -63.24 fJ at 72.9 fF, which is about
147 fJ from VDD less twice 105.0 fJ, and at fast 88.1 fJ against -147.1 fJ at 134.3 fF.
signoff/pending holds both under one 'tool:' row.
tests/test_char_cfgbit.py holds both entries against a second deck that writes D once each way
with both outputs at the entry's load. It gives 42.23 fJ at typ, where D delivers 159 fC, more
than the 87 fC of Q's load, and 88.12 fJ at fast, where D delivers 313 fC against 177 fC.

tests/test_char_cfgbit.py also holds the setup of a falling D at 0.0966 ns against a sweep of D's
lead in 101 even steps of 2.35 ps, which first writes at 235.2 ps against the table's 235.2 ps.
It drives the stated pulse width at all four slews for both values, and 3% less on the slowest
WN, which leaves the 1 that the width was found for. The figures are those of a run of the test
file on this tree.

On a clean clone of commit 197a7e3, with the cells and characteriser of that commit, under
`taskset -c 0,1` with JOBS=2, make char took 155, 134 and 112 s at typ, slow and fast, and 283,
246 and 207 s of CPU. fe_inv_1 takes about 21 s of that at each corner, so fe_cfgbit took 4.4,
3.7 and 3.1 core-minutes. Cells and extraction took 19 s more, so make chars took 12.7
core-minutes in all.

## fe_xpt

These figures are those of lib/ as committed in 3dc94b0, which make chars built from that
commit's extracted layout and make views copied. Delays and slews are at the Verilog entry, a
slew of 0.0966 ns and the second load of PD's index, which scales with the corner's
max_capacitance. The setup and hold are at 0.0966 ns for D and for WN, with A at 1.

| corner | max_capacitance of PD (pF) | capacitance PD / A / D / WN (fF) | leakage, twelve states (pW) | min_pulse_width_low (ns) |
|---|---|---|---|---|
| typ | 0.2925 | 1.230 / 1.068 / 7.627 / 1.412 | 72.7 to 174.8 | 2.790 |
| slow | 0.1748 | 1.227 / 1.030 / 7.197 / 1.377 | 404.1 to 706.3 | 3.054 |
| fast | 0.4183 | 1.255 / 1.112 / 8.118 / 1.449 | 163.8 to 414.3 | 2.458 |

| corner | second load (pF) | A to PD, fall / slew / disable (ps) | D to PD, fall / disable (ps) | WN to PD, fall / disable (ps) | setup, D rise / fall (ps) | hold, D rise / fall (ps) |
|---|---|---|---|---|---|---|
| typ | 0.0228 | 201.2 / 213.5 / 7.05 | 270.0 / 174.6 | 264.7 / 203.6 | 168.1 / 213.5 | -133.8 / -212.7 |
| slow | 0.0136 | 214.5 / 223.8 / 10.5 | 304.7 / 293.1 | 299.7 / 317.1 | 214.7 / 340.6 | -142.8 / -339.8 |
| fast | 0.0326 | 186.1 / 204.9 / 10.4 | 237.6 / 113.0 | 230.3 / 146.8 | 137.7 / 146.0 | -122.2 / -145.4 |

PD shows 1.23 fF with the pull-down off, in the state with the bit at 1 and A at 0. With the bit
at 0 it shows 0.66 fF, the least of its range. A's disable takes a few picoseconds at the entry,
since the current falls with A itself, and at the slowest slew it is -56 ps at typ. D's and
WN's disables wait for Q to fall in the write of 0, the slow one of the bit, which also sets the
setup of a falling D. The setups are 4% to 11% shorter than fe_cfgbit's, and the hold of a
falling D is again nearly its setup negated. max_capacitance is 4.6 to 11 times the 37.7 fF line
of benches/xpt.sp, the largest F load of a term that doc/cells.md counts and X1 of fe_pterm, with
the crosspoints' capacitance that tests/test_xpt.py reads from this extraction.

In the signoff run above, fe_xpt passed all its 82 items of the logic, liberty and arcs checks.
The logic check stepped PD through 52 vectors at each Liberty corner and through 96 from Verilog
at fs and sf, pulling it to each rail where it floats. The liberty check found no arc missing, no
sense against the function and the Verilog delays within the tables. The arcs check simulated the
fall and slew of PD from A, D and WN at one grid point of each corner, and from A at three points
about the sharpest bend at typ and fast. Each lay within 1.7% of ngspice's figure, or of the
nearer end of its range over A's two side states. It also compared A's, D's and WN's capacitance
and energy, and the mean leakage and two or three leakage states at each corner. It printed notes
for what it does not simulate: three_state_disable and min_pulse_width among the entry types,
and fe_xpt's energy/PD and its four setup and hold items as not shown by any allowed input
sequence. The searches hold A at 1. With A at 0 make char's own searches, from their full
brackets, gave setups 0.6 to 1.4 ps shorter and holds 0.6 to 1.1 ps less negative at the Verilog
entry at typ.

tests/test_char_xpt.py stands in for those. Against tests/cases/xpt_second.sp at typ, in a run of
the test file on this tree:

| figure | Liberty | second deck | how the deck finds it |
|---|---|---|---|
| PD's capacitance, bit 1 and A 0 (fF) | 1.238 rise, 1.222 fall | 1.181 | 2 uA charging PD from 0 V to 1.2 V |
| PD's capacitance, bit 0 and A 0 (fF) | 0.664, the least of the range | 0.665 | as above |
| A to PD fall / slew (ps) | 201.2 / 213.5 | 203.9 / 215.0 | PD precharged by .ic, the latch closed |
| energy of A's rise (fJ) | 0.79 | 0.85 | VDD's over the same window, less the current at its end |
| A's disable (ps) | 7.05 | 6.74 | PD held at 0.6 V through 1 mohm |

The test allows 8% on the capacitance, because the characteriser holds PD at VDD for 1 ns after
its ramp, while the stack's inner node S creeps on to 0.82 V, and the constant current stops
with S at 0.77 V. It allows 10% on the energy, because the .ic leaves S at 1.03 V before A
rises, where the characteriser's pull leaves it at 0.83 V. Delays are held within 2% and 1 ps.
tests/cases/xpt_constraint_sweep.sp moves D's fall in 21 trials 4.3 ps apart around the stated
setup and hold of a falling D at typ. The bit is written from a lead of 217.7 ps and not at
213.5 ps, against the stated 213.5 ps, and keeps its 1 from a lag of -212.7 ps and not at
-217.0 ps, against the stated -212.7 ps. signoff's own trial runs 5% beyond a stated setup,
where the bit is written.

make char's runs with the characteriser of commit 107f3b4, on the layout of commit f69cd52, took
4m50s, 4m30s and 5m11s for fe_inv_1, fe_cfgbit and fe_xpt at typ, slow and fast, and 12.9, 11.9
and 13.5 minutes of CPU, on a machine that other runs shared. Less the 4.8, 4.1 and 3.5
core-minutes of fe_cfgbit and fe_inv_1 in the clean clone of 197a7e3, fe_xpt took 8 to 10
core-minutes a corner in those runs. Their three corners took 38.3 core-minutes, above the 35
that the budget gives make char, before the cells of steps 5 to 8.

## fe_pterm and fe_pterm_nb

fe_pterm's function is T = D1 & (!REQ | F). make char drives F from a source, as signoff's logic
check does, so X1 follows F through the foot while REQ is 1. Three things set these cells apart.

- F rising charges X1 through the foot, which follows F a threshold below, until the NAND trips
  and the keeper takes over. That takes 1.23 ns at the slow corner with the fastest slew, longer
  than the window that T's drive sets. feral/char/cells.py gives F's arcs 2 ns more in SETTLE_NS.
- Only N2 reads D2, so D2 reaches no output. feral/char/cells.py lists it in UNREAD with the
  level it keeps in every arc, 1, the level D2 has once an evaluate has settled. Its capacitance
  and energy come from a run of their own, D2 rising and falling at each slew with the other
  inputs at 0. At 0 D2 would let N2 draw a static current wherever D1 is 1 and X1 is 0, and
  holding it instead of sweeping it halves the arcs. The delays of the two levels differ by less
  than 0.3% at typ.
- Two kinds of state carry a static current, N1's while REQ is 0 and D1 is 1, and a driven F
  against MN3 while REQ is 0. Their leakage is true of the transistors, and signoff's arcs
  check agrees with it, but neither state lasts in a block (doc/cells.md, fe_pterm).

These figures are those of lib/ as committed in d844d97, from make chars on the extracted cells
of the same commit. Delays are at a slew of 0.0966 ns and the second load of T's index.

| corner | cell | max_capacitance of T (pF) | second load (pF) | REQ to T, rise / fall (ps) | D1 to T, rise / fall (ps) | F to T, rise / fall (ps) | leakage, states (pW) |
|---|---|---|---|---|---|---|---|
| typ | fe_pterm | 0.5474 | 0.0218 | 332.7 / 421.9 | 180.7 / 245.7 | 869.1 / 422.5 | 148.2 to 1.768e+08 |
| typ | fe_pterm_nb | 0.5471 | 0.0218 | 312.5 / 388.0 | 167.3 / 222.9 | 785.4 / 389.4 | 137.6 to 1.405e+08 |
| slow | fe_pterm | 0.3260 | 0.0132 | 462.4 / 639.5 | 210.3 / 326.3 | 1548.6 / 620.9 | 784.7 to 8.472e+07 |
| slow | fe_pterm_nb | 0.3258 | 0.0132 | 429.8 / 580.2 | 193.4 / 289.5 | 1387.6 / 566.6 | 549.6 to 6.677e+07 |
| fast | fe_pterm | 0.8052 | 0.0319 | 248.1 / 322.3 | 145.2 / 192.6 | 467.0 / 325.8 | 252.5 to 3.329e+08 |
| fast | fe_pterm_nb | 0.8055 | 0.0319 | 235.2 / 299.3 | 136.3 / 178.6 | 426.6 / 303.2 | 236.6 to 2.611e+08 |

D1 to T is the arc of the slowest side state, with REQ at 1 and F at 1 or with REQ at 0. REQ to T
falls as the foot discharges X1 into F, which the source holds at 0, and rises as MP1 restores X1.
The largest leakage is a state with REQ at 0 and F driven to 1. In signoff's run of that tree
both cells passed logic at typ and slow, liberty, and every arcs item, their capacitances, three
leakage states and the energy of T and of D2 among them.

## fe_oterm and fe_dly

fe_oterm's function is Y = REQ & !L, with L driven from a source as in signoff's logic check. Its
keeper conducts into L whenever Y is 0. As the source raises L at the slowest slew, the keeper
feeds the source from the moment Y falls, and L's rise drew a charge of the wrong sign at typ,
which stopped make char. feral/char/cells.py therefore lists L in KEPT_LINES, and make char takes
a kept line's capacitance and its range at the entry slew only. A listed pin that is no input
stops make char. The same fight makes REQ's internal power negative, because the leakage comes
off as a step where REQ crosses half the supply while the current into the source that holds L at
0 changes over the whole ramp. That figure stands in signoff/pending as brief:char:fe_oterm_req_power.

fe_dly has three outputs of one input, D1, D2 and Y, each with one arc from A. Every output
carries the same load in each table point, an edge takes off the C V^2 of every output that
rises, and it fails when another output has not settled within 2% of a rail at the end of its
window. At slow with the fastest slew Y settles 3.6 ns after A, and feral/char/cells.py gives A's
arcs 5 ns in SETTLE_NS. With 3 ns the window ended while TAIL was still turning XMN6 off, whose
current then counted as leakage and put the rise energy off by up to about 5 fJ.

doc/cells.md gives both cells' figures.

## Against the kit

benches/kitcmp.sp is the [[bench]] kitcmp of the locked rows kit_inv_delay and kit_inv_energy.
fe_inv_1 and sg13g2_inv_1, both extracted by signoff, are each driven by sg13g2_inv_1 and load
four sg13g2_inv_1, with a supply of their own. The signoff run of the same clone gave these figures
at the typical corner.

| figure | fe_inv_1 | sg13g2_inv_1 | ratio | limit | stretch |
|---|---|---|---|---|---|
| delay, mean of rise and fall (ps) | 41.75 | 40.30 | 1.036 | 1.10 | 1.00 |
| energy of a rise and a fall (fJ) | 21.43 | 21.56 | 0.994 | 1.00 | 0.95 |

Both rows are met, the energy row by 0.6%. Both stretch rows are missed. signoff prints a stretch
row as a note, so each missed one stands in signoff/pending as brief:stretch:NAME, its reason
beginning with the ratio and the bar. tests/test_kitcmp.py runs the bench and fails when such a
row is missing, names another ratio than the bench prints, or stands after its row is met. fe_inv_1 has 94% of the
kit inverter's device width in 78% of its area, so it is slightly slower and draws nearly the same
energy. tests/test_kitcmp.py runs the bench again beside a second deck of one stage at a time,
which agrees within 0.1%, and beside the kit's own Liberty tables for sg13g2_inv_1, which agree
within 25%.
