* logic in d_cosim with its bridges
.subckt logic lrst vddsw dem_en lclk t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int
* thresholds and output levels follow the supply of the corner
ain [lrst dem_en lclk t7 t6 t5 t4 t3 t2 t1 t0] [lreset ldem llclk lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0] logic_in
.model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=0.1n fall_delay=0.1n
asupply [vddsw] [lsupply] supply_good
* the registers are taken to start at 90% of vdd. the low threshold sits under any droop, so that
* only a power-down scrambles them.
.model supply_good adc_bridge in_low={0.5*vdd} in_high={0.9*vdd} rise_delay=0.1n fall_delay=0.1n

* registers only, with the swappers' signs as outputs
* d_cosim drops an output change when another input change in the same time step also changes outputs.
* these outputs change only on lclk, lrst and vddsw edges, which come nanoseconds apart, far beyond 10 ps.
acore [lsupply lreset ldem llclk lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0]
+ [lrst_int lcode3 lcode2 lcode1 lcode0 ls3 ls2u ls2l ls1a ls1b ls1c ls1d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/weldsm_cosim.so" delay=10p

* swapper tree as in weldsm_switching_block: upper = sign ? x[2i+1] : x[2i], lower the other one
* each level carries a third of the encoder latency (about 1 ns at slow with the bridge). equal rise
* and fall delays keep every change, because no later event can land ahead of a queued one.
xl3a lt0 lt1 ls3 lh0 lk0 logic_swap
xl3b lt2 lt3 ls3 lh1 lk1 logic_swap
xl3c lt4 lt5 ls3 lh2 lk2 logic_swap
xl3d lt6 lt7 ls3 lh3 lk3 logic_swap
xl2a lh0 lh1 ls2u lq00 lq10 logic_swap
xl2b lh2 lh3 ls2u lq01 lq11 logic_swap
xl2c lk0 lk1 ls2l lq20 lq30 logic_swap
xl2d lk2 lk3 ls2l lq21 lq31 logic_swap
xl1a lq00 lq01 ls1a ld0 ld1 logic_swap
xl1b lq10 lq11 ls1b ld2 ld3 logic_swap
xl1c lq20 lq21 ls1c ld4 ld5 logic_swap
xl1d lq30 lq31 ls1d ld6 ld7 logic_swap

* code stays digital: it drives nothing on the die
aout [lrst_int ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] [rst_int d7 d6 d5 d4 d3 d2 d1 d0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.ends

.subckt logic_swap even odd sign upper lower
* lut index: even + 2 odd + 4 sign
aupper [even odd sign] upper logic_upper
alower [even odd sign] lower logic_lower
.model logic_upper d_lut table_values="01010011" rise_delay=0.3n fall_delay=0.3n
.model logic_lower d_lut table_values="00110101" rise_delay=0.3n fall_delay=0.3n
.ends
