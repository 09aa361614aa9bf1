* weldsm waking from power-down, released just after a clock rise
.include macro.sp

* the settled values are the means of the last 2 us, which start 6.5 us after the slowest wake-up (fast)
.param tclk=390.625n tedge=1n trelease=1.175u tstop=12u vcmin=0.25

* input at mid-scale, 1 kOhm per side
vinp inp_source 0 {vcmin}
rinp inp_source inp 1k
vinn inn_source 0 {vcmin}
rinn inn_source inn 1k

* release 3 ns after the third clock rise
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
rpd pd_source pd 1k

.option method=gear reltol=1e-3 klu
.tran 10n {tstop}

.control
set num_threads=1
set numdgt=15
* output common modes, vcmo, bias sink currents and the fast-start device, then the logic's supply,
* reset and clock
save v(xmodulator.v1p) v(xmodulator.v1n) v(xmodulator.v2p) v(xmodulator.v2n) v(xmodulator.vcmo) @n.xmodulator.xbias.xi1.nsg13_lv_nmos[ids] @n.xmodulator.xbias.xi2.nsg13_lv_nmos[ids] @n.xmodulator.xbias.xstart.nsg13_lv_nmos[ids] v(vddsw) v(lrst) v(lclk)
run
wrdata wakeup.data v(xmodulator.v1p) v(xmodulator.v1n) v(xmodulator.v2p) v(xmodulator.v2n) v(xmodulator.vcmo) @n.xmodulator.xbias.xi1.nsg13_lv_nmos[ids] @n.xmodulator.xbias.xi2.nsg13_lv_nmos[ids] @n.xmodulator.xbias.xstart.nsg13_lv_nmos[ids] v(vddsw) v(lrst) v(lclk)
.endc
.end
