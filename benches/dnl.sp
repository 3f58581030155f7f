TDC bin widths of the free-running gated ring

.include $ROOT/blocks/pulse_select.spice
.include $ROOT/blocks/tdc_ring.spice
.include $ROOT/blocks/latch_bank.spice

* SUPPLY
* The supply node is not called vdd: ngspice 45 turns a node named like a parameter into the
* parameter's text on an instance line of more than 100 nodes, which leaves tdc_ring unpowered.
vsupply supply 0 {vdd}

* DRIVERS
* Each input comes from a PWL source through 1 kOhm and two inverters, so its edge is a real one.
* The second inverter of arm is a large one, because arm loads every cell and latch.
varm arm_src 0 pwl(0 0 0.2n 0 0.22n {vdd})
rarm arm_src arm_r 1k
xarm1 arm_r arm_m supply 0 inv
xarm2 arm_m arm supply 0 tdc_buf
vsense sense_src 0 pwl(0 0 0.5n 0 0.52n {vdd})
rsense sense_src sense_r 1k
xsense1 sense_r sense_m supply 0 inv
xsense2 sense_m sensepulse supply 0 inv

* TDC
* The run starts from uic, and arm holds every cell and latch in reset until it rises.
xselect arm 0 0 sensepulse tdc_enable
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ supply 0 pulse_select
xring arm
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ clka clkb supply 0 tdc_ring
xlatches 0 arm
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ supply 0 latch_bank
cload_clkb clkb 0 2f

* END OF THE RUN
* Three toggle flip-flops count clka, so lap 3 has ended by the fourth rising edge at any corner.
* The first stage is also the load that counter A puts on clka in the core.
xlaps0 clka arm laps0 laps0_n supply 0 tff
xlaps1 laps0_n arm laps1 laps1_n supply 0 tff
xlaps2 laps1_n arm laps2 laps2_n supply 0 tff

.control
set num_threads=1
save v(supply) v(tdc_enable) v(laps2)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15)
+ v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29) v(p30) v(p31)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15)
+ v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15)
+ v(en16) v(en17) v(en18) v(en19) v(en20) v(en21) v(en22) v(en23) v(en24) v(en25) v(en26) v(en27) v(en28) v(en29) v(en30) v(en31)
* A 20 ps step stretched the LSB by 4 %, so the step is 5 ps.
* The run stops at the fourth clka edge (0.5 V lies between the rails at every supply of the runs),
* and 40 ns is only a bound. The first nanosecond is left out, because at the uic start the supply
* step couples laps2 up to 0.7 V before the reset from arm pulls it down.
stop when v(laps2) > 0.5 when time > 1e-9
tran 5p 40n uic

* ENABLE ARRIVAL
let half = v(supply)[0] / 2
let arrival = vector(32)
let missing = 0
meas tran trunk when v(tdc_enable)=$&half rise=1
let cell = 0
while cell < 32
  let t = -1
  meas tran t when v(en$&cell)=$&half rise=1
  if t < 0
    let missing = missing + 1
  end
  let arrival[cell] = t
  let cell = cell + 1
end

* CROSSINGS OF LAPS 2 AND 3
* Flip f (from 1) is crossing number floor((f - 1) / 32) + 1 of cell (f - 1) mod 32.
* Counting starts at the trunk edge, since the rails are equal for an instant at the uic start.
* A failed measurement keeps the old value, so each one starts from a negative marker.
let stamp = vector(129)
let j = 0
while j < 129
  let f = 65 + j
  let cell = f - 1 - 32 * floor((f - 1) / 32)
  let count = floor((f - 1) / 32) + 1
  let t = -1
  meas tran t when v(p$&cell)=v(n$&cell) cross=$&count from=$&trunk
  if t < 0
    let missing = missing + 1
  end
  let stamp[j] = t - arrival[cell]
  let j = j + 1
end

* BINS
* Each of the 64 codes occurs once in each lap, and its two widths are averaged.
let bins = vector(64)
let j = 0
while j < 64
  let bins[j] = (stamp[j + 1] - stamp[j] + stamp[j + 65] - stamp[j + 64]) / 2
  let j = j + 1
end
let lsb = mean(bins)
let worst_lsb = maximum(abs(bins / lsb - 1))
let period_ns = 64 * lsb * 1e9
let t_lsb_ps = lsb * 1e12
let skew_ps = (maximum(arrival) - minimum(arrival)) * 1e12
let tree_ps = mean(arrival - trunk) * 1e12

if missing > 0
  echo "dnl failed: $&missing crossings or enable edges not found"
else
  print worst_lsb period_ns t_lsb_ps skew_ps tree_ps
end
.endc

.end
