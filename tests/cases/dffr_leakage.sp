* DICE_DFFR_X1 leakage with CLK, D and RESET_B high and Q high, written apart from the characteriser
* Every storage node starts at the level of a stored 1 in both latches, and the operating point keeps it.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "NETLIST"
.option method=gear reltol=1e-4
vvdd vdd 0 1.2
vclk clk 0 1.2
vd d 0 1.2
vrb rb 0 1.2
xcell clk d rb q vdd 0 DICE_DFFR_X1
.nodeset v(xcell.m0)=1.2 v(xcell.m1)=0 v(xcell.m2)=1.2 v(xcell.m3)=0 v(xcell.s0)=1.2 v(xcell.s1)=0 v(xcell.s2)=1.2 v(xcell.s3)=0 v(q)=1.2
.control
set num_threads=1
op
let leakage = -i(vvdd) * 1.2
let held = v(q)
echo @@ state leakage $&leakage q $&held
quit
.endc
.end
