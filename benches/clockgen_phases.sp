clockgen phases, non-overlap, release and supply current
.include ../circuits/clockgen.sp
.include ../circuits/powergate.sp

.param period=390.625n
.param tclk=10n
.param trel={tclk+8*period+10n}
.param tstop={trel+8*period}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
* release 10 ns after a clk rise, through the pin's source impedance
vpd pd_src 0 pwl(0 {vdd} {trel-1n} {vdd} {trel} 0)
rpd pd_src pd 1k

xgate pd vdd vddsw 0 powergate
xclk clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic strobe lclk lrst vddsw vdd 0 clockgen

* switch gates of two integrators, wire included
cl_phi1 phi1 0 1p
cl_phi1b phi1b 0 1p
cl_phi2 phi2 0 1p
cl_phi2b phi2b 0 1p
* plus dac drivers and quantizer
cl_phi1d phi1d 0 1.5p
cl_phi1db phi1db 0 1.5p
cl_phi2d phi2d 0 1.5p
cl_phi2db phi2db 0 1.5p
* eight strongarm clocks
cl_phic phic 0 0.3p
* one logic input and 200 um of wire
cl_lclk lclk 0 25f
* the logic's register strobe: one logic input and 300 um of wire
cl_strobe strobe 0 30f
* every register of the logic and 300 um of wire
cl_lrst lrst 0 50f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.tran 0.1n {tstop}

.control
save v(clk) v(pd) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(phic) v(strobe) v(lclk) v(lrst) v(vddsw) i(vdd)
run
let vdd = vddc
let half = vdd/2
let tp = 390.625e-9
let tr = 10e-9 + 8*tp + 10e-9
let ta = tr + 4.25*tp
let tb = tr + 8*tp - 1e-9
let tm = tb - 4*tp

* release: first phi1 after pd falls
meas tran t_pd when v(pd)=half fall=1
meas tran t_first when v(phi1)=half rise=1
let sync_delay_ns = (t_first - t_pd)*1e9

* logic reset: released once vddsw is up, and before the first lclk rise
let vgood = 0.9*vdd
meas tran t_good when v(vddsw)=vgood rise=1 td=t_pd
meas tran t_lrst when v(lrst)=half fall=1 td=t_pd
meas tran t_lclk when v(lclk)=half rise=1 td=t_pd
let supply_margin_ns = (t_lrst - t_good)*1e9
let clock_margin_ns = (t_lclk - t_lrst)*1e9
meas tran lrst_max max v(lrst) from=ta to=tb
let lrst_run_mv = 1e3*lrst_max
* no phase may pulse while the release is synchronised
let tw = t_first - 1e-9
meas tran w1 max v(phi1d) from=t_pd to=tw
meas tran w2 max v(phi2) from=t_pd to=tw
meas tran w3 max v(phi2d) from=t_pd to=tw
meas tran w4 max v(phic) from=t_pd to=tw
meas tran w5 min v(phi1b) from=t_pd to=tw
meas tran w6 min v(phi1db) from=t_pd to=tw
meas tran w7 min v(phi2b) from=t_pd to=tw
meas tran w8 min v(phi2db) from=t_pd to=tw
let wake_glitch_mv = 1e3*w1
if 1e3*w2 > wake_glitch_mv
  let wake_glitch_mv = 1e3*w2
end
if 1e3*w3 > wake_glitch_mv
  let wake_glitch_mv = 1e3*w3
end
if 1e3*w4 > wake_glitch_mv
  let wake_glitch_mv = 1e3*w4
end
if 1e3*(vdd - w5) > wake_glitch_mv
  let wake_glitch_mv = 1e3*(vdd - w5)
end
if 1e3*(vdd - w6) > wake_glitch_mv
  let wake_glitch_mv = 1e3*(vdd - w6)
end
if 1e3*(vdd - w7) > wake_glitch_mv
  let wake_glitch_mv = 1e3*(vdd - w7)
end
if 1e3*(vdd - w8) > wake_glitch_mv
  let wake_glitch_mv = 1e3*(vdd - w8)
end

* phi1 ending, phi2 starting
meas tran a1 when v(phi1d)=half fall=1 td=ta
meas tran a2 when v(phi1db)=half rise=1 td=ta
meas tran a3 when v(phi2)=half rise=1 td=ta
meas tran a4 when v(phi2b)=half fall=1 td=ta
meas tran a5 when v(phi1)=half fall=1 td=ta
* phi2 ending, phi1 starting
meas tran b1 when v(phi2d)=half fall=1 td=ta
meas tran b2 when v(phi2db)=half rise=1 td=ta
meas tran b3 when v(phi1)=half rise=1 td=ta
meas tran b4 when v(phi1b)=half fall=1 td=ta
meas tran b5 when v(phi2)=half fall=1 td=ta
* comparator clock
meas tran c1 when v(phi1d)=half rise=1 td=ta
meas tran c2 when v(phic)=half rise=1 td=ta
meas tran c3 when v(phic)=half fall=1 td=ta
meas tran c4 when v(lclk)=half rise=1 td=ta
meas tran c5 when v(phi2d)=half fall=1 td=ta
* strobe of the comparator register: after phic, and before the feedback phase phi2d starts
meas tran s1 when v(strobe)=half rise=1 td=c2
meas tran s2 when v(phi2d)=half rise=1 td=s1
meas tran s3 when v(strobe)=half fall=1 td=s1
meas tran s4 when v(phic)=half fall=1 td=s1

let gap12 = a3
if a4 < gap12
  let gap12 = a4
end
let end1 = a1
if a2 > end1
  let end1 = a2
end
let gap21 = b3
if b4 < gap21
  let gap21 = b4
end
let end2 = b1
if b2 > end2
  let end2 = b2
end
let nonoverlap12_ns = (gap12 - end1)*1e9
let nonoverlap21_ns = (gap21 - end2)*1e9
let nonoverlap_ns = nonoverlap12_ns
if nonoverlap21_ns < nonoverlap_ns
  let nonoverlap_ns = nonoverlap21_ns
end
let phi1d_delay_ns = (a1 - a5)*1e9
let phi2d_delay_ns = (b1 - b5)*1e9
let phic_delay_ns = (c2 - c1)*1e9
let phic_fall_ns = (c3 - a1)*1e9
let lclk_delay_ns = (c4 - c5)*1e9
let strobe_delay_ns = (s1 - c2)*1e9
let strobe_margin_ns = (s2 - s1)*1e9
let strobe_fall_ns = (s3 - s4)*1e9

* 10-90% edges of the loaded phases
let lo = 0.1*vdd
let hi = 0.9*vdd
let edge_ns = 0
foreach net phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic
  meas tran e_r trig v($net) val=lo rise=1 td=ta targ v($net) val=hi rise=1 td=ta
  meas tran e_f trig v($net) val=hi fall=1 td=ta targ v($net) val=lo fall=1 td=ta
  echo $net rise $&e_r fall $&e_f
  if e_r*1e9 > edge_ns
    let edge_ns = e_r*1e9
  end
  if e_f*1e9 > edge_ns
    let edge_ns = e_f*1e9
  end
end

* supply current over four clocks, header included
meas tran idd_avg avg i(vdd) from=tm to=tb
let idd_ua = -idd_avg*1e6

* power-down: clock running at the pin
meas tran idd_pd avg i(vdd) from=1.5e-6 to=3e-6
let pd_idd_na = -idd_pd*1e9
meas tran hi1 max v(phi1) from=0.2e-6 to=3e-6
meas tran hi2 max v(phi1d) from=0.2e-6 to=3e-6
meas tran hi3 max v(phi2) from=0.2e-6 to=3e-6
meas tran hi4 max v(phi2d) from=0.2e-6 to=3e-6
meas tran hi5 max v(phic) from=0.2e-6 to=3e-6
meas tran hi6 max v(vddsw) from=0.2e-6 to=3e-6
meas tran hi7 max v(strobe) from=0.2e-6 to=3e-6
meas tran lo1 min v(phi1b) from=0.2e-6 to=3e-6
meas tran lo2 min v(phi1db) from=0.2e-6 to=3e-6
meas tran lo3 min v(phi2b) from=0.2e-6 to=3e-6
meas tran lo4 min v(phi2db) from=0.2e-6 to=3e-6
meas tran lo5 min v(lclk) from=0.2e-6 to=3e-6
meas tran lo6 min v(lrst) from=0.2e-6 to=3e-6
let pd_phase_high_mv = 1e3*hi1
if hi2*1e3 > pd_phase_high_mv
  let pd_phase_high_mv = 1e3*hi2
end
if hi3*1e3 > pd_phase_high_mv
  let pd_phase_high_mv = 1e3*hi3
end
if hi4*1e3 > pd_phase_high_mv
  let pd_phase_high_mv = 1e3*hi4
end
if hi5*1e3 > pd_phase_high_mv
  let pd_phase_high_mv = 1e3*hi5
end
if hi7*1e3 > pd_phase_high_mv
  let pd_phase_high_mv = 1e3*hi7
end
let pd_complement_low_mv = 1e3*(vdd - lo1)
if 1e3*(vdd - lo2) > pd_complement_low_mv
  let pd_complement_low_mv = 1e3*(vdd - lo2)
end
if 1e3*(vdd - lo3) > pd_complement_low_mv
  let pd_complement_low_mv = 1e3*(vdd - lo3)
end
if 1e3*(vdd - lo4) > pd_complement_low_mv
  let pd_complement_low_mv = 1e3*(vdd - lo4)
end
if 1e3*(vdd - lo5) > pd_complement_low_mv
  let pd_complement_low_mv = 1e3*(vdd - lo5)
end
if 1e3*(vdd - lo6) > pd_complement_low_mv
  let pd_complement_low_mv = 1e3*(vdd - lo6)
end
let pd_vddsw_mv = 1e3*hi6

print supply_margin_ns clock_margin_ns lrst_run_mv sync_delay_ns wake_glitch_mv nonoverlap_ns edge_ns nonoverlap12_ns nonoverlap21_ns phi1d_delay_ns phi2d_delay_ns phic_delay_ns phic_fall_ns lclk_delay_ns strobe_delay_ns strobe_margin_ns strobe_fall_ns idd_ua pd_idd_na pd_phase_high_mv pd_complement_low_mv pd_vddsw_mv
.endc
.end
