.subckt clockgen clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic strobe lclk lrst vddsw vdd vss

* pin gate, always on
* each always-on gate has a series device that is off in power-down, so that no lone short device
* stands off vdd (0.53 nA/um stacked against 3.7 nA/um single at fast, 85 C).
xpdb_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdb_pa pdb_mid pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpdb_pb pdb pd pdb_mid vdd sg13_lv_pmos w=0.3u l=0.13u
xgate_pc ckn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgate_pe ckn pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* clk device at the foot, so its edges never pump the stack nodes from ckn
xgate_na ckn pdb gate_ma vss sg13_lv_nmos w=0.6u l=0.13u
xgate_nb gate_ma pdb gate_mb vss sg13_lv_nmos w=0.6u l=0.13u
xgate_nc gate_mb clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xck_n ck ckn vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives four latch gates and two nands
xck_ph ck_mid pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xck_p ck ckn ck_mid vdd sg13_lv_pmos w=0.6u l=0.13u
xcw_ck ck vss cparasitic c=4f $ 40 um at 0.1 fF/um
xcw_ckn ckn vss cparasitic c=4f $ 40 um at 0.1 fF/um

* enable latch, open while clk is low
* a release while clk is high raises ck at once. the latch input therefore waits for vddsw and a
* 1 ns delay, so that the latch has closed and the first phi1 comes a full clk period later.
xdly_en pdb pdb_late vddsw vss clockgen_delay rlen=12u
xcl_en pdb_late pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xl1_tn l1 ckn pdb_late vss sg13_lv_nmos w=0.3u l=0.13u
xl1_tp l1 ck pdb_late vdd sg13_lv_pmos w=0.3u l=0.13u
xl1_in en1n l1 l1_foot vss sg13_lv_nmos w=0.3u l=0.13u
xl1_if l1_foot pdb vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1_ip en1n l1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl1_on en1 en1n vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1_oh en1_mid pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl1_op en1 en1n en1_mid vdd sg13_lv_pmos w=0.3u l=0.13u
xl1_fn l1 ck en1 vss sg13_lv_nmos w=0.3u l=0.13u
xl1_fp l1 ckn en1 vdd sg13_lv_pmos w=0.3u l=0.13u

* phase-two enable latch, open while clk is high, cleared by pd
xl2_tn l2 ck en1 vss sg13_lv_nmos w=0.3u l=0.13u
xl2_tp l2 ckn en1 vdd sg13_lv_pmos w=0.3u l=0.13u
xl2_pa en2n l2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl2_pb en2n pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl2_na en2n l2 l2_mid vss sg13_lv_nmos w=0.3u l=0.13u
xl2_nb l2_mid pdb vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2_on en2 en2n vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2_oh en2_mid pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl2_op en2 en2n en2_mid vdd sg13_lv_pmos w=0.3u l=0.13u
xl2_fn l2 ckn en2 vss sg13_lv_nmos w=0.3u l=0.13u
xl2_fp l2 ck en2 vdd sg13_lv_pmos w=0.3u l=0.13u

* gated phase requests
xg1_pa g1n ck vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xg1_pb g1n en1 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xg1_na g1n ck g1_mid vss sg13_lv_nmos w=0.6u l=0.13u
xg1_nb g1_mid en1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xg2_pa g2n ckn vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xg2_pb g2n en2 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xg2_na g2n ckn g2_mid vss sg13_lv_nmos w=0.6u l=0.13u
xg2_nb g2_mid en2 vss vss sg13_lv_nmos w=0.6u l=0.13u

* non-overlap loop
* each phase waits for the delayed end of the other one, so phi2 rises about 3 ns after phi1d falls.
xp1_pa p1_mid g1n vddsw vddsw sg13_lv_pmos w=1.2u l=0.13u $ series pair, twice the nmos width
xp1_pb p1 q2 p1_mid vddsw sg13_lv_pmos w=1.2u l=0.13u
xp1_na p1 g1n vss vss sg13_lv_nmos w=0.4u l=0.13u
xp1_nb p1 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xp2_pa p2_mid g2n vddsw vddsw sg13_lv_pmos w=1.2u l=0.13u
xp2_pb p2 q1 p2_mid vddsw sg13_lv_pmos w=1.2u l=0.13u
xp2_na p2 g2n vss vss sg13_lv_nmos w=0.4u l=0.13u
xp2_nb p2 q1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdly_p1d p1 p1d vddsw vss clockgen_delay rlen=26u $ 2.5 ns tt, 2.0 ns fast
xdly_q1 p1d q1 vddsw vss clockgen_delay rlen=36u $ 3.2 ns non-overlap tt, 2.5 ns fast
xdly_p2d p2 p2d vddsw vss clockgen_delay rlen=26u
xdly_q2 p2d q2 vddsw vss clockgen_delay rlen=36u
xcw_q1 q1 vss cparasitic c=4f $ 40 um at 0.1 fF/um
xcw_q2 q2 vss cparasitic c=4f $ 40 um at 0.1 fF/um
xcw_p1 p1 vss cparasitic c=5f $ 50 um to the drivers
xcw_p1d p1d vss cparasitic c=5f $ 50 um to the drivers
xcw_p2 p2 vss cparasitic c=5f $ 50 um to the drivers
xcw_p2d p2d vss cparasitic c=5f $ 50 um to the drivers

* phase drivers
xdrv_phi1 p1 phi1 phi1b x1 pd pdb vddsw vdd vss clockgen_phase wn=2u wp=4u wnb=2u $ 1 pF, 1.5 to 2.8 ns edges tt
xdrv_phi1d p1d phi1d phi1db x1d pd pdb vddsw vdd vss clockgen_phase wn=3u wp=6u wnb=3u $ 1.5 pF
xdrv_phi2 p2 phi2 phi2b x2 pd pdb vddsw vdd vss clockgen_phase wn=2u wp=4u wnb=2u
xdrv_phi2d p2d phi2d phi2db x2d pd pdb vddsw vdd vss clockgen_phase wn=3u wp=6u wnb=3u

* comparator clock, rises after phi1d and falls with it
xdly_c1 p1d c1 vddsw vss clockgen_delay rlen=62u $ 5.3 ns tt, 4.2 fast, 7.4 slow
xpc_pa pcn p1d vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xpc_pb pcn c1 vddsw vddsw sg13_lv_pmos w=0.6u l=0.13u
xpc_na pcn p1d pc_mid vss sg13_lv_nmos w=0.6u l=0.13u
xpc_nb pc_mid c1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpc_dn phic pcn vss vss sg13_lv_nmos w=1u l=0.13u $ 0.3 pF, about 1 ns edges
xpc_dp phic pcn vddsw vddsw sg13_lv_pmos w=2u l=0.13u
xpc_cl phic pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* strobe of the logic's comparator register, phic delayed
* the comparators decided within 1.7 ns of phic at 1 mV overdrive (slow) against a budget of 10 ns, so the
* strobe follows phic by 20 ns at slow and still leaves 168 ns before phi2d rises.
xdly_strobe phic strobe vddsw vss clockgen_delay rlen=180u $ 20.1 ns slow, 15.6 tt, 12.6 fast
xcl_strobe strobe pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* logic clock, held high in power-down so that the release makes no edge
xlc_p lclk x2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one logic input and its wire
xlc_n lclk x2d lclk_foot vss sg13_lv_nmos w=0.3u l=0.13u
xlc_f lclk_foot pdb vss vss sg13_lv_nmos w=0.3u l=0.13u

* logic reset, always on
* pdb_late follows vddsw up from about half its level, and vddsw needs 10 to 16 ns after a release to
* reach 90%, so a second delay from vddsw holds lrst until the supply is near its full level. the path
* draws nothing in power-down but the stacked pull-down.
xdly_rst pdb_late ready vddsw vss clockgen_delay rlen=150u $ 7.5 to 16 ns margin over the corners
xcl_rst ready pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xlr_p lrst ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ reset inputs of the logic and their wire
xlr_na lrst ready lrst_mid vss sg13_lv_nmos w=0.3u l=0.13u
xlr_nb lrst_mid pdb vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends clockgen

.subckt clockgen_delay in out vdd vss rlen=30u
xa_n a in vss vss sg13_lv_nmos w=0.3u l=0.13u
xa_p a in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb_n b a vss vss sg13_lv_nmos w=0.5u l=0.13u
xb_p b a vdd vdd sg13_lv_pmos w=1u l=0.13u
* rppd and mim set the delay, so it spreads by about 1.5x over the corners rather than 2x.
* the mim node is low while the input is low, so the output cannot pulse as vddsw comes up.
xr b c vss rppd w=0.5u l={rlen} b=0
xc c vss cap_cmim w=11.5u l=11.5u $ 200 fF
xc_n d c vss vss sg13_lv_nmos w=0.3u l=0.13u
xc_p d c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd_n out d vss vss sg13_lv_nmos w=0.3u l=0.13u
xd_p out d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends clockgen_delay

.subckt clockgen_phase in out outb x pd pdb vddsw vdd vss wn=2u wp=4u wnb=2u
xpre_n xn in vss vss sg13_lv_nmos w=0.5u l=0.13u
xpre_p xn in vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xdrv_n out xn vss vss sg13_lv_nmos w={wn} l=0.13u
xdrv_p out xn vddsw vddsw sg13_lv_pmos w={wp} l=0.13u
xcl_out out pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* complement on vdd with its input clamped, so it holds high in power-down
xpreb_n x xn vss vss sg13_lv_nmos w=0.5u l=0.13u
xpreb_p x xn vddsw vddsw sg13_lv_pmos w=1u l=0.13u
xcl_x x pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrvb_p outb x vdd vdd sg13_lv_pmos w={wp} l=0.13u
* the falling edge turns the pmos switches on and may be slower, so the pull-down is a narrow stack
* whose foot is off in power-down.
xdrvb_n outb x foot vss sg13_lv_nmos w={wnb} l=0.13u
xdrvb_f foot pdb vss vss sg13_lv_nmos w={wnb} l=0.13u
.ends clockgen_phase
