* ota1 dc gain in the integrating-phase loop with the outputs held 0.14 V a side either way
.include ../circuits/integ1.sp
.include ../circuits/ota1.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp

.param swing=0.28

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

* Summing nodes driven from vcm with vofs between them. Through the 10 MOhm of the loop bench an
* operating point settles them only to some 10 uV, as large as the input that holds the output.
* The gain is read at 10 Hz, where cint on the driven nodes is no load.
vofs ofs 0 dc 0 ac 1
esump sump vcm ofs 0 -0.5
esumn sumn vcm ofs 0 0.5

* fb plates on the outputs
vtp fbp outp 0
vtn fbn outn 0

* cmfb control node at its sc steady state, as in the loop bench
ectl ctlq 0 vol='v(xdut.xota.vcmr) + 0.5*(v(fbp)+v(fbn)) - v(vcmo)'
rctl ctlq xdut.xota.ctl 10meg

.csparam swing={swing}
.option method=gear reltol=1e-4
.control
set num_threads=1

* Offsets that hold outp - outn at -swing, 0 and +swing, from one coarse sweep and a fine one about
* each. With mismatch the offset of a sample moves all three, so the sweeps span both signs.
dc vofs -20m 20m 40u
let vd = v(outp) - v(outn)
meas dc coarse_neg when vd=-swing cross=1
meas dc coarse_mid when vd=0 cross=1
meas dc coarse_pos when vd=swing cross=1
let fine_neg_start = coarse_neg - 10u
let fine_neg_stop = coarse_neg + 10u
set fine_neg_start = "$&fine_neg_start"
set fine_neg_stop = "$&fine_neg_stop"
let fine_mid_start = coarse_mid - 10u
let fine_mid_stop = coarse_mid + 10u
set fine_mid_start = "$&fine_mid_start"
set fine_mid_stop = "$&fine_mid_stop"
let fine_pos_start = coarse_pos - 10u
let fine_pos_stop = coarse_pos + 10u
set fine_pos_start = "$&fine_pos_start"
set fine_pos_stop = "$&fine_pos_stop"

* fine sweep about each point, then the small-signal gain at 10 Hz there
dc vofs $fine_neg_start $fine_neg_stop 0.1u
let vd = v(outp) - v(outn)
meas dc ofs_neg when vd=-swing cross=1
set ofs_neg = "$&ofs_neg"
alter vofs dc = $ofs_neg
op
let held = 1e3 * (v(outp) - v(outn))
set held_neg = "$&held"
ac dec 10 10 100
let gain = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
let gain0 = gain[0]
set gain_neg = "$&gain0"

dc vofs $fine_mid_start $fine_mid_stop 0.1u
let vd = v(outp) - v(outn)
meas dc ofs_mid when vd=0 cross=1
set ofs_mid = "$&ofs_mid"
alter vofs dc = $ofs_mid
op
let held = 1e3 * (v(outp) - v(outn))
set held_mid = "$&held"
ac dec 10 10 100
let gain = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
let gain0 = gain[0]
set gain_mid = "$&gain0"

dc vofs $fine_pos_start $fine_pos_stop 0.1u
let vd = v(outp) - v(outn)
meas dc ofs_pos when vd=swing cross=1
set ofs_pos = "$&ofs_pos"
alter vofs dc = $ofs_pos
op
let held = 1e3 * (v(outp) - v(outn))
set held_pos = "$&held"
ac dec 10 10 100
let gain = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
let gain0 = gain[0]
set gain_pos = "$&gain0"

let dc_gain_mid_db = $gain_mid
let dc_gain_pos_db = $gain_pos
let dc_gain_neg_db = $gain_neg
let dc_gain_min_db = dc_gain_pos_db
if dc_gain_neg_db < dc_gain_pos_db
  let dc_gain_min_db = dc_gain_neg_db
end
let held_pos_mv = $held_pos
let held_neg_mv = $held_neg
let held_mid_mv = $held_mid
let ofs_pos_uv = 1e6 * $ofs_pos
let ofs_neg_uv = 1e6 * $ofs_neg
let ofs_mid_uv = 1e6 * $ofs_mid
echo "ofs_pos_uv = $&ofs_pos_uv"
echo "ofs_mid_uv = $&ofs_mid_uv"
echo "ofs_neg_uv = $&ofs_neg_uv"
echo "held_pos_mv = $&held_pos_mv"
echo "held_neg_mv = $&held_neg_mv"
echo "held_mid_mv = $&held_mid_mv"
echo "dc_gain_mid_db = $&dc_gain_mid_db"
echo "dc_gain_pos_db = $&dc_gain_pos_db"
echo "dc_gain_neg_db = $&dc_gain_neg_db"

* an operating point off the held level prints no figure for the row
let held_error = abs(held_pos_mv - 1e3 * swing)
if abs(held_neg_mv + 1e3 * swing) > held_error
  let held_error = abs(held_neg_mv + 1e3 * swing)
end
if abs(held_mid_mv) > held_error
  let held_error = abs(held_mid_mv)
end
if held_error < 2
  echo "dc_gain_min_db = $&dc_gain_min_db"
end
.endc
.end
