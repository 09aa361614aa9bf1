* logic in d_cosim with its bridges
.subckt logic lrst vddsw dem_en lclk strobe t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int
* thresholds and output levels follow the supply of the corner
ain [lrst dem_en strobe lclk t7 t6 t5 t4 t3 t2 t1 t0] [lreset ldem lstrobe llclk lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0] logic_in
.model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=0.1n fall_delay=0.1n
asupply [vddsw] [lsupply] supply_good
* the registers are taken to start at 90% of vdd. the low threshold sits under any droop, so that
* only a power-down scrambles them.
.model supply_good adc_bridge in_low={0.5*vdd} in_high={0.9*vdd} rise_delay=0.1n fall_delay=0.1n

* d_cosim drops an output change when another input change lands within its delay. the comparator edges
* come a fraction of a nanosecond apart, so they only load the strobe register, and every output moves on
* one edge of strobe, lclk, lrst or vddsw, which come nanoseconds apart.
acore [lsupply lreset ldem lstrobe llclk lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0]
+ [lrst_int ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/weldsm_cosim.so" delay=10p

aout [lrst_int ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] [rst_int d7 d6 d5 d4 d3 d2 d1 d0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.ends
