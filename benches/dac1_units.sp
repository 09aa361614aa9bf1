* dac1 unit weights, cs1 and the summing-node capacitances of the first integrator, each from the charge that it moves
.include ../circuits/integ1.sp
.include ../circuits/ota1.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp

vvdd vdd 0 {vdd}
vddsw vddsw 0 {vdd}
vvrefp vrefp 0 0.5 ac 0
vvrefn vrefn 0 0 ac 0
vvcm vcm_s 0 0.25
vmcm vcm vcm_s 0

* bias block, vcmo divider in its weak state; the other ota's reference diode on ibias2
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias
xibias2d ibias2 ibias2 vdd vdd sg13_lv_pmos w=3.6u l=1u

* phases and code, altered between analyses
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vphi2d phi2d 0 {vdd}
vphi2db phi2db 0 0
vrst rst 0 0
vpd pd 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* Inputs held. The summing nodes and the fb plates are held through ammeters whose plus ends are
* the nodes, so that an ammeter's ac value also drives its node.
vinp inp 0 0.25 ac 0
vinn inn 0 0.25 ac 0
vsum sum_s 0 0.25
vmsp sump sum_s 0 ac 0
vmsn sumn sum_s 0 ac 0
vout out_s 0 0.55
vmfp fbp out_s 0 ac 0
vmfn fbn out_s 0 ac 0
xdut inp inn fbp fbn fbp fbn sump sumn d0 d1 d2 d3 d4 d5 d6 d7
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias1 pd vddsw vdd 0 integ1

* The cs1 bottom plates float in phi2 and the cmfb control node in both phases, and at slow the
* operating point then fails. 10 MOhm gives each a dc path, the control node to its sc steady
* state, vcmr + (output cm - vcmo).
rbotp xdut.botp vcm_s 10meg
rbotn xdut.botn vcm_s 10meg
ectl ctlq 0 vol='v(xdut.xota.vcmr) + 0.5*(v(fbp)+v(fbn)) - v(vcmo)'
rctl ctlq xdut.xota.ctl 10meg

.csparam vddc={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1

* integrating phase, vrefp and vrefn in antiphase: code zero (ac1), then each unit alone at one (ac2 to ac9)
alter vvrefp ac = 0.5
alter vvrefn ac = -0.5
ac lin 1 1meg 1meg
foreach k 0 1 2 3 4 5 6 7
  alter vd$k dc = $&vddc
  ac lin 1 1meg 1meg
  alter vd$k dc = 0
end
alter vvrefp ac = 0
alter vvrefn ac = 0

* summing nodes driven in antiphase, integrating phase (ac10)
alter vmsp ac = 0.5
alter vmsn ac = -0.5
ac lin 1 1meg 1meg

* sampling phase: summing nodes driven (ac11), fb plates driven (ac12), then cs1 from each input to vcm (ac13, ac14)
alter vphi2 dc = 0
alter vphi2b dc = $&vddc
alter vphi2d dc = 0
alter vphi2db dc = $&vddc
alter vphi1 dc = $&vddc
alter vphi1b dc = 0
alter vphi1d dc = $&vddc
alter vphi1db dc = 0
ac lin 1 1meg 1meg
alter vmsp ac = 0
alter vmsn ac = 0
alter vmfp ac = 0.5
alter vmfn ac = -0.5
ac lin 1 1meg 1meg
alter vmfp ac = 0
alter vmfn ac = 0
alter vinp ac = 1
ac lin 1 1meg 1meg
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 1meg 1meg

* currents for weldsm.dac1_units_post, by name
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata dac1_units.data ac1.vmsp#branch ac1.vmsn#branch ac2.vmsp#branch ac2.vmsn#branch ac3.vmsp#branch ac3.vmsn#branch ac4.vmsp#branch ac4.vmsn#branch ac5.vmsp#branch ac5.vmsn#branch ac6.vmsp#branch ac6.vmsn#branch ac7.vmsp#branch ac7.vmsn#branch ac8.vmsp#branch ac8.vmsn#branch ac9.vmsp#branch ac9.vmsn#branch ac10.vmsp#branch ac10.vmsn#branch ac11.vmsp#branch ac11.vmsn#branch ac12.vmsp#branch ac12.vmsn#branch ac13.vmcm#branch ac14.vmcm#branch
.endc
.end
