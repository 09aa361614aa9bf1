.subckt ota2 inp inn outp outn senp senn vcmo vcmfb ibias phi1 phi1b phi2 phi2b rst rstb pd vdd vss

* power-down inverter
xpdbp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* reference and current sources
xref ibias ibias vdd vdd sg13_lv_pmos w=7.2u l=1u ng=2 ; 5 uA at 0.7 uA/um, gm/id 13, vsg 0.47 tt
xtail tails ibias vdd vdd sg13_lv_pmos w=28.8u l=1u ng=8 ; 20 uA, vdsat 0.11 slow in 0.3 V of headroom
xtails tail pd tails vdd sg13_lv_pmos w=3u l=0.13u ; breaks the long-device leakage path in power-down, 2k on
xtopp pp ibias vdd vdd sg13_lv_pmos w=14.4u l=1u ng=4 ; 10 uA, vdsat 0.15 tt 0.2 fast
xtopn pn ibias vdd vdd sg13_lv_pmos w=14.4u l=1u ng=4

* input pair
xinp fn inp tail tail sg13_lv_pmos w=12u l=1u ng=2 ; 10 uA, gm/id 12 tt 18 slow
xinn fp inn tail tail sg13_lv_pmos w=12u l=1u ng=2

* output cascodes
xcpp outp vbpc pp vdd sg13_lv_pmos w=24u l=1u ng=4 ; 10 uA, gm/id 16, vdsat 0.14 tt 0.18 fast
xcpn outn vbpc pn vdd sg13_lv_pmos w=24u l=1u ng=4
* The nmos cascodes are 1 um long because their source capacitance sets the folding-node pole.
* At l 4 um they put 240 fF on each folding node and left 40 deg of phase margin in phi1.
xcnp outp vbnc fp vss sg13_lv_nmos w=16u l=1u ng=4 ; 10 uA, gm/id 21, vdsat 0.12 tt 0.15 fast, gm/gds 21
xcnn outn vbnc fn vss sg13_lv_nmos w=16u l=1u ng=4

* cmfb sinks and their cascodes
xscp fp vbsc sp vss sg13_lv_nmos w=36u l=1u ng=6 ; 20 uA at 0.55 uA/um, gm/id 21, vdsat 0.12 tt 0.15 fast
xscn fn vbsc sn vss sg13_lv_nmos w=36u l=1u ng=6
xsp sp ctl vss vss sg13_lv_nmos w=6u l=0.5u ng=6 ; 20 uA, 1 um fingers as in the vcmfb diode, 3.4 uA/um at vds 0.17 with gate at vcmfb
xsn sn ctl vss vss sg13_lv_nmos w=6u l=0.5u ng=6

* The sink and pmos cascode gates come from narrow diodes of the cascode's own length, so the
* threshold cancels and the headroom left under each cascode is an overdrive difference.

* sink cascode bias, sink vds 0.17 V tt, 0.13 slow, 0.2 fast
xb1 b1 ibias vdd vdd sg13_lv_pmos w=3.6u l=1u ; 2.5 uA
xb1s vbsc pd b1 vdd sg13_lv_pmos w=1u l=0.13u
xb1d vbsc vbsc vss vss sg13_lv_nmos w=0.4u l=1u ; 6 uA/um, vgs 0.45 tt

* The folding node bias rides on the input common mode, held at vcm by the switched capacitors.
* It puts the folding nodes at 0.34 V, as low as the sink stack allows at fast, so that an output
* 0.14 V under vcmo keeps its nmos cascode in saturation.
xb2 b2 ibias vdd vdd sg13_lv_pmos w=3.6u l=1u ; 2.5 uA
xb2s vbnc pd b2 vdd sg13_lv_pmos w=1u l=0.13u
xb2p vss inp vbnc vbnc sg13_lv_pmos w=6u l=1u ; 1.25 uA at 0.2 uA/um, vsg 0.39 tt
xb2n vss inn vbnc vbnc sg13_lv_pmos w=6u l=1u

* pmos cascode bias, top source vsd 0.22 V tt, 0.14 slow, 0.29 fast
xb4 b4 ibias vdd vdd sg13_lv_pmos w=3.6u l=1u ; 2.5 uA
xb4s vbn pd b4 vdd sg13_lv_pmos w=1u l=0.13u
xb4d vbn vbn vss vss sg13_lv_nmos w=1u l=1u ; 2.5 uA/um, gm/id 13
xb3 b3 vbn vss vss sg13_lv_nmos w=1u l=1u
xb3s vbpc pdb b3 vss sg13_lv_nmos w=1u l=0.13u
xb3d vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=1u ; 5.5 uA/um, vsg 0.68 tt

* bias clamps
xcl1 ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcl2 vbpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcl3 vbsc pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl4 vbnc pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl5 vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl6 ctl pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* sense capacitors
xc1p ctl senp cap_cmim w=4.47u l=4.47u ; 30 fF
xc1n ctl senn cap_cmim w=4.47u l=4.47u
xcc ctl vss cap_cmim w=8.94u l=8.94u ; 120 fF, sets the cm loop gain

* refresh capacitors, on the outputs in phi1, recharged in phi2
xc2p ap bp cap_cmim w=3.16u l=3.16u ; 15 fF
xc2n an bn cap_cmim w=3.16u l=3.16u
xs1pn bp phi1 senp vss sg13_lv_nmos w=0.3u l=0.25u ; tg 40k at 0.54 V slow, tau 0.6 ns
xs1pp bp phi1b senp vdd sg13_lv_pmos w=0.3u l=0.25u
xs1nn bn phi1 senn vss sg13_lv_nmos w=0.3u l=0.25u
xs1np bn phi1b senn vdd sg13_lv_pmos w=0.3u l=0.25u
xs2p ap phi1 ctl vss sg13_lv_nmos w=0.15u l=0.13u ; 200k at 0.46 V slow, minimum for little charge on ctl
xs2n an phi1 ctl vss sg13_lv_nmos w=0.15u l=0.13u
xs3pn bp phi2 vcmo vss sg13_lv_nmos w=0.3u l=0.25u
xs3pp bp phi2b vcmo vdd sg13_lv_pmos w=0.3u l=0.25u
xs3nn bn phi2 vcmo vss sg13_lv_nmos w=0.3u l=0.25u
xs3np bn phi2b vcmo vdd sg13_lv_pmos w=0.3u l=0.25u
xs4p ap phi2 vcmfb vss sg13_lv_nmos w=0.15u l=0.13u
xs4n an phi2 vcmfb vss sg13_lv_nmos w=0.15u l=0.13u

* reset to the nominal charge
xrc ctl rst vcmfb vss sg13_lv_nmos w=0.15u l=0.13u
xrap ap rst vcmfb vss sg13_lv_nmos w=0.3u l=0.13u
xran an rst vcmfb vss sg13_lv_nmos w=0.3u l=0.13u
xrbpn bp rst vcmo vss sg13_lv_nmos w=0.3u l=0.25u
xrbpp bp rstb vcmo vdd sg13_lv_pmos w=0.3u l=0.25u
xrbnn bn rst vcmo vss sg13_lv_nmos w=0.3u l=0.25u
xrbnp bn rstb vcmo vdd sg13_lv_pmos w=0.3u l=0.25u

* wire loads at 0.1 fF/um
* folding nodes, 30 um
xcw_fp fp vss cparasitic c=3f
xcw_fn fn vss cparasitic c=3f
* cmfb control, 30 um
xcw_ctl ctl vss cparasitic c=3f

.ends
