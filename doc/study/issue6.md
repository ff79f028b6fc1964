# Strike study of the second-reading cases

We built a schematic DICE_DFFR_X1 as *elm-shield architecture* describes it in section "DICE storage", and struck it at the typical corner (tt, 1.2 V, 25 C) with the kit's models. The master (`m0` to `m3`) is open while CLK is low and the slave (`s0` to `s3`) while CLK is high. Node `xi` is pulled up by a PMOS gated by `x(i-1)` and pulled down by an NMOS gated by `x(i+1)`, and each storage node carries 1 fF. D is written into `m0` and `m2` and its inverse into `m1` and `m3` through four transmission gates. Each slave node is written through its own gate by its own inverter from a master node. Q is driven by an inverter from `s1` into 5 fF.

Reset follows the plan. One inverter makes the single shared inverted reset `rst`. An NMOS gated by `rst` forces `x0` and `x2` low, a PMOS gated by RESET_B forces `x1` and `x3` high, and series devices on the same signals cut the opposing stacks. Two shared inverters make the local clocks `clkn` and `clkp`. Each latch has one NOR gate of clock and `rst` (`em` for the master, `es` for the slave) and one inverter after it (`emn`, `esn`), and these two nodes drive all four of its write gates, so reset also closes the write paths.

The plan gives sizes only for the core, so the others are ours:

| devices | NMOS W (um) | PMOS W (um) |
|---|---|---|
| core | 0.15 | 0.15 |
| reset forcing and series devices | 0.30 | 0.30 |
| write gates | 0.42 | 0.42 |
| write inverters, data, clock, reset and gate inverters | 0.42 | 0.64 |
| NOR gates | 0.42 | 0.84 |
| Q inverter | 0.74 | 1.12 |

Every device has L = 0.13 um. The netlist is `benches/study/dice_dffr.inc`. Two ports, `from1` and `from3`, choose the master nodes that feed the write inverters of `s1` and `s3`, so one netlist serves both slave orders.

The strike is I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) with tr = 5 ps and tf = 100 ps, injected into a node at 0 or drawn from a node at 1. The delivered charge is integrated in the same run and was within 0.11% of Q in every run. A run is judged 1 ns or more after the pulse peak. The cell has upset when Q or any slave node no longer holds the stored value. Where a critical charge is given, it comes from 12 bisection steps between 0 and 2 pC (0.49 fC resolution) inside one ngspice process, and runs at 0.9 and 1.1 times that charge followed.

## Runs

Each deck runs from the repository root with `benches/study/run.sh DECK`. The script copies the deck, the netlist and the kit's `.spiceinit` into `build/study/NAME/`, sets `PDK=ihp-sg13g2`, runs `ngspice -b` (ngspice-45, `set num_threads=1`, one core) and prints the result rows. Transients use a 1 ps print step and a 2 ps maximum step. No random source is used.

| deck | transients | run time |
|---|---|---|
| `benches/study/issue6_case1.spice` | 94 | 3 min 53 s |
| `benches/study/issue6_case2.spice` | 120, two flip-flops each | 10 min 57 s |

## Case 1

The cell stores 1 (1010 in both latches) with RESET_B high. The strike starts at 3 ns and the cell is judged at 4.02 ns. "D late" is the level of D from 2 ns on.

| struck node | CLK | D late | result at 2 pC | critical charge | 0.9 / 1.1 times |
|---|---|---|---|---|---|
| `rst` | high | 1 | both latches cleared to 0101, Q = 0 | 36.1 fC | held / upset |
| `rst` | low | 1 | slave cleared, master rewritten by D, Q = 0 | 33.7 fC | held / upset |
| `em` | high | 0 | D written into both latches, Q = 0 | 35.2 fC | held / upset |
| `emn` | high | 0 | D written into both latches, Q = 0 | 28.3 fC | held / upset |
| `es` | low | 0 | master's value written into the slave, Q = 0 | 31.7 fC | held / upset |
| `esn` | low | 0 | master's value written into the slave, Q = 0 | 25.4 fC | held / upset |
| `em` | high | 1 | held | none below 2 pC | |
| `es` | low | 1 | held | none below 2 pC | |
| `m1` (storage node) | high | 0 | held | none below 2 pC | |
| `s0` (storage node) | low | 0 | held | none below 2 pC | |

A single strike of about 25 to 36 fC on a shared reset or gate-drive node changes the stored bit, while the storage nodes themselves held at 2 pC. The gate-drive strikes that we ran with D equal to Q held at 2 pC, but a reset strike clears the bit whatever D is. In the demonstrator's hold loop a cleared bit would be fed back through the multiplexer and stay wrong, which we did not simulate. We did not strike the shared clock inverter outputs (`clkn`, `clkp`), the data drivers or the slave write inverters.

## Case 2

The flip-flop captures D at the rising edge at 0.5 ns, so master and slave hold the same state when CLK falls. The strike starts at the stated offset from the 50% point of the falling edge (3.025 ns), and the cell is judged at 4.3 ns. Both slave orders are in the same deck and get the same pulse on the same master node:

- plan order, `s0` from `m1`, `s1` from `m2`, `s2` from `m3`, `s3` from `m0`
- reversed order, `s0` from `m1`, `s1` from `m0`, `s2` from `m3`, `s3` from `m2`

Offsets of -800, -600, -400, -300, -200, -150, -100, -50, 0 and +50 ps were run for every row. A range in the table means every one of these offsets within it.

| stored | struck node | charge | plan order, offsets that upset (ps) | reversed order |
|---|---|---|---|---|
| 1010 | `m1` | 2 pC | -600 to 0 | held at every offset |
| 1010 | `m1` | 500 fC | -600 to 0 | held at every offset |
| 1010 | `m1` | 100 fC | -400 to 0 | held at every offset |
| 1010 | `m1` | 30 fC | -300 to -50 | held at every offset |
| 1010 | `m1` | 10 fC | none | held at every offset |
| 1010 | `m0`, `m2`, `m3` | 2 pC | -600 to -50 | held at every offset |
| 0101 | `m0`, `m2` | 2 pC | -600 to -50 | held at every offset |
| 0101 | `m1`, `m3` | 2 pC | none | held at every offset |

With the plan's order and 1010 stored, the slave ended at 0101 and Q at 0, which is the case's outcome. With 0101 stored, the slave ended at 1010, 0110 or 1001. Strikes 800 ps before the edge or 50 ps after it did not upset either order. The edges of the window lie between the offsets above and were not searched further. With the reversed order no run of the 120 upset, and the flip-flop still captured both values at the rising edge. We did not strike across the rising edge.

## Case 3

The case is arithmetic on the plan's own figures, recomputed here without simulation.

| quantity | case's figure | recomputed |
|---|---|---|
| constraint points a corner, 3 by 3 tables | 234 | latch 4 tables (setup and hold, D rising and falling) is 36, DFF 36, DFFR adds recovery and removal for 54, SDFF has D, SI and SE for 108, so 234 |
| constraint points, three corners | 702 | 702 |
| constraint runs in the 15 min budget | about 2,000 | the plan's 4,000 halved is 2,000, or 2.8 runs a point |
| seven bisection steps a point | 4,900 runs, 25 min | 4,914 runs at 0.6 s is 49 min, or 24.6 min on two cores |
| characterisation at seven steps | | 24.6 min plus 1.9 min of delay runs (1,500 at 0.15 s on two cores) is 26.5 min against 15 |
| 2 pC screening | 1,356 | latch (6 pairs and 4 nodes, 2 states, GATE low) 20, each flip-flop (28 pairs and 8 nodes, 2 states, 2 phases) 144, so (20 + 3 x 144) x 3 = 1,356 |
| critical-charge search | 924 runs, 5 to 9 min | 11 steps (2 pC halved 11 times is about 1 fC) for 4 + 3 x 8 = 28 nodes a corner is 924 runs, 4.6 to 9.2 min on two cores at 0.6 to 1.2 s |
| checks at 0.9 and 1.1 Q | | 168 runs, 0.8 to 1.7 min on two cores |
| CI total | 70 min or more | 55 + 11.5 + 4.6 to 9.2 is 71 to 76 min, and 72 to 77 min with the checks |

The plan gives no step count for the constraint bisection, so the seven steps are the case's assumption. At the plan's 2,000 runs a point gets fewer than three, so a constraint is known only to a quarter or an eighth of its starting bracket. The 28 critical-charge searches are a lower bound, because the plan takes the least charge over every sensitive pair, state and phase of a node.
