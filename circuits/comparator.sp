.subckt comparator vp vn tp tn phi1d phi1db phi2 phi2b phi2d phi2db phic q pd lrstb vddsw vdd vss

* sampling capacitors
xcs_p topp botp cap_cmim w=3.6u l=3.6u
xcs_n topn botn cap_cmim w=3.6u l=3.6u
* plate wiring, 10 um at 0.1 fF/um, bottom plates plus 1 fF of plate to substrate
xcw_topp topp vss cparasitic c=1f
xcw_topn topn vss cparasitic c=1f
xcw_botp botp vss cparasitic c=2f
xcw_botn botn vss cparasitic c=2f

* top plates to vddsw in phi2
xpre_p topp phi2b vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u $ 20f to vdd in 190 ns, little injection
xpre_n topn phi2b vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u
* The first phase after a release is phi1, so these precharge the top plates from the power-down
* clamp while the logic reset holds. From 0 V the pair starts in subthreshold and the first decision
* crawled for tens of ns.
xwk_p topp lrstb vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u
xwk_n topn lrstb vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u

* bottom plates track v2 in phi2d, wells on vdd since v2 stays up in power-down
xtrk_pn botp phi2d vp vss sg13_lv_nmos w=1u l=0.13u $ tg 177k at 0.54 V slow, tau 4.5 ns with 25f
xtrk_pp botp phi2db vp vdd sg13_lv_pmos w=1u l=0.13u
xtrk_nn botn phi2d vn vss sg13_lv_nmos w=1u l=0.13u
xtrk_np botn phi2db vn vdd sg13_lv_pmos w=1u l=0.13u

* bottom plates to the taps in phi1d
xtap_p botp phi1d tp vss sg13_lv_nmos w=3u l=0.13u $ 2.5k at 0.38 V slow, holds the plates against the latch kick
xtap_n botn phi1d tn vss sg13_lv_nmos w=3u l=0.13u

* power-down clamps, plates to vss: vddsw is 0 V there, so the precharge switches see no drop
xq_tp topp pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xq_tn topn pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xq_bp botp pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xq_bn botn pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* strongarm
xin_p dip topp tail vss sg13_lv_nmos w=4u l=0.5u $ 2 um2, pair sigma 3.9 mV at the gates
xin_n din topn tail vss sg13_lv_nmos w=4u l=0.5u
xln_p sap san dip vss sg13_lv_nmos w=2u l=0.36u $ latch, 0.72 um2: the latch set the offset at 0.18 um2
xln_n san sap din vss sg13_lv_nmos w=2u l=0.36u
xlp_p sap san vddsw vddsw sg13_lv_pmos w=2u l=0.26u $ restores the losing side, 0.52 um2 for matching
xlp_n san sap vddsw vddsw sg13_lv_pmos w=2u l=0.26u
xrs_sp sap phic vddsw vddsw sg13_lv_pmos w=0.5u l=0.13u $ reset within the 5 ns non-overlap
xrs_sn san phic vddsw vddsw sg13_lv_pmos w=0.5u l=0.13u
xrs_dp dip phic vddsw vddsw sg13_lv_pmos w=0.5u l=0.13u
xrs_dn din phic vddsw vddsw sg13_lv_pmos w=0.5u l=0.13u
xtail tail phic foot vss sg13_lv_nmos w=0.3u l=0.5u $ slow tail edge, smaller plate kick through unequal tap switches
xfoot foot pdb vss vss sg13_lv_nmos w=2u l=0.13u $ wide against the tail, negligible drop

* power-down foot gate, always on
xpdb_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, leaks in power-down
xpdb_p pdb pd vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* output inverters, equal loads on both outputs in every state
xinv_sp rn sap vss vss sg13_lv_nmos w=0.5u l=0.13u $ trip below mid-rail against the common fall
xinv_pp rn sap vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u
xinv_sn sn san vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_pn sn san vddsw vddsw sg13_lv_pmos w=0.3u l=0.13u

* set-reset latch, holds through reset
xnor_qna qi rn vss vss sg13_lv_nmos w=0.3u l=0.13u $ static logic, small
xnor_qnb qi qbi vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_qpa q_mid rn vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnor_qpb qi qbi q_mid vddsw sg13_lv_pmos w=0.6u l=0.13u
xnor_qbna qbi sn vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_qbnb qbi qi vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_qbpa qb_mid sn vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xnor_qbpb qbi qi qb_mid vddsw sg13_lv_pmos w=0.6u l=0.13u

* output buffer
xq_n q qbi vss vss sg13_lv_nmos w=0.5u l=0.13u $ 25f of wire and logic input
xq_p q qbi vddsw vddsw sg13_lv_pmos w=1u l=0.13u

.ends comparator
