.subckt bias pd rst ibias1 ibias2 vcmfb vcmo vdd vss

* power-down inversion
xpdb_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdb_pa pdb_mid pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdb_pb pdb pd pdb_mid vdd sg13_lv_pmos w=0.3u l=0.13u

* constant-gm core
xm1 vgn vgn vss vss sg13_lv_nmos w=5u l=2u ng=2 $ gm/id 15 at 5 uA, l 2 for matching and a low threshold
xm2 m2_drain vgn src vss sg13_lv_nmos w=20u l=2u ng=8 $ four times xm1
xrs src vss vss rppd w=1u l=62u b=0 $ 16 kohm sets 5 uA at tt
xm3 vgn vgp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ gm/id 13 at 5 uA
xm4 vgp vgp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* the long xm2 leaks about 20 nA/um when off at fast, so a short switch in series stands off vdd in power-down
xsw_core vgp pdb m2_drain vss sg13_lv_nmos w=0.5u l=0.13u $ 7 mV at 5 uA
xcw_vgn vgn vss cparasitic c=6f $ 60 um to the sinks at 0.1 fF/um

* fast start
* xstart pulls vgp down until xsd, a copy of xm1, carries the core current and takes s to ground.
xsu s pd vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak pull-up, off in power-down
xsd s vgn vss vss sg13_lv_nmos w=2.5u l=2u $ sinks 2.5 uA once the core runs
xstart vgp s vss vss sg13_lv_nmos w=0.3u l=0.13u $ tens of uA at start, short and narrow for leakage

* power-down clamps
xcl_vgp vgp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcl_vgn vgn pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xcl_s s pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xcl_cmfb vcmfb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* ota bias sinks
xi1 i1_mid vgn vss vss sg13_lv_nmos w=10u l=2u ng=4 $ two xm1, 10 uA
xsw_i1 ibias1 pdb i1_mid vss sg13_lv_nmos w=0.5u l=0.13u $ 14 mV at 10 uA, narrow for leakage
xi2 i2_mid vgn vss vss sg13_lv_nmos w=5u l=2u ng=2 $ one xm1, 5 uA
xsw_i2 ibias2 pdb i2_mid vss sg13_lv_nmos w=0.3u l=0.13u $ 12 mV at 5 uA
xcw_ibias1 ibias1 vss cparasitic c=30f $ 300 um to ota1 at 0.1 fF/um
xcw_ibias2 ibias2 vss cparasitic c=40f $ 400 um to ota2 at 0.1 fF/um

* cmfb reference
xmc vcmfb vgp vdd vdd sg13_lv_pmos w=6.4u l=1u ng=2 $ 0.8 of xm4, 4 uA
xdc vcmfb vcmfb vss vss sg13_lv_nmos w=1u l=0.5u $ 4 uA/um at l 0.5, as the ota2 sinks
xcw_vcmfb vcmfb vss cparasitic c=40f $ 400 um to both otas at 0.1 fF/um

* Both vcmo dividers set 0.525 vdd, the centre of the output window of ota1 at slow and fast,
* where vdd/2 left the nmos side 30 to 40 mV short.

* weak vcmo divider, on whenever pd is low
xrw_top vw_top vcmo vss rppd w=0.5u l=109.3u b=0 $ 60 kohm, 10 uA, 30 kohm seen from vcmo
xrw_bot vcmo vw_bot vss rppd w=0.5u l=120.7u b=0
xsw_wp vw_top pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ 1.3 kohm, near the nmos value
xsw_wn vw_bot pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ 1.4 kohm

* stiff vcmo divider, on while rst is high and pd is low
xst_pa stn rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xst_pb stn pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xst_na stn pdb st_mid vss sg13_lv_nmos w=0.3u l=0.13u
xst_nb st_mid rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xst_n stp stn vss vss sg13_lv_nmos w=0.3u l=0.13u
xst_ph stp_mid pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xst_p stp stn stp_mid vdd sg13_lv_pmos w=0.3u l=0.13u
xrs_top vs_top vcmo vss rppd w=2u l=14.63u b=0 $ 2 kohm, 4 kohm string, 300 uA
xrs_bot vcmo vs_bot vss rppd w=2u l=16.17u b=0
* a pmos and an nmos in series through the string show no stack effect (10 nA at fast),
* so each side is a stack of two of its own kind
xsw_spa vs_mp stn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ stack 240 ohm at tt
xsw_spb vs_top stn vs_mp vdd sg13_lv_pmos w=16u l=0.13u ng=2
xsw_sna vs_bot stp vs_mn vss sg13_lv_nmos w=5.5u l=0.13u $ stack 255 ohm at tt, balances the pmos
xsw_snb vs_mn stp vss vss sg13_lv_nmos w=5.5u l=0.13u
xc_vcmo vcmo vss cap_cmim w=26u l=26u $ 1 pF against the cmfb charge kicks
xcw_vcmo vcmo vss cparasitic c=40f $ 400 um to both integrators at 0.1 fF/um

.ends bias
