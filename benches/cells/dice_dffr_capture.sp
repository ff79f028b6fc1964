* DICE_DFFR_X1 capture with 1 fF added on every storage node of both latches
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
vreset reset_b 0 {vdd}

* STIMULUS
* Edges are 100 ps ramps. The master is written with 0 from the operating point, and the rising CLK
* edge at 0.5 ns copies it into the slave, whose starting state is not set. The timed writes are
* 1 over 0 at the rising CLK edge at 3.5 ns and 0 over 1 at 6.5 ns. D turns opposite the stored bit
* 0.5 ns after every rising edge, so both latches hold against it while CLK is high and the slave
* holds against it while CLK is low.
vclk clk 0 pwl(0 0 0.5n 0 0.6n {vdd} 2n {vdd} 2.1n 0 3.5n 0 3.6n {vdd} 5n {vdd} 5.1n 0
+ 6.5n 0 6.6n {vdd} 8n {vdd} 8.1n 0)
vd d 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd})

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1p 9.5n 0 10p
let supply = v(vdd)[0]
let half = supply / 2

* WRITE TIMES
* A slave write is timed from the 50% point of the rising CLK edge to the last slave node's 50%
* crossing, and a master write from the 50% point of the falling CLK edge, which opens the master
* with D already changed, to the last master node's 50% crossing.
* A failed measure keeps the old value, so a node that never crosses is given the end of the run.
let write_times = vector(8) * 0
let k = 0
meas tran start1 when v(clk)=$&half rise=1 td=3.4n
meas tran start2 when v(clk)=$&half rise=1 td=6.4n
foreach write 1 2
  foreach node s0 s1 s2 s3
    let edge = start{$write}
    let crossing = 9.5n
    meas tran crossing when v(xdut.{$node})=$&half cross=1 td=$&edge
    let write_times[k] = crossing - edge
    let k = k + 1
  end
end
let write_ps = vecmax(write_times) * 1e12

let master_times = vector(12) * 0
let k = 0
meas tran open1 when v(clk)=$&half fall=1 td=1.9n
meas tran open2 when v(clk)=$&half fall=1 td=4.9n
meas tran open3 when v(clk)=$&half fall=1 td=7.9n
foreach write 1 2 3
  foreach node m0 m1 m2 m3
    let edge = open{$write}
    let crossing = 9.5n
    meas tran crossing when v(xdut.{$node})=$&half cross=1 td=$&edge
    let master_times[k] = crossing - edge
    let k = k + 1
  end
end
let master_write_ps = vecmax(master_times) * 1e12

* RAIL CHECKS
* Levels are read 50 ps before every CLK edge, at the end of each phase, while D is opposite the
* stored bit. m1, m3, s1 and s3 are read against the supply, so that every net reads high when its
* latch holds 1. While CLK is low the open master holds D, not the stored bit.
let m0_level = v(xdut.m0)
let m1_level = v(vdd) - v(xdut.m1)
let m2_level = v(xdut.m2)
let m3_level = v(vdd) - v(xdut.m3)
let s0_level = v(xdut.s0)
let s1_level = v(vdd) - v(xdut.s1)
let s2_level = v(xdut.s2)
let s3_level = v(vdd) - v(xdut.s3)
let q_level = v(q)
compose check_times values 1.95n 3.45n 4.95n 6.45n 7.95n 9.45n
compose master_bits values 0 1 1 0 0 1
compose slave_bits values 0 0 1 1 0 0
compose clock_high values 1 0 1 0 1 0
let failures = 0
let hold_error_pct = 0
let i = 0
while i < length(check_times)
  let instant = check_times[i]
  let bit = master_bits[i]
  foreach net m0_level m1_level m2_level m3_level
    meas tran level find {$net} at=$&instant
    let level_error = abs(level - bit * supply) / supply * 100
    if level_error > 10
      let failures = failures + 1
    end
    if clock_high[i] & (level_error > hold_error_pct)
      let hold_error_pct = level_error
    end
  end
  let bit = slave_bits[i]
  foreach net s0_level s1_level s2_level s3_level q_level
    meas tran level find {$net} at=$&instant
    let level_error = abs(level - bit * supply) / supply * 100
    if level_error > 10
      let failures = failures + 1
    end
    if level_error > hold_error_pct
      let hold_error_pct = level_error
    end
  end
  let i = i + 1
end

print failures write_ps master_write_ps hold_error_pct
.endc
.end
