# Routed test block

The test block shows that OpenROAD places and routes our cells as drawn, on rows of our own site, and that the result is clean in the kit's DRC and LVS. `signoff`'s routed check reads its final GDS and database, and our LU.a script measures it.

## Netlist

`block/netlist.py` writes the structural netlist `block/elm_block.v`. Each of 8 inputs drives a trunk of seven inverters and a BUF_X2, which forks into four chains of six inverters, each ending at an output. The forks of the first four lanes also feed the D input of a DICE_LATCH_X1 each, whose GATE comes from the input `gate` and whose Q is an output. TIEHI and TIELO each drive a chain of four inverters to an output of their own. A chain of 8 DICE_DFFR_X1 runs from the input `chain_in` to an output, the Q of each flip-flop driving the D of the next, with every CLK on the input `clk` and every RESET_B on the input `reset_b`. Every row cell that is drawn appears in the final block: INV_X1, BUF_X2, DICE_LATCH_X1, TIEHI and TIELO from the netlist and the flow, TAP from the tap step and FILL1 from the fill step. New cells join the netlist as they are drawn. The generator adds the flip-flop chain only when `build/lef/DICE_DFFR_X1.lef` exists, and says so when it leaves the chain out, so the flow never meets a cell without views.

| port | direction | width |
|---|---|---|
| in00 to in07 | input | 8 |
| gate | input, GATE of the four latches | 1 |
| out00 to out31 | output, one for each chain of a fork | 32 |
| out32 to out35 | output, Q of the four latches | 4 |
| out36, out37 | output, from the TIEHI and TIELO chains | 2 |
| clk | input, CLK of every flip-flop | 1 |
| reset_b | input, RESET_B of every flip-flop | 1 |
| chain_in | input, D of the first flip-flop | 1 |
| out38 | output, Q of the last flip-flop | 1 |

The SDC puts a clock of 10 ns on `clk`, and sets 2 ns input and output delays against it, an INV_X1 driving every other input and four INV_X1 inputs loading every output. Without the chain the block has no `clk`, and the same clock is virtual.

## Flow

`make block` copies the ihp-sg13g2 platform of OpenROAD-flow-scripts into `build/platform/`, adds our LEF, GDS and typical Liberty, and runs the flow in `build/block/` to `6_final.gds` and `6_final.odb`. The kit's cell views are left out of the copy, because the kit's cells sit on 3.78 um CoreSite rows, so no kit cell can be placed, inserted or used as a tie or filler.

| setting | value |
|---|---|
| site | `ElmSite`, 0.48 by 3.36 um |
| tracks | Metal1 at 0.42 um and Metal2 at 0.48 um (offset 0.24 um), both from the rows' origin (`block/make_tracks.tcl`) |
| power grid | Metal1 followpins 0.26 um wide, run out to a ring of 1.2 um on Metal4 and Metal5 around the core, pins on Metal5 (`block/pdn.tcl`) |
| taps | `tapcell -distance 18` with TAP, no end caps (`block/tapcell.tcl`) |
| fill | FILL1 only |
| utilisation | 45% of the core at floorplan, with a margin of 5 um for the ring |

The platform's stream map puts the die outline on 189/4, which the IHP layer table does not list, so the copy's map puts it on prBoundary (189/0).

Yosys reads the structural netlist as its RTL, so the flow's own tie and buffer steps run on our cells. The platform names kit cells for them, and `block/config.mk` overrides each:

| flow variable | value |
|---|---|
| `MIN_BUF_CELL_AND_PORTS` | `BUF_X2 A X` |
| `TIEHI_CELL_AND_PORT` | `TIEHI L_HI` |
| `TIELO_CELL_AND_PORT` | `TIELO L_LO` |
| `ABC_DRIVER_CELL` | `BUF_X2` |
| `CTS_BUF_LIST` | `BUF_X2` |
| `LATCH_MAP_FILE`, `CLKGATE_MAP_FILE` | empty, since the platform's maps instantiate kit cells |
| `DONT_USE_CELLS` | `TAP FILL1` |

The rails meet the grid only in the ring. With straps over the rows, each via stack from a Metal1 rail up to Metal4 put a Metal2 pad 0.145 um into the rows on either side, and where DICE_LATCH_X1 lay under a strap its own Metal2, 0.32 um from its edge, came within 0.175 um of the pad: the kit's DRC found 12 markers of M2.b (0.21 um) in the routed block. OpenROAD's detailed router reported no violation there, and the grid is drawn before placement, so the rails now meet the grid outside the rows. The demonstrator's grid will meet the same rows.

Tie fan-out repair, port buffering, design repair after placement, clock-tree synthesis and timing repair run as ORFS sets them. OpenROAD's `remove_buffers` would take out the netlist's BUF_X2 forks, so two settings keep it from running. `REMOVE_ABC_BUFFERS = 0` runs timing repair at floorplan in its place, and `GPL_TIMING_DRIVEN = 0` turns off timing-driven global placement, which calls it first. The library has no antenna diode yet, so antenna repair is off. Clock-tree synthesis buffers `clk` with BUF_X2 (`CTS_BUF_LIST`), the only buffer loaded. Without the chain the clock is virtual, and clock-tree synthesis finds no clock net to buffer.

## Checks

- `signoff`'s routed check runs the kit's DRC deck and LVS on the final GDS.
- The layer-use check holds the routed GDS to the IHP layer table. It may carry the flow's upper metals and vias, which our layer map does not name.
- `elm_shield/latchup.py` measures LU.a of the SG13G2 Layout Rules, the distance from any point of P+ Activ inside an NWell to the nearest N+ tie in the same NWell, against 20 um. The kit's default deck checks LU.b but not LU.a. The distance is straight-line, and ties are grown by a 512-sided polygon inside the circle, so the check can only be stricter than the rule, by at most 1.8 nm.

## Results

The figures below come from `make block` and `signoff run --only routed` on this machine on 2026-12-20, on the tree that was committed with them. That run had no flip-flop chain, because DICE_DFFR_X1 had no LEF yet, and the block has not been routed with the chain. CI's own run of the same tree gives the flow time in the closing note of that change.

| figure | value |
|---|---|
| die | 68.35 by 68.35 um, 16 rows of 120 sites |
| instances | 256 INV_X1, 53 BUF_X2, 4 DICE_LATCH_X1, 1 TIEHI, 1 TIELO, 27 TAP, and FILL1 in the rest |
| flow time, `make block` | 75 s on four cores |
| routed check of `signoff` | pass: every row cell used as now drawn, LVS 864 devices match, kit DRC no violation |
| LU.a, worst distance to a tie | 17.760 um at (5.595, 51.820), against 20 um |

The layer-use check found only layers that the IHP layer table allows in the routed GDS. The routed check does not judge the block's timing, antennas or density, and no check of ours does either.
