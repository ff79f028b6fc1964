* INV_X1 delays at one table point, written apart from the characteriser
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "build/extracted/INV_X1.spice"

* The input edge is [models] waveform, whose time unit is its own 20 to 80 percent time, so dividing
* time by 174 ps gives a 174 ps slew. EDGE_POINTS stands for the file's points, put in by the test.
xdut a y vdd vss INV_X1
vdd vdd 0 1.2
vss vss 0 0
ba a 0 v = 1.2 * (pwl((time - 0.5n) / 174p, EDGE_POINTS) - pwl((time - 4n) / 174p, EDGE_POINTS))
cload y 0 39f

.control
set num_threads=1
tran 1p 8n 0 10p
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo @@ fall_delay $&fall_delay rise_delay $&rise_delay
quit
.endc
.end
