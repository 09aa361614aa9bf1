.subckt integ2 inp inn outp outn fbp fbn sump sumn d0 d1 d2 d3 d4 d5 d6 d7 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias pd vddsw vdd vss

* reset, rst or pd, always on
xrn1 rstl rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn2 rstl pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp1 rstm rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp2 rstl pd rstm vdd sg13_lv_pmos w=0.6u l=0.13u
xrhn rsth rstl vss vss sg13_lv_nmos w=0.5u l=0.13u
xrhp rsth rstl vdd vdd sg13_lv_pmos w=1u l=0.13u ; 40 fF of switch gates in 0.3 ns

* sampling capacitors, 16 x 25 fF
xcsp0 topp botp cap_cmim w=4.08u l=4.08u
xcsp1 topp botp cap_cmim w=4.08u l=4.08u
xcsp2 topp botp cap_cmim w=4.08u l=4.08u
xcsp3 topp botp cap_cmim w=4.08u l=4.08u
xcsp4 topp botp cap_cmim w=4.08u l=4.08u
xcsp5 topp botp cap_cmim w=4.08u l=4.08u
xcsp6 topp botp cap_cmim w=4.08u l=4.08u
xcsp7 topp botp cap_cmim w=4.08u l=4.08u
xcsp8 topp botp cap_cmim w=4.08u l=4.08u
xcsp9 topp botp cap_cmim w=4.08u l=4.08u
xcsp10 topp botp cap_cmim w=4.08u l=4.08u
xcsp11 topp botp cap_cmim w=4.08u l=4.08u
xcsp12 topp botp cap_cmim w=4.08u l=4.08u
xcsp13 topp botp cap_cmim w=4.08u l=4.08u
xcsp14 topp botp cap_cmim w=4.08u l=4.08u
xcsp15 topp botp cap_cmim w=4.08u l=4.08u
xcsn0 topn botn cap_cmim w=4.08u l=4.08u
xcsn1 topn botn cap_cmim w=4.08u l=4.08u
xcsn2 topn botn cap_cmim w=4.08u l=4.08u
xcsn3 topn botn cap_cmim w=4.08u l=4.08u
xcsn4 topn botn cap_cmim w=4.08u l=4.08u
xcsn5 topn botn cap_cmim w=4.08u l=4.08u
xcsn6 topn botn cap_cmim w=4.08u l=4.08u
xcsn7 topn botn cap_cmim w=4.08u l=4.08u
xcsn8 topn botn cap_cmim w=4.08u l=4.08u
xcsn9 topn botn cap_cmim w=4.08u l=4.08u
xcsn10 topn botn cap_cmim w=4.08u l=4.08u
xcsn11 topn botn cap_cmim w=4.08u l=4.08u
xcsn12 topn botn cap_cmim w=4.08u l=4.08u
xcsn13 topn botn cap_cmim w=4.08u l=4.08u
xcsn14 topn botn cap_cmim w=4.08u l=4.08u
xcsn15 topn botn cap_cmim w=4.08u l=4.08u

* Input and bottom-plate switches sit near mid-rail, where a minimum-length gate is nearly off
* at slow. Length 0.25 um lowers the threshold by 0.1 V.
xsipn botp phi1d inp vss sg13_lv_nmos w=2u l=0.25u ; tg 7k at 0.54 V slow, tau 3 ns with 400 fF
xsipp botp phi1db inp vdd sg13_lv_pmos w=2u l=0.25u
xsinn botn phi1d inn vss sg13_lv_nmos w=2u l=0.25u
xsinp botn phi1db inn vdd sg13_lv_pmos w=2u l=0.25u
xsbn botp phi2d botn vss sg13_lv_nmos w=2u l=0.25u
xsbp botp phi2db botn vdd sg13_lv_pmos w=2u l=0.25u

* power-down clamps: every plate gets a dc path, so the operating point converges and each
* release starts from the same charge
xqbp botp pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqbn botn pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqtp topp pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqtn topn pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* summing-side switches
xsvp topp phi1 vcm vss sg13_lv_nmos w=1u l=0.13u ; 2.7k at 0.25 V slow, tau 1.6 ns with 600 fF
xsvn topn phi1 vcm vss sg13_lv_nmos w=1u l=0.13u
xssp topp phi2 sump vss sg13_lv_nmos w=2u l=0.13u ; 1.4k in the loop
xssn topn phi2 sumn vss sg13_lv_nmos w=2u l=0.13u

* feedback dac
xdac d0 d1 d2 d3 d4 d5 d6 d7 phi1d phi2d vrefp vrefn vcm topp topn pd vddsw vdd vss dac8 unit=25f

* integrating capacitors, 8 x 25 fF, top plates on the summing nodes
xcip0 sump fbp cap_cmim w=4.08u l=4.08u
xcip1 sump fbp cap_cmim w=4.08u l=4.08u
xcip2 sump fbp cap_cmim w=4.08u l=4.08u
xcip3 sump fbp cap_cmim w=4.08u l=4.08u
xcip4 sump fbp cap_cmim w=4.08u l=4.08u
xcip5 sump fbp cap_cmim w=4.08u l=4.08u
xcip6 sump fbp cap_cmim w=4.08u l=4.08u
xcip7 sump fbp cap_cmim w=4.08u l=4.08u
xcin0 sumn fbn cap_cmim w=4.08u l=4.08u
xcin1 sumn fbn cap_cmim w=4.08u l=4.08u
xcin2 sumn fbn cap_cmim w=4.08u l=4.08u
xcin3 sumn fbn cap_cmim w=4.08u l=4.08u
xcin4 sumn fbn cap_cmim w=4.08u l=4.08u
xcin5 sumn fbn cap_cmim w=4.08u l=4.08u
xcin6 sumn fbn cap_cmim w=4.08u l=4.08u
xcin7 sumn fbn cap_cmim w=4.08u l=4.08u

* reset to the common modes
xrsp sump rsth vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrsn sumn rsth vcm vss sg13_lv_nmos w=0.5u l=0.13u
xrfpn fbp rsth vcmo vss sg13_lv_nmos w=1u l=0.25u ; tg 11k at 0.54 V slow, tau 5 ns with 400 fF
xrfpp fbp rstl vcmo vdd sg13_lv_pmos w=1u l=0.25u
xrfnn fbn rsth vcmo vss sg13_lv_nmos w=1u l=0.25u
xrfnp fbn rstl vcmo vdd sg13_lv_pmos w=1u l=0.25u

* amplifier, summing node p on the inverting input
xota sumn sump outp outn fbp fbn vcmo vcmfb ibias phi1 phi1b phi2 phi2b rsth rstl pd vdd vss ota2

* wire loads at 0.1 fF/um, cmim bottom plates at 0.02 fF/um2
* sump and sumn, 100 um
xcw_sump sump vss cparasitic c=10f
xcw_sumn sumn vss cparasitic c=10f
* topp and topn, 150 um
xcw_topp topp vss cparasitic c=15f
xcw_topn topn vss cparasitic c=15f
* botp and botn, 100 um and 270 um2 of plate
xcw_botp botp vss cparasitic c=15f
xcw_botn botn vss cparasitic c=15f
* fbp and fbn, 100 um and 130 um2 of plate
xcw_fbp fbp vss cparasitic c=15f
xcw_fbn fbn vss cparasitic c=15f
* outp and outn, 100 um
xcw_outp outp vss cparasitic c=10f
xcw_outn outn vss cparasitic c=10f

.ends
