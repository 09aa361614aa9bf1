* ota2 dc gain in the integrating phase with the outputs held off their common mode
.include ../circuits/integ2.sp
.include ../circuits/ota2.sp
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

* bias block, vcmo divider in its weak state; the other ota's reference diode on ibias1
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias
xibias1d ibias1 ibias1 vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2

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

* input at the output common mode of integ1 through the source resistance
rinp inp vcmo 1k
rinn inn vcmo 1k

xdut inp inn outp outn fbp fbn sump sumn dhi dhi dhi dhi dlo dlo dlo dlo
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias2 pd vddsw vdd 0 integ2

* Summing nodes biased at dc only, through 10 MOhm as in the loop bench. A servo moves the two
* bias points apart until the differential output equals vhold. Its error passes a 0.16 nHz
* low-pass, so the servo is open at the 10 Hz point where the gain is read.
vhold hold 0 0
eerr err 0 vol='v(hold) - (v(fbp) - v(fbn))'
rerr err errf 1g
cerr errf 0 1
ebiasp biasp 0 vol='v(vcm) - 5*v(errf)'
ebiasn biasn 0 vol='v(vcm) + 5*v(errf)'
rsump sump biasp 10meg
rsumn sumn biasn 10meg

* next stage: quantizer front ends, 8 x 20 fF per side, top plates precharged to vdd in phi2
xlp outp vdd cap_cmim w=10.33u l=10.33u
xln outn vdd cap_cmim w=10.33u l=10.33u
* v2 between integ2 and the quantizer, 150 um
xcw_v2p outp 0 cparasitic c=15f
xcw_v2n outn 0 cparasitic c=15f

* tian probes, as in the loop bench; the differential one excites the ac runs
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
save v(outp) v(outn) v(fbp) v(fbn) v(sump) v(sumn) v(hold)
alter vtp ac = 0.5
alter vtn ac = -0.5

* quiescent
alter vhold dc = 0
op
let vod_mv = 1e3 * (v(fbp) - v(fbn))
let hold_mv = 1e3 * v(hold)
if abs(vod_mv - hold_mv) > 1
  echo "error: differential output $&vod_mv mV, not held at $&hold_mv mV"
end
let outp_mid_v = v(outp)
let outn_mid_v = v(outn)
echo "outp_mid_v = $&outp_mid_v"
echo "outn_mid_v = $&outn_mid_v"
ac dec 1 10 100

* outp 0.14 V up, outn 0.14 V down
alter vhold dc = 0.28
op
let vod_mv = 1e3 * (v(fbp) - v(fbn))
let hold_mv = 1e3 * v(hold)
if abs(vod_mv - hold_mv) > 1
  echo "error: differential output $&vod_mv mV, not held at $&hold_mv mV"
end
let outp_pos_v = v(outp)
let outn_pos_v = v(outn)
echo "outp_pos_v = $&outp_pos_v"
echo "outn_pos_v = $&outn_pos_v"
ac dec 1 10 100

* outp 0.14 V down, outn 0.14 V up
alter vhold dc = -0.28
op
let vod_mv = 1e3 * (v(fbp) - v(fbn))
let hold_mv = 1e3 * v(hold)
if abs(vod_mv - hold_mv) > 1
  echo "error: differential output $&vod_mv mV, not held at $&hold_mv mV"
end
let outp_neg_v = v(outp)
let outn_neg_v = v(outn)
echo "outp_neg_v = $&outp_neg_v"
echo "outn_neg_v = $&outn_neg_v"
ac dec 1 10 100

* gain at 10 Hz from the three ac runs
let gain_mid = db((ac1.v(outp) - ac1.v(outn)) / (ac1.v(sump) - ac1.v(sumn)))
let gain_pos = db((ac2.v(outp) - ac2.v(outn)) / (ac2.v(sump) - ac2.v(sumn)))
let gain_neg = db((ac3.v(outp) - ac3.v(outn)) / (ac3.v(sump) - ac3.v(sumn)))
let dc_gain_mid_db = gain_mid[0]
let dc_gain_pos_db = gain_pos[0]
let dc_gain_neg_db = gain_neg[0]
echo "dc_gain_mid_db = $&dc_gain_mid_db"
echo "dc_gain_pos_db = $&dc_gain_pos_db"
echo "dc_gain_neg_db = $&dc_gain_neg_db"
let dc_gain_min_db = dc_gain_pos_db
if dc_gain_neg_db < dc_gain_pos_db
  let dc_gain_min_db = dc_gain_neg_db
end
echo "dc_gain_min_db = $&dc_gain_min_db"
.endc
.end
