* integ1 equivalent input offset from its drift at mid-scale code
.include ../circuits/integ1.sp
.include ../circuits/ota1.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp
.include ../circuits/clockgen.sp
.include ../circuits/powergate.sp

.param per=390.625n
.param vin=0
.param cs1=2p cint1=8p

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

vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
rclk clk_s clk 50

xgate pd vdd vddsw 0 powergate
xclk clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic strobe lclk lrst vddsw vdd 0 clockgen
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias
xibias2d ibias2 ibias2 vdd vdd sg13_lv_pmos w=3.6u l=1u

* mid-scale code, four units high
vdhi dhi 0 {vdd}
vdlo dlo 0 0

* input at the common mode, or vin apart, through the source resistance
vinp inp_s 0 {0.25+vin/2}
vinn inn_s 0 {0.25-vin/2}
rinp inp_s inp 1k
rinn inn_s inn 1k

xint1 inp inn v1p v1n v1p v1n sum1p sum1n dhi dhi dhi dhi dlo dlo dlo dlo
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias1 pd vddsw vdd 0 integ1

* next stage: sampling capacitors of integ2
xlp v1p vcm cap_cmim w=16.33u l=16.33u
xln v1n vcm cap_cmim w=16.33u l=16.33u

.csparam vmid={vdd/2}
.csparam perc={per}
.csparam gain={cs1/cint1}
.csparam tstopc={16*per+10n}
.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(v1p) v(v1n) v(clk)
tran 0.5n $&tstopc
let vd = v(v1p) - v(v1n)
* v1 just before the clk rises that end the phi2 of clocks 6 and 16
let t_a = 6 * perc - 2n
let t_b = 16 * perc - 2n
meas tran v_a find vd at=t_a
meas tran v_b find vd at=t_b
let drift_mv = 1e3 * (v_b - v_a) / 10
let offset_mv = drift_mv / gain
echo "drift_mv = $&drift_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
