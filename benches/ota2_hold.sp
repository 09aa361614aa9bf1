* ota2 loop gain in the holding phase, tian probe at out/fb
.include ../circuits/integ2.sp
.include ../circuits/ota2.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp
.include ../circuits/quantizer.sp
.include ../circuits/comparator.sp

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

* bias block, vcmo divider in its weak state; the other ota's reference diode on ibias1
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias
xibias1d ibias1 ibias1 vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2

* holding phase held, code 4, latch in reset
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi1d phi1d 0 {vdd}
vphi1db phi1db 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vphi2d phi2d 0 0
vphi2db phi2db 0 {vdd}
vphic phic 0 0
vrst rst 0 0
vpd pd 0 0
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* Logic reset held, so that the comparators' wake-up precharge ties their top plates to vddsw. With
* phi2 and lrst low those plates touch only gates, and the operating point failed at slow.
vlrst lrst_s 0 {vdd}
rlrst lrst_s lrst 1k

* input at the output common mode of integ1 through the source resistance
rinp inp vcmo 1k
rinn inn vcmo 1k

xdut inp inn outp outn fbp fbn sump sumn dhi dhi dhi dhi dlo dlo dlo dlo
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias2 pd vddsw vdd 0 integ2

* Summing nodes biased at dc only, as in the integrating-phase bench. In phi1 only cint and the
* ota input sit on them, so the 10 MOhm pole moves up to near 50 kHz, still far below the ugf.
rsump sump vcm 10meg
rsumn sumn vcm 10meg

* next stage: the quantizer, its front ends off v2 and on the ladder taps in phi1d
xq outp outn vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db phic t0 t1 t2 t3 t4 t5 t6 t7 pd lrst vddsw vdd 0 quantizer
* v2 between integ2 and the quantizer, 150 um
xcw_v2p outp 0 cparasitic c=15f
xcw_v2n outn 0 cparasitic c=15f

* tian probes
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* The cmfb control node holds its charge from cycle to cycle, so an operating point alone leaves it
* floating. A 10 MOhm path sets it to the sc steady state, vcmfb + (output cm - vcmo), and acts
* only below 100 kHz.
ectl ctlq 0 vol='v(vcmfb) + 0.5*(v(fbp)+v(fbn)) - v(vcmo)'
rctl ctlq xdut.xota.ctl 10meg

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(fbp)={vdd/2} v(fbn)={vdd/2} v(sump)=0.25 v(sumn)=0.25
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
