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

* time-step markers, connected to nothing: a breakpoint every nanosecond for 24 ns after each clock edge,
* where phases switch and comparators latch, so that no time step carries a latch across an edge
vmark0 mark0 0 pulse(0 1 0n 1p 1p 1n {tclk/2})
rmark0 mark0 0 1k
vmark1 mark1 0 pulse(0 1 2n 1p 1p 1n {tclk/2})
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 4n 1p 1p 1n {tclk/2})
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1 6n 1p 1p 1n {tclk/2})
rmark3 mark3 0 1k
vmark4 mark4 0 pulse(0 1 8n 1p 1p 1n {tclk/2})
rmark4 mark4 0 1k
vmark5 mark5 0 pulse(0 1 10n 1p 1p 1n {tclk/2})
rmark5 mark5 0 1k
vmark6 mark6 0 pulse(0 1 12n 1p 1p 1n {tclk/2})
rmark6 mark6 0 1k
vmark7 mark7 0 pulse(0 1 14n 1p 1p 1n {tclk/2})
rmark7 mark7 0 1k
vmark8 mark8 0 pulse(0 1 16n 1p 1p 1n {tclk/2})
rmark8 mark8 0 1k
vmark9 mark9 0 pulse(0 1 18n 1p 1p 1n {tclk/2})
rmark9 mark9 0 1k
vmark10 mark10 0 pulse(0 1 20n 1p 1p 1n {tclk/2})
rmark10 mark10 0 1k
vmark11 mark11 0 pulse(0 1 22n 1p 1p 1n {tclk/2})
rmark11 mark11 0 1k

xmodulator inp inn vrefp vrefn vcm clk pd t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int lclk lrst vddsw vdd 0 modulator
xlogic lrst vddsw dem_en lclk t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int logic
