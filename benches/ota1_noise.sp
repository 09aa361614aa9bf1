* ota1 input-referred noise, integrating-phase load; an estimate, since .noise sees no switching
.include ../circuits/ota1.sp
.include ../circuits/bias.sp

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.25

* bias block, vcmo divider in its weak state; ota2's reference diode on ibias2
xbias pd rst ibias ibias2 vcmfb vcmo vdd 0 bias
xibias2d ibias2 ibias2 vdd vdd sg13_lv_pmos w=3.6u l=1u

* integrating phase held
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vpd pd 0 0

vin inp vcm dc 0 ac 1
xdut inp vcm outp outn outp outn vcmo vcmfb ibias phi1 phi1b phi2 phi2b rst rstb pd vdd 0 ota1

* load in the integrating phase: cint in series with cs1, dac1 and the 2.2 pF of the input pair
cloadp outp 0 3.5p
cloadn outn 0 3.5p

* The cmfb control node holds its charge from cycle to cycle, so an operating point alone leaves it
* floating. A 10 MOhm path sets it to the sc steady state, vcmr + (output cm - vcmo).
ectl ctlq 0 vol='v(xdut.vcmr) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
rctl ctlq xdut.ctl 10meg

.option method=gear reltol=1e-4
.control
set num_threads=1
noise v(outp,outn) vin dec 20 40 20k
setplot noise2
let inoise_40hz_uv = inoise_total * 1e6
echo "inoise_40hz_uv = $&inoise_40hz_uv"
noise v(outp,outn) vin dec 20 1 20k
setplot noise4
let inoise_uv = inoise_total * 1e6
echo "inoise_uv = $&inoise_uv"
setplot noise3
let in_10 = inoise_spectrum[20] * 1e9
let in_100 = inoise_spectrum[40] * 1e9
let in_1k = inoise_spectrum[60] * 1e9
let in_20k = inoise_spectrum[86] * 1e9
echo "in_10hz_nv = $&in_10"
echo "in_100hz_nv = $&in_100"
echo "in_1khz_nv = $&in_1k"
echo "in_20khz_nv = $&in_20k"

* White floor at 10 MHz. Flicker adds under 0.3% there at every corner, and above 20 MHz the
* input-referred density falls again.
noise v(outp,outn) vin lin 1 10meg 10meg
setplot noise5
let white_nv = inoise_spectrum * 1e9
echo "white_nv = $&white_nv"
.endc
.end
