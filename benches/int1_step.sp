* integ1 settling after a full-scale dac step, one phi2 stretched to 2 us
.include ../circuits/integ1.sp
.include ../circuits/integ2.sp
.include ../circuits/ota1.sp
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

* PD is released for every block at once, as on the modulator pin, and rst holds the integrators
* for three clocks. The integrators and bias start in power-down, because clockgen holds every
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

* codes 0, 8, 0 and 8 in the stretched phase, changed in mid phi1
vd dp 0 pulse(0 {vdd} {4*per+per/4} 0.5n 0.5n {per-0.5n} {2*per})
bd d_s 0 v = time < tstretch ? v(dp) : vdd
rd d_s d 100

* input at the common mode through the source resistance
rinp inp vcm 1k
rinn inn vcm 1k

* first integrator, output joined to its cint plates
xint1 inp inn v1p v1n v1p v1n sum1p sum1n d d d d d d d d
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias1 pd vddsw vdd 0 integ1

* next stage: integ2 with the quantizer front ends on its output
xint2 v1p v1n v2p v2n v2p v2n sum2p sum2n d d d d d d d d
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias2 pd vddsw vdd 0 integ2
xqp v2p vdd cap_cmim w=10.33u l=10.33u
xqn v2n vdd cap_cmim w=10.33u l=10.33u

.csparam vmid={vdd/2}
.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(v1p) v(v1n) v(phi2) v(clk)
tran 0.2n 4.62u 0 0.5n
let vd = v(v1p) - v(v1n)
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
let step_error_pct = 100 * abs(abs(step_mv) / 125 - 1)
echo "step_mv = $&step_mv"
echo "step_error_pct = $&step_error_pct"
echo "settle_ns = $&settle_ns"
.endc
.end
