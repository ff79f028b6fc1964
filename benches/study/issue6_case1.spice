DICE_DFFR_X1 plan schematic, single strikes on the shared reset and gate drivers
.lib cornerMOSlv.lib mos_tt
.include dice_dffr.inc
.temp 25

* SETTINGS
.param vdd=1.2 tfall=100n dlate=1 ts=3n qs=2p tgt=0 dir=1

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vss VSS 0 0
vrb RESET_B 0 {vdd}
vd D 0 PWL(0 {vdd} 2n {vdd} 2.05n {dlate*vdd})
vclk CLK 0 PWL(0 0 0.5n 0 0.55n {vdd} {tfall} {vdd} {tfall+50p} 0)

* FLIP-FLOP, PLAN ORDER
xff D CLK RESET_B Q m0 m1 m2 m3 s0 s1 s2 s3 m2 m0 rst em emn es esn VDD VSS dice_dffr
cq Q 0 5f

* STRIKES
* The current is I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = 5 ps, tf = 100 ps.
* Only the source whose index equals tgt carries current. dir = 1 injects and -1 draws.
i0 0 n0 EXP(0 {qs*dir*(tgt==0)/95p} {ts} 5p {ts} 100p)
v0 n0 rst 0
i1 0 n1 EXP(0 {qs*dir*(tgt==1)/95p} {ts} 5p {ts} 100p)
v1 n1 em 0
i2 0 n2 EXP(0 {qs*dir*(tgt==2)/95p} {ts} 5p {ts} 100p)
v2 n2 emn 0
i3 0 n3 EXP(0 {qs*dir*(tgt==3)/95p} {ts} 5p {ts} 100p)
v3 n3 es 0
i4 0 n4 EXP(0 {qs*dir*(tgt==4)/95p} {ts} 5p {ts} 100p)
v4 n4 esn 0
i5 0 n5 EXP(0 {qs*dir*(tgt==5)/95p} {ts} 5p {ts} 100p)
v5 n5 m1 0
i6 0 n6 EXP(0 {qs*dir*(tgt==6)/95p} {ts} 5p {ts} 100p)
v6 n6 s0 0

.control
set num_threads=1

* TEST LIST
* targets: 0 rst, 1 em, 2 emn, 3 es, 4 esn, 5 m1, 6 s0
* tfall 100n keeps CLK high and 1.5n leaves it low. The cell stores 1 (1010) before the strike.
compose list_target values 0 0 1 2 3 4 1 3 5 6
compose list_fall values 100e-9 1.5e-9 100e-9 100e-9 1.5e-9 1.5e-9 100e-9 1.5e-9 100e-9 1.5e-9
compose list_d values 1 1 0 0 0 0 1 1 0 0
compose list_dir values 1 1 1 (-1) 1 (-1) 1 1 1 (-1)
let steps = 12
let qmax = 2e-12
let tjudge = 4.02e-9

let test = 0
while test lt length(list_target)
  let target = list_target[test]
  let fall = list_fall[test]
  let dlevel = list_d[test]
  let direction = list_dir[test]
  alterparam tgt = $&target
  alterparam tfall = $&fall
  alterparam dlate = $&dlevel
  alterparam dir = $&direction

* Run 0 is the 2 pC strike, runs 1 to steps bisect, the last two check 0.9 and 1.1 Qcrit.
  let lo = 0
  let hi = qmax
  let run = 0
  while run lt steps + 3
    if run eq 0
      let charge = qmax
    else
      if run le steps
        let charge = (lo + hi)/2
      else
        let charge = hi*(0.9 + 0.2*(run - steps - 1))
      end
    end
    alterparam qs = $&charge
    reset
    tran 1p 4.05n 0 2p

* JUDGE
    meas tran delivered integ i(v$&target) from=2.9n to=4.05n
    meas tran vq find v(q) at=$&tjudge
    meas tran vs0 find v(s0) at=$&tjudge
    meas tran vs1 find v(s1) at=$&tjudge
    meas tran vs2 find v(s2) at=$&tjudge
    meas tran vs3 find v(s3) at=$&tjudge
    meas tran vm0 find v(m0) at=$&tjudge
    meas tran vm1 find v(m1) at=$&tjudge
    meas tran vm2 find v(m2) at=$&tjudge
    meas tran vm3 find v(m3) at=$&tjudge
    let wrong = (vq lt 0.6) + (vs0 lt 0.6) + (vs1 gt 0.6) + (vs2 lt 0.6) + (vs3 gt 0.6)
    let bs0 = vs0 gt 0.6
    let bs1 = vs1 gt 0.6
    let bs2 = vs2 gt 0.6
    let bs3 = vs3 gt 0.6
    let bm0 = vm0 gt 0.6
    let bm1 = vm1 gt 0.6
    let bm2 = vm2 gt 0.6
    let bm3 = vm3 gt 0.6
    let bq = vq gt 0.6
    let upset = wrong gt 0
    let qdel = abs(delivered)
    set upflag = $&upset
    echo "strike test=$&test run=$&run target=$&target fall=$&fall dlate=$&dlevel dir=$&direction q=$&charge delivered=$&qdel upset=$&upset slave=$&bs0$&bs1$&bs2$&bs3 master=$&bm0$&bm1$&bm2$&bm3 Q=$&bq"
    setplot const
    destroy all

* NEXT CHARGE
    let upset = $upflag
    if run eq 0
      if upset eq 0
        let run = steps + 3
      end
    else
      if run le steps
        if upset gt 0
          let hi = charge
        else
          let lo = charge
        end
      end
    end
    if run eq steps
      echo "critical test=$&test qcrit=$&hi"
    end
    let run = run + 1
  end
  let test = test + 1
end
.endc
.end
