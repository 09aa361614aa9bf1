.subckt modulator inp inn vrefp vrefn vcm clk pd t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int lclk strobe lrst vddsw vdd vss

* supply and clocks
xpowergate pd vdd vddsw vss powergate
xclockgen clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic strobe lclk lrst vddsw vdd vss clockgen
xbias pd rst_int ibias1 ibias2 vcmfb vcmo vdd vss bias

* loop: integ1 and integ2 outputs joined to their cint plates
xinteg1 inp inn v1p v1n v1p v1n sum1p sum1n d0 d1 d2 d3 d4 d5 d6 d7
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst_int vrefp vrefn vcm vcmo vcmfb ibias1 pd vddsw vdd vss integ1
xinteg2 v1p v1n v2p v2n v2p v2n sum2p sum2n d0 d1 d2 d3 d4 d5 d6 d7
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst_int vrefp vrefn vcm vcmo vcmfb ibias2 pd vddsw vdd vss integ2
xquantizer v2p v2n vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db phic t0 t1 t2 t3 t4 t5 t6 t7 pd lrst vddsw vdd vss quantizer

* wire loads at 0.1 fF/um of Metal2 or Metal3
* v1 and v2, 150 um each
xcw_v1p v1p vss cparasitic c=15f
xcw_v1n v1n vss cparasitic c=15f
xcw_v2p v2p vss cparasitic c=15f
xcw_v2n v2n vss cparasitic c=15f
* phases, 400 um across both integrators, 500 um for the delayed ones that reach the quantizer
xcw_phi1 phi1 vss cparasitic c=40f
xcw_phi1b phi1b vss cparasitic c=40f
xcw_phi1d phi1d vss cparasitic c=50f
xcw_phi1db phi1db vss cparasitic c=50f
xcw_phi2 phi2 vss cparasitic c=40f
xcw_phi2b phi2b vss cparasitic c=40f
xcw_phi2d phi2d vss cparasitic c=50f
xcw_phi2db phi2db vss cparasitic c=50f
* d bus, 300 um to both dacs
xcw_d0 d0 vss cparasitic c=30f
xcw_d1 d1 vss cparasitic c=30f
xcw_d2 d2 vss cparasitic c=30f
xcw_d3 d3 vss cparasitic c=30f
xcw_d4 d4 vss cparasitic c=30f
xcw_d5 d5 vss cparasitic c=30f
xcw_d6 d6 vss cparasitic c=30f
xcw_d7 d7 vss cparasitic c=30f
* resets 300 um, bias lines 100 to 200 um
xcw_rst rst_int vss cparasitic c=30f
xcw_lrst lrst vss cparasitic c=30f
xcw_strobe strobe vss cparasitic c=30f
xcw_vcmo vcmo vss cparasitic c=20f
xcw_vcmfb vcmfb vss cparasitic c=20f
xcw_ibias1 ibias1 vss cparasitic c=10f
xcw_ibias2 ibias2 vss cparasitic c=15f
.ends
