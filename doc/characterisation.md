# Characterisation

The Liberty files in `lib/` come from our own ngspice runs on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), one file a corner. `make views` runs `elm_shield/characterise` after the extraction, and `elm_shield/verilog.py` then writes each cell's Verilog model from the typical file. The committed copies in `lib/` and `verilog/` are held equal to the rebuilt ones by `[[rebuilt]]`, and `make refresh` copies new ones over them.

## Corners

| corner | process | supply | temperature |
|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |
| fast_1p32V_m40C | ff | 1.32 V | -40 C |

The corners are read from the locked limits file. Each deck loads the section `mos_tt`, `mos_ss` or `mos_ff` of the kit's `cornerMOSlv.lib`, because our cells hold no other device. The wiring corners (wcs and bcs) act on the kit's resistor and capacitor models, which our extracted netlists do not use, so they change nothing here.

## Runs

Each arc of each cell at each corner is swept in one ngspice process, over every input slew and output load of its tables. A run drives the related input up and then down, so one transient gives both output edges at one point of the grid. Side inputs are held at every level that lets the arc through, and the tables take the slowest of them. The load is a capacitor to ground on the output, changed between runs with `alter`, and the input source is changed the same way, so the kit's models are loaded once a process.

Every transient states a maximum step of 10 ps, or a quarter of the reference kit cell's sharpest output edge at that point where that is smaller (1 ps at the least). At 10 ps the latch's D to Q fall slew at the fast corner, 174 ps and 1 fF, came out at 22.9 ps where `signoff`'s arcs check gave 19.8 ps, and 5 ps gave 20.4 ps. Constraint runs keep 10 ps, since they judge a capture and not an edge. Each edge gets a window long enough for the output to settle: the kit cell of the same function and drive gives its delay plus four times its transition at the same point, and 0.2 ns is added. The output must lie within 1% of the supply of its rail at the start and the end of every window, or the run fails.

A pool of workers runs the processes, each worker in its own folder under `build/char/` with the kit's `.spiceinit`, one solver thread and `PDK=ihp-sg13g2`. `CHAR_WORKERS` sets the number of workers (default: the machine's cores). A failed measurement, an ngspice error line, a missing run or a number that does not parse stops the characteriser with the run's name, and its deck and log stay in the worker's folder.

## Thresholds and input edge

The thresholds are read from the kit's Liberty file of the same corner: delay from 50% of the input to 50% of the output, transition from 20% to 80%, with no slew derating. The input edge is the one that `[models] waveform` states, scaled so that its 20% and 80% points lie one table slew apart, and a falling edge is the same shape mirrored. `signoff`'s arcs check drives the same edge.

The edge is shaped like a kit inverter's output, because the kit's Liberty was made with a kit gate driving each input (its release notes name a buf_1 active driver), and a straight ramp of the same 20-80% slew makes every cell look faster. `make edge` (outside CI) drives the extracted `sg13g2_inv_1` into 100 fF at the typical corner with a straight ramp whose 20-80% time is 18.6 ps, cuts each output edge where it leaves 0.1% and reaches 99.9% of the swing, and writes its points in units of the edge's own 20-80% time to `signoff/kit_edge.toml`, which `signoff/elm_shield.toml` and `signoff/kit_reference.toml` both include. The two output edges of the kit inverter differ by at most 0.034 of the swing at equal time, and `signoff` takes one shape for both input edges, so the kit's tables of `sg13g2_inv_1` and `sg13g2_buf_2` were characterised with each and judged by `signoff`'s reference check (`signoff run signoff/kit_reference.toml`, on this machine on 2026-12-20):

| input edge | median error of all 544 entries | inv_1 cell_rise | inv_1 cell_fall | inv_1 rise_transition | inv_1 fall_transition | buf_2, greatest of its four tables |
|---|---|---|---|---|---|---|
| straight ramp | 3.16% | 5.82% | 7.08% | 5.62% | 7.66% | 2.43% |
| the inverter's rising output | 1.36% | 2.36% | 0.63% | 3.41% | 0.96% | 1.75% |
| the inverter's falling output | 1.47% | 0.49% | 2.36% | 0.80% | 2.79% | 1.95% |

Each table column is the median error of that table. The rising output fits best over both cells and is the committed shape. Its misses are those of the other edge: an inverter's output rise follows a falling input, which the mirrored rising shape drives, and there inv_1's cell_rise and rise_transition stay 2.4% and 3.4% above the kit's tables at the median.

## Tables

Tables are NLDM over input slew and output load. A new arc starts from the index of the kit cell of the same function and drive, seven slews from 18.6 ps to 2.51 ns and seven loads: `sg13g2_inv_1` for INV_X1 (1 fF to 0.3 pF) and `sg13g2_buf_2` for BUF_X2 (1 fF to 0.6 pF). An arc that is already in the committed Liberty starts from the index there.

Every sweep also runs the centre of each grid cell, where bilinear interpolation misses most. Where any delay or transition table misses a centre by more than 5% or 2 ps, the midpoints of that cell's four sides are run as well, and the grid gets a point midway along the axis whose sides miss more. The arc is then swept again on the new grid, and again until no centre misses. At most four such refinements and 12 points an axis are allowed, and an arc that still misses fails.

Interpolation between the kit's own load points misses most near zero load, where delay bends sharply. Started from the kit's index (`python -m elm_shield.characterise --start /nonexistent`, on this machine on 2026-12-19), the characteriser added three loads (3.8, 6.6 and 12.2 fF) and one slew (57.6 ps) in 492 to 511 transients a corner, so INV_X1's tables are 8 by 10 at every corner. BUF_X2 started from the kit's index in `make views` on 2026-12-20 and gained one load at every corner, so its tables are 7 by 8. Started from the committed index, as in CI, one sweep a corner confirms each grid.

## Latches

DICE_LATCH_X1 has two delay arcs. D to Q is swept as a combinational arc with GATE held high. GATE to Q is a `rising_edge` arc, and each of its runs holds 0, closes the latch, moves D to 1 while GATE is low, opens the latch (Q rises, the first measured edge), closes it again, moves D to 0 and opens it once more (Q falls). D's own edges in these runs take 50 ps, 100 ps clear of the GATE edges around them. Both arcs start from the index of `sg13g2_dlhq_1` and are refined as any other arc.

Setup and hold of D to the falling GATE and the least width of a high GATE pulse are constraint tables, found by our own bench (`elm_shield/characterise/constraint.py`).

| constraint | run | the latch works when |
|---|---|---|
| setup, `setup_falling` | D moves to the new value t before the 50% point of GATE's fall | Q passes its 50% point within 1.1 times the free-running D to Q delay after D's 50% point, and ends within 10% of the supply of its new rail |
| hold, `hold_falling` | D moves to the new value t after the 50% point of GATE's fall | Q stays within 10% of the supply of the stored value throughout |
| pulse width, `min_pulse_width` | the latch closes, D moves, and GATE pulses high, t wide from 50% to 50%, once to store 1 over 0 and once to store 0 over 1 | both captures pass, each within 1.1 times the free-running GATE to Q delay |

The free-running delay is measured in the same process, at the passing end of the search. A GATE pulse is the lower of a rising and a falling edge of the input shape, written as a behavioural source (`pwl()` of time), so a pulse narrower than its own edges is clipped where they cross and its 50% points still lie t apart for any shape of edge. `tests/test_edge.py` runs that source alone in ngspice and finds the 50% points within 0.1 ps of their places. A transient that ngspice stops with 'timestep too small' before its end counts as a failing test, and the characteriser prints how many there were. One that stops at its very last step, with every judged time behind it, is judged as it stands, and any other such report stops the characteriser. Runs near the edge of a pulse width at the slow corner stopped that way at their last step. Setup and hold tables are 3 by 3 over the data and GATE slews of 18.6 ps, 516 ps and 2.51 ns, the ends and second point of the kit's own constraint index, and the pulse width is a table over the same three GATE slews. A rise constraint is that of a rising D. Q carries 5 fF in every constraint run.

A value that is already in the committed Liberty is confirmed by two runs in one ngspice process, at 1 ps less (which must fail) and 1 ps more (which must pass). Only where a confirming run goes the other way, or no value is committed, does the process bisect, over a bracket of 0.3 ns plus the widest edge either side of zero (from zero for a pulse width), down to 1 ps. The ends of the bracket are run first, and a search whose passing end fails or whose failing end passes stops the characteriser. The characteriser prints for each table how many transients it took and how many committed values held.

Leakage of a latch is measured in each of its six resting states (D, GATE and the stored Q). A transient of 2 ns writes the stored value through the open latch, closes it where the state has GATE low and moves D, and every internal net is read at its end. An operating point then starts from those voltages (`.nodeset`), and gives the power drawn from VDD with Q within 1% of its rail. The kit's `sg13g2_dlhq_1` showed why the operating point is needed: with GATE low, two of its series nodes float and charge slowly, and the supply current averaged over a transient was still 13.7 nA at 3 to 4 ns and 1.85 nA at 19 to 20 ns, against 0.27 nA at the operating point (state !D&!GATE&!Q, typical corner, in a run outside CI on 2026-12-20). In the first drawing of our latch every net was driven, and the two methods gave the same 475 pW in state D&!GATE&!Q. The redrawn latch's clocked-inverter writers leave a stack node floating wherever both devices beside it are off, as the kit latch's series nodes float, so the operating point is what gives its leakage.

## Flip-flops

DICE_DFFR_X1 is a rising-edge flip-flop with an active-low asynchronous clear. Its Liberty cell holds an `ff` group (`next_state` D, `clocked_on` CLK, `clear` "!RESET_B") and Q's function IQ. The model in `elm_shield/characterise/cells.py` names the data, clock and clear pins and the storage nodes of the master (`m0` to `m3`) and the slave (`s0` to `s3`), so DICE_DFF_X1 and DICE_SDFF_X1 take the same code with their own pins (a scan flip-flop holds SE low through every run).

Every delay and constraint transient starts from a set state. The latch that is closed at the start is held by `.ic` on its four storage nodes while ngspice finds the operating point, and the open one follows its inputs, so no write cycle comes before the measured edge. A set state is fixed for a whole ngspice process, so each set state gets a process of its own.

| arc | set state | measured edge |
|---|---|---|
| CLK to Q, `rising_edge` | CLK low, D and the master at the new bit, the slave at the old | CLK rises; one process stores 1 (Q rises) and one stores 0 (Q falls) |
| RESET_B to Q, `clear` | CLK and D high, both latches at 1 | RESET_B falls; Liberty holds `cell_fall` and `fall_transition` only |

The clear arc is swept with CLK high. In a sweep of all four CLK and D levels over the typical grid, CLK high was the slowest state at every point, by 50 to 70 ps, because the open slave's writers fight the clear until the master has cleared as well, and D moved the delay by less than 0.01 ps. Both arcs start from the index of `sg13g2_dfrbpq_1` and are refined as any other arc.

A flip-flop's window ends once Q has settled, as for any arc, and not before the input edge has covered 90% of its swing, since the clock inverters draw current from rail to rail until then. The edge's slow tail beyond 90% would add 7.3 ns to a run at 2.51 ns and no charge worth measuring. A run between grid points gives only delay and transition, so its window ends at twice the kit cell's delay and transition plus 0.2 ns, and its output is not required to have settled. Our flip-flop is up to 1.6 times slower than the kit's at the slowest edges.

D has no delay arc, and the fall of CLK and the rise of RESET_B are no measured edge, so the runs of the first load of each grid carry those edges after the measured one. In the CLK to Q runs, CLK falls once its rise has ended, onto a master that already holds D, and D then moves to the other level. In the RESET_B to Q runs, RESET_B rises again. Each such edge starts 0.1 ns after the last one ended, because the standing current taken out of its charge is read at its start: at 0.1 ns, D started right at the end of the CLK edge took 4.5% more charge, and at CLK's 90% point 10% more. The load has no bearing on these edges, so their figures are means over the slews only. A PWL source whose times go back is refused, since ngspice reads it without a word and drives another waveform.

Leakage is the power drawn from VDD at the operating point of each of twelve resting states (CLK, D and RESET_B, and the stored Q where RESET_B is high), started by `.nodeset` on the storage nodes. All twelve are copies of the cell, each with its own supply, in one ngspice process.

The constraint tables, found by `elm_shield/characterise/flop.py`, are 3 by 3 over the constrained pin's and CLK's slews (setup, hold, recovery and removal) or a row over the pulsed pin's slews (widths), on the index of the latch's tables. Inputs are behavioural sources of the committed edge, so a narrow pulse is clipped where its edges cross, as for the latch.

| constraint | set state and run | the flip-flop works when |
|---|---|---|
| setup, `setup_rising` | D moves from the stored value to the new one t before the 50% point of CLK's rise | Q takes the new value |
| hold, `hold_rising` | the slave holds the new value and D moves to it t after CLK's rise | Q takes the old value |
| recovery, `recovery_rising` | cleared, D high; RESET_B rises t before CLK's rise | Q takes 1 |
| removal, `removal_rising` | cleared, D high; RESET_B rises t after CLK's rise | Q stays within 10% of the supply of 0 throughout |
| CLK high, `min_pulse_width` rise | CLK low, the master at D, the slave at its inverse; CLK pulses high t wide | Q takes D, on two copies of the cell with D at 1 and 0 |
| CLK low, `min_pulse_width` fall | CLK high, both latches at the inverse of D; CLK pulses low t wide | Q takes D at the pulse's second edge, on two copies |
| RESET_B low, `min_pulse_width` fall | CLK low, D and both latches at 1; RESET_B pulses low t wide | Q falls and stays within 10% of the supply of 0 |

A capture passes when Q passes its 50% point within 1.1 times the free-running delay after the capturing edge's 50% point, and ends within 10% of the supply of its new rail. The free-running delay is read from the flip-flop's own CLK to Q or RESET_B to Q table at the capturing edge's slew and 5 fF, which were swept from the same set states, so no run a point is spent on it. Committed values are confirmed by two runs in one process, at 1 ps less and 1 ps more. They place their edges where the search does and end once those two values are judged. With edges placed for the two runs alone, 9 of 63 values at the typical corner failed their confirmation by a step and were bisected again. A point with no committed value, or whose confirmation fails, is searched from both ends of a bracket centred on the value of `sg13g2_dfrbpq_1`'s table at the same point, reaching 0.3 ns plus that value plus the slower slew either side, and then bisected to 1 ps. The kit's flip-flop has a shorter data path: at the slow corner with both edges at 2.51 ns, a rising D's setup and hold came to 1.72 and -1.72 ns, so a narrower bracket left the value outside it.

## Capacitance, leakage and energy

- Pin capacitance is measured as the kit's Liberty gives it, as described in the next section.
- Leakage is the power drawn from VDD at the DC operating point of each input state, run at the end of the first arc's process. `cell_leakage_power` is the mean of the states.
- A tie cell (TIEHI, TIELO) has no input and no arc. One operating point a corner gives its leakage, the power drawn from VDD with nothing on the output, and checks that the output lies within 1% of the supply of its rail. Its Liberty holds the area, the leakage, the supplies and the output's constant function (`"1"` or `"0"`) with no timing group, as the kit's ties have it. `signoff`'s liberty check reads it with no arc missing, its logic check simulates the constant, and its arcs check notes that there is no arc to simulate.
- Internal energy of an output edge is the mean of the energy that VDD delivers and the energy that VSS takes back over the edge's window, less half the load's CV2. It is positive for both edges, and their sum is the energy of a full cycle less the load's CV2.

## Calibration against the kit

`signoff/kit_reference.toml` has our characteriser's Liberty of the kit's `sg13g2_inv_1` and `sg13g2_buf_2` judged by `signoff` as a models library. `make kit-reference` extracts both cells from the kit's layout (`signoff extract`, C only), characterises them at the typical corner from the kit's own index with the committed edge, and runs `signoff run signoff/kit_reference.toml`, whose reference check bounds the median error of all delay and slew entries against the kit's tables at 2% (its own default for extracted netlists is 10%). `make test` runs it, so CI fails when the check fails.

The figures below are read from the check's reference table (`build/signoff/kit_reference/models/reference.typ_1p20V_25C.csv`) of the `make kit-reference` run on this machine on 2026-12-20 with this change's edge and characteriser. The check passed with a median error of 1.36% over 544 entries. The table holds every point of our grid, so entries at slews and loads that our refinement added (57.6 ps and 3.8, 6.6 and 12.2 fF for inv_1, 23.9 fF for buf_2) are set against the kit's table read between its own points. The last column gives the worst entry at the kit's own index points.

| cell | table | median error | worst entry | worst at the kit's points |
|---|---|---|---|---|
| inv_1 | cell_rise | 2.36% | +21.8% at 2.51 ns, 3.8 fF | +7.0% at 2.51 ns, 1 fF |
| inv_1 | cell_fall | 0.63% | +20.5% at 2.51 ns, 6.6 fF | +7.3% at 2.51 ns, 1 fF |
| inv_1 | rise_transition | 3.41% | +16.2% at 329 ps, 6.6 fF | +13.7% at 18.6 ps, 1 fF (14.4 against 12.6 ps) |
| inv_1 | fall_transition | 0.96% | +16.3% at 329 ps, 6.6 fF | +10.2% at 18.6 ps, 1 fF (11.4 against 10.4 ps) |
| buf_2 | cell_rise | 1.22% | +3.8% at 2.51 ns, 23.9 fF | -2.3% at 96.6 ps, 46.8 fF |
| buf_2 | cell_fall | 1.75% | -3.3% at 2.51 ns, 46.8 fF | -3.3% at 2.51 ns, 46.8 fF |
| buf_2 | rise_transition | 1.21% | -4.2% at 329 ps, 23.9 fF | +4.2% at 174 ps, 1 fF |
| buf_2 | fall_transition | 1.13% | +7.2% at 174 ps, 1 fF | +7.2% at 174 ps, 1 fF |

The worst entries of the inverter at the kit's points lie at 1 fF. Its transitions there are 10 to 14 ps long, so those misses are 1 to 2 ps, and its delays at 2.51 ns and 1 fF miss by 7 and 10 ps, where the input edge is more than ten times longer than the output's. With the straight ramp that the characteriser drove before, the same check gave a median error of 3.16%, above the 2% bound, and inv_1's tables missed by 5.6 to 7.7% at the median.

## Pin capacitance

At every point of an arc's grid, each input edge's charge is integrated from the start of the edge to its 50% point, less the source's standing current, and divided by 0.4 of the supply. `rise_capacitance` and `fall_capacitance` are the means of those figures over the grid, `rise_capacitance_range` and `fall_capacitance_range` give their least and greatest, and `capacitance` is the mean of rise and fall. A pin with several arcs takes the arc of the greatest mean. A side state that lets the arc through gives the greater figure at a point. A latch's GATE takes its rise figure from the opening edges of the GATE to Q runs and its fall figure from their closing edge, which runs at the sharper of the table slew and 50 ps.

OpenSTA loads each driver with the pin capacitance of the cells on its net, and our cells share nets with the kit's, so a figure measured another way would shift every delay into our pins against those into the kit's. The method was found by runs on six input pins of kit cells (`sg13g2_inv_1`, `sg13g2_buf_1`, `sg13g2_buf_2`, `sg13g2_inv_4`, and A and B of `sg13g2_nand2_1`) at the typical corner, on their extracted layouts, at all 49 points of each pin's own table index and with both edges, in a study outside CI on this machine on 2026-12-20:

- `capacitance` is the mean of `rise_capacitance` and `fall_capacitance` to five digits on every kit cell read.
- Only a window that ends at the input's 50% point gives the kit's ranges. There the greatest over the least of each range matches the kit's within 4.4% on all twelve pin edges (2.5% RMS). Input 10-90% misses by 20 to 23% RMS, input 0-100% by 10 to 14%, and the whole run (charge over swing, the same at every point) by 20%. Ending at 45% or 55% misses by 8 to 27%.
- The least lies at 18.6 ps with 1 fF and the greatest at 2.51 ns with 1 fF on every pin, and the figure's place in its range fits the mean over the 49 points best (1.3% RMS, 2.2% at worst), ahead of the median (2.2%) and the range's midpoint, which the kit's fall figures (at 0.34 to 0.52 of their range) rule out.
- The edge's shape changes the fit by a few tenths of a per cent.
- Over the half swing that the window spans, the figures are 0.78 to 0.86 of the kit's on all six pins. The shortfall is one common factor, not the offset that a fixed extra capacitance in the kit's extraction would give. Over 0.4 of the supply the figures come within 5%. The divisor 0.4 is fitted to the kit's figures. It is not derived from a window, and no document of the kit's characterisation was at hand to confirm it.

On the kit's cells, in the Liberty of the `make kit-reference` run above, our figures come out as follows.

| pin | capacitance, ours and kit's (fF) | rise (fF) | fall (fF) | rise range (fF) | fall range (fF) |
|---|---|---|---|---|---|
| inv_1 A | 2.861 and 2.867 (-0.2%) | 2.847 and 2.919 | 2.876 and 2.816 | 2.609-3.180 and 2.576-3.266 | 2.667-3.306 and 2.570-3.245 |
| buf_2 A | 2.707 and 2.619 (+3.3%) | 2.687 and 2.663 | 2.727 and 2.576 | 2.468-2.884 and 2.454-2.829 | 2.490-2.974 and 2.386-2.755 |

The kit's rise figure is the greater of its two and ours the smaller, so our split between rise and fall differs from the kit's by about 5% of the figure on both pins (3.9 to 5.2% on the six pins of the study), and no window that the study tried brings it within 2% while keeping the ranges. Before this change `capacitance` was the greater of the rise and fall charge over the whole swing at the lightest point, 3.09 fF on `sg13g2_inv_1` against the kit's 2.87 fF and 3.03 fF on `sg13g2_buf_2` against 2.62 fF.

## Run counts and times

The figures below come from `python -m elm_shield.characterise --workers 2 --corner CORNER`, one corner a run, starting from the committed Liberty as CI does, pinned to two cores (`taskset -c 0,1`) on this machine on 2026-12-20, with the kit's edge and the pin capacitance of this note. The delay arcs were swept once each.

| corner | delay transients | ngspice time of the delay sweeps | latch constraint runs | committed constraint values confirmed | wall time |
|---|---|---|---|---|---|
| typ_1p20V_25C | 411 | 293.7 s | 117 | 39 of 39 | 303 s |
| slow_1p08V_125C | 424 | 296.0 s | 117 | 39 of 39 | 290 s |
| fast_1p32V_m40C | 426 | 193.9 s | 133 | 38 of 39 | 302 s |

Each run wrote Liberty equal to the committed files. At the fast corner one setup value of a falling D did not hold its confirmation and was bisected again, to the same value, in 16 more runs. The same runs with the straight ramp, before this change, took 209 s, 220 s and 204 s. The edge of 17 points puts a breakpoint into every transient at each of its points, and the solver shortens its steps at each, so every run is longer. The latch's delay arcs take most of the delay sweeps' time: their runs are long, with four GATE edges at the table's slew in each run of the GATE to Q arc, and the steps shorter than 10 ps that sharp output edges need. With no committed value, as after this change's new edge, the latch's constraints were bisected in 659 to 687 runs a corner, and all three corners took 1026 s with seven workers.

DICE_DFFR_X1 was characterised on the first draft of its schematic (78 devices, four shared CLK inverters, 0.35 and 0.32 um cores, with its devices as subcircuit lines), since it has no layout yet, with a stand-in LEF of 65 sites, by `python -m elm_shield.characterise --workers 2 --extracted build/h1/extracted --lef build/h1/lef/{cell}.lef DICE_DFFR_X1` on two cores (`taskset -c 2,3`) on this machine on 2026-12-20, all three corners in one run. The delay arcs were swept once each, from the index of `sg13g2_dfrbpq_1`, and no grid cell missed.

| corner | delay transients | their ngspice time | constraint transients and leakage | their ngspice time | committed values confirmed |
|---|---|---|---|---|---|
| typ_1p20V_25C | 255 | 222.1 s | 126 | 142.5 s | 63 of 63 |
| slow_1p08V_125C | 255 | 263.8 s | 152 | 145.4 s | 61 of 63 |
| fast_1p32V_m40C | 255 | 201.9 s | 126 | 127.1 s | 63 of 63 |

The run took 584 s on two cores, against the 5 minutes that the plan allows the flip-flop. It has not been repeated on the present schematic (86 devices, 0.50 um cores). It started from the Liberty of a first run with no committed value (`--start ""`), which bisected all 63 values a corner in 879 to 893 transients and took 2356 s, with other runs sharing the two cores part of the time. At the slow corner two removal values failed their confirmation, because near the boundary Q rose later than the confirming runs judge it, and were bisected again to the same values. The delay sweeps take 688 s of the 1103 s of ngspice time. A time step of the flip-flop costs about 1.5 ms on this machine, and the 10 ps largest step sets the step count of every long run: a run at 0.3 pF lasts about 6 ns while Q settles, and one at 2.51 ns lasts 4 ns before the clock has switched. Every constraint value came out equal to the first run's.

## Checks of our own

`tests/test_characterise.py` holds the characteriser's own tests. One delay is also simulated apart from the characteriser: `tests/cases/inv_x1_delay.sp` drives INV_X1 with the committed edge, written as a behavioural source from the points in `signoff/kit_edge.toml`, at 174 ps and 39 fF, and its fall and rise delays must lie within 3% of the typical `cell_fall` and `cell_rise` entries. Rise and fall differ by 11% at that point, so a swapped edge or a factor of two fails the test.

`signoff` compares pin capacitance only within a factor of 1.35, so `tests/cases/inv_x1_capacitance.sp` drives INV_X1 with the committed edge at 2.51 ns and 1 fF, where both capacitance ranges have their greatest, and integrates the input charge up to the 50% point with a largest step of 10 ps, about 170 steps across the window. Each edge's figure must lie within 1% of the greatest of its typical range, and rise and fall differ by 4% there. The same deck set to 18.6 ps, with a largest step of 1 ps, gave 2.0% (rise) and 1.1% (fall) more than the characteriser's least figures, because the characteriser's window there is about 13 ps long and holds only a few of its steps (a run outside CI on 2026-12-20). That point is one of 80 in the mean.

`signoff` does not simulate a tie's leakage, so `tests/cases/tiehi_operating.sp` measures TIEHI apart from the characteriser, with a DC sweep of a load current in place of operating points. Its leakage must lie within 2% of the typical `cell_leakage_power`, and its output droop at 10 uA within 2% of the figure in `doc/compare.md`.

`tests/test_flop.py` holds the flip-flop's own tests. `signoff` compares pin capacitance and leakage only within a factor of 1.35, so two decks written apart from the characteriser run on the schematic. `tests/cases/dffr_data_charge.sp` writes 0 into one copy and 1 into another through the pins, lets CLK fall, and moves D on each with a straight ramp of 0.1 ns. D's rise and fall capacitance from the characteriser's CLK to Q runs at the same slew must lie within 2% of the charge it integrates up to D's 50% point, over 0.4 of the supply, and rise and fall differ by 10% there (6.25 and 6.92 fF against 6.22 and 6.90 fF in a run on this machine on 2026-12-20). `tests/cases/dffr_leakage.sp` finds the operating point of the state CLK&D&RESET_B&Q from a `.nodeset` of its own, and the characteriser's figure for that state must lie within 1%. The cleared state with CLK and D high differs from it by more than 1%.

`doc/compare.md` sets each cell beside the kit's cell of the same function and drive, measured by the same bench on both extracted layouts, with the kit's own Liberty value beside them.
