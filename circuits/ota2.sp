.subckt ota2 inp inn outp outn senp senn vcmo vcmfb ibias phi1 phi1b phi2 phi2b rst rstb pd vdd vss

* power-down inverter
xpdbp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* reference and current sources
xref ibias ibias vdd vdd sg13_lv_pmos w=3.6u l=1u ; 5 uA at 1.39 uA/um, gm/id 10, vsg 0.53 tt
xtail tails ibias vdd vdd sg13_lv_pmos w=14.4u l=1u ng=4 ; 20 uA, vdsat 0.16 slow in 0.28 V of headroom
xtails tail pd tails vdd sg13_lv_pmos w=3u l=0.13u ; breaks the long-device leakage path in power-down, 2k on
xtopp pp ibias vdd vdd sg13_lv_pmos w=7.2u l=1u ng=2 ; 10 uA
xtopn pn ibias vdd vdd sg13_lv_pmos w=7.2u l=1u ng=2

* input pair
xinp fn inp tail tail sg13_lv_pmos w=12u l=1u ng=2 ; 10 uA, gm/id 12 tt 14 slow
xinn fp inn tail tail sg13_lv_pmos w=12u l=1u ng=2

* output cascodes
xcpp outp vbpc pp vdd sg13_lv_pmos w=12u l=1u ng=2 ; 10 uA, gm/id 12, gm/gds 85
xcpn outn vbpc pn vdd sg13_lv_pmos w=12u l=1u ng=2
xcnp outp vbnc fp vss sg13_lv_nmos w=16u l=4u ng=4 ; 10 uA, gm/id 14, gm/gds 31
xcnn outn vbnc fn vss sg13_lv_nmos w=16u l=4u ng=4

* cmfb sinks and their cascodes
xscp fp vbsc sp vss sg13_lv_nmos w=24u l=1u ng=4 ; 20 uA at 0.8 uA/um, gm/id 18
xscn fn vbsc sn vss sg13_lv_nmos w=24u l=1u ng=4
xsp sp ctl vss vss sg13_lv_nmos w=6u l=0.5u ng=6 ; 20 uA, 1 um fingers as in the vcmfb diode, 3.4 uA/um at vds 0.17 with gate at vcmfb
xsn sn ctl vss vss sg13_lv_nmos w=6u l=0.5u ng=6

* The sink and pmos cascode gates come from narrow diodes of the cascode's own length, so the
* threshold cancels and the headroom left under each cascode is an overdrive difference.

* sink cascode bias, sink vds 0.17 V
xb1 b1 ibias vdd vdd sg13_lv_pmos w=1.8u l=1u ; 2.5 uA
xb1s vbsc pd b1 vdd sg13_lv_pmos w=1u l=0.13u
xb1d vbsc vbsc vss vss sg13_lv_nmos w=0.3u l=1u ; 8 uA/um, vgs 0.45 tt

* The folding node bias rides on the input common mode, held at vcm by the switched capacitors.
xb2 b2 ibias vdd vdd sg13_lv_pmos w=1.8u l=1u ; 2.5 uA
xb2s vbnc pd b2 vdd sg13_lv_pmos w=1u l=0.13u
xr2 vbnc x2 vss rppd w=0.5u l=46u b=0 ; 24k, 60 mV at tt
xb2p vss inp x2 x2 sg13_lv_pmos w=3u l=1u ; 1.25 uA at 0.4 uA/um, vsg 0.42 tt
xb2n vss inn x2 x2 sg13_lv_pmos w=3u l=1u

* pmos cascode bias, top source vsd 0.25 V
xb4 b4 ibias vdd vdd sg13_lv_pmos w=1.8u l=1u ; 2.5 uA
xb4s vbn pd b4 vdd sg13_lv_pmos w=1u l=0.13u
xb4d vbn vbn vss vss sg13_lv_nmos w=1u l=1u ; 2.5 uA/um, gm/id 13
xb3 b3 vbn vss vss sg13_lv_nmos w=1u l=1u
xb3s vbpc pdb b3 vss sg13_lv_nmos w=1u l=0.13u
xb3d vbpc vbpc vdd vdd sg13_lv_pmos w=0.35u l=1u ; 7 uA/um, vsg 0.78 tt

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
