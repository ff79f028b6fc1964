* DICE_DFFR_X1 reset in both CLK phases with 1 fF added on every storage node of both latches
xdut clk d reset_b q vdd vss DICE_DFFR_X1
cm0 xdut.m0 0 1f
cm1 xdut.m1 0 1f
cm2 xdut.m2 0 1f
cm3 xdut.m3 0 1f
cs0 xdut.s0 0 1f
cs1 xdut.s1 0 1f
cs2 xdut.s2 0 1f
cs3 xdut.s3 0 1f
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* Edges are 100 ps ramps, and CLK rises every 6 ns from 3 ns. The flop captures 1 before every
* reset, and RESET_B is low for 1 ns from 0.75 ns into a CLK phase:
*   reset 1 at 3.75 ns, CLK high, D high
*   reset 2 at 9.75 ns, CLK high, D low (falls at 9.25 ns, rises at 13 ns with CLK low)
*   reset 3 at 18.75 ns, CLK low, D high
*   reset 4 at 24.75 ns, CLK low, D low (falls at 21.25 ns with CLK high, rises at 26.25 ns)
* The rising CLK edge after each reset must capture 1.
vclk clk 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 12n {vdd} 12.1n 0 15n 0 15.1n {vdd}
+ 18n {vdd} 18.1n 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0 27n 0 27.1n {vdd})
vd d 0 pwl(0 {vdd} 9.25n {vdd} 9.35n 0 13n 0 13.1n {vdd} 21.25n {vdd} 21.35n 0 26.25n 0 26.35n {vdd})
vreset reset_b 0 pwl(0 {vdd} 3.75n {vdd} 3.85n 0 4.75n 0 4.85n {vdd} 9.75n {vdd} 9.85n 0 10.75n 0 10.85n {vdd}
+ 18.75n {vdd} 18.85n 0 19.75n 0 19.85n {vdd} 24.75n {vdd} 24.85n 0 25.75n 0 25.85n {vdd})

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1p 30n 0 10p
let supply = v(vdd)[0]
let half = supply / 2

* LEVELS
* m1, m3, s1 and s3 are read against the supply, so that every net reads low when its latch is
* cleared and high when it holds 1.
let m0_level = v(xdut.m0)
let m1_level = v(vdd) - v(xdut.m1)
let m2_level = v(xdut.m2)
let m3_level = v(vdd) - v(xdut.m3)
let s0_level = v(xdut.s0)
let s1_level = v(vdd) - v(xdut.s1)
let s2_level = v(xdut.s2)
let s3_level = v(vdd) - v(xdut.s3)
let q_level = v(q)

* RESET TIMES
* Each reset is timed from the 50% point of RESET_B's falling edge, to Q's 50% crossing and to the
* last storage node's 50% crossing. The master of reset 4 is already cleared by D and is left out.
* A failed measure keeps the old value, so a net that never crosses is given the end of the run.
compose master_moves values 1 1 1 0
let q_times = vector(4) * 0
let clear_times = vector(4) * 0
let r = 0
foreach reset 3.65n 9.65n 18.65n 24.65n
  meas tran edge when v(reset_b)=$&half fall=1 td=$reset
  let crossing = 30n
  meas tran crossing when v(q)=$&half fall=1 td=$&edge
  let q_times[r] = crossing - edge
  foreach node s0 s1 s2 s3
    let crossing = 30n
    meas tran crossing when v(xdut.{$node})=$&half cross=1 td=$&edge
    if crossing - edge > clear_times[r]
      let clear_times[r] = crossing - edge
    end
  end
  if master_moves[r]
    foreach node m0 m1 m2 m3
      let crossing = 30n
      meas tran crossing when v(xdut.{$node})=$&half cross=1 td=$&edge
      if crossing - edge > clear_times[r]
        let clear_times[r] = crossing - edge
      end
    end
  end
  let r = r + 1
end
let reset_to_q_ps = vecmax(q_times) * 1e12
let clear_ps = vecmax(clear_times) * 1e12

* RELEASE
* After RESET_B starts to rise, every cleared net must stay at its rail until a CLK or D edge may
* change it: the slave and Q until the next rising CLK edge, and the master until it opens to a high D.
* The master of reset 3 opens to a high D as RESET_B rises.
compose release_starts values 4.75n 10.75n 19.75n 25.75n
compose master_ends values 6n 13n 0 26.25n
compose slave_ends values 9n 15n 21n 27n
let release_error_pct = 0
let r = 0
while r < 4
  let from = release_starts[r]
  let until = slave_ends[r]
  foreach net s0_level s1_level s2_level s3_level q_level
    meas tran peak max {$net} from=$&from to=$&until
    if peak / supply * 100 > release_error_pct
      let release_error_pct = peak / supply * 100
    end
  end
  if master_ends[r] > 0
    let until = master_ends[r]
    foreach net m0_level m1_level m2_level m3_level
      meas tran peak max {$net} from=$&from to=$&until
      if peak / supply * 100 > release_error_pct
        let release_error_pct = peak / supply * 100
      end
    end
  end
  let r = r + 1
end

* RAIL CHECKS
* Levels are read 50 ps before edges: before each reset (the flop holds 1), at the end of each
* reset (kind 1, cleared), after its release up to the next rising CLK edge (kind 2) and after
* that edge (kind 3, captured 1). Checks before a reset count as kind 3.
compose check_times values 3.7n 4.7n 5.95n 8.95n 9.7n 10.7n 11.95n 14.95n 17.95n 18.7n 19.7n 20.95n 23.95n 24.7n 25.7n 26.2n 26.95n 29.95n
compose master_bits values 1 0 0 1 1 0 0 1 1 1 0 1 1 0 0 0 1 1
compose slave_bits values 1 0 0 0 1 0 0 0 1 1 0 0 1 1 0 0 0 1
compose check_kinds values 3 1 2 2 3 1 2 2 3 3 1 2 3 3 1 2 2 3
let clear_failures = 0
let release_failures = 0
let capture_failures = 0
let i = 0
while i < length(check_times)
  let instant = check_times[i]
  let misses = 0
  let bit = master_bits[i]
  foreach net m0_level m1_level m2_level m3_level
    meas tran level find {$net} at=$&instant
    if abs(level - bit * supply) > 0.1 * supply
      let misses = misses + 1
    end
  end
  let bit = slave_bits[i]
  foreach net s0_level s1_level s2_level s3_level q_level
    meas tran level find {$net} at=$&instant
    if abs(level - bit * supply) > 0.1 * supply
      let misses = misses + 1
    end
  end
  if check_kinds[i] = 1
    let clear_failures = clear_failures + misses
  end
  if check_kinds[i] = 2
    let release_failures = release_failures + misses
  end
  if check_kinds[i] = 3
    let capture_failures = capture_failures + misses
  end
  let i = i + 1
end

print clear_failures release_failures capture_failures reset_to_q_ps clear_ps release_error_pct
.endc
.end
