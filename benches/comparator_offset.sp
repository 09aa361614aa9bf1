comparator offset, eight comparators on one slow ramp
.include ../circuits/comparator.sp

.param period=390.625n
* v2 sits at vcmo, which the bias block sets to 0.525 vdd
.param vcmo={0.525*vdd}
.param vtap=0.265625
* +-48 mV holds six sigma of the 8 mV budget, in 0.75 mV steps
.param span=96m
.param cycles=128
.param tramp={cycles*period}

* The supply ramps from 0 V. Some mismatch draws at slow gave no operating point at full supply.
vdd vdd 0 pwl(0 0 2n {vdd})
rgate vdd vddsw 5
vpd pd 0 0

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

* differential ramp through 2 kohm a side
vvp vp_s 0 pwl(0 {vcmo-span/4} {tramp} {vcmo+span/4})
vvn vn_s 0 pwl(0 {vcmo+span/4} {tramp} {vcmo-span/4})
rvp vp_s vp 2k
rvn vn_s vn 2k

* one tap pair, decoupled, for all
vtap tap_s 0 {vtap}
rtp tap_s tp 5k
rtn tap_s tn 5k
ctp tp 0 2p
ctn tn 0 2p

x0 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q0 pd vddsw vdd 0 comparator
x1 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q1 pd vddsw vdd 0 comparator
x2 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q2 pd vddsw vdd 0 comparator
x3 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q3 pd vddsw vdd 0 comparator
x4 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q4 pd vddsw vdd 0 comparator
x5 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q5 pd vddsw vdd 0 comparator
x6 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q6 pd vddsw vdd 0 comparator
x7 vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q7 pd vddsw vdd 0 comparator
cq0 q0 0 25f
cq1 q1 0 25f
cq2 q2 0 25f
cq3 q3 0 25f
cq4 q4 0 25f
cq5 q5 0 25f
cq6 q6 0 25f
cq7 q7 0 25f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam spanc={span}
.csparam trampc={tramp}
.tran 2n {tramp}

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
let half = vddc/2
let per = 390.625e-9
let rate = spanc / trampc
* the decision in cycle n rests on the sample taken at the fall of phi2 in that cycle
let offsets = vector(8)
let k = 0
while k < 8
  meas tran tq when v(q{$&k})=half rise=1 td=200n
  let n = floor(tq / per)
  let offset = 1e3 * (rate * (n * per + 191.5e-9) - rate * per / 2 - spanc / 2)
  let offsets[k] = offset
  echo "offset{$&k}_mv = $&offset"
  let k = k + 1
end
let mean = mean(offsets)
let sigma = sqrt(mean((offsets - mean) * (offsets - mean)))
let rms = sqrt(mean(offsets * offsets))
echo "offset_mean_mv = $&mean"
echo "offset_sigma_mv = $&sigma"
echo "offset_rms_mv = $&rms"
.endc
.end
