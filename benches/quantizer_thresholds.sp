quantizer thresholds from a slow differential ramp of v2
.include ../circuits/comparator.sp
.include ../circuits/quantizer.sp

.param period=390.625n
* v2 sits at vcmo, which the bias block sets to 0.525 vdd
.param vcmo={0.525*vdd}
.param vstart=-260m
.param vstop=260m
.param step=2m
.param tramp={(vstop-vstart)/step*period}

* supplies, vddsw through the header
vdd vdd 0 {vdd}
rgate vdd vddsw 5
vpd pd 0 0
vrefp vrefp_s 0 0.5
vrefn vrefn_s 0 0
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* phases through 50 ohm, phi2 first so that the first decision has a sample
vphi2 phi2_s 0 pulse(0 {vdd} 3n 1n 1n 187n {period})
vphi2b phi2b_s 0 pulse({vdd} 0 3n 1n 1n 187n {period})
vphi2d phi2d_s 0 pulse(0 {vdd} 4n 1n 1n 189n {period})
vphi2db phi2db_s 0 pulse({vdd} 0 4n 1n 1n 189n {period})
vphi1d phi1d_s 0 pulse(0 {vdd} 198n 1n 1n 189n {period})
vphi1db phi1db_s 0 pulse({vdd} 0 198n 1n 1n 189n {period})
vphic phic_s 0 pulse(0 {vdd} 203n 1n 1n 184n {period})
rphi1d phi1d_s phi1d 50
rphi1db phi1db_s phi1db 50
rphic phic_s phic 50
rphi2 phi2_s phi2 50
rphi2b phi2b_s phi2b 50
rphi2d phi2d_s phi2d 50
rphi2db phi2db_s phi2db 50

* v2 ramp through 2 kohm a side
vv2p v2p_s 0 pwl(0 {vcmo+vstart/2} {tramp} {vcmo+vstop/2})
vv2n v2n_s 0 pwl(0 {vcmo-vstart/2} {tramp} {vcmo-vstop/2})
rv2p v2p_s v2p 2k
rv2n v2n_s v2n 2k

xdut v2p v2n vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db phic t0 t1 t2 t3 t4 t5 t6 t7 pd 0 vddsw vdd 0 quantizer

* logic inputs and 200 um of wire
ct0 t0 0 25f
ct1 t1 0 25f
ct2 t2 0 25f
ct3 t3 0 25f
ct4 t4 0 25f
ct5 t5 0 25f
ct6 t6 0 25f
ct7 t7 0 25f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam vstartc={vstart}
.csparam ratec={step/period}
.tran 2n {tramp}

.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) i(vdd) i(vrefp)
run
let half = vddc/2
let per = 390.625e-9
* the decision in cycle n rests on v2 at the fall of phi2 in that cycle,
* and the threshold lies half a step below that sample
let worst = 0
let k = 0
while k < 8
  meas tran tq when v(t{$&k})=half rise=1 td=200n
  let n = floor(tq / per)
  let th = 1e3 * (vstartc + ratec * (n * per + 191.5e-9) - ratec * per / 2)
  let ideal = (2 * k - 7) * 31.25
  let err = abs(th - ideal)
  if err > worst
    let worst = err
  end
  echo "threshold{$&k}_mv = $&th"
  let k = k + 1
end
echo "threshold_error_mv = $&worst"
meas tran iref avg i(vrefp) from=1200n to=10000n
let ladder_ua = -1e6 * iref
echo "ladder_current_ua = $&ladder_ua"
meas tran isup avg i(vdd) from=1200n to=10000n
let supply_ua = -1e6 * isup
echo "supply_ua = $&supply_ua"
.endc
.end
