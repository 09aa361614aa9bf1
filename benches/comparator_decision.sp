comparator decision time, kickback and supply current at 5 mV
.include ../circuits/comparator.sp

.param period=390.625n
* v2 sits at vcmo, which the bias block sets to 0.525 vdd
.param vcmo={0.525*vdd}
.param vtp=0.28125
.param vtn=0.25
.param overdrive=5m
.param vdiff_hi={vtp-vtn+overdrive}
.param vdiff_lo={vtp-vtn-overdrive}

* supplies, vddsw through the header
vdd vdd 0 {vdd}
rgate vdd vddsw 20
vpd pd 0 0

* Phases through 50 ohm. phi2 and phi2d are high from the start, so that every plate has a dc path in
* the operating point (at slow it failed with floating plates) and the first decision has a sample.
vphi2 phi2_s 0 pulse({vdd} 0 191n 1n 1n {period-189n} {period})
vphi2b phi2b_s 0 pulse(0 {vdd} 191n 1n 1n {period-189n} {period})
vphi2d phi2d_s 0 pulse({vdd} 0 194n 1n 1n {period-191n} {period})
vphi2db phi2db_s 0 pulse(0 {vdd} 194n 1n 1n {period-191n} {period})
vphi1d phi1d_s 0 pulse(0 {vdd} 198n 1n 1n 189n {period})
vphi1db phi1db_s 0 pulse({vdd} 0 198n 1n 1n 189n {period})
vphic phic_s 0 pulse(0 {vdd} 203n 1n 1n 184n {period})
rphi1d phi1d_s phi1d 50
rphi1db phi1db_s phi1db 50
rphic phic_s phic 50
rphi2 phi2_s phi2 50
rphi2b phi2b_s phi2b 50
rphi2d phi2d_s phi2d 50
rphi2db phi2db_s phi2db 50

* v2 toggles 5 mV either side of the threshold, changing late in phi1
vvp vp_s 0 pulse({vcmo+vdiff_hi/2} {vcmo+vdiff_lo/2} 300n 1n 1n {period-1n} {2*period})
vvn vn_s 0 pulse({vcmo-vdiff_hi/2} {vcmo-vdiff_lo/2} 300n 1n 1n {period-1n} {2*period})
rvp vp_s vp 2k
rvn vn_s vn 2k

* taps as the ladder shows them
vtp tp_s 0 {vtp}
vtn tn_s 0 {vtn}
rtp tp_s tp 10k
rtn tn_s tn 10k
ctp tp 0 1p
ctn tn 0 1p

xdut vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q pd vdd vddsw vdd 0 comparator
* logic input and 200 um of wire
cq q 0 25f

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam tapdiff={vtp-vtn}
.tran 2n {7*period}

.control
save v(q) v(phic) v(vp) v(vn) v(vp_s) v(vn_s) v(tp) v(tn) i(vdd)
run
let half = vddc/2
* q rises in cycle 4 and falls in cycle 5
meas tran t_rise trig v(phic) val=half rise=1 td=1757n targ v(q) val=half rise=1 td=1757n
meas tran t_fall trig v(phic) val=half rise=1 td=2148n targ v(q) val=half fall=1 td=2148n
let decision_ns = 1e9 * max(t_rise, t_fall)
echo "decision_ns = $&decision_ns"
let kick = ((v(tp) - v(tn)) - tapdiff) * 1e3
meas tran kick_tap_max max kick from=1765n to=1795n
meas tran kick_tap_min min kick from=1765n to=1795n
let kick_tap_mv = max(abs(kick_tap_max), abs(kick_tap_min))
echo "kick_tap_mv = $&kick_tap_mv"
let kv2 = ((v(vp) - v(vn)) - (v(vp_s) - v(vn_s))) * 1e3
meas tran kick_v2_max max kv2 from=1955n to=2145n
meas tran kick_v2_min min kv2 from=1955n to=2145n
let kick_v2_mv = max(abs(kick_v2_max), abs(kick_v2_min))
echo "kick_v2_mv = $&kick_v2_mv"
meas tran q_supply avg i(vdd) from=1562.5n to=2343.75n
let supply_ua = -1e6 * q_supply
echo "supply_ua = $&supply_ua"
.endc
.end
