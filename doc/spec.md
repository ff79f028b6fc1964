# Specification

The storage cells of elm-shield keep each bit in a DICE core of four interlocked nodes, so that a strike on one node is restored by the other three. This note gives each DICE cell's circuit and the limits that `signoff` holds it to through our own benches. All devices are the kit's `sg13_lv_nmos` and `sg13_lv_pmos` with one finger and a gate length of 0.13 um.

## DICE_LATCH_X1

DICE_LATCH_X1 is a transparent-high latch. While GATE is high, Q follows D. When GATE falls, the core keeps the last value of D, and Q holds it until GATE rises again.

| pin | direction | function |
|---|---|---|
| D | input | data, written while GATE is high |
| GATE | input | opens the latch while high |
| Q | output | the stored bit |
| VDD | supply | 1.2 V nominal |
| VSS | ground | |

### Circuit

The core has four storage nodes `x0` to `x3`. Node `xi` is pulled up by a PMOS gated by `x(i-1)` and pulled down by an NMOS gated by `x(i+1)`, with indices taken modulo 4. The stable states are 1010 and 0101 (written as `x0` to `x3`). A latch that stores 1 holds `x0` and `x2` high and `x1` and `x3` low.

Each storage node is written by a clocked inverter of its own. Its data devices sit at the rails and its clock devices at the storage node, with a stack node between them on each side (`wn0` to `wn3` and `wp0` to `wp3`) that belongs to that writer alone. The NMOS clock device takes GATE straight from the pin, and the PMOS clock device takes the output of a local inverter (`gb0` to `gb3`) that drives no other gate. A strike on a gate drive shared by several writers opens them all in a closed latch and writes D over the bit, which upset a schematic flip-flop from 25 fC (*Design review of the architecture*, S1).

The writers of `x1` and `x3` take D at the gates of their data devices. The writers of `x0` and `x2` each take an inverter of D of their own (`db0`, `db2`). No node of one data path drives a device of another, so a strike on a storage node or on a data path reaches that one storage node only, in an open latch as in a closed one, and the core restores it once the latch has closed. The first drawing ran the data through two chains (D to `d1` to `d0`, D to `d3` to `d2`), and a strike on `x1` just before GATE fell dragged `d1` through its open write gate, flipped `d0` and wrote three nodes wrong (*Design review of the architecture*, R14). Its data inputs meet device gates only, so a data node pushed past a rail cannot reach a storage node through a closed writer either (R11).

Q is driven by an inverter from `x1`, with the devices of INV_X1.

| devices | drive | PMOS gate | NMOS gate | PMOS width (um) | NMOS width (um) |
|---|---|---|---|---|---|
| MP0, MN0 | x0 | x3 | x1 | 0.35 | 0.32 |
| MP1, MN1 | x1 | x0 | x2 | 0.35 | 0.32 |
| MP2, MN2 | x2 | x1 | x3 | 0.35 | 0.32 |
| MP3, MN3 | x3 | x2 | x0 | 0.35 | 0.32 |
| MP10, MN10 | x0 from wp0, wn0 (clock) | gb0 | GATE | 0.50 | 0.50 |
| MP11, MN11 | x1 from wp1, wn1 (clock) | gb1 | GATE | 0.50 | 0.50 |
| MP12, MN12 | x2 from wp2, wn2 (clock) | gb2 | GATE | 0.50 | 0.50 |
| MP13, MN13 | x3 from wp3, wn3 (clock) | gb3 | GATE | 0.50 | 0.50 |
| MP30, MN30 | wp0, wn0 (data) | db0 | db0 | 0.50 | 0.40 |
| MP31, MN31 | wp1, wn1 (data) | D | D | 0.50 | 0.40 |
| MP32, MN32 | wp2, wn2 (data) | db2 | db2 | 0.50 | 0.40 |
| MP33, MN33 | wp3, wn3 (data) | D | D | 0.50 | 0.40 |
| MP20, MN20 | gb0 | GATE | GATE | 0.30 | 0.30 |
| MP21, MN21 | gb1 | GATE | GATE | 0.30 | 0.30 |
| MP22, MN22 | gb2 | GATE | GATE | 0.30 | 0.30 |
| MP23, MN23 | gb3 | GATE | GATE | 0.30 | 0.30 |
| MP50, MN50 | db0 | D | D | 0.50 | 0.30 |
| MP52, MN52 | db2 | D | D | 0.50 | 0.30 |
| MP40, MN40 | Q | x1 | x1 | 1.12 | 0.74 |

The core devices are small, and the writers are sized to overpower them at the slow corner. The core NMOS and PMOS are as wide as a gate contact on the routing lanes next to the diffusion allows (0.32 and 0.35 um). The latch has 38 devices in 37 sites (17.76 um). The storage nodes keep their names in the schematic and carry labels in the layout, and so do `gb0` to `gb3`, `db0`, `db2` and the stack nodes, so that benches and strikes can reach them.

### Capture

The capture bench (`benches/cells/dice_latch_capture.sp`) shows that the write path overpowers the core. It adds 1 fF from each storage node to ground, on top of the cell's own capacitance, and writes each value over the opposite one, first at the rising edge of GATE and then through the open latch. GATE and D have 100 ps ramps from rail to rail. The bench starts from the operating point with GATE high and D low, so the latch holds 0, and GATE falls at 0.5 ns.

| write | edge (ns) | how | bit before | bit after |
|---|---|---|---|---|
| 1 | 2.0 | GATE rises with D high | 0 | 1 |
| 2 | 4.5 | GATE rises with D low | 1 | 0 |
| 3 | 8.0 | D rises while GATE is high | 0 | 1 |
| 4 | 11.5 | D falls while GATE is high | 1 | 0 |

GATE falls 1 ns after each write and stays low for at least 1.5 ns. Half a nanosecond after GATE falls, D moves to the value opposite the stored bit. Before writes 3 and 4, D returns to the stored value while GATE is still low, so that GATE opens without writing and the next write comes from D alone. Levels are read on Q and on all four storage nodes at nine instants: 50 ps before GATE falls after each write, and in each of the five hold periods 1.45 ns after GATE fell, while D is opposite the stored bit. The bench prints three figures:

- `failures` counts the levels, out of 45, that lie further from their rail than 10% of the supply.
- `hold_error_pct` is the greatest distance of any of the five nets from its rail at the five hold checks, in percent of the supply.
- `write_ps` is the worst write time over the four writes. A write's time runs from the 50% point of the edge that writes it (GATE for writes 1 and 2, D for writes 3 and 4) to the moment the last of the four storage nodes crosses 50% of the supply. A node that never crosses is given the end of the run, and `signoff` then also voids the run for its failed measure.

The bench ran on the schematic with `signoff sim --schematic` at each corner on 2026-12-20:

| corner | failures | hold_error_pct | write_ps |
|---|---|---|---|
| typ_1p20V_25C | 0 | 0.0030 | 160.59 |
| slow_1p08V_125C | 0 | 0.0056 | 240.45 |
| fast_1p32V_m40C | 0 | 0.0020 | 112.90 |

On the netlist that `signoff extract` writes from the drawn layout, `signoff sim` on 2026-12-20 gave the figures below, with the wiring of the drawn cell on top of the added 1 fF. The first drawing, with transmission-gate writers and 0.30 um core devices, wrote in 350.83 ps at the slow corner.

| corner | failures | hold_error_pct | write_ps |
|---|---|---|---|
| typ_1p20V_25C | 0 | 0.00033 | 231.66 |
| slow_1p08V_125C | 0 | 0.0011 | 356.45 |
| fast_1p32V_m40C | 0 | 0.00023 | 157.46 |

To find the margin of the write path, the widths of the clock and data devices of all four writers were scaled together in copies of the schematic, with the core and the inverters unchanged and no width under 0.15 um (rule Act.a), and the bench was run at the slow corner. These runs are not part of CI.

| writer widths | write_ps | failures |
|---|---|---|
| 100% | 240.45 | 0 |
| 80% | 278.23 | 0 |
| 60% | 361.59 | 0 |
| 50% | 449.70 | 0 |
| 40% | 558.24 | 0 |

The writers write within the limit at half their widths and past it at 40%, so the write path has a margin of about 2 in width. The clock and data devices were first drawn at 0.64 and 0.90 (PMOS) or 0.74 um (NMOS), which wrote in 264.55 ps on the extracted netlist at the slow corner, but put 15.8 fF on D. They were narrowed to the widths above, which roughly halves the margin and brings D down.

### Strikes

The hardening study strikes the latch in ngspice on the netlist that klayout-pex extracts from its layout (2.5D engine, coupling capacitance kept). The layout that kpex reads is the latch with a TAP cell abutted on its left, flattened into one top cell of the latch's name, because a row cell ties neither its NWell nor its substrate, and without the tap kpex's LVS does not match the schematic. Every net of the latch carries a label, so the kpex netlist names `x0` to `x3`, `gb0` to `gb3`, `db0`, `db2`, `wn0` to `wn3` and `wp0` to `wp3` as the schematic does.

A strike is a current of the double-exponential form, I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), with tr = 5 ps and tf = 100 ps. It draws charge from a node at 1 and drives it into a node at 0. The latch is written with GATE high, GATE falls at 0.1 ns, and the strike starts at 0.3 ns. The cell is judged 1 ns after the peak of the pulse, on the four storage nodes and on Q, and it has upset when any of them is past the midpoint of the supply on the side opposite its stored value. Q carries no load in any strike run. The charge that the source delivered is integrated up to that time in the same run and must equal Q within 1%.

Every transient states a maximum step of 10 ps. The pulse rises in less than one such step, so a source with corners every 1 ps over the first 10 ps of the pulse and every 2.5 ps up to 30 ps makes the simulator land on the rise. Without it the kit latch's delivered charge came out 1.9% short at the fast corner, in runs where the cell was quiet enough for 10 ps steps.

#### Screening

Screening runs at slow_1p08V_125C only. Of the three corners, charge is least at the slow corner (the least pair charge below is 5.01 fC there, 7.32 fC at typ_1p20V_25C and 10.86 fC at fast_1p32V_m40C), and screening is most of the study's runs. Slow devices at 1.08 V and -40 C give a lower charge than slow_1p08V_125C. Neither screening nor any other bench of the project runs there. At 2 pC it strikes:

- every pair of storage nodes, in both stored states, with GATE low (12 runs). A pair that upsets is a sensitive target. All six pairs upset in at least one state, eight targets in all;
- every storage node alone, in both states, with GATE low (8 runs). The cell must hold;
- every other node with a diffusion, alone, in both states, with GATE low: the four local GATE inverters, `db0` and `db2`, the eight stack nodes of the writers and Q (30 runs). The cell must hold;
- each data path node (`db0`, `db2` and the stack nodes) with GATE high, in both states (20 runs). The open latch passes such a strike to Q as a transient on D, and the latch must hold D again 1 ns after the peak;
- every storage node and every driver node alone across the falling GATE edge, in both states, at seven offsets of the strike from the edge's 50% point: 800, 600, 400, 200 and 100 ps before it, at it and 50 ps after it (row `strike_closing_edge`). The latch must keep the bit that was written before the edge. With 19 nodes that is 266 runs.

A 2 pC hit keeps its node off the rail for 750 to 1,080 ps at the slow corner, and a latch that closes inside that time keeps whatever the strike has written by then. Each timed run starts from the operating point with GATE high and D at the value to store, so it needs no write cycle. The strike starts at 0.3 ns, GATE falls in 20 ps with its 50% point at 0.3 ns less the offset, and the latch is judged at the later of 1 ns after the peak of the pulse and 1 ns after the edge, on the same nodes and against the same midpoint as the other strikes. A strike at the edge or after it is aimed at the level that a node takes once the latch is closed, which matters only for the GATE inverters.

The list of sensitive targets is committed in `benches/cells/strike_charges.toml`, and the screening must find the same list.

The stack node of a writer is struck toward the rail that its storage node leaves, because that is the side on which the clock device, opened by a node pushed past a rail, can pull the storage node after it. On the first drawing, with two data chains, 18 of the then 182 timed runs upset the latch (`x1` and `d1` with D at 0 from 800 to 100 ps before the edge, `x3` and `d3` from 600 to 100 ps, in `signoff sim` at slow_1p08V_125C on 2026-12-20). The redrawn latch holds all 266 with Q unloaded. With one gate input on Q, the strike on `x1` 100 ps before the edge with the latch storing 0 fails the row, because Q is still past the midpoint at the judge instant, while the core keeps the bit. No bench of the project loads Q.

#### Recovery

After a single strike the struck node returns to its rail while the other three hold the state, and a second, small strike on a neighbour in that time can upset the latch at a charge that the pair would otherwise survive. The recovery of a storage node is the time from the start of a 2 pC strike, with GATE low, to the node's last crossing into the band of 10% of the supply around its rail, the worse of the two stored values. These runs are the single-node strikes of the screening, run on to 3 ns after the strike, and a node that is not back within the band when the run ends, upset or not, is given the whole 3 ns. The two-hit window of a node is the least delay after such a strike at which 20 fC on the other node of its least sensitive target (its critical charge's pair) no longer upsets the latch. It is found by a bisection of the delay between 0 and 2.4 ns in eight steps inside one ngspice process, which leaves a bracket of 9.4 ps, and the upper end is the value. At slow_1p08V_125C:

| storage node | recovery | two-hit window | partner, stored D |
|---|---|---|---|
| x0 | 847.6 ps | 768.8 ps | x3, 1 |
| x1 | 988.9 ps | 768.8 ps | x2, 1 |
| x2 | 857.4 ps | 740.6 ps | x3, 0 |
| x3 | 846.4 ps | 721.9 ps | x0, 1 |

`x1` is the slowest, because it also drives the output inverter. Both figures are reported with stretch rows of 1,000 ps, the delay at which the bench judges a strike: a node that has not recovered by then is judged while it is still on its way back. The first drawing gave 877 to 1,078 ps for the recovery and 731 to 797 ps for the window on the same bench.

#### Critical charge

The critical charge of a storage node is the least charge, over its sensitive targets, that upsets the latch when both nodes of the target take it. It is found by a bisection between 0 and 2 pC of 14 steps inside one ngspice process, which leaves a bracket of 0.12 fC, and the upper end of the bracket is the value. One run at 0.9 times the value on every sensitive target of the node must hold, and one run at 1.1 times it on the least target must upset.

The committed values are confirmed at every corner by those same runs, and a node is bisected again only where a confirming run fails or no value is committed. The kit's `sg13g2_dlhq_1`, extracted by `signoff extract`, gets the same bench with single-node targets on its storage nodes `qint` and `qint_b`, as the reference.

The critical charge of `x0` at typ_1p20V_25C is found again on Magic's extraction (`$SIGNOFF_NETLIST`) and must lie within 20% of the kpex value, which a factor of 2 in either extraction would break. The device list of the kpex netlist, with the nets of every device, must also equal that of Magic's extraction of the same layout.

#### Runs

In `signoff run --only spec` on 2026-12-20, with every value committed, the bench took 40 transients at typ_1p20V_25C (14 of them the second simulation), 398 at slow_1p08V_125C (336 of them screening, 32 the two-hit bisections) and 26 at fast_1p32V_m40C, the kit latch's included. On two cores (`taskset -c 0,1`, `signoff sim` of the bench alone), the slow corner took 116.6 s against the budget of 120 s. The rows `strike_transients` (at most 420 runs at a corner) and `strike_time` (at most 120 s) print these figures at every run as stretch rows. With nothing committed, each corner screened and bisected every target, and took 500 transients.

#### Core width

Opposite-valued neighbours in state 1 (`x0` and `x3`) are the weakest pair at every corner. The core devices were swept at the slow corner on the schematic with the clocked-inverter writers, with each storage node's kpex wiring capacitance added (`doc/core_width.md`, written by `make core-width` on 2026-12-20, core NMOS and PMOS of equal width):

| core width | least pair charge | write time of the capture bench |
|---|---|---|
| 0.30 um | 4.88 fC | 301.1 ps |
| 0.40 um | 5.86 fC | 335.0 ps |
| 0.50 um | 6.84 fC | 386.0 ps |
| 0.60 um | 7.81 fC | 472.2 ps |
| 0.74 um | 9.28 fC | 897.9 ps, with 14 capture failures |

The drawn core is 0.32 um (NMOS) and 0.35 um (PMOS), which the kpex netlist gives 5.01 fC at the slow corner, between the sweep's first two rows. A wider core raises the least pair charge by about 1 fC for each 0.1 um, and the sweep's widest core that the capture bench passes is 0.60 um, at 472 ps on the schematic, which leaves little room under the 510 ps limit once the cell's own wiring is extracted. The drawn placement contacts each cut core column on the lanes next to the diffusion, and those contacts need core devices of at most 0.32 and 0.35 um. With the contacts on the next lanes inward no placement that was tried routed within the locked area goal, so the wider core stays listed as pending.

The least pair charge is below the kit latch's least single-node charge at every corner (5.01 against 8.30 fC at the slow corner). The DICE core gains over the kit latch only because one strike must reach two of its nodes, which the node spacing below is there to prevent, and because no single node flips its stored bit at 2 pC, across the closing edge included.

### Node spacing

Every storage node keeps the minimum distance from the other three. The distance of a pair is the least edge-to-edge distance between the drain diffusions of the two nets, that is, the source and drain Activ (Activ outside GatPoly) that each net reaches through Cont. `elm_shield/hardening/spacing.py` extracts the connectivity of the built GDS with the kit's layers (Activ, GatPoly, Cont, Metal1, Via1, Metal2), finds each storage net by its label, and measures every pair that the strike study committed as sensitive. It fails when a pair is closer than the minimum, when a label or a net's diffusion is missing, when the GDS cannot be read, or when the study lists no pair. `make spacing` runs it in CI.

The minimum is 1.5 um. Charge deposited by one ion track is collected by every junction that the carriers reach by drift and diffusion, and in bulk CMOS of this generation a second drain within a few micrometres still collects a share of it (O. A. Amusan et al., *Charge Collection and Charge Sharing in a 130 nm CMOS Technology*, IEEE Transactions on Nuclear Science, 2006). That paper was not read for this project, and no figure is taken from it. The 1.5 um figure is the architecture's plan (*elm-shield architecture*, Hardening study), and it matters here because every pair of the latch is sensitive and the weakest pair upsets at 5.01 fC at the slow corner, less than the kit latch's single node (8.30 fC). A heavy-ion test would be needed to show that 1.5 um is enough, and none has been made.

Only the devices of one node share a strip of diffusion, and the drivers and inverters fill the distance between nodes. The drawn latch measures, by `make spacing` on 2026-12-20:

| pair | distance |
|---|---|
| x0, x1 | 1.824 um |
| x0, x2 | 4.264 um |
| x0, x3 | 1.824 um |
| x1, x2 | 1.824 um |
| x1, x3 | 5.174 um |
| x2, x3 | 1.824 um |

The four closest pairs are each an NMOS drain on the clock side of one node against the PMOS drain on the clock side of the next, one gate pitch across and 1.79 um up: the square root of 0.35 squared plus 1.79 squared is 1.824 um, which `tests/test_spacing.py` checks against the script. The clock devices set this distance, and it would fall under 1.5 um with clock devices taller than 0.66 um.

### Broken feedback

A copy of the latch with one feedback connection cut must upset where the intact latch holds. The fault `broken_feedback` ties the gate of MP0, the pull-up of `x0`, to VDD in the layout and the schematic alike, so that `x0` has no restoring device while it holds 1. On that copy the 2 pC single-node strikes of the screening (row `strike_single_node`) upset the latch, where the intact latch holds in all 8 runs. The copy is drawn from the redrawn latch, where MP0's gate contact on lane F is joined to the VDD source contact above it and the route of `x3` stops short of it.

## DICE_DFFR_X1

DICE_DFFR_X1 is a flip-flop that takes D at the rising edge of CLK, with an active-low asynchronous reset. While RESET_B is low, Q is 0 whatever CLK and D do, and the first rising CLK edge after RESET_B has risen captures D again.

| pin | direction | function |
|---|---|---|
| CLK | input | D is captured at its rising edge |
| D | input | data |
| RESET_B | input | clears the flop to 0 while low, asynchronous |
| Q | output | the stored bit |
| VDD | supply | 1.2 V nominal |
| VSS | ground | |

### Circuit

The flop is a master latch, open while CLK is low, followed by a slave latch, open while CLK is high. Each is a DICE core as in DICE_LATCH_X1, with nodes `m0` to `m3` in the master and `s0` to `s3` in the slave. A flop that stores the bit b holds `m0`, `m2`, `s0` and `s2` at b and `m1`, `m3`, `s1` and `s3` at the inverse, and Q is b.

Every storage node has a writer of its own, and every writer has a clock device gated from the CLK pin and one gated by a local CLK inverter of its own, at the storage node, with its data devices at the rails. The nodes between them belong to that writer alone.

- The writers of `m1` and `m3` are clocked NANDs of D and RESET_B. Two parallel PMOS (D, RESET_B) and two series NMOS (D, RESET_B) form the data side, and the PMOS clock device takes CLK.
- The writers of `m0` and `m2` each take a NAND of D and RESET_B of their own (`nd0`, `nd2`) into a clocked inverter. No node of one path drives a device of another, which is the rule of separate data paths (*elm-shield architecture*, "DICE storage").
- The slave's writers are clocked inverters, each from one master node of the opposite value: `s0` from `m1`, `s1` from `m0`, `s2` from `m3` and `s3` from `m2`. Their NMOS clock device takes CLK. No master node reaches more than one slave node, and this order held every timed master strike of the review, where the first order planned did not (*Design review of the architecture*, S2).
- Eight local CLK inverters each drive one write gate. `cm0` to `cm3` drive the NMOS clock device of master writer i, and `cs0` to `cs3` the PMOS clock device of slave writer i. The architecture allows one inverter to serve several writers, but with one for each writer fewer nets cross from the slave half of the cell to the master half. In either clock phase a struck inverter can open only its own writer, whose node the core of the closed latch then restores.

RESET_B acts on device gates only. In each latch a PMOS gated by RESET_B forces `m1` and `m3` (`s1` and `s3`) high, and an NMOS gated by RESET_B cuts each of their pull-down stacks (through `mr1`, `mr3`, `sr1` and `sr3`). `m0`, `m2`, `s0` and `s2` then fall through the interlock. With RESET_B low the NANDs write the reset value into an open master, so the master's writers never fight the forcing devices, and an open slave copies the master, which resets too. Q is driven by an inverter from `s1`, with the devices of INV_X1.

| devices | drive | PMOS gate | NMOS gate | PMOS width (um) | NMOS width (um) |
|---|---|---|---|---|---|
| MPm0, MNm0 | m0 | m3 | m1 | 0.50 | 0.50 |
| MPm1, MNm1 | m1, NMOS through mr1 | m0 | m2 | 0.50 | 0.50 |
| MPm2, MNm2 | m2 | m1 | m3 | 0.50 | 0.50 |
| MPm3, MNm3 | m3, NMOS through mr3 | m2 | m0 | 0.50 | 0.50 |
| MPs0, MNs0 | s0 | s3 | s1 | 0.50 | 0.50 |
| MPs1, MNs1 | s1, NMOS through sr1 | s0 | s2 | 0.50 | 0.50 |
| MPs2, MNs2 | s2 | s1 | s3 | 0.50 | 0.50 |
| MPs3, MNs3 | s3, NMOS through sr3 | s2 | s0 | 0.50 | 0.50 |
| MPFm1, MNCm1 | m1 (forced), mr1 (cut) | RESET_B | RESET_B | 0.30 | 0.50 |
| MPFm3, MNCm3 | m3 (forced), mr3 (cut) | RESET_B | RESET_B | 0.30 | 0.50 |
| MPFs1, MNCs1 | s1 (forced), sr1 (cut) | RESET_B | RESET_B | 0.30 | 0.50 |
| MPFs3, MNCs3 | s3 (forced), sr3 (cut) | RESET_B | RESET_B | 0.30 | 0.50 |
| MPWC1, MNWC1 | m1 from mwp1, mwn1 (clock) | CLK | cm1 | 0.50 | 0.50 |
| MPWR1, MNWR1 | mwp1, mwn1 to mwr1 (reset) | RESET_B | RESET_B | 0.50 | 0.60 |
| MPWD1, MNWD1 | mwp1, mwr1 (data) | D | D | 0.50 | 0.60 |
| MPWC3, MNWC3 | m3 from mwp3, mwn3 (clock) | CLK | cm3 | 0.50 | 0.50 |
| MPWR3, MNWR3 | mwp3, mwn3 to mwr3 (reset) | RESET_B | RESET_B | 0.50 | 0.60 |
| MPWD3, MNWD3 | mwp3, mwr3 (data) | D | D | 0.50 | 0.60 |
| MPND0, MNND0 | nd0, NMOS to ndn0 | D | D | 0.30 | 0.40 |
| MPNR0, MNNR0 | nd0, ndn0 | RESET_B | RESET_B | 0.30 | 0.40 |
| MPWC0, MNWC0 | m0 from mwp0, mwn0 (clock) | CLK | cm0 | 0.50 | 0.50 |
| MPWD0, MNWD0 | mwp0, mwn0 (data) | nd0 | nd0 | 0.50 | 0.40 |
| MPND2, MNND2 | nd2, NMOS to ndn2 | D | D | 0.30 | 0.40 |
| MPNR2, MNNR2 | nd2, ndn2 | RESET_B | RESET_B | 0.30 | 0.40 |
| MPWC2, MNWC2 | m2 from mwp2, mwn2 (clock) | CLK | cm2 | 0.50 | 0.50 |
| MPWD2, MNWD2 | mwp2, mwn2 (data) | nd2 | nd2 | 0.50 | 0.40 |
| MPSC0, MNSC0 | s0 from swp0, swn0 (clock) | cs0 | CLK | 0.50 | 0.50 |
| MPSD0, MNSD0 | swp0, swn0 (data) | m1 | m1 | 0.50 | 0.40 |
| MPSC1, MNSC1 | s1 from swp1, swn1 (clock) | cs1 | CLK | 0.50 | 0.50 |
| MPSD1, MNSD1 | swp1, swn1 (data) | m0 | m0 | 0.50 | 0.40 |
| MPSC2, MNSC2 | s2 from swp2, swn2 (clock) | cs2 | CLK | 0.50 | 0.50 |
| MPSD2, MNSD2 | swp2, swn2 (data) | m3 | m3 | 0.50 | 0.40 |
| MPSC3, MNSC3 | s3 from swp3, swn3 (clock) | cs3 | CLK | 0.50 | 0.50 |
| MPSD3, MNSD3 | swp3, swn3 (data) | m2 | m2 | 0.50 | 0.40 |
| MPIM0, MNIM0 | cm0 | CLK | CLK | 0.40 | 0.30 |
| MPIM1, MNIM1 | cm1 | CLK | CLK | 0.40 | 0.30 |
| MPIM2, MNIM2 | cm2 | CLK | CLK | 0.40 | 0.30 |
| MPIM3, MNIM3 | cm3 | CLK | CLK | 0.40 | 0.30 |
| MPIS0, MNIS0 | cs0 | CLK | CLK | 0.40 | 0.30 |
| MPIS1, MNIS1 | cs1 | CLK | CLK | 0.40 | 0.30 |
| MPIS2, MNIS2 | cs2 | CLK | CLK | 0.40 | 0.30 |
| MPIS3, MNIS3 | cs3 | CLK | CLK | 0.40 | 0.30 |
| MPQ, MNQ | Q | s1 | s1 | 1.12 | 0.74 |

In the clocked NANDs the two data PMOS sit in parallel between VDD and `mwp1` (`mwp3`), and the NMOS run in series from the storage node to VSS in the order clock device, RESET_B device, D device. The flop has 86 devices.

The core devices of both latches are 0.50 um, PMOS and NMOS alike, as chosen by the core width sweep (section "DICE_DFFR_X1"). That sweep ran on the schematic at slow_1p08V_125C with 1 fF from each storage node to ground in place of wiring, since the flop has no layout to give wiring capacitance yet. A 0.50 um core is the widest that captured there with margin, and its least pair charge is 6.47 fC in the master and 5.74 fC in the slave. A 0.60 um core also captured, but on the steep part of the write-time curve, and a 0.74 um core did not capture.

The flip-flop is not drawn yet, so it has no width. Placements of 60 to 93 columns were routed with the project's negotiated-congestion router on the cell's five Metal1 lanes and seven Metal2 rows, and the best still left 12 grid points shared after 600 rounds (*Cells*, "DICE_DFFR_X1"). Its capture and reset rows therefore run in `signoff` on the schematic only for now, and there are no figures on an extracted netlist.

### Capture

The capture bench (`benches/cells/dice_dffr_capture.sp`) shows that both write paths overpower their cores. It adds 1 fF from each of the eight storage nodes to ground and holds RESET_B high. CLK and D have 100 ps ramps from rail to rail, and each CLK phase lasts 1.5 ns. The bench starts from the operating point with CLK and D low, so the open master holds 0, and the rising CLK edge at 0.5 ns copies it into the slave, whose starting state is not set. D then turns opposite the stored bit 0.5 ns after every rising CLK edge.

| write | edge (ns) | latch | bit before | bit after |
|---|---|---|---|---|
| 1 | CLK falls at 2.0, D high | master | 0 | 1 |
| 2 | CLK rises at 3.5 | slave | 0 | 1 |
| 3 | CLK falls at 5.0, D low | master | 1 | 0 |
| 4 | CLK rises at 6.5 | slave | 1 | 0 |
| 5 | CLK falls at 8.0, D high | master | 0 | 1 |

Levels are read on Q and on the eight storage nodes 50 ps before every CLK edge from 2.0 ns on and at the end of the run (1.95, 3.45, 4.95, 6.45, 7.95 and 9.45 ns). D is opposite the stored bit at each of these instants. While CLK is high both latches hold the bit against it with the master closed, and while CLK is low the slave holds the bit and the open master holds D. The bench prints four figures:

- `failures` counts the levels, out of 54, that lie further from their rail than 10% of the supply.
- `hold_error_pct` is the greatest distance from its rail, in percent of the supply, of a net that holds the stored bit: Q and the slave's nodes at all six instants, and the master's nodes at the three instants with CLK high.
- `write_ps` is the worse of the two slave writes (2 and 4). Each runs from the 50% point of the rising CLK edge to the moment the last of `s0` to `s3` crosses 50% of the supply. It covers the slave's CLK inverters, its writers and its core. It leaves out the master, which was written 1.5 ns earlier, and the output inverter, so it is not the clock-to-Q delay.
- `master_write_ps` is the worst of the three master writes (1, 3 and 5). Each runs from the 50% point of the falling CLK edge, which opens the master with D already changed and the NANDs settled, to the last of `m0` to `m3` crossing 50%. It is not the time from a D edge that a setup time would measure.

A node that never crosses is given the end of the run, and the run is also void for its failed measure.

DICE_DFFR_X1 is not yet in the library's cell list of the committed configuration, and `signoff` refuses a bench that instantiates none of the listed cells ("bench dffr_capture instantiates none of the cells"). The figures below were therefore made with `signoff` itself on the schematic, from a copy of the configuration with DICE_DFFR_X1 added to `[library] cells` (`signoff/scratch_dffr.toml`, not committed), by `signoff sim signoff/scratch_dffr.toml dffr_capture --schematic --corner CORNER` on 2026-12-20:

| corner | failures | hold_error_pct | write_ps | master_write_ps |
|---|---|---|---|---|
| typ_1p20V_25C | 0 | 0.0046 | 157.10 | 214.38 |
| slow_1p08V_125C | 0 | 0.010 | 240.12 | 325.90 |
| fast_1p32V_m40C | 0 | 0.0022 | 116.21 | 157.16 |

Each `signoff sim` run replaces the previous run's folder, so only the fast corner's log was left to read single nodes from. There the slowest slave node is `s0` rising as 1 is written (116 ps), and the slowest master nodes are `m0` and `m2` rising as 1 is written (157 ps).

To find the margin of each write path, the clock and data devices of the slave's four writers, and separately the clock, data and reset devices of the master's four writers, were scaled together in copies of the schematic, with the NANDs, cores and inverters unchanged and no width under 0.15 um (rule Act.a). The capture bench ran at the slow corner on 2026-12-20. These runs were made on the earlier draft of the schematic, with four shared CLK inverters and cores of 0.35 um (PMOS) and 0.32 um (NMOS), through a schematic runner that is no longer in the repository, and they have not been repeated on the current schematic. Their 100% row is the earlier draft's, not the table above. They are not part of CI.

| writer widths | slave writers scaled: write_ps | master writers scaled: master_write_ps |
|---|---|---|
| 100% | 198.18 | 241.95 |
| 80% | 234.77 | 303.64 |
| 60% | 310.14 | 471.74 |
| 50% | 408.82 | 823.71 |
| 40% | 532.54 | master not written, 22 failures |

On the earlier draft the slave's writers wrote without a failure down to 40%. The master's writers had the smaller margin, and at 40% of their widths the master was not written at all.

### Reset

The reset bench (`benches/cells/dice_dffr_reset.sp`) clears the flop in both CLK phases with D at both levels, with 1 fF added on every storage node as in the capture bench. CLK rises every 6 ns from 3 ns, with 3 ns phases and 100 ps ramps. The flop captures 1 before every reset, and RESET_B is low for 1 ns from 0.75 ns into a CLK phase. The rising CLK edge that follows each reset must capture 1.

| reset | RESET_B low (ns) | CLK | D | next rising CLK edge (ns) |
|---|---|---|---|---|
| 1 | 3.75 to 4.75 | high | high | 9 |
| 2 | 9.75 to 10.75 | high | low from 9.25, high again from 13 | 15 |
| 3 | 18.75 to 19.75 | low | high | 21 |
| 4 | 24.75 to 25.75 | low | low from 21.25, high again from 26.25 | 27 |

Levels are read on Q and on the eight storage nodes at 18 instants and sorted into three groups. The end of each reset, 50 ps before RESET_B rises, is a clear check, at which every net must be at its cleared rail. From RESET_B's rise to the next rising CLK edge there are seven release checks, at the end of each CLK phase and just before D rises, at which the slave and Q must still be cleared and the master must hold its reset value or, once open to a high D, that D. The state before each reset and after the next rising edge gives seven capture checks, at which the flop must hold 1 (the master holds 0 before reset 4, because D is low). The bench prints six figures:

- `clear_failures`, `release_failures` and `capture_failures` count the levels of each group, out of 36, 63 and 63, that lie further from their rail than 10% of the supply.
- `reset_to_q_ps` is the worst time over the four resets from the 50% point of RESET_B's falling edge to Q's 50% crossing.
- `clear_ps` is the worst time from the same point to the last storage node's 50% crossing. The master of reset 4 is already at its reset value, so only the slave's nodes are timed there.
- `release_error_pct` is the greatest distance of a cleared net from its rail, in percent of the supply, from the start of RESET_B's rise to the next edge that may change it: the next rising CLK edge for the slave and Q, and for the master the falling CLK edge after resets 1 and 2 (kept on to the rise of D after reset 2) and the rise of D after reset 4. The master of reset 3 opens to a high D as RESET_B rises and is not included.

The bench ran in the same way as the capture bench, with `signoff sim signoff/scratch_dffr.toml dffr_reset --schematic --corner CORNER` on 2026-12-20:

| corner | clear_failures | release_failures | capture_failures | reset_to_q_ps | clear_ps | release_error_pct |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0 | 0 | 0 | 254.38 | 226.48 | 2.46 |
| slow_1p08V_125C | 0 | 0 | 0 | 394.71 | 350.89 | 2.92 |
| fast_1p32V_m40C | 0 | 0 | 0 | 166.97 | 150.98 | 1.94 |

As for the capture bench, only the fast corner's log was left to read single nodes from, and there a reset with CLK high is the slow case. The slave's writers are then open and copy the master, so the slave clears only once the master has cleared, and until then the writer of `s1` pulls against its forcing PMOS. In reset 2, `m1` and `m3` cross at 75 ps, `m0` and `m2` at 123 ps, the slave's nodes between 140 and 151 ps (`s0` last) and Q at 167 ps. With CLK low the slave clears through its forcing devices alone, Q falls at 109 ps, and `s0` is again the last node, at 138 ps. The largest release error at the fast corner, 26 mV on `m1` and `m3`, comes when CLK falls after reset 2 and the master's writers open with D low, and the slave's nodes move by at most 7 mV, when CLK falls.

On the earlier draft of the schematic (shared CLK inverters, 0.35 um and 0.32 um cores), through the same removed runner on 2026-12-20 and not as part of CI, the slow corner gave a reset-to-Q time of 418.83 ps with the four forcing PMOS at 80% of their width (0.24 um), and 470.70 ps at the kit's least width of 0.15 um, half the schematic's 0.30 um. On that draft, with the gates of the forcing PMOS of `s1` and `s3` tied to VDD, the slave was not cleared when CLK was low (10 clear and 15 release failures), Q's crossing measure failed, and the run failed. None of these has been repeated on the current schematic.

## Limits

| limit | value | reason |
|---|---|---|
| capture failures (`failures`) | 0 | a level outside the 10% band is a write that has not finished or a bit that is being lost. The band is well below the threshold voltage of the kit's low-voltage devices, so a node inside it does not turn on a device that it holds off |
| hold error (`hold_error_pct`) | 10% | the same band, given as a figure so that the margin of the worst hold shows |
| write time (`write_ps`) | 510 ps | set on the first drawing at twice its slow-corner figure on the schematic (250.78 ps), rounded up, where it left room for the wiring of the drawn cell and a write path at half its widths exceeded it. The redraw keeps it, and its writers at 40% of their widths exceed it |
| critical charge of each storage node | 4 fC | set on the first drawing, whose 0.30 um core gave a least pair charge of 4.64 fC at the slow corner on the kpex netlist. It left 14% for the difference between extractions (Magic's netlist gave 7% more at typ_1p20V_25C) and fails a redraw that loses a fifth of the charge. The redraw gives 5.01 fC |
| delivered charge | within 1% of Q | the strike must deliver the charge that the bisection names |
| single-node and driver-node upsets at 2 pC | 0 | a DICE core must survive any one node, and no internal node may write the bit (review findings S1 and R11) |
| upsets of timed strikes across the falling GATE edge | 0 | the latch must keep the bit written before the edge, whatever one node collects while it closes (review finding R14) |
| recovery and two-hit window (stretch) | 1,000 ps each | the delay at which the bench judges a strike; they are reported, and gate nothing |
| strike bench at one corner (stretch) | 420 transients and 120 s | the budget of the latch's study at the slow corner on two cores, where 398 transients ran in 116.6 s |
| storage node spacing | 1.5 um | one strike must not reach two storage nodes, since any pair can upset the latch. The figure is the plan's (*elm-shield architecture*, Hardening study), and it sets a width floor of about 15 sites for four nodes. It applies to every pair that the screening finds sensitive |
| DICE_DFFR_X1 capture failures (`dffr_capture_failures`) | 0 | the latch's band, read at the end of every CLK phase on both latches and Q |
| DICE_DFFR_X1 hold error (`dffr_hold_error`) | 10% | the same band, over the nets that hold the stored bit |
| DICE_DFFR_X1 slave write time (`dffr_write_time`) | 400 ps | twice the slow-corner figure on the first draft of the schematic (198.18 ps), rounded up to 10 ps, as the latch's write time was set. The present schematic gives 240.12 ps. It leaves room for the wiring of the drawn cell, and on that draft slave writers at half their widths exceeded it (408.82 ps) |
| DICE_DFFR_X1 master write time (`dffr_master_write_time`) | 490 ps | twice the slow-corner figure on the first draft of the schematic (241.95 ps), rounded up. The present schematic gives 325.90 ps. On that draft, master writers at 60% of their widths stayed within it (471.74 ps) and at half exceeded it (823.71 ps) |
| DICE_DFFR_X1 reset failures (`dffr_reset_clear_failures`, `dffr_reset_release_failures`, `dffr_reset_capture_failures`) | 0 each | the same band. A reset must clear all eight nodes in either CLK phase, no node may move back after RESET_B rises, and the next rising CLK edge must capture 1 (review finding R2) |
| DICE_DFFR_X1 reset to Q (`dffr_reset_to_q`) | 730 ps | twice the slow-corner figure on the first draft of the schematic (364.07 ps, with CLK high), rounded up. The present schematic gives 394.71 ps. It lies inside the bench's 1 ns RESET_B pulse, so a slow reset fails this row before it fails a clear check. On that draft, forcing PMOS at the kit's least width still reset in 470.70 ps, so the row guards against the drawn cell's wiring and a lost reset path more than against the forcing width |
| DICE_DFFR_X1 clear time (`dffr_clear_time`) | 650 ps | twice the slow-corner figure on the first draft of the schematic (320.38 ps), rounded up. The present schematic gives 350.89 ps |
| DICE_DFFR_X1 release error (`dffr_release_error`) | 10% | the band of the level checks, held over the whole time after RESET_B rises so that a glitch between checks also fails |

The capture limits apply at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, on the netlist that `signoff extract` writes from the layout. So do the capture and reset limits of DICE_DFFR_X1, which until its layout lands have been met on the schematic only, and which `signoff` runs once the cell is in the library's cell list. The strike limits apply at the same three corners on the kpex netlist, except the screening rows, which apply at slow_1p08V_125C only.
