bias wake-up from power-down
.include ../circuits/bias.sp

.param trel=1u
.param trst={trel+1.2u}
.param tstop={trel+5u}

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vload vdd_load 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} {trel-1n} {vdd} {trel} 0)
rpd pd_src pd 1k
vpdb pdb_load 0 pwl(0 0 {trel-1n} 0 {trel} {vdd})
* rst_int from the logic's bridge: high through power-down and three clocks after release
vrst rst_src 0 pwl(0 {vdd} {trst-1n} {vdd} {trst} 0)
rrst rst_src rst 1k

xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias

* ota1 and ota2 bias inputs: diode pmos, mirror gates, power-down clamp
vm1 g1 ibias1 0
xota1_d g1 g1 vdd_load vdd_load sg13_lv_pmos w=4.6u l=1u
xota1_cl g1 pdb_load vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u
c_ota1 g1 0 0.5p
vm2 g2 ibias2 0
xota2_d g2 g2 vdd_load vdd_load sg13_lv_pmos w=2.3u l=1u
xota2_cl g2 pdb_load vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u
c_ota2 g2 0 0.3p
* cmfb sink gates and the sense capacitors held between vcmo and vcmfb
c_cmfb vcmfb 0 0.5p
c_sense vcmfb vcmo 0.4p
* output-side cint plates of both integrators, held at vcmo
c_cint vcmo 0 17p

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam trelc={trel}
.csparam trstc={trst}
.csparam tstopc={tstop}
.tran 1n {tstop}

.control
save i(vm1) i(vm2) i(vdd) i(vload) v(vcmo) v(vcmfb) v(pd) @n.xbias.xstart.nsg13_lv_nmos[ids]
run
let vdd = vddc
let t_end = tstopc

* settled values over the last microsecond, supply current with the two sinks
let t_fin = t_end - 1u
meas tran i1_fin avg i(vm1) from=t_fin to=t_end
meas tran i2_fin avg i(vm2) from=t_fin to=t_end
meas tran ist_fin avg @n.xbias.xstart.nsg13_lv_nmos[ids] from=t_fin to=t_end
meas tran vw_fin avg v(vcmo) from=t_fin to=t_end
meas tran vcmfb_fin avg v(vcmfb) from=t_fin to=t_end
meas tran idd_fin avg i(vdd) from=t_fin to=t_end
meas tran iload_fin avg i(vload) from=t_fin to=t_end
let bias_ua = 1e6*i1_fin
let ibias2_ua = 1e6*i2_fin
let faststart_pct = 100*abs(ist_fin)/i1_fin
let vcmfb_v = vcmfb_fin
let idd_ua = -1e6*(idd_fin + iload_fin)

* vcmo on the stiff divider, late in rst, and on the weak one at the end
let t_s1 = trstc - 0.3u
let t_s2 = trstc - 0.05u
meas tran vs_fin avg v(vcmo) from=t_s1 to=t_s2
let vcmo_stiff_mv = 1e3*(vs_fin - 0.525*vdd)
let vcmo_weak_mv = 1e3*(vw_fin - 0.525*vdd)
let vcmo_error_mv = abs(vcmo_stiff_mv)
if abs(vcmo_weak_mv) > vcmo_error_mv
  let vcmo_error_mv = abs(vcmo_weak_mv)
end

* settling: last time ibias1 is outside 5% of its settled value
meas tran t_pd when v(pd)={vddc/2} fall=1
let ierr = abs(i(vm1)/i1_fin - 1)
meas tran t_out when ierr=0.05 cross=last
let bias_settle_us = 1e6*(t_out - t_pd)

* power-down current, with the leakage into the bias outputs
let t_p1 = trelc - 0.6u
let t_p2 = trelc - 0.05u
meas tran idd_pd avg i(vdd) from=t_p1 to=t_p2
meas tran iload_pd avg i(vload) from=t_p1 to=t_p2
let pd_idd_na = -1e9*(idd_pd + iload_pd)

print bias_ua bias_settle_us faststart_pct vcmo_error_mv vcmo_stiff_mv vcmo_weak_mv ibias2_ua vcmfb_v idd_ua pd_idd_na
.endc
.end
