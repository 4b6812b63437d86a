Design review
=============

This is the project's table of review findings. The first table holds the findings of the
plan's design review, R1 to R12, with R13 and R14, found after step 6, the second the cases S1 to S5
of a second reading of the plan, the third the findings C1 to C5 of the review of the revised plan, and the fourth the
findings D1 to D5 of the review of the head's sizing. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Where that test is not built yet, the row names the step
of the order of work in architecture.md that will build it, and the item stands in
signoff/pending until then.

Findings R1 to R14
------------------

R4 and R8 are built at step 1 and covered now, and step 2 adds lib/ and verilog/ to R4 and the
inverter rows of R10. Step 3 adds the pin access count that R8 names, feral/pinaccess.py, and
the measured share of make block in R7. The measured CI run covers R7 and R12, and no test covers R11. The tests
of the other findings belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - term_d1_margin measured "X1 settled" in every evaluate. With no crosspoint on, X1
       sits at the charge-shared level until D1 turns the keeper on, so the margin was
       negative by construction at every corner.
     - The row measures the slowest evaluate that discharges X1 (one crosspoint on, the
       latest literal, the largest F load), from X1 falling through 10% of VDD to D1
       crossing 50%. The evaluate that leaves X1 high is held by term_share_margin.
     - The spec rows term_d1_margin and term_share_margin on the single-term slice,
       benches/term.sp, met at five corners after extraction: the D1 margin is 164 ps at
       fast and more elsewhere, the share margin 135 mV at sf and more elsewhere
       (doc/cells.md, The single-term slice). benches/term.py takes the D1 margin from the
       evaluates where one crosspoint conducts, and tests/test_term_bench.py holds it within
       15 ps of a second deck that simulates the two sides apart. S2 adds the literal's
       arrival time, which the bench assumes at 0.25 ns until step 8.
   * - R2
     - high
     - In the block only three-state pull-downs drive F and L, so Icarus sees z. A true term
       gives T = x, every output is x, make sim cannot pass and the pla_output_flip fault
       has no clean baseline.
     - The models that read a dynamic line take z as "not pulled down" (F !== 0, L === 0).
       signoff's logic check drives 0 and 1 only, so the checked function is unchanged.
     - make sim on the clean copy and the fault pla_output_flip, built at step 9. The models
       come with fe_pterm and fe_oterm at steps 5 and 6. Not built yet. The fault stands in
       signoff/pending. C3 replaces the z reading: the head cells' models drive their own
       line, weaker than the crosspoints.
   * - R3
     - high
     - fe_pterm_nb and fe_inv_1 had no instance in the demonstrator, so signoff routed
       ("uses every row cell") fails once the demonstrator replaces the test block.
     - The routed block holds both single-term study slices, one with fe_pterm and one with
       fe_pterm_nb, and architecture.md maps every row cell to its use in the block.
     - signoff routed. Step 3 routes a test block of the cells drawn so far, and step 9
       routes the demonstrator with the study slices. Not built yet. The routed check stands
       in signoff/pending.
   * - R4
     - high
     - make cells and make char wrote lef/, lib/ and verilog/ in place, so rebuilt compared
       each file with itself. A stale committed LEF or Liberty could land, the Verilog
       delays were never compared, and a failed char left a half-written lib/.
     - Every target writes under build/ only. make views, which CI never runs, copies into
       the committed folders. [[rebuilt]] pairs lef/, lib/ and verilog/ with their build/
       twins, and the hand-written models stay apart in models/.
     - signoff rebuilt. signoff/feral.toml pairs lef/\*.lef, lib/\*.lib and verilog/\*.v
       with their build/ twins under [[rebuilt]], and make views is the only writer of the
       committed folders. make char removes its Liberty file before it starts and writes
       the new one only once every run has passed, which tests/test_char.py holds.
   * - R5
     - high
     - fe_c2 had no reset. Three of the four power-up states of the two latch controllers
       offer a result before any request, every later result comes one vector late, and
       Icarus holds X forever.
     - fe_c2 gains the active-low reset RN. One pin, RUN, resets every handshake C-element
       while the configuration is written, and make sim starts from X and raises RUN after
       the last configuration row.
     - signoff logic on fe_c2 with RN (step 7) and make sim from X (step 9). Not built yet.
       fe_c2 stands in signoff/pending.
   * - R6
     - high
     - tt, ss and ff miss the worst case of the ratioed bit. A PMOS write of 0 against a fast
       NMOS fails first at fs, and mismatch sampled at typical sees the largest margin. The
       D1 race binds at ff and sf, not ss.
     - The locked file adds the skewed corners fs_1p32V_m40C and sf_1p08V_125C. The cfgbit
       and term rows run at five corners, the bit's mismatch is sampled at fs, and fe_dly's
       first pair is sized where the D1 margin is least.
     - The spec rows cfgbit_* through benches/cfgbit.sp, built at step 4 and met at five
       corners and over 30 samples at fs (doc/cells.md). The corners still missed the bit's
       weakest point (R13). The rows
       term_function, term_share_margin, term_d1_margin, term_or_margin and dly_fast_pair
       run on the single-term slice at five corners (step 6) and are met. The D1 margin is
       least at fast, where fe_dly's first pair was sized, and the share margin at sf.
   * - R7
     - high
     - CI must end within 60 minutes. make char and make block at 10 minutes each on 8 cores
       already filled the 20-minute target, and pooled work takes four times as long on 2
       cores, about 80 minutes before signoff run.
     - The budget is in core-minutes, 100 for the whole run (make char 40, signoff run 40,
       make block 10, the rest 10), measured with JOBS=2 on two CPUs. Each arc's table
       points are swept inside one ngspice run.
     - The measured CI run, recorded under `CI time`_ with the run that made it.
   * - R8
     - high
     - With 0.30 um rails a Via1 landing on the first 0.42 um track is 0.165 um from the
       rail (M1.b is 0.18 um), so only four of the six inner tracks can carry access points.
       The device budget was also overstated (1.72 to 1.78 um).
     - Rails are 0.26 um, so a Via1 landing on the 0.42 um track keeps 0.185 um to the
       rail. The device budget is 1.75 um (NMOS up to 0.70 um, PMOS up to 1.05 um), worked
       in doc/template.md.
     - Built at step 1. signoff drc and abutment on the five drawn cells, and
       tests/test_template.py. feral/template.py also refuses a rail wider than the landing
       allows. feral/pinaccess.py (step 3) counts the access points of every pin, and make
       cells and make block print each pin with fewer than two.
   * - R9
     - high
     - mux4c_area_ratio at 0.50 allows 13 sites, but a pass-gate tree with select inverters
       and a restoring buffer needs 16 sites (0.59).
     - The goal was set to 0.60 before the specification was locked.
     - signoff goals on fe_mux4c, drawn at step 8. Not built yet. The goal stands in
       signoff/pending.
   * - R10
     - medium
     - A self-loaded fanout-of-four delay does not depend on size, so a starved inverter
       scores as well on delay as a full one and better on energy. The inverter rows
       measured nothing.
     - Each device under test is driven by sg13g2_inv_1 and loads four sg13g2_inv_1 (or
       20 fF), at the typical corner. The energy target is 0.95.
     - The spec rows kit_inv_delay and kit_inv_energy through benches/kitcmp.sp, built at
       step 2 and met (doc/characterisation.md). tests/test_kitcmp.py holds the bench
       against a second deck and the kit's Liberty. The rows kit_buf4_* wait for fe_buf_4
       (step 7) and stand in signoff/pending.
   * - R11
     - medium
     - Issues of the first order of work were several times three hours of work (the
       characteriser alone had a runner, a Liberty writer, four arc kinds, three corners and
       nine cells).
     - The order of work has ten steps of about three hours. The characteriser starts with
       fe_inv_1 at the typical corner, and a minimal routed block comes before the
       sequential cells.
     - No test or run covers it. The order of work in architecture.md is the fix, and each
       step's size shows when it closes.
   * - R12
     - medium
     - The old CI target (20 minutes on 8 cores) did not bound signoff run itself, which
       simulates the arcs again, the spec rows at every corner, 30 mismatch samples and five
       fault copies.
     - signoff run has its own share of 40 core-minutes. The kit rows run at the typical
       corner only and the balance rows at the three Liberty corners, each with its reason
       in the locked file.
     - The measured CI run, recorded under `CI time`_.
   * - R13
     - high
     - The write device's weak 0 stayed above the output inverter's trip point at 1.08 V and
       -40 C, which no corner pairs.
     - A write stack on QN. Writes run at both ends of both ranges.
     - cfgbit_write_range, xpt_write_range, cfgbit_write_mismatch_cold
   * - R14
     - medium
     - At 1.08 V and -40 C, fe_oterm's Y settles after fe_dly's Y except with ff. With ten
       heads, L misses a 1 ns precharge at slow.
     - Stated in doc/cells.md. A PLA needs a longer precharge.
     - No test.

Cases S1 to S5 of the second review
-----------------------------------

We judged each case by reasoning against architecture.md, the locked specification and the
text of "An Asynchronous PLA with Improved Security Characteristics" (Oikonomakos and Moore).
Nothing was simulated. Our copy of the paper holds its text and figure captions but not the
figures, so the circuits of Figures 1, 4, 6 and 7 were checked only as far as the text
describes them. The timings in the cases (150 ps, 300 ps, 400 ps, 250 ps) are the reviewer's
examples, not measurements.

All five cases hold. Each concerns parts not built yet (fe_pterm, fe_oterm, fe_dly, fe_c2,
fe_rtzlat, the demonstrator and make sim), so each stands in signoff/pending under the key
given in its row. doc/cells.md carries the rules as requirements on those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 28 24 16

   * - ID
     - Severity
     - Failing case
     - Judgement
     - Rule it adds
     - Status
   * - S1
     - high
     - Back-to-back vectors. After a vector the input controller's output R is 0, its
       acknowledge K is 1, the input latches hold the old literals, and the sender has
       raised its next request. When K falls the latches start to clear, but R rises again
       one fe_inv_1 and one fe_c2 later. An old literal still high discharges an X1 that
       should stay high, and s or d is wrong. make sim passes because fe_pterm's model
       recovers once F is released.
     - Holds. The plan drives the input latches and the PLA with the same R, so nothing
       orders the latches' return to zero before the next evaluate. The race sets
       fe_rtzlat clearing a literal loaded by ten crosspoints and routed wire against one
       inverter and one C-element. A discharged X1 cannot recover in evaluate, because the
       precharge PMOS is off and the keeper MP2 stays off while X2 is high. The paper
       treats the PLA as bundled data coming from an asynchronous latch (section 2) and
       resets the latch outputs once Req_out and Ack_out are both 0 (section 3.1), but its
       text gives no timing between that reset and the next request.
     - The input controller raises REQ again only after every literal has returned to 0,
       by completion detection on the literals or by a delay in the acknowledge path
       characterised at five corners. Back-to-back vectors are simulated at transistor level
       at five corners.
     - Not built yet. fe_c2 comes at step 7, fe_rtzlat at step 8, the input controller and
       make sim at step 9, and the routed block's simulation at step 10. Pending key
       brief:case:S1_back_to_back_literals.
   * - S2
     - high
     - The literal's arrival. term_d1_margin uses "the latest literal", but no document
       gives its time after REQ and the slice has no input latch. A bench that raises the
       literal with REQ passes, while in the block the input latch opens with REQ and then
       drives ten crosspoints over routed wire. X1 then falls after D1 rises, T is wrongly 1
       for that time, L is discharged and Y stays 1. fe_oterm's model returns to 0 when T
       falls, which hides the error in make sim.
     - Holds. The row's figure depends on when the literal arrives, and neither
       architecture.md nor the locked row fixes that time. In the block one R opens the
       input latch and starts the evaluate, so the literal always trails REQ by the
       latch's delay and its routed load. Once L is discharged nothing restores it before
       precharge. A matched delay from the latches' request to the PLA's REQ would serve S1
       and S2 together, and it would be sized from the same figure.
     - doc/cells.md states the latest literal arrival after REQ, measured on fe_rtzlat
       with its full routed load at each corner. The term_d1_margin bench applies the
       literal at that time, and the routed block is held to it. We also require fe_oterm's
       model to keep L low once pulled down until REQ falls, as S4 requires of fe_pterm.
     - Not built yet. The term_d1_margin bench comes at step 6, the figure at step 8, and
       the routed block at steps 9 and 10. Pending key brief:case:S2_literal_arrival.
   * - S3
     - high
     - The matched delay against the OR plane. The output latch takes Y and L when the
       delayed request from fe_dly arrives, and before the OR plane evaluates Y = 0 and
       L = 1 read as a valid 0. No row compares fe_dly's Y with fe_oterm's Y, the slice puts
       one OR crosspoint on L where each main PLA output has ten and routed wire, and make
       sim has only typical delays.
     - Holds. term_d1_margin ends at D1 and dly_fast_pair is a ratio of two delays inside
       fe_dly, so no row of the locked file bounds the OR plane's evaluate against the
       matched delay. The latch takes a single-rail output and its complement, so it cannot
       tell a line that has not evaluated from a 0. Of the five corners the margin is least at
       fast, and it is less at 1.08 V and -40 C (R14).
     - A row of the project's own in signoff/feral.toml, at five corners. With the largest
       L load, stated in doc/cells.md, fe_oterm's Y settles before the delayed request from
       fe_dly opens the output latch, with a positive margin.
     - Built at step 6. term_or_margin in signoff/feral.toml is met at five corners on the
       single-term slice, with 33.7 fF on L: 133 ps at fast, the least. The slice puts 5 fF
       on fe_oterm's Y, our estimate of an fe_rtzlat data input until step 8 draws it, and
       the routed L nets are held to the stated load at steps 9 and 10. Pending key
       brief:case:S3_output_latch_load.
   * - S4
     - high
     - The checker's complement of p. p reaches the checker straight from fe_oterm, and its
       complement is 1 in precharge, while literals must start at 0. If the checker's REQ
       rises before p settles, the term with a crosspoint on the complement of p is
       discharged and stays low after p rises, so the faulty result s = 0, d = 0, p = 1
       leaves check at 0. fe_pterm's model returns T to 1 once F is z again, so make sim
       reports the planted fault as caught.
     - Holds. Only s and d pass through return-to-zero latches, and architecture.md does
       not say when the checker's REQ rises. The complement of p, whether taken from L or
       from an inverter on Y, is 1 until p's line evaluates, which breaks the plan's own
       monotonic rule for the checker. The paper also latches only s and d and feeds s, d
       and p to the checker (section 4), and its text does not say when the checker
       evaluates. An early complement only discharges more terms, so it hides faults and
       never raises a false alarm. We add that the checker's literals must hold until the
       checker precharges, because the main PLA's precharge returns L to 1 and would
       discharge a checker term late in its evaluate.
     - The checker's REQ rises only after s, d and p have settled. Its literals, including
       the complement of p, are 0 in its precharge and keep their values through its
       evaluate. fe_pterm's Verilog model keeps X1 discharged until REQ falls.
     - Partly built. fe_pterm's model keeps X1 discharged until REQ falls, and
       tests/test_pterm_model.py checks that T stays 0 after a crosspoint lets go and that a
       new precharge clears it. The revised plan reads s, d and p from three output
       latches, six fe_rtzlat in all, and takes the checker's REQ from their request, which
       comes with the demonstrator netlist at step 9. Pending key
       brief:case:S4_checker_complement_start.
   * - S5
     - high
     - Product terms pulse at the start of precharge. REQ falls while D1 is still 1, X1
       precharges in every term, and by the plan's function every T is 1 until D1 falls. In
       the checker four OR crosspoints then pull L down against one precharge PMOS, and
       check, which has no output latch, pulses to 1 after every correct vector.
     - Holds. The paper describes the same window. In precharge the NAND is briefly fed two
       1s, because X1 is precharged while the 0 has not yet reached D1 (section 2.1), and
       network N1 draws its current in that window (section 2.2). The paper's output
       latches register only while Req_internal and Req_out are both 1 (section 3.1,
       Figure 7c), which hides the pulse on s and d but not on the unlatched check. Whether
       check reaches a full 1 depends on the pulse's width against L's precharge device
       and keeper, and nothing in the plan bounds it.
     - Y must not rise during precharge. The rule first gated fe_pterm's T with REQ. The
       revised plan keeps T's pulse, which the balance needs (C2), and gates fe_oterm's
       output instead, Y = NOR(L, !REQ), so Y and check stay 0 through every precharge
       (C1). The single-term bench fails if Y rises at any time in precharge.
     - Built at step 6. fe_oterm draws the gate, and benches/term.py counts an error in
       any precharge where the slice's Y falls later than 200 ps after REQ or rises again by
       more than 10% of VDD (doc/cells.md, The single-term slice). term_function is met at
       five corners. tests/test_term_bench.py ties the NOR's REQN inputs off and sees the
       errors. On the slice as drawn, T does not pulse in precharge: X1 passes the NAND's
       switching point while D1 is still high, but D1 falls too soon after for the NAND to
       pull X2 far (doc/cells.md, The single-term slice). make sim checks check at step 9.

Findings C1 to C5 of the revised plan
-------------------------------------

The plan took in S1 to S5, and a review of the revised plan, the second part of the plan's
design review, found five faults between the changed parts and the rest. Each is fixed in
architecture.md, and doc/cells.md carries the fixes as rules on the PLA cells. None of the parts
they concern is built yet, so each row names the step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - fe_oterm was given Y = REQ & !L but drawn as an inverter. The logic check drives
       L = 0 at REQ = 0, the precharge PMOS cannot lift a driven line, and the transistors
       give Y = 1 where Liberty and the model give 0, at typ and slow. Liberty also gains a
       REQ arc the cell does not have.
     - fe_oterm draws the gate, Y = NOR(L, !REQ) from a local inverse of REQ, so Liberty,
       model and transistors agree.
     - signoff logic on fe_oterm, drawn at step 6, passes at typ and slow, with Liberty and
       the model.
   * - C2
     - high
     - Gating T in fe_pterm removes T's pulse at the start of precharge and the OR-plane
       current it draws in experiments B to D, which is what made A's precharge spike
       smaller than B's in the paper. A then has the largest precharge peak, and N1, which
       conducts only in A, adds to it, so balance_precharge fails at three corners
       whatever N1's size.
     - fe_pterm keeps the paper's INV2, T = D1 & (!REQ | F). The precharge gating moves
       into fe_oterm (C1), which still keeps check at 0 through every precharge (S5).
     - fe_pterm (step 5) draws INV2, and signoff's logic check holds its transistors to
       T = D1 & (!REQ | F) at typ and slow, with Liberty and the model. term_function and
       its test that Y never rises in precharge are met on the slice. The balance rows stand
       in signoff/pending. On the slice as drawn T does not pulse in precharge, since D1
       falls too soon after X1 for the NAND to pull X2 far, so the study that builds them
       has to look at that pulse again.
   * - C3
     - high
     - In Icarus only three-state pull-downs drive L, so L is z whenever its output is 0.
       The output latch reads it as DN, at vector 001 QN of d is x or stays 0, the
       checker term on the complements of s, d and p sees no literal high, and check
       rises on the clean design. pla_output_flip then has no baseline.
     - The head cells' models drive their line as the silicon does, weaker than the
       crosspoints (pull1 against strong0). fe_oterm drives L to 1 in precharge and holds
       it in evaluate, and fe_pterm drives F to 0 in precharge. No net a cell reads is z.
     - make sim on the clean copy and the fault pla_output_flip (step 9), with the models
       of fe_pterm (step 5) and fe_oterm (step 6). tests/test_oterm_model.py checks fe_oterm's
       drive of L with a crosspoint's pull-down. make sim and the fault stand in
       signoff/pending. fe_xpt's model (step 4) drives PD with strong0 and floats it
       otherwise, the crosspoints' half of the fix, and signoff's logic check passes it.
   * - C4
     - high
     - demo_vectors at five corners simulates about 1,400 transistors through fifteen
       configuration writes, a reset and eight handshakes, some 50 ns at about 700
       iterations a ns. That is about 9 core-minutes a corner and 45 at five corners, more
       than signoff run's whole share of 40.
     - The row runs at sf only, with its reason, and sets the bits by initial condition.
       Step 10's routed run replaces step 9's. The slice rows hold the same races at five
       corners.
     - The project's own spec row demo_vectors (step 9) and the CI time recorded for that
       step. Not built yet. Pending key brief:row:demo_vectors.
   * - C5
     - medium
     - A receiver holds Ack_out high while the next vector evaluates. Its fall starts the
       output latches' return to zero and raises the checker's request one fe_inv_1 and
       one fe_c2 later. From 001 to 000, Q of s can still be high, the checker starts with
       s and its complement both high, and a parity error in that vector is missed.
     - The output controller's return to zero also passes through a matched delay, and
       lit_clear_margin covers both latch controllers with their own literal loads.
     - The project's own spec row lit_clear_margin (step 8) and demo_vectors (step 9).
       Not built yet. Pending keys brief:row:lit_clear_margin and brief:row:demo_vectors.

The plan also adds term_or_margin, the project's own row for S3, at step 6. It is met at five
corners (S3).

Findings D1 to D5 of the head's sizing
--------------------------------------

The third round read the head's sizing and the single-term slice before either was built. A
feasibility sweep of charge sharing in fe_pterm had been added to the plan, and one reviewer rebuilt
it and ran a stand-in slice of 160 transistors. Each finding is fixed in architecture.md and in the
work orders of steps 5 and 6. Step 5 built fe_pterm and its sizing bench, benches/pterm_sizing.sp,
which covers D1, D2 and D4 for the head alone. The slice rows that hold the same races in the PLA
come with step 6.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The sweep loaded F with six crosspoints whose bits were 0. In a true term three bits
       are set, and each set bit's device adds its channel and inner node to F. With 10 fF
       of wire and 15 fF on X1 the margin fell from 174 to 53 mV at ff and to -2 mV at sf
       over the whole evaluate, and a true term read false.
     - The largest F load counts three of six bits set, the largest L load all ten. The
       estimate was redone, about 20 fF on X1 for 100 mV with D1 300 ps after REQ.
     - benches/pterm_sizing.sp, run at five corners on the extracted cells (doc/cells.md,
       fe_pterm). Each line holds three set and three clear crosspoints and the routed
       wire, 17.2 fF in all with the crosspoints of commit d844d97, and the share margin was
       148 mV at sf and more elsewhere. term_share_margin on the slice, with the 16.7 fF of
       today's crosspoints, is 134.9 mV at sf, where fe_dly's D1 comes later than the sizing
       bench's.
   * - D2
     - high
     - The sweep took the lowest X1 before D1, the locked row over the whole evaluate.
       When D1 rises the NAND pulls X1 down another 48 to 114 mV, and sharing goes on for
       hundreds of picoseconds, so a later D1 gives less margin. The added capacitance
       slows the discharge and moves D1 later.
     - fe_pterm is sized with D1 at the latest time the D1 race allows at each corner, and
       the margin is taken over the whole evaluate. The D1 delay is a figure in
       doc/cells.md, and fe_dly's first pair is sized to it.
     - benches/pterm_sizing.sp raises D1 20 ps after the slowest discharge of X1 and takes
       the lowest X1 until REQ falls. doc/cells.md gives the D1 delay at five corners, 517
       to 778 ps. fe_dly's first pair gives D1 later at every corner, and term_d1_margin on
       the slice is met with 164 ps at fast, the least.
   * - D3
     - medium
     - The work order said a crosspoint turning on after D1 costs time and never the result.
       In the stand-in, a literal 100 ps after D1 at ff let T reach 1.33 V, L fell to
       0.26 V and stayed, and Y ended wrong.
     - A literal after D1 corrupts L whatever the keeper does. The keeper only has to let a
       crosspoint win, and term_d1_margin and the literal timing exclude late literals.
     - benches/pterm_sizing.sp shows that one crosspoint 0.5 ns after D1 pulls X1 to 0
       against the keeper at five corners. term_d1_margin excludes a literal later than the
       0.25 ns the slice assumes, and is met. The literal timing of step 8 stands in
       signoff/pending as brief:case:S2_literal_arrival.
   * - D4
     - medium
     - A unit test was to hold the share margin against VDD x C_X1 / (C_X1 + C_F) from the
       extracted capacitances. X1's capacitance is a MOS gate, not an extracted capacitor,
       so the formula gave X1 at 0.11 V against about 0.75 V simulated. A margin of 100 mV
       is a small difference, so 7% error in X1 doubles it.
     - The test compares the charge-shared X1 just before D1, with every node capacitance
       including the devices', within 10%.
     - tests/test_pterm_sizing.py takes each node's capacitance from a small-signal run of
       the extracted cells. The formula misses by 11.6% at typ, since the foot still
       conducts just before D1 and F lies 158 mV below X1, so that test stands as a listed
       miss. The charge balance of X1 and F, which needs no equal levels, holds within 10%
       in the same file.
   * - D5
     - medium
     - term_function at five corners is 135 runs of eight vectors. The stand-in took 7 s a
       run at a 20 ps step and 40 s at 2 ps, so 15 to 77 core-minutes, and the foot fault
       runs the row again, against signoff run's 40 that also holds demo_vectors.
     - The budget is re-split (char 35, signoff 45 with at most 15 for the term rows and
       their fault). term_function is judged at the coarse step on a slice with capacitor
       loads and bits set by initial condition, and the margins run the binding cycles at
       the fine step.
     - benches/term.sp judges term_function at a 50 ps step and the margins in three cycles
       at a 5 ps step, on the extracted cells with capacitor loads and bits set by initial
       condition. It took 226 core-seconds at five corners, and with the fault's second run
       the term rows take about 8 core-minutes (CI time, step 6).

CI time
-------

The budget is 100 core-minutes for .ci/run from a clean clone with an empty HOME, measured
with JOBS=2 on two CPUs (taskset -c 0,1), so that the run ends within 60 minutes on a 2-core
machine. Each step enters its measured figure here, with the run that made it, and the
README carries the same figure.

For this landing we ran ``.ci/run`` on a clean clone of commit 67b8958 with an empty HOME, under
``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN, every open item on the pending list)
after 1 min 32 s of wall time and 1 min 54 s of user time, which is 3.1 core-minutes of the 100
allowed. make test took 92 s of it, with pytest's 46 tests taking 1.4 s of that. Neither
make char nor make block exists yet, so their shares are unused.

For the characteriser (step 2) we ran ``.ci/run`` on a clean clone of commit fdf6c84 with an
empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN) after 1 min 33 s
of wall time, which is 3.1 core-minutes of the 100 allowed, with 1 min 50 s of user and system
time. In the same clone, ``make chars`` alone took 51 s of wall time (1.7 core-minutes of make
char's 40), and each corner's characterisation of fe_inv_1 about 16 s, most of it the single
table run of its one arc. make block does not exist yet, so its share is unused.

For the routed test block (step 3) we ran ``.ci/run`` on a clean clone of commit cffbbb0 with an
empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN) after 2 min 20 s
of wall time, which is 4.7 core-minutes of the 100 allowed, with 2 min 44 s of user and system
time. An earlier run on commit 613e511, before the test of the pin access script, took 2 min 1
s. In that clone, ``make block`` alone (after make chars) took 28 s of wall time, 0.94
core-minutes of its 10, with 30 s of user and system time. The ORFS run of 320 fe_inv_1 takes
most of it, and its detailed route finishes in two iterations.

For the review repairs that followed step 3 we ran ``.ci/run`` on a clean clone of commit 5dbbe9b
with an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN) after
4 min 32 s of wall time, which is 9.1 core-minutes of the 100 allowed, with 4 min 57 s of user
and system time. pytest took 86 s of it. Most of the growth is tests/test_kit_checks.py, which
runs the kit's DRC and LVS through make drc and make lvs in copies of the project, and took 74 s
alone in the same clone.

For the review repairs that added antenna areas to the LEF, the antenna checks of make block and
the missed stretch rows on the pending list, we ran ``.ci/run`` on a clean clone of commit 71038fd
with an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN) after
4 min 29 s of wall time, which is 9.0 core-minutes of the 100 allowed, with 5 min 13 s of user
and system time. pytest's 342 tests took 76 s of it. Run alone on the same two CPUs in a clone
of commit e0c48e4 (doc/block.md), the two antenna checks of make block took about 1 s (OpenROAD)
and 4 to 5 s (the kit's deck).

For fe_cfgbit (step 4, its bit without fe_xpt) we ran ``.ci/run`` on a clean clone of commit
1cadd30 with an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN)
after 11 min 44 s of wall time, which is 23.5 core-minutes of the 100 allowed, with 18 min 54 s of
user and system time. make test took 703 s of it and pytest's 417 tests 124 s. The latch's
characterisation is most of the growth: make chars took 12.7 core-minutes in a clean clone of
commit 197a7e3 (doc/characterisation.md), of make char's 35. In signoff's run the spec rows took
94 s, most of it the 30 samples of cfgbit_write_mismatch at fs, and the arcs check 57 s. make
block alone, run again on two other CPUs, took 53 s, 1.8 core-minutes of its 10.

For fe_xpt (step 4) we ran ``.ci/run`` on a clean clone of commit 1613694 with an empty HOME,
under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN) after 32 min 30 s of wall
time, which is 65.0 core-minutes of the 100 allowed, with 56 min 57 s of user and system time.
make chars took 21 min 58 s of it, 43.9 core-minutes against make char's 35, so make char is over
its share, and brief:budget:make_char stands in signoff/pending with that figure. For the first
four minutes of it another make char ran on four other CPUs of the machine. fe_xpt's
characterisation is most of the growth, 7.1 core-minutes at typ in this run, and fe_cfgbit's took
6.5 there. make block took 2 min 8 s, 4.3 core-minutes of
its 10, pytest's 484 tests 239 s, and in signoff's run the spec rows 204 s, the arcs check 133 s
and the logic check 117 s.

For the repair of the characteriser that brings make chars into its share we ran ``.ci/run`` on
a clean clone of commit 4239ea0 with an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended
green (SIGNOFF OPEN) after 10 min 33 s of wall time, which is 21.1 core-minutes of the 100
allowed, with 17 min 16 s of user and system time. By make char's own profile in that run, the
ngspice runs of make chars took 415 core-seconds at the three corners, and pytest's 595 tests
took 144 s. In signoff's run the spec rows took 150 s, the arcs check 101 s and the logic check
80 s. On another clean clone of the same commit, make chars alone took 3 min 45 s and 7.0
core-minutes of user and system time, against 13 min 57 s and 26.1 core-minutes on a clean
clone of commit 53b45c3 before the repair.

The last run of this change, ``.ci/run`` on a clean clone of commit 7c660e4 (4239ea0 with a
piece of dead code removed and these documents) under the same conditions, ended green (SIGNOFF
OPEN) after 11 min 14 s of wall time, 22.5 core-minutes, with 18 min 29 s of user and system
time. The ngspice runs of make chars took 524 core-seconds there, a quarter more than in the run
above for the same work. make chars is therefore at about 9 core-minutes, the repair's target,
and brief:budget:make_char stays in signoff/pending with these figures.

For fe_pterm and fe_pterm_nb (step 5) we ran ``.ci/run`` on a clean clone of commit 1eb1fbf with
an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN) after 16 min
16 s of wall time, which is 32.5 core-minutes of the 100 allowed, with 26.6 core-minutes of user
and system time. make test took 976 s of it and pytest's 747 tests 242 s. By make char's profile
the ngspice runs of make chars took 930 core-seconds, 560 of them for the two new cells, and
brief:budget:make_char stays in signoff/pending with that figure (doc/characterisation.md). In
signoff's run the spec rows took 141 s, the arcs check 135 s and the logic check 107 s.

A later run, ``.ci/run`` on a clean clone of commit 56e2800 (1eb1fbf with the documents of that
run and one function of the characteriser shared between two decks, which leaves the decks as they
were) under the same conditions, ended green (SIGNOFF OPEN) after 19 min 54 s of wall
time, 39.8 core-minutes, with 32.8 core-minutes of user and system time. make test took 1194 s.
The ngspice runs of make chars took 1245 core-seconds there, a third more than in the run above
for the same work, 693 of them for the two new cells.

For fe_oterm, fe_dly and the single-term slice (step 6) we ran ``.ci/run`` on a clean clone of
commit 92ec016 with an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF
OPEN) after 28 min 20 s of wall time, which is 56.7 core-minutes of the 100 allowed. By the files'
times in that clone, make chars took 13 min 38 s (27.3 core-minutes of make char's 35), make
block about 1 minute, pytest's 927 tests 254 s and signoff run 9 min 6 s (18.2 core-minutes of
its 45). By make char's profile the ngspice runs of make chars took 1552 core-seconds, 80 of them
for fe_oterm and 333 for fe_dly. The slice's bench took 226 core-seconds at the five corners in
five runs of ``signoff sim`` of the same commit on one core each, and the fault foot_node_cut runs it again after
make cells in its copy, so the term rows and their fault take about 8 core-minutes of the 15 that
architecture.md gives them.

For the configuration bit's write stack (R13) we ran ``.ci/run`` on a clean clone of commit
daed998 with an empty HOME, under ``taskset -c 0,1`` with JOBS=2. It ended green (SIGNOFF OPEN)
after 51 min 47 s of wall time, 103.6 core-minutes, over the 100 allowed. By the files' times in
that clone, make chars took 23 min 56 s (47.9 core-minutes of make char's 35), make block 1 min
33 s, pytest's 929 tests 602 s and signoff run 20 min 2 s (40.1 core-minutes of its 45). By make
char's profile the ngspice runs of make chars took 2747 core-seconds. Most of the growth is the
machine. Right after that run we ran make chars of 9889e13, the tree before this change, and of
daed998 at the same time on two other CPUs each, with JOBS=2. They took 19 min 42 s and 21 min 1
s, 39.4 and 42.0 core-minutes, against 27.3 for the same cells in the run of 92ec016, and the
ngspice runs of fe_cfgbit and fe_xpt 722 and 869 core-seconds. signoff sim of the cfgbit bench's
rows took 170 s and 224 s in the same way, 85 runs against 35. This change therefore adds about
2.6 core-minutes to make chars and 1.8 to signoff run, and brief:budget:ci_run and
brief:budget:make_char stand in signoff/pending with these figures.
