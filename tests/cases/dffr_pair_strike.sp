* DICE_DFFR_X1 master pair strike with CLK high, written apart from the width sweep's deck
.include header.spice
.include cell.spice
.include strikes.spice
xdut clk d reset_b q vdd vss DICE_DFFR_X1
vdd vdd 0 1.08
vss vss 0 0
vreset reset_b 0 1.08
vd d 0 {dval}
vclk clk 0 pwl(0 0 0.3n 0 0.4n 1.08)

.control
set num_threads=1
tran 1p 3.4n 0 5p
meas tran before find v(q) at=1.9n
meas tran after find v(q) at=3.2n
print before after
.endc
.end
