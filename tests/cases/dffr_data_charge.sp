* DICE_DFFR_X1 data pin charge with the clock low, written apart from the characteriser
* Copy a stores 0 and copy b 1 at the clock's rise; the clock falls, and D then rises on copy a and falls on
* copy b, each a straight ramp of 0.1 ns from 20% to 80%.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "NETLIST"
.option method=gear reltol=1e-4
vvdd vdd 0 1.2
vclk clk 0 pwl(0 0 0.2n 0 0.25n 1.2 1n 1.2 1.05n 0)
vrb rb 0 1.2
vda da 0 pwl(0 0 1.5n 0 1.66667n 1.2)
vdb db 0 pwl(0 1.2 1.5n 1.2 1.66667n 0)
xa clk da rb qa vdd 0 DICE_DFFR_X1
xb clk db rb qb vdd 0 DICE_DFFR_X1
ca qa 0 5f
cb qb 0 5f
.control
set num_threads=1
tran 1p 2n 0 5p
meas tran charge_rise integ i(vda) from=1.5n to=1.583333n
meas tran charge_fall integ i(vdb) from=1.5n to=1.583333n
meas tran qa_end find v(qa) at=1.45n
meas tran qb_end find v(qb) at=1.45n
echo @@ data charge_rise $&charge_rise charge_fall $&charge_fall qa $&qa_end qb $&qb_end
quit
.endc
.end
