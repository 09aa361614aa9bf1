comparator offsets and hysteresis, each comparator on its own ladder taps, ramped up and down about its own threshold
.include ../circuits/comparator.sp

.param period=390.625n
* phi2 falls at 191 ns into each clock and takes the sample, and q holds that decision from about 205 ns
* into the clock to the next decision
.param tsample=191.5n
.param tdecide=350n
* v2 sits at vcmo, which the bias block sets to 0.525 vdd
.param vcmo={0.525*vdd}
.param lsb=31.25m
* 41 mV either side of each threshold, five sigma of the 8 mV budget, in 2.5 mV steps
.param step=2.5m
.param clocks=32
* The peak sits 0.75 clock past a clock edge, so the falling samples lie about half a step between the
* rising ones and the mid-point of the two trips resolves a quarter step. A hysteresis under half a step
* reads as half a step of either sign.
.param tpeak={(clocks+0.75)*period}
.param swing={step*(clocks+0.75)/2}

* The supply ramps from 0 V. Some mismatch draws at slow gave no operating point at full supply.
vdd vdd 0 pwl(0 0 2n {vdd})
rgate vdd vddsw 5
vpd pd 0 0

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

* reference ladder, tap decoupling and tap wiring as in the quantizer
vrefp vrefp_s 0 0.5
vrefn vrefn_s 0 0
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
xr0 vrefn tap1 0 rppd w=1u l=9.35u b=0
xr1 tap1 tap2 0 rppd w=1u l=9.35u b=0
xr2 tap2 tap3 0 rppd w=1u l=9.35u b=0
xr3 tap3 tap4 0 rppd w=1u l=9.35u b=0
xr4 tap4 tap5 0 rppd w=1u l=9.35u b=0
xr5 tap5 tap6 0 rppd w=1u l=9.35u b=0
xr6 tap6 tap7 0 rppd w=1u l=9.35u b=0
xr7 tap7 tap8 0 rppd w=1u l=9.35u b=0
xr8 tap8 tap9 0 rppd w=1u l=9.35u b=0
xr9 tap9 tap10 0 rppd w=1u l=9.35u b=0
xr10 tap10 tap11 0 rppd w=1u l=9.35u b=0
xr11 tap11 tap12 0 rppd w=1u l=9.35u b=0
xr12 tap12 tap13 0 rppd w=1u l=9.35u b=0
xr13 tap13 tap14 0 rppd w=1u l=9.35u b=0
xr14 tap14 tap15 0 rppd w=1u l=9.35u b=0
xr15 tap15 vrefp 0 rppd w=1u l=9.35u b=0
xcd5 tap5 0 cap_cmim w=25.8u l=25.8u
xcd6 tap6 0 cap_cmim w=25.8u l=25.8u
xcd7 tap7 0 cap_cmim w=25.8u l=25.8u
xcd8 tap8 0 cap_cmim w=25.8u l=25.8u
xcd9 tap9 0 cap_cmim w=25.8u l=25.8u
xcd10 tap10 0 cap_cmim w=25.8u l=25.8u
xcd11 tap11 0 cap_cmim w=25.8u l=25.8u
xcd12 tap12 0 cap_cmim w=25.8u l=25.8u
xcw_tap5 tap5 0 cparasitic c=10f
xcw_tap6 tap6 0 cparasitic c=10f
xcw_tap7 tap7 0 cparasitic c=10f
xcw_tap8 tap8 0 cparasitic c=10f
xcw_tap9 tap9 0 cparasitic c=10f
xcw_tap10 tap10 0 cparasitic c=10f
xcw_tap11 tap11 0 cparasitic c=10f
xcw_tap12 tap12 0 cparasitic c=10f

* Comparators k and 7-k share their two taps. In the quantizer the plates of such a pair carry v2p and v2n
* alike, so the charge that they switch onto each tap does not depend on v2. Comparators 0 to 3 are ramped
* in the first half while 4 to 7 take their partners' inputs, and the halves then swap.
.param thalf={2*tpeak}
vcm cm 0 {vcmo}
vu0 u0 0 pwl(0 {-7*lsb-swing} {tpeak} {-7*lsb+swing} {thalf} {-7*lsb-swing} {thalf+1n} {7*lsb-swing} {thalf+tpeak} {7*lsb+swing} {2*thalf} {7*lsb-swing})
vu1 u1 0 pwl(0 {-5*lsb-swing} {tpeak} {-5*lsb+swing} {thalf} {-5*lsb-swing} {thalf+1n} {5*lsb-swing} {thalf+tpeak} {5*lsb+swing} {2*thalf} {5*lsb-swing})
vu2 u2 0 pwl(0 {-3*lsb-swing} {tpeak} {-3*lsb+swing} {thalf} {-3*lsb-swing} {thalf+1n} {3*lsb-swing} {thalf+tpeak} {3*lsb+swing} {2*thalf} {3*lsb-swing})
vu3 u3 0 pwl(0 {-1*lsb-swing} {tpeak} {-1*lsb+swing} {thalf} {-1*lsb-swing} {thalf+1n} {1*lsb-swing} {thalf+tpeak} {1*lsb+swing} {2*thalf} {1*lsb-swing})
vu4 u4 0 pwl(0 {-1*lsb-swing} {tpeak} {-1*lsb+swing} {thalf} {-1*lsb-swing} {thalf+1n} {1*lsb-swing} {thalf+tpeak} {1*lsb+swing} {2*thalf} {1*lsb-swing})
vu5 u5 0 pwl(0 {-3*lsb-swing} {tpeak} {-3*lsb+swing} {thalf} {-3*lsb-swing} {thalf+1n} {3*lsb-swing} {thalf+tpeak} {3*lsb+swing} {2*thalf} {3*lsb-swing})
vu6 u6 0 pwl(0 {-5*lsb-swing} {tpeak} {-5*lsb+swing} {thalf} {-5*lsb-swing} {thalf+1n} {5*lsb-swing} {thalf+tpeak} {5*lsb+swing} {2*thalf} {5*lsb-swing})
vu7 u7 0 pwl(0 {-7*lsb-swing} {tpeak} {-7*lsb+swing} {thalf} {-7*lsb-swing} {thalf+1n} {7*lsb-swing} {thalf+tpeak} {7*lsb+swing} {2*thalf} {7*lsb-swing})
evp0 vp0_s cm u0 0 0.5
evn0 vn0_s cm u0 0 -0.5
evp1 vp1_s cm u1 0 0.5
evn1 vn1_s cm u1 0 -0.5
evp2 vp2_s cm u2 0 0.5
evn2 vn2_s cm u2 0 -0.5
evp3 vp3_s cm u3 0 0.5
evn3 vn3_s cm u3 0 -0.5
evp4 vp4_s cm u4 0 0.5
evn4 vn4_s cm u4 0 -0.5
evp5 vp5_s cm u5 0 0.5
evn5 vn5_s cm u5 0 -0.5
evp6 vp6_s cm u6 0 0.5
evn6 vn6_s cm u6 0 -0.5
evp7 vp7_s cm u7 0 0.5
evn7 vn7_s cm u7 0 -0.5
rvp0 vp0_s vp0 2k
rvn0 vn0_s vn0 2k
rvp1 vp1_s vp1 2k
rvn1 vn1_s vn1 2k
rvp2 vp2_s vp2 2k
rvn2 vn2_s vn2 2k
rvp3 vp3_s vp3 2k
rvn3 vn3_s vn3 2k
rvp4 vp4_s vp4 2k
rvn4 vn4_s vn4 2k
rvp5 vp5_s vp5 2k
rvn5 vn5_s vn5 2k
rvp6 vp6_s vp6 2k
rvn6 vn6_s vn6 2k
rvp7 vp7_s vp7 2k
rvn7 vn7_s vn7 2k

* comparator k on taps k+5 and 12-k, threshold (2k-7) lsb
x0 vp0 vn0 tap5 tap12 phi1d phi1db phi2 phi2b phi2d phi2db phic q0 pd vdd vddsw vdd 0 comparator
x1 vp1 vn1 tap6 tap11 phi1d phi1db phi2 phi2b phi2d phi2db phic q1 pd vdd vddsw vdd 0 comparator
x2 vp2 vn2 tap7 tap10 phi1d phi1db phi2 phi2b phi2d phi2db phic q2 pd vdd vddsw vdd 0 comparator
x3 vp3 vn3 tap8 tap9 phi1d phi1db phi2 phi2b phi2d phi2db phic q3 pd vdd vddsw vdd 0 comparator
x4 vp4 vn4 tap9 tap8 phi1d phi1db phi2 phi2b phi2d phi2db phic q4 pd vdd vddsw vdd 0 comparator
x5 vp5 vn5 tap10 tap7 phi1d phi1db phi2 phi2b phi2d phi2db phic q5 pd vdd vddsw vdd 0 comparator
x6 vp6 vn6 tap11 tap6 phi1d phi1db phi2 phi2b phi2d phi2db phic q6 pd vdd vddsw vdd 0 comparator
x7 vp7 vn7 tap12 tap5 phi1d phi1db phi2 phi2b phi2d phi2db phic q7 pd vdd vddsw vdd 0 comparator
cq0 q0 0 25f
cq1 q1 0 25f
cq2 q2 0 25f
cq3 q3 0 25f
cq4 q4 0 25f
cq5 q5 0 25f
cq6 q6 0 25f
cq7 q7 0 25f

.option method=gear reltol=1e-4
* A step of period/8 puts the ramps' corners and the change of halves on the linearized grid. The
* maximum step stays at the former 2 ns.
.tran {period/8} {2*thalf} 0 2n

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vp0_s) v(vn0_s) v(vp1_s) v(vn1_s) v(vp2_s) v(vn2_s) v(vp3_s) v(vn3_s) v(vp4_s) v(vn4_s) v(vp5_s) v(vn5_s) v(vp6_s) v(vn6_s) v(vp7_s) v(vn7_s)
run
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vp0_s) v(vn0_s) v(vp1_s) v(vn1_s) v(vp2_s) v(vn2_s) v(vp3_s) v(vn3_s) v(vp4_s) v(vn4_s) v(vp5_s) v(vn5_s) v(vp6_s) v(vn6_s) v(vp7_s) v(vn7_s)
* decisions and inputs for weldsm.comparator_offset_post
wrdata comparator_offset.data v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vp0_s,vn0_s) v(vp1_s,vn1_s) v(vp2_s,vn2_s) v(vp3_s,vn3_s) v(vp4_s,vn4_s) v(vp5_s,vn5_s) v(vp6_s,vn6_s) v(vp7_s,vn7_s)
.endc
.end
