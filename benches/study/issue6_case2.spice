DICE_DFFR_X1 plan schematic, master-node strike across the falling clock edge, two slave orders
.lib cornerMOSlv.lib mos_tt
.include dice_dffr.inc
.temp 25

* SETTINGS
.param vdd=1.2 tfall=3n dstate=1 ts=2.5n qs=2p tgt=1 dir=1

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
vrb RESET_B 0 {vdd}
vd D 0 {dstate*vdd}
vclk CLK 0 PWL(0 0 0.5n 0 0.55n {vdd} {tfall} {vdd} {tfall+50p} 0)

* PLAN ORDER: s1 from m2, s3 from m0
xplan D CLK RESET_B pq pm0 pm1 pm2 pm3 ps0 ps1 ps2 ps3 pm2 pm0 prst pem pemn pes pesn VDD VSS dice_dffr
cpq pq 0 5f

* REVERSED ORDER: s1 from m0, s3 from m2
xrev D CLK RESET_B rq rm0 rm1 rm2 rm3 rs0 rs1 rs2 rs3 rm0 rm2 rrst rem remn res resn VDD VSS dice_dffr
crq rq 0 5f

* STRIKES
* The same pulse hits the same master node of both flip-flops. dir = 1 injects and -1 draws.
ip0 0 np0 EXP(0 {qs*dir*(tgt==0)/95p} {ts} 5p {ts} 100p)
vp0 np0 pm0 0
ip1 0 np1 EXP(0 {qs*dir*(tgt==1)/95p} {ts} 5p {ts} 100p)
vp1 np1 pm1 0
ip2 0 np2 EXP(0 {qs*dir*(tgt==2)/95p} {ts} 5p {ts} 100p)
vp2 np2 pm2 0
ip3 0 np3 EXP(0 {qs*dir*(tgt==3)/95p} {ts} 5p {ts} 100p)
vp3 np3 pm3 0
ir0 0 nr0 EXP(0 {qs*dir*(tgt==0)/95p} {ts} 5p {ts} 100p)
vr0 nr0 rm0 0
ir1 0 nr1 EXP(0 {qs*dir*(tgt==1)/95p} {ts} 5p {ts} 100p)
vr1 nr1 rm1 0
ir2 0 nr2 EXP(0 {qs*dir*(tgt==2)/95p} {ts} 5p {ts} 100p)
vr2 nr2 rm2 0
ir3 0 nr3 EXP(0 {qs*dir*(tgt==3)/95p} {ts} 5p {ts} 100p)
vr3 nr3 rm3 0

.control
set num_threads=1

* CASES
* state 1 stores 1010 and state 0 stores 0101, m1 in state 1 gets the charge scan
compose list_state values 1 1 1 1 1 1 1 1 0 0 0 0
compose list_node values 1 1 1 1 1 0 2 3 0 1 2 3
compose list_charge values 2e-12 500e-15 100e-15 30e-15 10e-15 2e-12 2e-12 2e-12 2e-12 2e-12 2e-12 2e-12
compose list_dir values 1 1 1 1 1 (-1) (-1) 1 1 (-1) 1 (-1)

* Strike start relative to the 50% point of the falling CLK edge (3.025 ns).
compose list_offset values (-800e-12) (-600e-12) (-400e-12) (-300e-12) (-200e-12) (-150e-12) (-100e-12) (-50e-12) 0 50e-12
let edge = 3.025e-9
let tjudge = 4.3e-9

let case = 0
while case lt length(list_state)
  let state = list_state[case]
  let node = list_node[case]
  let charge = list_charge[case]
  let direction = list_dir[case]
  alterparam dstate = $&state
  alterparam tgt = $&node
  alterparam qs = $&charge
  alterparam dir = $&direction
  let step = 0
  while step lt length(list_offset)
    let offset = list_offset[step]
    let start = edge + offset
    alterparam ts = $&start
    reset
    tran 1p 4.35n 0 2p

* JUDGE
    meas tran delivered integ i(vp$&node) from=2n to=4.35n
    let qdel = abs(delivered)
    foreach flop p r
      meas tran vq find v({$flop}q) at=$&tjudge
      meas tran v0 find v({$flop}s0) at=$&tjudge
      meas tran v1 find v({$flop}s1) at=$&tjudge
      meas tran v2 find v({$flop}s2) at=$&tjudge
      meas tran v3 find v({$flop}s3) at=$&tjudge
      let b0 = v0 gt 0.6
      let b1 = v1 gt 0.6
      let b2 = v2 gt 0.6
      let b3 = v3 gt 0.6
      let bq = vq gt 0.6
      let wrong = abs(b0 - state) + abs(b1 - 1 + state) + abs(b2 - state) + abs(b3 - 1 + state) + abs(bq - state)
      let upset = wrong gt 0
      echo "edge order=$flop state=$&state node=m$&node q=$&charge delivered=$&qdel offset=$&offset upset=$&upset slave=$&b0$&b1$&b2$&b3 Q=$&bq"
    end
    setplot const
    destroy all
    let step = step + 1
  end
  let case = case + 1
end
.endc
.end
