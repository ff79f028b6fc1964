# Cells

Every cell sits on the row template of `doc/template.md`, uses the kit's `sg13_lv_nmos` and `sg13_lv_pmos` at a gate length of 0.13 um, and is drawn by its own script in `elm_shield/cells/` from the schematic in `cells/`. Pins are on Metal1, each reachable by a Via1 from a Metal2 track (x = 0.24 + 0.48 k) on Metal1 track 4 (y = 1.68 um). Widths and areas below are those of the LEF, and the widths of the devices are those of the schematic.

| cell | function | width in sites | area (um2) | locked area goal (um2) |
|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 4.8384 | 5.4432 |
| BUF_X2 | X = A | 5 | 8.064 | 9.072 |
| TIEHI | L_HI = 1 | 3 | 4.8384 | none |
| TIELO | L_LO = 0 | 3 | 4.8384 | none |
| DICE_LATCH_X1 | Q follows D while GATE is high | 37 | 59.6736 | 61.6896 |
| TAP | well and substrate ties | 2 | 3.2256 | none |
| FILL1 | rails and wells only | 1 | 1.6128 | none |

## INV_X1

One NMOS of 0.74 um and one PMOS of 1.12 um. Input A at x = 0.24 um and output Y at x = 1.20 um.

## BUF_X2

Two inverters in series. The first stage (NMOS 0.50 um, PMOS 0.74 um) drives the internal net `mid`, and the output stage has two fingers a device (NMOS 2 by 0.74 um, PMOS 2 by 1.12 um), twice INV_X1's drive, for a fan-out of about eight X1 inputs. The first stage is smaller than INV_X1, so A loads its driver less than an X1 input does. The three gates share one strip of diffusion with four contact columns at the contacted gate pitch of 0.51 um. Input A is at x = 0.24 um and output X at x = 1.68 um, on different Metal2 tracks.

In 2.40 um the four contact columns leave the P+ Activ 0.285 um from each side, short of the 0.31 um that NW.c needs where the NWell stops at a side. BUF_X2 therefore draws its NWell 0.025 um past both sides. Every other cell draws the same NWell band to its sides, so the overhang merges with a neighbour's NWell in a row.

## TIEHI and TIELO

Each tie holds its output with two devices that keep each other on, so the output reaches its rail through a device's channel and no gate connects to a rail.

| cell | output device | holding device |
|---|---|---|
| TIEHI | PMOS of 1.12 um from VDD to L_HI, gate `low` | NMOS of 0.40 um from VSS to `low`, gate L_HI |
| TIELO | NMOS of 0.74 um from VSS to L_LO, gate `high` | PMOS of 0.40 um from VDD to `high`, gate L_LO |

The only DC state has the output at its rail: if it were off its rail, the holding device would be off, and the internal node would leak to the rail that turns the output device back on. In ngspice runs on the extracted netlists at all three corners on 2026-12-20, which are not part of CI, both ties reached their rail within 0.93 ns of a 1 ns supply ramp from all nodes at 0, and returned to it within 0.6 to 8.4 us when started in the wrong state. The two gates are separate nets, so the gate column is cut between the halves, and each gate has its contact on its own side. The output pin is at x = 0.24 um.

## DICE_LATCH_X1

The latch's circuit and limits are in `doc/spec.md`. It is drawn by the DICE helper of `elm_shield/cells/dice.py` from the placement and route tables of its own source. Its 38 devices stand in strips of shared diffusion placed by the `Strip` helper of `elm_shield/draw.py`, which puts gates on the contacted pitch and shares the diffusion between neighbours. The cell is four groups of seven columns, after the Q inverter at the left end. Each group holds the NMOS half of one storage node (data, clock and core devices, with the core device last) and, starting two columns further on, the PMOS half of the next node around the ring (core, clock and data devices), and the group ends with that node's GATE inverter. The core NMOS of the one node and the core PMOS of the next, which take each other as gate, share one cut poly column. The groups that hold the PMOS half of `x2` and of `x0` are followed by that node's inverter of D. A node's NMOS and PMOS halves thus lie in neighbouring groups, and `x1` closes the ring from the last group to the first. Only devices of one storage node share a strip of diffusion, and the drivers fill the distance between nodes.

Gate contacts sit at the end of a strip, or beside a gate whose poly stops short of the contact's lane. The cut core columns are contacted on the lanes next to the diffusion (A below, F above), which holds the core devices to 0.32 um (NMOS) and 0.35 um (PMOS). The PMOS data gates reach down to lane A, under the contact of the clock gate beside them on lane C. A wider core would move these contacts onto lanes B and E, and no placement that was tried with them routed within the locked area goal.

Wires run on a grid of five Metal1 lanes between the rails (y = 0.84 to 2.52 um) and on Metal2, with Via1 and gate contacts only where a contact column meets a lane. The routes are the output of the negotiated-congestion router in `elm_shield/cells/dice_routes.py` (`python -m elm_shield.cells.dice_routes DICE_LATCH_X1`), which serves every DICE cell. GATE runs along lane E over most of the cell. Metal2 covers 15.4 um2 of the cell (13.3 um2 in the first drawing), and it crosses the D track at y = 2.42 to 3.04 um and the GATE track at y = 0.35 to 0.55 and 2.84 to 3.04 um, clear of the pins' landings and the lanes beside them.

| pin | Via1 landing (x, y) in um | Metal2 track |
|---|---|---|
| Q | 0.24, 1.68 | k = 0 |
| D | 5.04, 1.68 | k = 10 |
| GATE | 12.72, 2.10 | k = 26 |

Each storage net, each GATE inverter output, `db0`, `db2` and each writer's stack node carries a label on Metal1 text (8/25) with no pin shape, so that extraction keeps its name and LVS keeps the schematic's five ports. A stack node's contact carries no wire, so its Metal1 grows along its column to the area of rule M1.d. The least edge-to-edge distance between the diffusions of two storage nodes, measured by `make spacing` on 2026-12-20, is below.

| pair | distance (um) |
|---|---|
| x0, x1 | 1.824 |
| x0, x2 | 4.264 |
| x0, x3 | 1.824 |
| x1, x2 | 1.824 |
| x1, x3 | 5.174 |
| x2, x3 | 1.824 |

The architecture estimated 30 sites for the redrawn latch. The layout takes 37, within the locked area goal of 38 sites, because the five lanes leave no room for a narrower placement that was tried.

## DICE_DFFR_X1

The flip-flop's circuit and limits are in `doc/spec.md`. It is not drawn yet: no placement that was tried routed, so the cell has no layout, LEF, Liberty or Verilog, and `signoff/pending` holds it.

### Placement

The placement in `elm_shield/cells/dice_dffr_x1.py` gives each storage node a block of columns of its own, with its NMOS below and its PMOS above. Each block starts with the node's writer's CLK inverter, whose gate is contacted on its supply column, followed by the writer's stack and the core device in one strip, so the node's drains share columns and the drains of any two storage nodes lie at least four columns (1.66 um) apart along the row. Gates with one net on both halves run through as one poly, and the core and clock gates are cut, with the NMOS part contacted on lane B and the PMOS part on lane E. Where a strip holds no gate beside a column, the contact sits on that column. Elsewhere it sits on its gate, with a Metal1 bar to one neighbouring column, and the column on its other side is then too close to that bar for another net's wire. The stack nodes inside a writer have no contact.

A node that joins its NMOS and PMOS drains in metal takes a whole column on one metal, and at such a column the other metal carries every wire that passes. A poly jumper in an empty column (lane A to lane F, contacted at both ends) joins them instead, so that both metals stay free over the jumper. Each storage node, each CLK inverter output and `nd0` and `nd2` have one.

The DICE helper draws these tables, and the router takes them as they stand. Both serve the latch unchanged: its GDS from the helper equals the one drawn before, shape for shape, and the router gives its route table word for word (`tests/test_latch_routes.py`). For the flip-flops the router keeps each pin's Metal2 track clear of the cell's own Metal2 for a track pitch (0.48 um) above and below the pin's Via1 landing (`tests/test_dice_routes.py`), and its NMOS drain row sits at y = 0.43 um, 0.41 um below lane A, so that Metal2 of two nets may run on both.

### Routing runs

Each run is the router of `elm_shield.cells.dice_routes` on a placement, 600 negotiation rounds unless stated, on this machine on 2026-12-20, called from scratch scripts that set the placement's options and are not in the repository. From the jumper rows on, the runs used step costs of 1.2 for Metal2 across, 1.2 for Metal1 up and 1.5 for a via, in place of the router's 2.2, 1.6 and 2.5. On the first jumper placement the router's own costs left 89 and 96 shared points (two runs, one of 2,000 rounds), and these costs 85. A run converges when no grid point is used by two nets. None did, and the table gives the grid points still shared at the end.

| placement | columns | shared points |
|---|---|---|
| four shared CLK inverters (78 devices), every contact on its gate | 48 to 56 | 225 to 234 |
| a CLK inverter for each writer (86 devices) | 60 | 146 |
| the same, step costs and seeds changed (seven runs) | 60 | 108 to 139 |
| poly jumpers for every node's NMOS to PMOS join | 79 | 85 to 101 |
| the same, block order s0, s2, s1, s3, m0 to m3 | 79 | 64 to 67 |
| the same, NMOS drain row at 0.43 um (seven Metal2 rows) | 81 | 21 to 40 |
| the same, pins at the cell's ends (nine runs) | 81 | 15 to 32 |
| the same, master order m0, m1, m3, m2 (twelve runs, three of 1,200 rounds) | 81 | 9 to 25 |
| the same, an empty column after each master block (four runs) | 84 | 18 to 28 |

Block order was chosen by counting the nets across each boundary between blocks, over all 40,320 orders of the eight blocks with Q at the left: the least worst count is 8, with CLK, RESET_B and D, which all orders near the one above reach. Empty columns between blocks helped less than the changes in the table (73 shared points at 100 columns against 85 at 79), because they leave the count across a block unchanged. Over a jumper the two metals give seven Metal2 rows and three free Metal1 lanes, so the routed flip-flop needs nearly all of them. The best placement is 81 columns, 87 sites (41.76 um), against the locked goal of 65 sites. In the best run the nine shared points lie on the master nodes, RESET_B, CLK, `cm1`, `cm2` and `nd2`, all in the master half (columns 38 to 72).

## TAP and FILL1

TAP holds a P+ tie under VSS and an N+ tie in the NWell under VDD, and FILL1 holds only rails and wells. Neither has logic. Each has a rail bench (`benches/cells/`) whose `[[spec]]` row holds the current between the rails under 1 pA.
