.subckt quantizer v2p v2n vrefp vrefn phi1d phi1db phi2 phi2b phi2d phi2db phic t0 t1 t2 t3 t4 t5 t6 t7 pd lrst vddsw vdd vss

* Reference ladder, 16 segments and 40 kohm. The seven segments from tap5 to tap12 are 4.2% longer than
* the rest, so every tap pair is spread 4.2% wider than its nominal threshold: at the decision the plates'
* kick on the taps and the latch kick through the unequal tap switches pull the thresholds 3.2% (fast)
* to 4.8% (slow) towards zero.
xr0 vrefn tap1 vss rppd w=1u l=9.04u b=0 $ 260 ohm/sq, 2.41 kohm with the heads
xr1 tap1 tap2 vss rppd w=1u l=9.04u b=0
xr2 tap2 tap3 vss rppd w=1u l=9.04u b=0
xr3 tap3 tap4 vss rppd w=1u l=9.04u b=0
xr4 tap4 tap5 vss rppd w=1u l=9.04u b=0
xr5 tap5 tap6 vss rppd w=1u l=9.75u b=0 $ 2.59 kohm
xr6 tap6 tap7 vss rppd w=1u l=9.75u b=0
xr7 tap7 tap8 vss rppd w=1u l=9.75u b=0
xr8 tap8 tap9 vss rppd w=1u l=9.75u b=0
xr9 tap9 tap10 vss rppd w=1u l=9.75u b=0
xr10 tap10 tap11 vss rppd w=1u l=9.75u b=0
xr11 tap11 tap12 vss rppd w=1u l=9.75u b=0
xr12 tap12 tap13 vss rppd w=1u l=9.04u b=0
xr13 tap13 tap14 vss rppd w=1u l=9.04u b=0
xr14 tap14 tap15 vss rppd w=1u l=9.04u b=0
xr15 tap15 vrefp vss rppd w=1u l=9.04u b=0

* tap decoupling, absorbs the plate swing at phi1d
xcd5 tap5 vss cap_cmim w=25.8u l=25.8u $ 1p, 15 mV step from two plates, 10 ns to settle
xcd6 tap6 vss cap_cmim w=25.8u l=25.8u
xcd7 tap7 vss cap_cmim w=25.8u l=25.8u
xcd8 tap8 vss cap_cmim w=25.8u l=25.8u
xcd9 tap9 vss cap_cmim w=25.8u l=25.8u
xcd10 tap10 vss cap_cmim w=25.8u l=25.8u
xcd11 tap11 vss cap_cmim w=25.8u l=25.8u
xcd12 tap12 vss cap_cmim w=25.8u l=25.8u

* logic reset inverted on vdd, low from power-down until vddsw is up
xlrb_n lrstb lrst vss vss sg13_lv_nmos w=0.3u l=0.13u
xlrb_p lrstb lrst vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ off in power-down, minimum for leakage

* comparator k sees taps k+5 and 12-k, threshold (2k-7) x 31.25 mV
xcmp0 v2p v2n tap5 tap12 phi1d phi1db phi2 phi2b phi2d phi2db phic t0 pd lrstb vddsw vdd vss comparator
xcmp1 v2p v2n tap6 tap11 phi1d phi1db phi2 phi2b phi2d phi2db phic t1 pd lrstb vddsw vdd vss comparator
xcmp2 v2p v2n tap7 tap10 phi1d phi1db phi2 phi2b phi2d phi2db phic t2 pd lrstb vddsw vdd vss comparator
xcmp3 v2p v2n tap8 tap9 phi1d phi1db phi2 phi2b phi2d phi2db phic t3 pd lrstb vddsw vdd vss comparator
xcmp4 v2p v2n tap9 tap8 phi1d phi1db phi2 phi2b phi2d phi2db phic t4 pd lrstb vddsw vdd vss comparator
xcmp5 v2p v2n tap10 tap7 phi1d phi1db phi2 phi2b phi2d phi2db phic t5 pd lrstb vddsw vdd vss comparator
xcmp6 v2p v2n tap11 tap6 phi1d phi1db phi2 phi2b phi2d phi2db phic t6 pd lrstb vddsw vdd vss comparator
xcmp7 v2p v2n tap12 tap5 phi1d phi1db phi2 phi2b phi2d phi2db phic t7 pd lrstb vddsw vdd vss comparator

* wiring, 0.1 fF/um
* ladder to comparators, 100 um a tap
xcw_tap5 tap5 vss cparasitic c=10f
xcw_tap6 tap6 vss cparasitic c=10f
xcw_tap7 tap7 vss cparasitic c=10f
xcw_tap8 tap8 vss cparasitic c=10f
xcw_tap9 tap9 vss cparasitic c=10f
xcw_tap10 tap10 vss cparasitic c=10f
xcw_tap11 tap11 vss cparasitic c=10f
xcw_tap12 tap12 vss cparasitic c=10f
* along the row of eight, 200 um
xcw_v2p v2p vss cparasitic c=20f
xcw_v2n v2n vss cparasitic c=20f
xcw_phi1d phi1d vss cparasitic c=20f
xcw_phi1db phi1db vss cparasitic c=20f
xcw_phi2 phi2 vss cparasitic c=20f
xcw_phi2b phi2b vss cparasitic c=20f
xcw_phi2d phi2d vss cparasitic c=20f
xcw_phi2db phi2db vss cparasitic c=20f
xcw_phic phic vss cparasitic c=20f

.ends quantizer
