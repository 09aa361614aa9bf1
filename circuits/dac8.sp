.subckt dac8 d0 d1 d2 d3 d4 d5 d6 d7 phi1d phi2d vrefp vrefn vcm top_p top_n pd vddsw vdd vss unit=250f
.param side={sqrt(unit/1.5e-15)*1e-6}
* Switch widths follow the unit: 4.5, 1 and 2 um for 250 fF, the minimum for 25 fF. All switches
* are nmos because no level passes 0.5 V.
* vrefp: 8.9 kOhm um at 0.5 V slow with l 0.25 (35 kOhm um at l 0.13), tau 0.5 ns with 250 fF
.param wref={max(0.5e-6, 18*unit*1e6)}
* vrefn: 0.86 kOhm um at 0 V slow, tau 0.2 ns
.param wgnd={max(0.3e-6, 4*unit*1e6)}
* vcm: 2.7 kOhm um at 0.25 V slow, tau 0.3 ns
.param wcm={max(0.3e-6, 8*unit*1e6)}

* phi1d buffer on vddsw, clamped low in power-down
xc1n c1 phi1d vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1p c1 phi1d vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xc2n c c1 vss vss sg13_lv_nmos w=1u l=0.13u
xc2p c c1 vddsw vddsw sg13_lv_pmos w=2u l=0.13u
xclc c pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* unit 0: h0 = d0 and phi2d, l0 = not d0 and phi2d; d0 high puts the p plate on vrefp
xcp0 top_p bp0 cap_cmim w={side} l={side}
xcn0 top_n bn0 cap_cmim w={side} l={side}
xdb0n db0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb0p db0 d0 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh0a nh0 d0 mh0 vss sg13_lv_nmos w=0.6u l=0.13u
xnh0b mh0 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh0c nh0 d0 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh0d nh0 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih0n h0 nh0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih0p h0 nh0 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh0 h0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl0a nl0 db0 ml0 vss sg13_lv_nmos w=0.6u l=0.13u
xnl0b ml0 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl0c nl0 db0 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl0d nl0 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil0n l0 nl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil0p l0 nl0 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll0 l0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp0 bp0 h0 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp0 bp0 l0 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp0 bp0 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn0 bn0 l0 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn0 bn0 h0 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn0 bn0 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp0 bp0 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u ; power-down clamp, the plate has no other dc path
xqn0 bn0 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 1: h1 = d1 and phi2d, l1 = not d1 and phi2d; d1 high puts the p plate on vrefp
xcp1 top_p bp1 cap_cmim w={side} l={side}
xcn1 top_n bn1 cap_cmim w={side} l={side}
xdb1n db1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb1p db1 d1 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh1a nh1 d1 mh1 vss sg13_lv_nmos w=0.6u l=0.13u
xnh1b mh1 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh1c nh1 d1 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh1d nh1 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih1n h1 nh1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih1p h1 nh1 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh1 h1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl1a nl1 db1 ml1 vss sg13_lv_nmos w=0.6u l=0.13u
xnl1b ml1 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl1c nl1 db1 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl1d nl1 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil1n l1 nl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil1p l1 nl1 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll1 l1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp1 bp1 h1 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp1 bp1 l1 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp1 bp1 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn1 bn1 l1 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn1 bn1 h1 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn1 bn1 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp1 bp1 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn1 bn1 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 2: h2 = d2 and phi2d, l2 = not d2 and phi2d; d2 high puts the p plate on vrefp
xcp2 top_p bp2 cap_cmim w={side} l={side}
xcn2 top_n bn2 cap_cmim w={side} l={side}
xdb2n db2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb2p db2 d2 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh2a nh2 d2 mh2 vss sg13_lv_nmos w=0.6u l=0.13u
xnh2b mh2 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh2c nh2 d2 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh2d nh2 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih2n h2 nh2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih2p h2 nh2 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh2 h2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl2a nl2 db2 ml2 vss sg13_lv_nmos w=0.6u l=0.13u
xnl2b ml2 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl2c nl2 db2 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl2d nl2 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil2n l2 nl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil2p l2 nl2 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll2 l2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp2 bp2 h2 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp2 bp2 l2 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp2 bp2 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn2 bn2 l2 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn2 bn2 h2 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn2 bn2 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp2 bp2 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn2 bn2 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 3: h3 = d3 and phi2d, l3 = not d3 and phi2d; d3 high puts the p plate on vrefp
xcp3 top_p bp3 cap_cmim w={side} l={side}
xcn3 top_n bn3 cap_cmim w={side} l={side}
xdb3n db3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb3p db3 d3 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh3a nh3 d3 mh3 vss sg13_lv_nmos w=0.6u l=0.13u
xnh3b mh3 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh3c nh3 d3 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh3d nh3 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih3n h3 nh3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih3p h3 nh3 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh3 h3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl3a nl3 db3 ml3 vss sg13_lv_nmos w=0.6u l=0.13u
xnl3b ml3 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl3c nl3 db3 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl3d nl3 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil3n l3 nl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil3p l3 nl3 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll3 l3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp3 bp3 h3 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp3 bp3 l3 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp3 bp3 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn3 bn3 l3 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn3 bn3 h3 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn3 bn3 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp3 bp3 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn3 bn3 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 4: h4 = d4 and phi2d, l4 = not d4 and phi2d; d4 high puts the p plate on vrefp
xcp4 top_p bp4 cap_cmim w={side} l={side}
xcn4 top_n bn4 cap_cmim w={side} l={side}
xdb4n db4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb4p db4 d4 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh4a nh4 d4 mh4 vss sg13_lv_nmos w=0.6u l=0.13u
xnh4b mh4 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh4c nh4 d4 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh4d nh4 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih4n h4 nh4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih4p h4 nh4 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh4 h4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl4a nl4 db4 ml4 vss sg13_lv_nmos w=0.6u l=0.13u
xnl4b ml4 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl4c nl4 db4 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl4d nl4 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil4n l4 nl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil4p l4 nl4 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll4 l4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp4 bp4 h4 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp4 bp4 l4 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp4 bp4 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn4 bn4 l4 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn4 bn4 h4 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn4 bn4 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp4 bp4 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn4 bn4 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 5: h5 = d5 and phi2d, l5 = not d5 and phi2d; d5 high puts the p plate on vrefp
xcp5 top_p bp5 cap_cmim w={side} l={side}
xcn5 top_n bn5 cap_cmim w={side} l={side}
xdb5n db5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb5p db5 d5 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh5a nh5 d5 mh5 vss sg13_lv_nmos w=0.6u l=0.13u
xnh5b mh5 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh5c nh5 d5 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh5d nh5 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih5n h5 nh5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih5p h5 nh5 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh5 h5 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl5a nl5 db5 ml5 vss sg13_lv_nmos w=0.6u l=0.13u
xnl5b ml5 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl5c nl5 db5 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl5d nl5 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil5n l5 nl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil5p l5 nl5 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll5 l5 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp5 bp5 h5 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp5 bp5 l5 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp5 bp5 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn5 bn5 l5 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn5 bn5 h5 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn5 bn5 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp5 bp5 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn5 bn5 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 6: h6 = d6 and phi2d, l6 = not d6 and phi2d; d6 high puts the p plate on vrefp
xcp6 top_p bp6 cap_cmim w={side} l={side}
xcn6 top_n bn6 cap_cmim w={side} l={side}
xdb6n db6 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb6p db6 d6 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh6a nh6 d6 mh6 vss sg13_lv_nmos w=0.6u l=0.13u
xnh6b mh6 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh6c nh6 d6 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh6d nh6 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih6n h6 nh6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih6p h6 nh6 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh6 h6 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl6a nl6 db6 ml6 vss sg13_lv_nmos w=0.6u l=0.13u
xnl6b ml6 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl6c nl6 db6 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl6d nl6 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil6n l6 nl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil6p l6 nl6 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll6 l6 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp6 bp6 h6 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp6 bp6 l6 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp6 bp6 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn6 bn6 l6 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn6 bn6 h6 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn6 bn6 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp6 bp6 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn6 bn6 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unit 7: h7 = d7 and phi2d, l7 = not d7 and phi2d; d7 high puts the p plate on vrefp
xcp7 top_p bp7 cap_cmim w={side} l={side}
xcn7 top_n bn7 cap_cmim w={side} l={side}
xdb7n db7 d7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdb7p db7 d7 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh7a nh7 d7 mh7 vss sg13_lv_nmos w=0.6u l=0.13u
xnh7b mh7 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnh7c nh7 d7 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnh7d nh7 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xih7n h7 nh7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xih7p h7 nh7 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xclh7 h7 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl7a nl7 db7 ml7 vss sg13_lv_nmos w=0.6u l=0.13u
xnl7b ml7 phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u
xnl7c nl7 db7 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnl7d nl7 phi2d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xil7n l7 nl7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xil7p l7 nl7 vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcll7 l7 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp7 bp7 h7 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgp7 bp7 l7 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmp7 bp7 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xrn7 bn7 l7 vrefp vss sg13_lv_nmos w={wref} l=0.25u
xgn7 bn7 h7 vrefn vss sg13_lv_nmos w={wgnd} l=0.13u
xmn7 bn7 c vcm vss sg13_lv_nmos w={wcm} l=0.13u
xqp7 bp7 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqn7 bn7 pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

.ends
