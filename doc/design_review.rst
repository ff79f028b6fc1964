Design review
=============

Before any design work began, the plan went to readers who had no part in it. They got only the request and the plan, worked concrete cases through it at the worst corner with real loads, recomputed its budgets, and reported only faults that they could show with a failing case. The plan was then fixed, and *Design review of the architecture* holds each case in full. The tables below keep every finding with its severity, its fix and the test or run that covers it. Where the part is not built yet, a row names the step of *elm-shield architecture*, section "Order of work", that will build it, and a project-own row of the sign-off pending list holds it until its cover runs. A later change to the architecture gets the same review and adds its rows here.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - A slave node joined to its master node by a plain transmission gate sets two equal minimum cores against each other. With the master at 1 and the slave at 0 when CLK rose, the old slave state overwrote the master at tt, all eight nodes hung near 0.52 V at ss, and with 0.5 fF more on each slave node no corner captured.
     - high
     - Each slave node is written through its own gate by its own inverter from a master node of opposite value, sized like the latch's write path. Case 2 below changes which master nodes feed ``s1`` and ``s3``.
     - A capture bench at tt, ss and ff with 1 fF extra on every node of either latch, and the logic check of ``signoff`` at tt and ss. The latch's part runs now: the ``latch_capture`` bench of DICE_LATCH_X1 writes 1 and 0 with 1 fF extra on each storage node at all three corners in ``signoff run``, with the limits of ``doc/spec.md``. The flip-flop's capture bench (``dffr_capture``, ``benches/cells/dice_dffr_capture.sp``) writes 1 over 0 and 0 over 1 into both latches with 1 fF extra on all eight storage nodes and passes at all three corners on the schematic (``signoff sim --schematic`` with the cell added to a copy of the library's list, 2026-12-20, figures in ``doc/spec.md``). Its rows run in ``signoff run`` once DICE_DFFR_X1 is drawn, which no placement has yet allowed (``doc/cells.md``), and the pending row ``review:R1`` holds it.
   * - R2
     - With the core at 1010 and RESET_B low, cutting the pull-ups of ``x0`` and ``x2`` and the pull-downs of ``x1`` and ``x3`` left the state unchanged after 2.8 to 4.75 ns in both clock phases, because the devices that would pull each node over are held off by the stored state. A parallel forcing device alone clears the core but fights the write driver of an open latch.
     - high
     - A parallel forcing device on every node, a series device that cuts the opposing stack, and RESET_B closing the write paths. Case 1 below adds a rule for the reset drivers.
     - A reset bench with RESET_B low in both CLK phases and D at both levels at ss and ff, the capture bench of R1 again, and the recovery and removal arcs of ``signoff``. The reset bench (``dffr_reset``) clears all eight nodes in both CLK phases with D at both levels, holds the reset after RESET_B rises and captures 1 at the next edge, at all three corners on the schematic (same runs as R1). The characteriser writes recovery and removal tables, but they need the drawn cell to enter the Liberty. The pending row ``review:R2`` holds it.
   * - R3
     - The plan named storage nodes only in the schematic. kpex names a net only from a layout label, and a KLayout extraction gave an unlabelled net the name ``$2``. Since ``signoff`` probes only labelled nets in a fault copy, every strike, the broken-feedback fault and the spacing script would find no node, or the wrong one if matched by position.
     - high
     - A Metal1 text label (8/25) with no pin shape on every storage net, LEF pins taken from 8/2 shapes only, and LVS keeping the schematic's port list. If Magic turns such labels into ports, kpex nets are mapped to schematic names through kpex's LVS cross-reference instead.
     - ``tests/test_names.py`` finds ``x0`` to ``x3`` of DICE_LATCH_X1 by name in its GDS labels and in its kpex netlist. The damaged case ``tests/cases/latch_without_x2_label.patch`` builds and extracts a copy without the label of ``x2``, and the check fails naming ``x2`` in both. The strike bench reaches every node by its name, and its ``strike_netlist`` row holds kpex's device list, with the nets, to Magic's.
   * - R4
     - With CLK high the slave is open, so ``m0`` and ``s2`` struck together upset a schematic flip-flop at 10 to 20 fC (tt), 10 to 15 fC (ss) and 20 to 30 fC (ff), and so did ``s0`` with ``m2``. With CLK low the same pairs upset at 50 to 200 fC. The plan struck only pairs within one latch, so the spacing check would have passed ``s2`` drawn beside ``m0``.
     - high
     - All 28 pairs of a flip-flop's eight nodes are struck in both stored states and both clock phases, and every pair that upsets below 2 pC goes to the spacing check.
     - The pair-discovery run of each flip-flop's hardening study, and the spacing script over its list. Not built yet, step 6 (DICE_DFFR_X1 with its study). The pending row ``review:R4`` holds it.
   * - R5
     - The plan's own stage targets added up to 66 min against the 60 min limit. With measured costs (401 s for ORFS on the kit's ``gcd`` on two cores, 0.63 to 1.07 s for a 40-transistor flip-flop transient against 0.15 s for an inverter) characterisation came to about 26 min and the study to 6 to 20 min, or 79 to 93 min in all.
     - high
     - The demonstrator's place and route leaves CI for ``make demo``, constraint bisection runs inside one ngspice process over a narrow bracket with 3 by 3 tables, and the budget table is renewed from measured stage times at every issue.
     - ``.ci/run`` prints the time of set-up, of each stage of ``make test`` (views with characterisation, routed block, layer checks, LU.a, pytest, template DRC case, kit comparison, ``signoff run``) and the total, and each issue's closing note gives CI's total on this machine. Case 3 below shows that the renewed budget still leaves out most bisection runs.
   * - R6
     - The platform's Via1 has a Metal1 pad 0.21 um high. On track 1 it starts at 0.315 um, which is 0.175 um from the edge of a 0.28 um rail and under M1.b (0.18 um), so pins on tracks 1 and 7 could not be reached from Metal2.
     - medium
     - Rails 0.26 um wide, which leave 0.185 um.
     - A template DRC case with Via1 pads on Metal1 tracks 1 and 7 beside both rails of abutted cells, run through the kit's KLayout DRC deck, and a fault copy with 0.28 um rails that must fail it. The routed block's DRC in step 2 repeats the check on routed wires.
   * - R7
     - Every kit cell draws its ties across its row edge (Activ 0.15 um, pSD 0.18 um, NWell 0.39 um and Metal1 0.22 um beyond it). A kit inverter under a mirrored 3.36 um row sharing its VDD rail broke Act.b, Cnt.f, Cnt.g1, Cnt.g2, several pSD rules and NW.c in the kit's deck. The platform's 0.44 um followpins also came within 0.12 um of a wire on track 1, and nothing in ``signoff`` judges the demonstrator.
     - medium
     - Bands of each site 0.84 um apart with their own rails, our ``pdn.tcl`` with 0.26 um followpins, and the kit's DRC deck run on the demonstrator's GDS with its marker count in the report.
     - The DRC run and report of ``make demo``. Not built yet, step 8 (the demonstrator). The pending row ``review:R7`` holds it.
   * - R8
     - ``tapcell -distance 36`` put taps 72 um apart in alternate rows, which left diffusion 36.6 um from a tie of its well where LU.b allows 20 um. LU.a is only in the kit's maximal deck, so nothing would have checked it. The platform's ``tapcell.tcl`` only cuts rows, so the demonstrator's ElmSite bands would have had no taps.
     - medium
     - ``tapcell -distance 18`` (at most 18.3 um to a tie in the trial), our own LU.a script on the routed GDS, and ``tapcell`` on the ElmSite bands in the demonstrator's floorplan script.
     - The routed check of ``signoff`` on the test block, whose DRC includes LU.b, and ``elm_shield/latchup.py`` on the block's GDS in ``make test`` (worst 17.76 um against 20 um), with ``tests/test_latchup.py``, where a tie 19.99 um away passes and one 20.01 um away fails. The demonstrator's ElmSite bands wait for step 8, and the pending row ``review:R8`` holds that part.
   * - R9
     - Three register copies marked ``keep`` were synthesised by Yosys into 32 flip-flops, not 96.
     - medium
     - Each copy is a submodule instantiated three times under ``keep_hierarchy``, and the flow checks the counts (96 kit flip-flops and 32 voters, or 32 DICE_DFFR_X1).
     - The demonstrator's synthesis test in CI. Not built yet, step 8 (the demonstrator). The pending row ``review:R9`` holds it.
   * - R10
     - The contacted gate pitch is 0.51 um, wider than a site, so INV_X4, BUF_X2 and BUF_X4 need 6, 5 and 8 sites rather than the 5, 4 and 6 first estimated.
     - low
     - Estimates corrected. The locked area goals still hold at the new widths (9.68, 8.06 and 12.90 um2 against 10.89, 9.07 and 14.52 um2).
     - The area figures of ``signoff`` against the locked goals, for each cell as it is drawn. INV_X1 (3 sites, 4.84 um2) and BUF_X2 (5 sites, 8.06 um2) pass in ``signoff run``. INV_X4 and BUF_X4 come in step 7, and their goal rows stay in the pending list until then.

Cases from a second reading
---------------------------

A second reading of the plan raised three more cases, filed as "Cases from a second review of the plan". The shortest simulation that shows each case ran on a schematic DICE_DFFR_X1 drawn as the plan describes, with the kit's models at the typical corner (tt, 1.2 V, 25 C), and recomputed the budget case from the plan's own figures. The strike is the plan's double-exponential pulse (5 ps rise, 100 ps fall). The flip-flop, its sizes, the decks and every figure are in *Strike study of the second-reading cases*.

.. list-table::
   :header-rows: 1
   :widths: 6 22 32 8 32

   * - Case
     - Failing case
     - Simulated result
     - Conclusion
     - Rule for the part, and cover
   * - 1
     - One strike on the cell's shared inverted reset, or on a latch's shared write-gate drive, changes the hardened bit, and the study strikes storage nodes only.
     - The cell stored 1. A strike on the inverted reset cleared it from 36.1 fC with CLK high and from 33.7 fC with CLK low. Strikes on the gate-drive nodes of either latch wrote D over the bit from 25.4 to 35.2 fC when D differed from Q. The two such strikes run with D equal to Q held at 2 pC. Single strikes on ``m1`` and ``s0`` held at 2 pC. Each critical charge held at 0.9 times and upset at 1.1 times.
     - not built yet
     - No internal node may drive the reset or write-gate devices of more than one storage node, so each storage node needs its own reset and gate drivers (the case's suggested fix, which was not simulated). Every internal driver node gets the 2 pC single-node strike in both states and phases, and the cell must hold. DICE_LATCH_X1 follows the rule, and its 30 driver-node strikes at 2 pC hold at ss (row ``strike_driver_node``). DICE_DFFR_X1 (step 6) is still to come, and the pending row ``issue6:case1`` holds it.
   * - 2
     - A strike on a master node just before the falling clock edge leaves the slave wrong, because of the order in which master nodes feed the slave.
     - With the plan's order and 1010 stored, a strike on ``m1`` starting 600 ps to 0 ps before the 50% point of the falling edge left the slave at 0101 and Q at 0, at 2 pC and down to 30 fC (10 fC held). At 2 pC strikes on ``m0``, ``m2`` and ``m3`` did the same, and so did ``m0`` and ``m2`` with 0101 stored. With the reversed order (``s1`` from ``m0``, ``s3`` from ``m2``) none of 120 runs upset, and the flip-flop still captured 1 and 0 at the rising edge.
     - not built yet
     - The slave is written ``s0`` from ``m1``, ``s1`` from ``m0``, ``s2`` from ``m3`` and ``s3`` from ``m2``, and the study adds single-node strikes on every master node timed across both clock edges. The order is part of the architecture, so the change there gets the same review. The rule goes to DICE_DFFR_X1 (step 6) and to DICE_DFF_X1 and DICE_SDFF_X1 (step 7). The pending row ``issue6:case2`` holds it.
   * - 3
     - The CI budget leaves out most bisection runs, so CI would take 70 min or more once the last flip-flops are added.
     - Arithmetic only. The 702 constraint points at seven steps need 4,914 runs, or 24.6 min on two cores against 15 min for all of characterisation. The 1,356 screening strikes fill the study's share, and 924 critical-charge runs add 4.6 to 9.2 min. CI comes to 71 to 76 min against 60, so the case holds.
     - not built yet
     - Constraints and critical charges start from the committed values. Each constraint is confirmed by one run either side and each critical charge by all its pairs at 0.9 Q and one run at 1.1 Q, and a bisection runs only where that fails. The budget table counts every run. The characteriser confirms the latch's committed constraints (step 4), and the strike bench confirms its committed critical charges (``benches/cells/strike_charges.toml``) and bisects only where a confirming run fails (step 5). The stage times of ``.ci/run`` show the result.

Review of the storage change
----------------------------

The section "DICE storage" of the plan was rewritten for the three cases above, and the change went to one reviewer, who worked the changed parts through with ngspice runs at tt, ss and ff on a schematic flip-flop built as the new section describes. *Design review of the architecture* holds the runs, and also what held in them (the new reset, the new slave order, timed strikes on the clock and slave-write inverters, and the slow corner finding the same pairs as tt and ff).

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R11
     - With CLK high, D at 1 and 1 stored, one ``D AND RESET_B`` driver fed the write gates of ``m0`` and ``m2``. A strike drawing 100 fC from it pulled it to -0.93 V at tt, both closed write gates conducted, and the master flipped to 0101 with Q at 0, at tt, ss and ff (50 fC held). Injecting into its inverse flipped the cell at 500 fC. The case needs D equal to the stored bit, so the demonstrator's hold loop would keep the error.
     - high
     - No internal node drives the data side of more than one write gate, and no write gate takes its data straight from a pin. The data reach each latch through two chains, each driving one node's gate directly and another's through an inverter.
     - The driver-node strikes with the latch closed in each cell's hardening study. DICE_LATCH_X1 is now drawn with a clocked-inverter writer for each storage node (R14 below): ``x1`` and ``x3`` take D at a device gate, and ``x0`` and ``x2`` each take an inverter of D of their own (``db0``, ``db2``), so no data node reaches more than one writer, and LVS holds the layout to that schematic. Its 2 pC strikes on every GATE inverter, ``db0``, ``db2``, every writer's stack node and Q with GATE low hold in ``signoff run`` (row ``strike_driver_node``, slow corner). DICE_DFFR_X1's come with its study, step 6, and the pending row ``review:R11`` holds them.
   * - R12
     - With CLK high and minimum core devices, the master pair (``m0``, ``m3``) upset at 2.9 to 3.9 fC at ss, (``m0``, ``m1``) at 3.9 to 4.9 fC and the same-valued (``m0``, ``m2``) at 7.8 to 8.8 fC. At 2 pC all six pairs of each latch upset. The plan let minimum core devices of different nodes share a half-row column, so a layout that followed it would put nodes of opposite value closer than the minimum.
     - medium
     - Every storage node keeps the minimum distance from the other three of its latch and from every sensitive node of the other latch. Only devices of one node share a column, and the drivers fill the distance.
     - The pair screening of each study and the spacing check over every sensitive pair. DICE_LATCH_X1 is drawn with only one node's devices in any strip of diffusion. The latch's screening runs in ``signoff run`` (row ``strike_screened_pairs``) and finds all six pairs sensitive. ``make spacing`` measures every committed pair in CI (least 1.550 um against 1.5 um in the redrawn latch of R14), with ``tests/test_spacing.py``, and the ``node_spacing`` fault of ``signoff run`` moves (``x0``, ``x3``) to 1.492 um, which the check catches. The flip-flops' pairs across master and slave stay with R4.
   * - R13
     - The 64-transistor schematic flip-flop took 0.93 s for a 4.5 ns transient at a 10 ps maximum step, 1.56 s at 5 ps and 2.96 s at 2 ps, where the budget priced flip-flop runs at 0.6 s. Characterisation came to 18.5 min on two cores at 10 ps and 30.5 min at 5 ps.
     - medium
     - Every transient states a 10 ps maximum step, and the budget is priced at 0.93 s a flip-flop run and renewed from measured stage times at every issue.
     - Every transient that the characteriser writes states a step of 10 ps or less, which ``tests/test_characterise.py`` checks on its decks. A delay run states a quarter of the reference kit cell's sharpest output edge where that is under 10 ps, because at 10 ps DICE_LATCH_X1's D to Q fall slew came out at 22.9 ps where ``signoff``'s arcs check gave 19.8 ps (fast corner, 174 ps, 1 fF), and 5 ps gave 20.4 ps. The stage times of ``.ci/run`` and the run counts that the characteriser prints renew the budget at every issue.

Third round: after the latch was built
--------------------------------------

A bench written apart from the project's struck the drawn latch's kpex netlist across its closing edge, and one reviewer then read the changed plan. *Design review of the architecture*, third round, holds the cases. The findings that bear on the latch and on DICE_DFFR_X1 are kept here. R15 comes with DICE_SDFF_X1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R14
     - DICE_LATCH_X1 as first drawn ran its data through two chains (D to ``d1`` to ``d0``, D to ``d3`` to ``d2``). With D at 0 held for more than 1 ns at ss, a 2 pC strike on ``x1`` from 800 to 100 ps before GATE's 50% point pulled ``x1`` to -0.95 V and, through the open write gate, ``d1`` to -0.7 V. ``d0`` rose and wrote ``x0`` to 1, ``x3`` followed, and the latch closed storing 1. The project's own bench, run on the latch as it was drawn, found 18 of 182 timed strikes upset it at ss (``x1`` and ``d1`` from -800 to -100 ps, ``x3`` and ``d3`` from -600 to -100 ps, all with D at 0).
     - high
     - Every storage node has a data path of its own from the pin, and no node of one path drives a device of another. The latch was redrawn with a clocked-inverter writer for each node: ``x1`` and ``x3`` take D at the gates of their data devices, ``x0`` and ``x2`` each take an inverter of D of their own, and the stack node between a data device and a clock device belongs to one writer. The redraw holds 38 devices in 37 sites.
     - The ``strike_closing_edge`` row of ``signoff run``, slow corner: every storage and driver node struck at 2 pC at 800, 600, 400, 200 and 100 ps before GATE's 50% point, at it and 50 ps after, in both stored values, 266 runs in all. The redrawn latch holds all of them with Q unloaded.
   * - R16
     - DICE_DFFR_X1 has 63 constraint values a corner. At the latch's three runs a value and 0.93 s a run, its characterisation alone takes 8.3 min on two cores against 5 min, and the screening 2.8 to 6.7 min against 3 min, so CI came to 61 to 76 min on two cores.
     - high
     - Transients start from a set state and last at most 2.5 ns, constraints are confirmed in one process, timed strikes use seven offsets, each storage cell has its own bench, and DICE_DFFR_X1's measured figures decide whether the plan must change before the next flip-flop.
     - Not met. The characteriser now starts every flip-flop transient from a set state (``.ic`` on the closed latch's nodes) and confirms committed constraints one step either side in one process per table. On the first draft of the schematic it took 584 s for three corners on two cores (255 delay and 126 to 152 constraint transients a corner, 165 to 205 s a corner), against 5 min. A time step of the flip-flop costs about 1.5 ms, and runs at the heaviest load last about 6 ns while Q settles. Three flip-flops at this rate add about 29 min to CI, so the budget does not close and the plan needs its review before DICE_DFF_X1 is drawn. The pending row ``review:R16`` holds it.
   * - R17
     - With master and slave side by side, at least 9 nets cross some vertical line of DICE_DFFR_X1, and Metal1 has 7 lanes between the rails.
     - high
     - Horizontal Metal2 on lanes that hold no pin landing, each pin's Metal2 track clear for a track pitch above and below its landing, and the Metal2 obstruction reported beside the kit's cell.
     - Not met. The router keeps each pin's track clear (``tests/test_dice_routes.py``) and uses Metal2 on every row, but no placement of the 86-device flip-flop routed (``doc/cells.md``): the best left 9 grid points shared on 81 columns. A node that joins its NMOS and PMOS drains in metal takes a column on one metal, where the other carries every passing wire, and the least worst count of nets across a block boundary over all block orders is 8. The pending row ``review:R17`` holds it.
   * - R18
     - 78 devices at 0.8 sites a device is 62.4 sites, not 60, and the demonstrator's voters and multiplexers had been swapped.
     - medium
     - Widths from device counts (DICE_DFFR_X1 63 sites), and the demonstrator at about 66% of the TMR version at 63 sites, 68% at the goal, and below it up to 105 sites.
     - Not met: DICE_DFFR_X1 is not drawn. The best placement tried is 87 sites for 86 devices (1.01 sites a device), over the 65-site goal, and the pending row ``review:R18`` holds it. At 87 sites the demonstrator's DICE version would be about 85% of the TMR version by the plan's arithmetic, still below it.

Findings of the project's own runs
----------------------------------

These came up while DICE_LATCH_X1 was characterised, routed and struck. Each changed the project's code, and none changed the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - P1
     - With every transient at a 10 ps maximum step, the latch's D to Q fall slew at the fast corner, 174 ps and 1 fF came out at 22.9 ps, and ``signoff``'s arcs check gave 19.8 ps, 15% and 3 ps apart. A 5 ps step gave 20.4 ps.
     - medium
     - A delay run states a quarter of the reference kit cell's sharpest output edge at its point where that is under 10 ps, never under 1 ps.
     - ``tests/test_characterise.py`` (the step of a run, and of the reference edge in both orders), and the arcs check of ``signoff run``.
   * - P2
     - In the routed block, Metal4 straps over the rows put via stacks through each rail, with a Metal2 pad 0.145 um into the rows on either side. Where DICE_LATCH_X1 lay under a strap, its own Metal2, 0.32 um from its edge, came within 0.175 um of the pad, and the kit's DRC found 12 markers of M2.b. OpenROAD's detailed router reported none.
     - high
     - The block's rails meet the grid in a ring of Metal4 and Metal5 around the core, outside the rows (``block/pdn.tcl``).
     - The routed check of ``signoff run``, whose DRC runs the kit's deck on the routed block. The demonstrator (step 8) will need the same answer, or cells that keep Metal2 0.355 um from their edges.
   * - P3
     - The kit's ``sg13g2_dlhq_1`` with GATE low leaves two series nodes floating, and the supply current averaged over a transient fell from 13.7 nA at 3 to 4 ns to 1.85 nA at 19 to 20 ns, against 0.27 nA at the operating point. A leakage taken from a transient would have been 25 times too high in the comparison with the kit.
     - medium
     - Latch leakage comes from an operating point started from the voltages at the end of a transient that sets the state.
     - ``tests/test_characterise.py`` (the state's rail, missing and garbled runs), and the leakage items of ``signoff``'s arcs check on DICE_LATCH_X1.
   * - P4
     - kpex's LVS of DICE_LATCH_X1 alone did not match its schematic. A row cell ties neither its NWell nor its substrate, so the PMOS bodies came out on a floating well net and the NMOS bodies on ``sub!``.
     - medium
     - The study's layout is the latch with a TAP cell abutted on its left, flattened into one top cell of the latch's name (``elm_shield/hardening/kpex.py``), and the extraction fails when kpex's LVS does not report a match.
     - ``make kpex`` in CI, and the ``strike_netlist`` row of ``signoff run``.
   * - P5
     - With a 10 ps maximum step, the strike source delivered 1.9% less than Q in runs of the kit latch at the fast corner, and 0.6 to 1.0% at the other corners. The cell was quiet enough for the simulator to step across the 5 ps rise.
     - medium
     - Every strike deck holds a source with corners every 1 ps over the first 10 ps of the pulse and every 2.5 ps up to 30 ps, so that the simulator lands on the rise. The maximum step stays at 10 ps. The worst delivered error is now 0.008%.
     - The ``strike_delivered_charge`` and ``kit_strike_delivered_charge`` rows of ``signoff run`` at every corner.
   * - P6
     - The redrawn latch has 23 labelled nets, and kpex wrote its port list over two lines, the second starting with ``+``. The port reader of the characteriser and the strike bench read the first line only, so the strike bench found no port VSS.
     - medium
     - The port reader joins continuation lines (``elm_shield/characterise/deck.py``).
     - ``tests/test_characterise.py`` (a port list over continuation lines, with another cell ahead of it), and every deck that the characteriser and the strike bench write.
   * - P7
     - With 0.30 um core devices, the redrawn latch storing 0 was struck on ``x1`` 100 ps before GATE fell. The strike held ``x1`` near -0.9 V for about 450 ps, and once the latch had closed only the core pull-up of ``x1`` brought it back, against the load of the output inverter. ``x1`` stood at 0.62 V and Q at 0.84 V when the bench judged the run, 1 ns after the edge, so the run counted as an upset (1 of 266), though the latch did not flip.
     - medium
     - Core devices as large as a gate contact on lanes A and F allows, 0.32 um NMOS and 0.35 um PMOS. In the same run ``x1`` then stood at 0.72 V and Q at 0.27 V on a copy of the kpex netlist with the wider PMOS, and the redrawn latch holds all 266 timed strikes with Q unloaded.
     - The ``strike_closing_edge`` row of ``signoff run``, and the ``recovery_x1`` row, which gives ``x1``'s recovery after a 2 pC strike with GATE low.
