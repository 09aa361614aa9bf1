.subckt powergate pd vdd vddsw vss

* stacked header
xhead_a mid pd vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 $ stack 160 ohm at slow, 28 nA off at fast
xhead_b vddsw pd mid vdd sg13_lv_pmos w=32u l=0.13u ng=4

* rail pull-down
xpull vddsw pd vss vss sg13_lv_nmos w=1u l=0.13u $ on only in power-down

* reservoir for the edge currents
* pmos in inversion, because its gate leaks a tenth of an nmos gate at fast, 85 C
* l 2 um fingers: l 10 um devices stalled ngspice's transient at comparator edges
xdecap_a vddsw vss vddsw vddsw sg13_lv_pmos w=300u l=2u ng=30 $ about 6.5 pF each, 600 um2
xdecap_b vddsw vss vddsw vddsw sg13_lv_pmos w=300u l=2u ng=30
xdecap_c vddsw vss vddsw vddsw sg13_lv_pmos w=300u l=2u ng=30
xdecap_d vddsw vss vddsw vddsw sg13_lv_pmos w=300u l=2u ng=30

.ends powergate
