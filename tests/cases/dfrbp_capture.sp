* sg13g2_dfrbp_1 with straight input ramps, a second simulation for the comparison's flip-flop bench
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
vvdd vdd 0 1.2
vvss vss 0 0
vreset_b reset_b 0 pwl({reset})
vclk clk 0 pwl({clock})
vd d 0 pwl({data})
cq q 0 {load}
.option method=gear reltol=1e-4
.control
set num_threads=1
{analysis}
{measures}
quit
.endc
.end
