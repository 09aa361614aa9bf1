bias start-up on a slow supply ramp against a power-down release
.include ../circuits/bias.sp

.param tramp=100u
.param tpd1={tramp+8u}
.param tpd0={tpd1+3u}
.param tstop={tpd0+6u}

* supply ramp and pd pulse through their source impedances
vsup vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup vdd_src vdd 1
cdec vdd 0 100p
vpd pd_src 0 pwl(0 0 {tpd1} 0 {tpd1+2n} {vdd} {tpd0} {vdd} {tpd0+2n} 0)
rpd pd_src pd 1k
vrst rst 0 0

xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias

* ota1-like load on ibias1, ota2-like load on ibias2, cmfb and vcmo loads
vm1 g1 ibias1 0
xota1_d g1 g1 vdd vdd sg13_lv_pmos w=4.6u l=1u
c_ota1 g1 0 0.5p
xota2_d ibias2 ibias2 vdd vdd sg13_lv_pmos w=2.3u l=1u
c_ota2 ibias2 0 0.3p
c_cmfb vcmfb 0 0.5p
c_vcmo vcmo 0 17p

.option method=gear reltol=1e-4
.csparam tpd1c={tpd1}
.csparam tpd0c={tpd0}
.csparam tstopc={tstop}
.tran 10n {tstop}

.control
save i(vm1) v(vdd) v(pd)
run

* after the ramp, settled, before the pulse
let t_a1 = tpd1c - 3u
let t_a2 = tpd1c - 0.1u
meas tran i_ramp avg i(vm1) from=t_a1 to=t_a2
* after the release, settled
let t_b1 = tstopc - 3u
let t_b2 = tstopc
meas tran i_release avg i(vm1) from=t_b1 to=t_b2
* the pulse must have cut the bias
let t_c1 = tpd0c - 1u
let t_c2 = tpd0c - 0.1u
let i_abs = abs(i(vm1))
meas tran i_off max i_abs from=t_c1 to=t_c2

let ramp_ua = 1e6*i_ramp
let release_ua = 1e6*i_release
let pulse_off_na = 1e9*i_off
let pulse_off_pct = 100*i_off/abs(i_release)
let start_error_pct = 100*abs(i_ramp - i_release)/abs(i_release)
print start_error_pct ramp_ua release_ua pulse_off_na pulse_off_pct
.endc
.end
