* weldsm converting a -6 dBFS 12.8 kHz sine
.include macro.sp

.param tclk=390.625n tedge=1n trelease=0.52u tstop=78.125u
.param fin=12.8k amplitude=0.125297 vcmin=0.25

* differential input, 1 kOhm per side
vinp inp_source 0 sin({vcmin} {amplitude} {fin} 0 0 0)
rinp inp_source inp 1k
vinn inn_source 0 sin({vcmin} {-amplitude} {fin} 0 0 0)
rinn inn_source inn 1k

* power-down released after a microsecond
vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
rpd pd_source pd 1k

* With the bridges and d_cosim in the circuit ngspice lowers trtol from 7 to 1 for every analog node.
* xtrtol keeps 7 here, which halves the cost of the run, and the markers bound the step at the edges.
.option xtrtol=7
.option method=gear reltol=1e-3 klu
.tran 10n {tstop}

.control
set num_threads=1
* times to 1e-20 s, so that steps under a femtosecond still print apart
set numdgt=15
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst_int) i(vvdd)
run
show all : as ad
wrdata modulator.data v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst_int) i(vvdd)
.endc
.end
