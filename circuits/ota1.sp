.subckt ota1 inp inn outp outn senp senn vcmo vcmfb ibias phi1 phi1b phi2 phi2b rst rstb pd vdd vss

* power-down inverter
xpdbp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdbn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* reference and current sources
xref ibias ibias vdd vdd sg13_lv_pmos w=28.8u l=2u ng=4 ; 10 uA at 0.35 uA/um, wide for vdsat under 0.2 V at fast
xtail tails ibias vdd vdd sg13_lv_pmos w=230.4u l=2u ng=32 ; 80 uA, vdsat 0.15 tt
xtails tail pd tails vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; breaks the long-device leakage path in power-down, 0.6k on
xtopp pp ibias vdd vdd sg13_lv_pmos w=57.6u l=2u ng=8 ; 20 uA, gm/id 13 tt, vdsat 0.15 tt and 0.2 fast
xtopn pn ibias vdd vdd sg13_lv_pmos w=57.6u l=2u ng=8

* input pair
xinp fn inp tail tail sg13_lv_pmos w=192u l=2u ng=32 ; 40 uA, gm/id 16 tt 12 fast, wide for 1/f noise
xinn fp inn tail tail sg13_lv_pmos w=192u l=2u ng=32

* output cascodes
xcpp outp vbpc pp vdd sg13_lv_pmos w=96u l=1u ng=16 ; 20 uA, gm/id 20, gm/gds 150
xcpn outn vbpc pn vdd sg13_lv_pmos w=96u l=1u ng=16
xcnp outp vbnc fp vss sg13_lv_nmos w=96u l=2u ng=24 ; 20 uA, gm/id 23, gm/gds 27, vdsat 0.12 tt and 0.15 fast
xcnn outn vbnc fn vss sg13_lv_nmos w=96u l=2u ng=24

* folding sinks
xscp fp vbsc sp vss sg13_lv_nmos w=288u l=1u ng=48 ; 60 uA at 0.21 uA/um, gm/id 26, vdsat 0.11 tt and 0.14 fast
xscn fn vbsc sn vss sg13_lv_nmos w=288u l=1u ng=48
xsp sp vbn vss vss sg13_lv_nmos w=355.5u l=4u ng=79 ; 50 uA at 0.14 uA/um, 4.5 um fingers as in the replica, vdsat 0.12 tt and 0.15 fast
xsn sn vbn vss vss sg13_lv_nmos w=355.5u l=4u ng=79

* The cmfb trims a sixth of the sink current. Its devices are 2 um long for their flicker noise,
* so they mirror a local reference of the same length, and the vcmfb pin of the 0.5 um diode
* in bias is left unconnected here.
xfp sp ctl vss vss sg13_lv_nmos w=12u l=2u ng=12 ; 10 uA with its gate at vcmr, gm/id 15
xfn sn ctl vss vss sg13_lv_nmos w=12u l=2u ng=12

* The sink and pmos cascode gates come from narrow diodes of the cascode's own length, so the
* threshold cancels and the headroom left under each cascode is an overdrive difference.

* sink cascode bias
xb1 b1 ibias vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2 ; 5 uA
xb1s vbsc pd b1 vdd sg13_lv_pmos w=1u l=0.13u
xb1d vbsc vbsc vss vss sg13_lv_nmos w=1.3u l=1u ; sink vds 0.12 slow, 0.16 tt, 0.21 fast

* Sink reference, cascoded so the sinks mirror it at their own vds. Its pmos source has no
* cascode, because vbpc is made from vbn and the two would hold each other off after power-down.
xb4 b4 ibias vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2 ; 5 uA
xb4s vbn pd b4 vdd sg13_lv_pmos w=1u l=0.13u
xb4c vbn vbsc y4 vss sg13_lv_nmos w=24u l=1u ng=4
xb4d y4 vbn vss vss sg13_lv_nmos w=72u l=4u ng=16 ; replica of the sinks, 10 uA with the folding node bias

* The folding node bias stands a narrow diode of the output cascode's length on the replica sink
* node, so the sink cascode is left an overdrive difference above its source at every corner.
xb2 b2 ibias vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2 ; 5 uA
xb2s vbnc pd b2 vdd sg13_lv_pmos w=1u l=0.13u
xb2d vbnc vbnc y4 vss sg13_lv_nmos w=1.6u l=2u ; sink cascode vds 0.12 slow, 0.17 tt, 0.18 fast

* cmfb reference
xb5 b5 ibias vdd vdd sg13_lv_pmos w=14.4u l=2u ng=2 ; 5 uA
xb5s vcmr pd b5 vdd sg13_lv_pmos w=1u l=0.13u
xb5d vcmr vcmr vss vss sg13_lv_nmos w=6u l=2u ng=6 ; 1 um fingers as in the trim, vcmr 0.32 tt

* pmos cascode bias
xb3 b3 vbn vss vss sg13_lv_nmos w=36u l=4u ng=8 ; 5 uA
xb3s vbpc pdb b3 vss sg13_lv_nmos w=1u l=0.13u
xb3d vbpc vbpc vdd vdd sg13_lv_pmos w=1.6u l=1u ; top source vsd 0.15 slow, 0.22 tt, 0.28 fast

* bias clamps
xcl1 ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcl2 vbpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcl3 vbsc pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl4 vbnc pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl5 vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl6 ctl pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcl7 vcmr pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* sense capacitors
xc1p ctl senp cap_cmim w=8.16u l=8.16u ; 100 fF
xc1n ctl senn cap_cmim w=8.16u l=8.16u

* refresh capacitors, on the outputs in phi1, recharged in phi2
xc2p ap bp cap_cmim w=5.77u l=5.77u ; 50 fF
xc2n an bn cap_cmim w=5.77u l=5.77u
xs1pn bp phi1 senp vss sg13_lv_nmos w=0.5u l=0.25u ; tg 25k at 0.54 V slow, tau 1.3 ns
xs1pp bp phi1b senp vdd sg13_lv_pmos w=0.5u l=0.25u
xs1nn bn phi1 senn vss sg13_lv_nmos w=0.5u l=0.25u
xs1np bn phi1b senn vdd sg13_lv_pmos w=0.5u l=0.25u
xs2p ap phi1 ctl vss sg13_lv_nmos w=0.15u l=0.13u ; 200k at 0.46 V slow, minimum for little charge on ctl
xs2n an phi1 ctl vss sg13_lv_nmos w=0.15u l=0.13u
xs3pn bp phi2 vcmo vss sg13_lv_nmos w=0.5u l=0.25u
xs3pp bp phi2b vcmo vdd sg13_lv_pmos w=0.5u l=0.25u
xs3nn bn phi2 vcmo vss sg13_lv_nmos w=0.5u l=0.25u
xs3np bn phi2b vcmo vdd sg13_lv_pmos w=0.5u l=0.25u
xs4p ap phi2 vcmr vss sg13_lv_nmos w=0.15u l=0.13u
xs4n an phi2 vcmr vss sg13_lv_nmos w=0.15u l=0.13u

* reset to the nominal charge
xrc ctl rst vcmr vss sg13_lv_nmos w=0.3u l=0.13u
xrap ap rst vcmr vss sg13_lv_nmos w=0.5u l=0.13u
xran an rst vcmr vss sg13_lv_nmos w=0.5u l=0.13u
xrbpn bp rst vcmo vss sg13_lv_nmos w=0.5u l=0.25u
xrbpp bp rstb vcmo vdd sg13_lv_pmos w=0.5u l=0.25u
xrbnn bn rst vcmo vss sg13_lv_nmos w=0.5u l=0.25u
xrbnp bn rstb vcmo vdd sg13_lv_pmos w=0.5u l=0.25u

.ends
