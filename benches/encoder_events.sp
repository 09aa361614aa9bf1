encoder events: code conservation of the logic under comparator edges at random spacings
.include logic.sp

.param tclk=390.625n nclocks=400 spread=0.8n tstrobe=10n seed=11 vmid={vdd/2}

* seeded draws in [0, 1): the code of clock n, and the instant of bit k's edge within the spread
.func fraction(x) = x - floor(x)
.func draw(n, k) = fraction(sin(12.9898*n + 78.233*k + 0.6180339*seed) * 43758.5453)
.func level(clock, phase, k) = phase >= spread*draw(clock, k) ? floor(9*draw(clock, 8)) > k : floor(9*draw(clock - 1, 8)) > k

* thermometer code on the comparator outputs, a new code at the start of each clock
* 1 fF behind 1 kOhm makes the step control resolve every edge to well under a picosecond
bt0 t0_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 0)
bt1 t1_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 1)
bt2 t2_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 2)
bt3 t3_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 3)
bt4 t4_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 4)
bt5 t5_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 5)
bt6 t6_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 6)
bt7 t7_source 0 v={vdd}*level(floor(time/tclk), time - tclk*floor(time/tclk), 7)
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k
ct0 t0 0 1f
ct1 t1 0 1f
ct2 t2 0 1f
ct3 t3 0 1f
ct4 t4 0 1f
ct5 t5 0 1f
ct6 t6 0 1f
ct7 t7 0 1f

* supply up at 50 ns, reset released at 100 ns, strobe after the last comparator edge, lclk rising mid-clock
vvddsw vddsw 0 pwl(0 0 50n 0 60n {vdd})
vlrst lrst 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vdem dem_en 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} {tstrobe} 0.1n 0.1n {tclk/4} {tclk})
vlclk lclk 0 pulse(0 {vdd} {tclk/2} 0.1n 0.1n {tclk/4} {tclk})

xlogic lrst vddsw dem_en lclk strobe t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 d4 d5 d6 d7 rst_int logic

* d units high less t units high
bunits units 0 v=(v(d0)>vmid)+(v(d1)>vmid)+(v(d2)>vmid)+(v(d3)>vmid)+(v(d4)>vmid)+(v(d5)>vmid)+(v(d6)>vmid)+(v(d7)>vmid)
+ -(v(t0)>vmid)-(v(t1)>vmid)-(v(t2)>vmid)-(v(t3)>vmid)-(v(t4)>vmid)-(v(t5)>vmid)-(v(t6)>vmid)-(v(t7)>vmid)

.csparam tclk={tclk} nclocks={nclocks} spread={spread} seed={seed}
.tran 1n {nclocks*tclk}

.control
set num_threads=1
save v(units) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run

* every clock from the third, before and after its lclk rise
let mismatched_clocks = 0
let checked = 0
let n = 2
while n < nclocks
  let before = (n + 0.4)*tclk
  let after = (n + 0.9)*tclk
  let u1 = 99
  let u2 = 99
  meas tran u1 find v(units) at=$&before
  meas tran u2 find v(units) at=$&after
  if abs(u1) > 8 or abs(u2) > 8
    echo "error: a sample of clock $&n was not found"
    quit 1
  end
  if abs(u1) > 0.5 or abs(u2) > 0.5
    let mismatched_clocks = mismatched_clocks + 1
  end
  let checked = checked + 1
  let n = n + 1
end

* the closest pair of edges in each clock, from the same draws
let clock = vector(nclocks - 2) + 2
let closest = spread + 0*clock
let k1 = 0
while k1 < 8
  let k2 = k1 + 1
  while k2 < 8
    let x1 = sin(12.9898*clock + 78.233*k1 + 0.6180339*seed)*43758.5453
    let x2 = sin(12.9898*clock + 78.233*k2 + 0.6180339*seed)*43758.5453
    let y = sin(12.9898*clock + 78.233*8 + 0.6180339*seed)*43758.5453
    let z = sin(12.9898*(clock - 1) + 78.233*8 + 0.6180339*seed)*43758.5453
    let c_now = floor(9*(y - floor(y)))
    let c_last = floor(9*(z - floor(z)))
    let moved1 = (c_now gt k1) ne (c_last gt k1)
    let moved2 = (c_now gt k2) ne (c_last gt k2)
    let gap = abs(x1 - floor(x1) - x2 + floor(x2))*spread
    let closest = closest - (closest - gap)*(moved1 and moved2 and (gap lt closest))
    let k2 = k2 + 1
  end
  let k1 = k1 + 1
end
let close_10ps = mean(closest lt 10p)*length(closest)
let close_1ps = mean(closest lt 1p)*length(closest)
print checked mismatched_clocks close_10ps close_1ps
.endc
.end
