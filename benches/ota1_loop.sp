* ota1 loop gain in the integrating phase, tian probe at out/fb
.include ../circuits/integ1.sp
.include ../circuits/ota1.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp

* supplies and references through their source impedances
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vddsw vddsw 0 {vdd}
vvrefp vrefp_s 0 0.5
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 0
rvrefn vrefn_s vrefn 5
vvcm vcm_s 0 0.25
rvcm vcm_s vcm 5

* bias block, vcmo divider in its weak state; the other ota's reference diode on ibias2
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias
xibias2d ibias2 ibias2 vdd vdd sg13_lv_pmos w=3.6u l=1u

* integrating phase held, code 4
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vphi2d phi2d 0 {vdd}
vphi2db phi2db 0 0
vrst rst 0 0
vpd pd 0 0
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* input at the common mode through the source resistance
rinp inp vcm 1k
rinn inn vcm 1k

xdut inp inn outp outn fbp fbn sump sumn dhi dhi dhi dhi dlo dlo dlo dlo
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias1 pd vddsw vdd 0 integ1

* Summing nodes biased at dc only. The input pair's gate current (up to 2 nA at fast) would
* lift them far through 1 TOhm. In operation the sampling and dac capacitors, reset to vcm every
* phi1, hold them like 100 kOhm, so 10 MOhm stands in, and lifts them 19 mV at fast.
rsump sump vcm 10meg
rsumn sumn vcm 10meg

* integ2 samples v1 in phi1 only, so in this phase its input switches are off and v1 carries
* only their junctions, within the wire load of integ1

* tian probes
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* The cmfb control node holds its charge from cycle to cycle, so an operating point alone leaves it
* floating. A 10 MOhm path sets it to the sc steady state, vcmr + (output cm - vcmo), and acts
* only below 100 kHz.
ectl ctlq 0 vol='v(xdut.xota.vcmr) + 0.5*(v(fbp)+v(fbn)) - v(vcmo)'
rctl ctlq xdut.xota.ctl 10meg

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(fbp) v(fbn) v(sump) v(sumn) i(vtp) i(vtn)
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 40 10 2g
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 0.5
alter itn ac = -0.5
ac dec 40 10 2g
alter itp ac = 0
alter itn ac = 0
alter vtp ac = 1
alter vtn ac = 1
ac dec 40 10 2g
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = 1
ac dec 40 10 2g

setplot ac2
let gain = db((ac1.v(outp) - ac1.v(outn)) / (ac1.v(sump) - ac1.v(sumn)))
let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(fbp) - ac1.v(fbn))
let iab = i(vtn) - i(vtp)
let ti = (1 - iab) / iab
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac dm_ugf when tdb=0 fall=1
meas ac dm_phase find tph at=dm_ugf
let phase_margin_deg = 180 + dm_phase
let dm_ugf_mhz = dm_ugf / 1e6
let dc_gain_db = gain[0]
let dm_loop_db = tdb[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dm_loop_db = $&dm_loop_db"
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

setplot ac4
let tv = -(ac3.v(outp) + ac3.v(outn)) / (ac3.v(fbp) + ac3.v(fbn))
let iab = -(i(vtn) + i(vtp))
let ti = (2 - iab) / iab
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac cm_ugf when tdb=0 fall=1
meas ac cm_phase find tph at=cm_ugf
let cm_phase_margin_deg = 180 + cm_phase
let cm_ugf_mhz = cm_ugf / 1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
