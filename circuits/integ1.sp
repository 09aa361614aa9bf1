.subckt integ1 inp inn outp outn fbp fbn sump sumn d0 d1 d2 d3 d4 d5 d6 d7 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vrefp vrefn vcm vcmo vcmfb ibias pd vddsw vdd vss

* reset, rst or pd, always on
xrn1 rstl rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn2 rstl pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp1 rstm rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp2 rstl pd rstm vdd sg13_lv_pmos w=0.6u l=0.13u
xrhn rsth rstl vss vss sg13_lv_nmos w=0.5u l=0.13u
xrhp rsth rstl vdd vdd sg13_lv_pmos w=1u l=0.13u ; 40 fF of switch gates in 0.3 ns

* sampling capacitors, 8 x 250 fF
xcsp0 topp botp cap_cmim w=12.91u l=12.91u
xcsp1 topp botp cap_cmim w=12.91u l=12.91u
xcsp2 topp botp cap_cmim w=12.91u l=12.91u
xcsp3 topp botp cap_cmim w=12.91u l=12.91u
xcsp4 topp botp cap_cmim w=12.91u l=12.91u
xcsp5 topp botp cap_cmim w=12.91u l=12.91u
xcsp6 topp botp cap_cmim w=12.91u l=12.91u
xcsp7 topp botp cap_cmim w=12.91u l=12.91u
xcsn0 topn botn cap_cmim w=12.91u l=12.91u
xcsn1 topn botn cap_cmim w=12.91u l=12.91u
xcsn2 topn botn cap_cmim w=12.91u l=12.91u
xcsn3 topn botn cap_cmim w=12.91u l=12.91u
xcsn4 topn botn cap_cmim w=12.91u l=12.91u
xcsn5 topn botn cap_cmim w=12.91u l=12.91u
xcsn6 topn botn cap_cmim w=12.91u l=12.91u
xcsn7 topn botn cap_cmim w=12.91u l=12.91u

* input and bottom-plate switches
xsip botp phi1d inp vss sg13_lv_nmos w=6u l=0.25u ; 1.5k at 0.5 V slow, l 0.25 for its lower threshold, tau 3 ns with 2 pF
xsin botn phi1d inn vss sg13_lv_nmos w=6u l=0.25u
xsb botp phi2d botn vss sg13_lv_nmos w=4u l=0.13u ; 0.7k at 0.25 V slow

* power-down clamps: every plate gets a dc path, so the operating point converges and each
* release starts from the same charge
xqbp botp pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqbn botn pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqtp topp pd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xqtn topn pd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* summing-side switches
xsvp topp phi1 vcm vss sg13_lv_nmos w=4u l=0.13u ; 0.7k at 0.25 V slow, tau 3 ns with 4 pF
xsvn topn phi1 vcm vss sg13_lv_nmos w=4u l=0.13u
xssp topp phi2 sump vss sg13_lv_nmos w=10u l=0.13u ; 0.3k in the loop, pole at 130 MHz with 4 pF
xssn topn phi2 sumn vss sg13_lv_nmos w=10u l=0.13u

* feedback dac
xdac d0 d1 d2 d3 d4 d5 d6 d7 phi1d phi2d vrefp vrefn vcm topp topn pd vddsw vdd vss dac8 unit=250f

* integrating capacitors, 32 x 250 fF, top plates on the summing nodes
xcip0 sump fbp cap_cmim w=12.91u l=12.91u
xcip1 sump fbp cap_cmim w=12.91u l=12.91u
xcip2 sump fbp cap_cmim w=12.91u l=12.91u
xcip3 sump fbp cap_cmim w=12.91u l=12.91u
xcip4 sump fbp cap_cmim w=12.91u l=12.91u
xcip5 sump fbp cap_cmim w=12.91u l=12.91u
xcip6 sump fbp cap_cmim w=12.91u l=12.91u
xcip7 sump fbp cap_cmim w=12.91u l=12.91u
xcip8 sump fbp cap_cmim w=12.91u l=12.91u
xcip9 sump fbp cap_cmim w=12.91u l=12.91u
xcip10 sump fbp cap_cmim w=12.91u l=12.91u
xcip11 sump fbp cap_cmim w=12.91u l=12.91u
xcip12 sump fbp cap_cmim w=12.91u l=12.91u
xcip13 sump fbp cap_cmim w=12.91u l=12.91u
xcip14 sump fbp cap_cmim w=12.91u l=12.91u
xcip15 sump fbp cap_cmim w=12.91u l=12.91u
xcip16 sump fbp cap_cmim w=12.91u l=12.91u
xcip17 sump fbp cap_cmim w=12.91u l=12.91u
xcip18 sump fbp cap_cmim w=12.91u l=12.91u
xcip19 sump fbp cap_cmim w=12.91u l=12.91u
xcip20 sump fbp cap_cmim w=12.91u l=12.91u
xcip21 sump fbp cap_cmim w=12.91u l=12.91u
xcip22 sump fbp cap_cmim w=12.91u l=12.91u
xcip23 sump fbp cap_cmim w=12.91u l=12.91u
xcip24 sump fbp cap_cmim w=12.91u l=12.91u
xcip25 sump fbp cap_cmim w=12.91u l=12.91u
xcip26 sump fbp cap_cmim w=12.91u l=12.91u
xcip27 sump fbp cap_cmim w=12.91u l=12.91u
xcip28 sump fbp cap_cmim w=12.91u l=12.91u
xcip29 sump fbp cap_cmim w=12.91u l=12.91u
xcip30 sump fbp cap_cmim w=12.91u l=12.91u
xcip31 sump fbp cap_cmim w=12.91u l=12.91u
xcin0 sumn fbn cap_cmim w=12.91u l=12.91u
xcin1 sumn fbn cap_cmim w=12.91u l=12.91u
xcin2 sumn fbn cap_cmim w=12.91u l=12.91u
xcin3 sumn fbn cap_cmim w=12.91u l=12.91u
xcin4 sumn fbn cap_cmim w=12.91u l=12.91u
xcin5 sumn fbn cap_cmim w=12.91u l=12.91u
xcin6 sumn fbn cap_cmim w=12.91u l=12.91u
xcin7 sumn fbn cap_cmim w=12.91u l=12.91u
xcin8 sumn fbn cap_cmim w=12.91u l=12.91u
xcin9 sumn fbn cap_cmim w=12.91u l=12.91u
xcin10 sumn fbn cap_cmim w=12.91u l=12.91u
xcin11 sumn fbn cap_cmim w=12.91u l=12.91u
xcin12 sumn fbn cap_cmim w=12.91u l=12.91u
xcin13 sumn fbn cap_cmim w=12.91u l=12.91u
xcin14 sumn fbn cap_cmim w=12.91u l=12.91u
xcin15 sumn fbn cap_cmim w=12.91u l=12.91u
xcin16 sumn fbn cap_cmim w=12.91u l=12.91u
xcin17 sumn fbn cap_cmim w=12.91u l=12.91u
xcin18 sumn fbn cap_cmim w=12.91u l=12.91u
xcin19 sumn fbn cap_cmim w=12.91u l=12.91u
xcin20 sumn fbn cap_cmim w=12.91u l=12.91u
xcin21 sumn fbn cap_cmim w=12.91u l=12.91u
xcin22 sumn fbn cap_cmim w=12.91u l=12.91u
xcin23 sumn fbn cap_cmim w=12.91u l=12.91u
xcin24 sumn fbn cap_cmim w=12.91u l=12.91u
xcin25 sumn fbn cap_cmim w=12.91u l=12.91u
xcin26 sumn fbn cap_cmim w=12.91u l=12.91u
xcin27 sumn fbn cap_cmim w=12.91u l=12.91u
xcin28 sumn fbn cap_cmim w=12.91u l=12.91u
xcin29 sumn fbn cap_cmim w=12.91u l=12.91u
xcin30 sumn fbn cap_cmim w=12.91u l=12.91u
xcin31 sumn fbn cap_cmim w=12.91u l=12.91u

* reset to the common modes
xrsp sump rsth vcm vss sg13_lv_nmos w=4u l=0.13u ; 0.7k at 0.25 V slow
xrsn sumn rsth vcm vss sg13_lv_nmos w=4u l=0.13u
* The nmos half is kept small: its gate sits at vdd through power-down and leaks about
* 4 nA/um2 at fast.
xrfpn fbp rsth vcmo vss sg13_lv_nmos w=3u l=0.25u ; tg 3k at 0.54 V slow, tau 25 ns with 8.5 pF
xrfpp fbp rstl vcmo vdd sg13_lv_pmos w=16u l=0.25u ng=2
xrfnn fbn rsth vcmo vss sg13_lv_nmos w=3u l=0.25u
xrfnp fbn rstl vcmo vdd sg13_lv_pmos w=16u l=0.25u ng=2

* amplifier, summing node p on the inverting input
xota sumn sump outp outn fbp fbn vcmo vcmfb ibias phi1 phi1b phi2 phi2b rsth rstl pd vdd vss ota1

.ends
