* weldsm on its pins with its logic, for the whole-circuit benches
.include ../circuits/modulator.sp
.include logic.sp

* supply and references through their source impedances
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvrefp vrefp_source 0 0.5
rvrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 0
rvrefn vrefn_source vrefn 5
vvcm vcm_source 0 {vcmin}
rvcm vcm_source vcm 5

* clock through 50 Ohm, dem on
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50
vdem dem_en 0 {vdd}

* time-step marker, connected to nothing: a breakpoint every nanosecond from 3 ns before each clock edge to
* 24 ns after it, where phases switch and comparators latch, so that no step carries a latch across an edge
* and no step longer than 1 ns enters one
vmark mark 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 192.3125n 0 193.3125n 1 194.3125n 0 195.3125n 0) r=0
rmark mark 0 1k

xmodulator inp inn vrefp vrefn vcm clk pd t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int lclk strobe lrst vddsw vdd 0 modulator
xlogic lrst vddsw dem_en lclk strobe t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int logic
