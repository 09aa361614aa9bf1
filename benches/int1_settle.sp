* integ1 settling through the half period of a full-scale dac step, two clocks from a reset in phi1
.include ../circuits/integ1.sp
.include ../circuits/integ2.sp
.include ../circuits/ota1.sp
.include ../circuits/ota2.sp
.include ../circuits/dac8.sp
.include ../circuits/bias.sp
.include ../circuits/powergate.sp

.param per=390.625n
.param clocks=2
.param release={per/4}
.param code_step={(clocks-1+3/8)*per}
.param tstop={clocks*per+5n}

* Phase edges from clockgen_phases (1 pF of switch gates a phase, clk through 50 Ohm): each mid-rail
* crossing after the clk edge that leads it, and ramps of 1.25 times the 10-90% edge. The three
* corners run at different supplies, so the supply picks the corner's timing.
.func corner_value(typical, slow, fast) {vdd < 1.14 ? slow : vdd > 1.26 ? fast : typical}
.param phi1_fall={per/2+corner_value(1.41n, 2.15n, 1.04n)}
.param phi1b_rise={per/2+corner_value(1.52n, 2.29n, 1.06n)}
.param phi1d_fall={per/2+corner_value(3.98n, 6.00n, 3.04n)}
.param phi1db_rise={per/2+corner_value(4.15n, 6.24n, 3.10n)}
.param phi2_rise={per/2+corner_value(7.37n, 11.00n, 5.62n)}
.param phi2b_fall={per/2+corner_value(8.02n, 12.06n, 6.19n)}
.param phi2d_rise={per/2+corner_value(10.29n, 15.42n, 7.83n)}
.param phi2db_fall={per/2+corner_value(10.93n, 16.43n, 8.40n)}
.param phi2_fall={per+corner_value(1.32n, 2.08n, 0.96n)}
.param phi2b_rise={per+corner_value(1.43n, 2.22n, 0.98n)}
.param phi2d_fall={per+corner_value(3.85n, 5.87n, 2.93n)}
.param phi2db_rise={per+corner_value(4.03n, 6.12n, 3.00n)}
.param phi1_rise={per+corner_value(7.25n, 10.88n, 5.51n)}
.param phi1b_fall={per+corner_value(7.89n, 11.93n, 6.09n)}
.param phi1d_rise={per+corner_value(10.20n, 15.34n, 7.75n)}
.param phi1db_fall={per+corner_value(10.83n, 16.35n, 8.32n)}
.param ramp_rise={1.25*corner_value(1.91n, 2.72n, 1.38n)}
.param ramp_fall={1.25*corner_value(1.46n, 2.12n, 1.22n)}
.param ramp_d_rise={1.25*corner_value(2.22n, 3.15n, 1.60n)}
.param ramp_d_fall={1.25*corner_value(1.42n, 2.04n, 1.19n)}
.param ramp_b_rise={1.25*corner_value(1.72n, 2.44n, 1.25n)}
.param ramp_b_fall={1.25*corner_value(2.74n, 4.05n, 2.31n)}
.param ramp_db_rise={1.25*corner_value(1.74n, 2.46n, 1.26n)}
.param ramp_db_fall={1.25*corner_value(2.77n, 4.08n, 2.33n)}

* supplies and references through their source impedances
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvrefp vrefp_s 0 0.5
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 0
rvrefn vrefn_s vrefn 5
vvcm vcm_s 0 0.25
rvcm vcm_s vcm 5
vpd pd 0 0
xgate pd vdd vddsw 0 powergate
xbias pd rst ibias1 ibias2 vcmfb vcmo vdd 0 bias

* clk only marks the half periods; the phases come from their own sources
vclk clk_s 0 pulse({vdd} 0 {per/2-0.5n} 1n 1n {per/2-1n} {per})
rclk clk_s clk 50

* phases through 50 Ohm, phi1 at the start
vphi1 phi1_s 0 pulse({vdd} 0 {phi1_fall-ramp_fall/2} {ramp_fall} {ramp_rise} {phi1_rise-phi1_fall-(ramp_rise+ramp_fall)/2} {per})
vphi1b phi1b_s 0 pulse(0 {vdd} {phi1b_rise-ramp_b_rise/2} {ramp_b_rise} {ramp_b_fall} {phi1b_fall-phi1b_rise-(ramp_b_rise+ramp_b_fall)/2} {per})
vphi1d phi1d_s 0 pulse({vdd} 0 {phi1d_fall-ramp_d_fall/2} {ramp_d_fall} {ramp_d_rise} {phi1d_rise-phi1d_fall-(ramp_d_rise+ramp_d_fall)/2} {per})
vphi1db phi1db_s 0 pulse(0 {vdd} {phi1db_rise-ramp_db_rise/2} {ramp_db_rise} {ramp_db_fall} {phi1db_fall-phi1db_rise-(ramp_db_rise+ramp_db_fall)/2} {per})
vphi2 phi2_s 0 pulse(0 {vdd} {phi2_rise-ramp_rise/2} {ramp_rise} {ramp_fall} {phi2_fall-phi2_rise-(ramp_rise+ramp_fall)/2} {per})
vphi2b phi2b_s 0 pulse({vdd} 0 {phi2b_fall-ramp_b_fall/2} {ramp_b_fall} {ramp_b_rise} {phi2b_rise-phi2b_fall-(ramp_b_rise+ramp_b_fall)/2} {per})
vphi2d phi2d_s 0 pulse(0 {vdd} {phi2d_rise-ramp_d_rise/2} {ramp_d_rise} {ramp_d_fall} {phi2d_fall-phi2d_rise-(ramp_d_rise+ramp_d_fall)/2} {per})
vphi2db phi2db_s 0 pulse({vdd} 0 {phi2db_fall-ramp_db_fall/2} {ramp_db_fall} {ramp_db_rise} {phi2db_rise-phi2db_fall-(ramp_db_rise+ramp_db_fall)/2} {per})
rphi1 phi1_s phi1 50
rphi1b phi1b_s phi1b 50
rphi1d phi1d_s phi1d 50
rphi1db phi1db_s phi1db 50
rphi2 phi2_s phi2 50
rphi2b phi2b_s phi2b 50
rphi2d phi2d_s phi2d 50
rphi2db phi2db_s phi2db 50

* Reset from the operating point gives every plate a dc path. It is released in mid phi1, the first
* phi2 takes code 0 and the last takes code 8, so the step runs from +125 mV to 0 as in int1_step
* and the cmfb has been through one cycle.
vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
rrst rst_s rst 100
vd d_s 0 pwl(0 0 {code_step} 0 {code_step+0.5n} {vdd})
rd d_s d 100

* input at the common mode through the source resistance
rinp inp vcm 1k
rinn inn vcm 1k

* first integrator, output joined to its cint plates
xint1 inp inn v1p v1n v1p v1n sum1p sum1n d d d d d d d d
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias1 pd vddsw vdd 0 integ1

* next stage: integ2 with the quantizer front ends on its output
xint2 v1p v1n v2p v2n v2p v2n sum2p sum2n d d d d d d d d
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias2 pd vddsw vdd 0 integ2
xqp v2p vdd cap_cmim w=10.33u l=10.33u
xqn v2n vdd cap_cmim w=10.33u l=10.33u

.option method=gear reltol=1e-4 chgtol=1e-16
.tran 0.2n {tstop} 0 0.5n
.control
set num_threads=1
save v(v1p) v(v1n) v(clk) v(phi2) v(phi2d)
run
set numdgt=15
wrdata int1_settle.data v(v1p) v(v1n) v(clk) v(phi2) v(phi2d)
.endc
.end
