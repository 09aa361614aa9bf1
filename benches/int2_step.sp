* integ2 settling after a full-scale dac step, one phi2 stretched to 2 us
.include ../circuits/integ2.sp
.include ../circuits/ota2.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp
.include ../circuits/clockgen.sp
.include ../circuits/powergate.sp

.param per=390.625n
.param tstretch={6*per+per/2+50n}

* supplies and references through their source impedances
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvrefp vrefp_s 0 0.5
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 0
rvrefn vrefn_s vrefn 5
vvcm vcm_s 0 0.25
rvcm vcm_s vcm 5

* PD is released for every block at once, as on the modulator pin, and rst holds the integrator
* for three clocks. The integrator and bias start in power-down, because clockgen holds every
* phase off there and only their clamps give the plates a dc path in the operating point.
vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pd_s pd 1k
vrst rst_s 0 pwl(0 {vdd} {3*per+per/4} {vdd} {3*per+per/4+0.5n} 0)
rrst rst_s rst 100

* clock through 50 Ohm, held low after tstretch so that phi2 lasts 2 us
vclkp clkp 0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
bclk clk_s 0 v = time < tstretch ? v(clkp) : 0
rclk clk_s clk 50

xgate pd vdd vddsw 0 powergate
xclk clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic strobe lclk lrst vddsw vdd 0 clockgen
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias
xibias1d ibias1 ibias1 vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2

* Codes 2, 8, 0 and 8 from the first integrating phase on, changed in mid phi1. The first step is
* half size, so v2 swings between -0.25 V and 0.25 V, inside its range, and the stretched phase
* holds a full-scale step of 0.5 V.
.param t1={4*per+per/4}
.param t2={5*per+per/4}
.param t3={6*per+per/4}
vlow dlow_s 0 pwl(0 {vdd} {t2} {vdd} {t2+0.5n} 0 {t3} 0 {t3+0.5n} {vdd})
rlow dlow_s dlow 100
vhigh dhigh_s 0 pwl(0 0 {t1} 0 {t1+0.5n} {vdd} {t2} {vdd} {t2+0.5n} 0 {t3} 0 {t3+0.5n} {vdd})
rhigh dhigh_s dhigh 100

* input at the output common mode of integ1 through the source resistance
rinp inp vcmo 1k
rinn inn vcmo 1k

* integrator, output joined to its cint plates
xint2 inp inn v2p v2n v2p v2n sum2p sum2n dlow dlow dhigh dhigh dhigh dhigh dhigh dhigh
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias2 pd vddsw vdd 0 integ2

* next stage: quantizer front ends tracking v2, 8 x 20 fF per side, and the v2 wiring
xqp v2p vdd cap_cmim w=10.33u l=10.33u
xqn v2n vdd cap_cmim w=10.33u l=10.33u
xcw_v2p v2p 0 cparasitic c=15f
xcw_v2n v2n 0 cparasitic c=15f

.csparam vmid={vdd/2}
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(v2p) v(v2n) v(phi2) v(clk)
tran 0.2n 4.62u 0 0.5n
let vd = v(v2p) - v(v2n)

* the half period starts at the last clk fall, and the phases follow it
meas tran tfall when v(clk)=vmid fall=last
meas tran trise when v(phi2)=vmid rise=last
meas tran vstart find vd at=trise
meas tran vfinal find vd at=4.6u
let band = 1e-3 * abs(vfinal - vstart)
let err = abs(vd - vfinal)
meas tran texit when err=band cross=last
let settle_ns = (texit - tfall) * 1e9
let step_mv = (vfinal - vstart) * 1e3
let start_mv = vstart * 1e3
echo "start_mv = $&start_mv"
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
