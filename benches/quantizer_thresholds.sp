quantizer thresholds and hysteresis from a ramp of v2 up and down through every threshold
.include ../circuits/comparator.sp
.include ../circuits/quantizer.sp

.param period=390.625n
* the top plates take the sample as phi2 falls, and the strobe registers t no earlier than 10 ns after
* phic rises
.param tsample=191.5n
.param tdecide=213.5n
* v2 sits at vcmo, which the bias block sets to 0.525 vdd
.param vcmo={0.525*vdd}
.param vlow=-250m
.param step=5m
.param clocks=100

* The ramp turns a quarter clock after a sample, so the falling samples lie half a step between the
* rising ones and the mid-point of the two trips resolves a quarter step.
.param tpeak={(clocks+0.25)*period+tsample}
.param vpeak={vlow+step*(clocks+0.25)}
.param vzero={vlow-step*tsample/period}
.param tstop={(2*clocks+1)*period}

* supplies, vddsw through the header
vdd vdd 0 {vdd}
rgate vdd vddsw 5
vpd pd 0 0
vrefp vrefp_s 0 0.5
vrefn vrefn_s 0 0
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10

* Phases through 50 ohm. phi2 and phi2d are high from the start, so that every plate has a dc path in
* the operating point (at slow it failed with floating plates) and the first decision has a sample.
vphi2 phi2_s 0 pulse({vdd} 0 191n 1n 1n {period-189n} {period})
vphi2b phi2b_s 0 pulse(0 {vdd} 191n 1n 1n {period-189n} {period})
vphi2d phi2d_s 0 pulse({vdd} 0 194n 1n 1n {period-191n} {period})
vphi2db phi2db_s 0 pulse(0 {vdd} 194n 1n 1n {period-191n} {period})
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

* v2 through 2 kohm a side
vv2p v2p_s 0 pwl(0 {vcmo+vzero/2} {tpeak} {vcmo+vpeak/2} {2*tpeak-tsample} {vcmo+vlow/2})
vv2n v2n_s 0 pwl(0 {vcmo-vzero/2} {tpeak} {vcmo-vpeak/2} {2*tpeak-tsample} {vcmo-vlow/2})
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

* The corners of the phase sources are breakpoints, so the step is bounded at every edge and grows to
* 50 ns between them. chgtol 1e-16 bounds the step while the latches regenerate, without which runs
* stopped with a time step too small.
.option method=gear reltol=1e-3 chgtol=1e-16
.tran 1n {tstop} 0 50n

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(v2p_s) v(v2n_s) i(vrefp) i(vdd)
run
* decisions, v2 and currents for weldsm.quantizer_post
wrdata quantizer_thresholds.data v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(v2p_s,v2n_s) i(vrefp) i(vdd)
.endc
.end
