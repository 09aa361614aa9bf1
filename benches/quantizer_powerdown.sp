quantizer leakage in power-down
.include ../circuits/comparator.sp
.include ../circuits/quantizer.sp

* power-down levels: vddsw cut and pulled down, phases low, complements at vdd
vdd vdd 0 {vdd}
rgate vddsw 0 1k
vpd pd 0 {vdd}
vrefp vrefp 0 0.5
vrefn vrefn 0 0
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vphi2d phi2d 0 0
vphi2db phi2db 0 {vdd}
vphic phic 0 0
vv2p v2p 0 {vdd/2}
vv2n v2n 0 {vdd/2}

xdut v2p v2n vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db phic t0 t1 t2 t3 t4 t5 t6 t7 pd pd vddsw vdd 0 quantizer

.option method=gear reltol=1e-4
.tran 10n 2u

.control
save i(vdd) i(vphi1db) i(vphi2b) i(vphi2db) v(vddsw)
run
meas tran ivdd avg i(vdd) from=1u to=2u
meas tran i1 avg i(vphi1db) from=1u to=2u
meas tran i2 avg i(vphi2b) from=1u to=2u
meas tran i3 avg i(vphi2db) from=1u to=2u
let vdd_na = -1e9 * ivdd
let phases_na = -1e9 * (i1 + i2 + i3)
echo "powerdown_vdd_na = $&vdd_na"
echo "powerdown_phases_na = $&phases_na"
.endc
.end
