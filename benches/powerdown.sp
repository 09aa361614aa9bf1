* weldsm in power-down with the clock running at the pin
.include macro.sp

.param tclk=390.625n tedge=1n vcmin=0.25

* input at mid-scale, 1 kOhm per side
vinp inp_source 0 {vcmin}
rinp inp_source inp 1k
vinn inn_source 0 {vcmin}
rinn inn_source inn 1k

* power-down held
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

.option method=gear reltol=1e-4 klu
.tran 1n 5u
* the first microsecond lets the start settle; the reference sources are apart from vvdd
.meas tran idd avg i(vvdd) from=1u to=5u
.meas tran idd_na param='-idd*1e9'
.end
