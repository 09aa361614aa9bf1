vddsw droop under the clock generator and the other switched loads
.include ../circuits/powergate.sp
.include ../circuits/clockgen.sp

.param period=390.625n
.param tclk=10n
.param trel={tclk+2*period+10n}
.param tstop={trel+6*period}

vdd vdd 0 {vdd}
vdd_clk vdd_clk 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {trel-1n} {vdd} {trel} 0)
rpd pd_src pd 1k

xgate pd vdd vddsw 0 powergate
xclk clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic strobe lclk lrst vddsw vdd_clk 0 clockgen
cl_phi1 phi1 0 1p
cl_phi1b phi1b 0 1p
cl_phi2 phi2 0 1p
cl_phi2b phi2b 0 1p
cl_phi1d phi1d 0 1.5p
cl_phi1db phi1db 0 1.5p
cl_phi2d phi2d 0 1.5p
cl_phi2db phi2db 0 1.5p
cl_phic phic 0 0.3p
cl_lclk lclk 0 25f

* dac drivers, quantizer and logic: 150 uA average and 1 mA for 2 ns at each phase edge, scaled by vddsw
* so that they vanish in power-down
vedge edge 0 pulse(0 1 {tclk+1n} 0.5n 0.5n 1.5n {period/2})
bload vddsw 0 i={150u/vdd}*v(vddsw) + {1m/vdd}*v(vddsw)*v(edge)

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.tran 0.1n {tstop}

.control
save v(vddsw) v(pd) i(vdd) i(vdd_clk)
run
let vdd = vddc
let tp = 390.625e-9
let tr = 10e-9 + 2*tp + 10e-9
let ta = tr + 2*tp
let tb = tr + 6*tp - 1e-9
let tq = tr - 10e-9

meas tran vsw_min min v(vddsw) from=ta to=tb
meas tran vsw_avg avg v(vddsw) from=ta to=tb
let droop_peak_mv = 1e3*(vdd - vsw_min)
let droop_avg_mv = 1e3*(vdd - vsw_avg)

meas tran t_pd when v(pd)={vddc/2} fall=1
meas tran t_up when v(vddsw)={0.9*vddc} rise=1
let vddsw_rise_ns = (t_up - t_pd)*1e9

meas tran vsw_pd max v(vddsw) from=0.2e-6 to=tq
let pd_vddsw_mv = 1e3*vsw_pd
meas tran idd_pd avg i(vdd) from=0.3e-6 to=tq
meas tran iclk_pd avg i(vdd_clk) from=0.3e-6 to=tq
let pd_powergate_na = -1e9*idd_pd
let pd_clockgen_na = -1e9*iclk_pd

print droop_peak_mv droop_avg_mv vddsw_rise_ns pd_vddsw_mv pd_powergate_na pd_clockgen_na
.endc
.end
