* INV_X1 input charge at the greatest slew and least load of its table, written apart from the characteriser
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "build/extracted/INV_X1.spice"

* Edges of [models] waveform at a 2.5074 ns slew (its time unit is its own 20 to 80 percent time), the
* rising one from 0.5 ns and the falling one from 12 ns. EDGE_POINTS stands for the file's points.
xdut a y vdd vss INV_X1
vdd vdd 0 1.2
vss vss 0 0
bdrive drive 0 v = 1.2 * (pwl((time - 0.5n) / 2.5074n, EDGE_POINTS) - pwl((time - 12n) / 2.5074n, EDGE_POINTS))
vsense drive a 0
cload y 0 1f

.control
set num_threads=1
tran 1p 24n 0 10p
meas tran half_rise when v(a)=0.6 rise=1
meas tran half_fall when v(a)=0.6 fall=1
meas tran charge_rise integ i(vsense) from=0.5n to=$&half_rise
meas tran charge_fall integ i(vsense) from=12n to=$&half_fall
echo @@ charge_rise $&charge_rise charge_fall $&charge_fall
quit
.endc
.end
