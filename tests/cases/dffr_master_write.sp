* DICE_DFFR_X1 master write of 1 over 0 through D with CLK low, written apart from the width sweep's capture bench
.include header.spice
.include cell.spice
xdut clk d reset_b q vdd vss DICE_DFFR_X1
cm0 xdut.m0 0 1f
cm1 xdut.m1 0 1f
cm2 xdut.m2 0 1f
cm3 xdut.m3 0 1f
vdd vdd 0 1.08
vss vss 0 0
vreset reset_b 0 1.08
vclk clk 0 0
vd d 0 pwl(0 0 0.6n 0 0.7n 1.08)

.control
set num_threads=1
tran 1p 2.5n 0 5p
meas tran start when v(d)=0.54 rise=1
meas tran m0 when v(xdut.m0)=0.54 rise=1
meas tran m1 when v(xdut.m1)=0.54 fall=1
meas tran m2 when v(xdut.m2)=0.54 rise=1
meas tran m3 when v(xdut.m3)=0.54 fall=1
let last = m0
if m1 gt last
  let last = m1
end
if m2 gt last
  let last = m2
end
if m3 gt last
  let last = m3
end
let write_ps = (last - start) * 1e12
print write_ps
.endc
.end
