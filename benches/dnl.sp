TDC bin widths of the free-running gated ring, and the latched word after a seeded freeze

.include $ROOT/blocks/pulse_select.spice
.include $ROOT/blocks/tdc.spice
.include $ROOT/blocks/tdc_wires.spice
.include $ROOT/blocks/strobe_tree.spice
.include $ROOT/blocks/strobe_done.spice

* FREEZE DRAW
* The pulse ends at a fraction of a ring period after lap 2, drawn from the run's seed.
.param freeze_draw = aunif(0.5, 0.5)
.csparam draw = {freeze_draw}

* METHOD
* The trapezoidal rule, in place of gear, at the step of LAPS 1 AND 2 below.
.options method=trap

* SUPPLY
* The supply node is not called vdd: ngspice 45 turns a node named like a parameter into the
* parameter's text on an instance line of more than 100 nodes, which leaves the tdc block unpowered.
vsupply supply 0 {vdd}

* DRIVERS
* Each input comes from a PWL source through 1 kOhm and two inverters, so its edge is a real one.
* The second inverter of arm is a large one, because arm loads every cell and latch.
* The sense pulse gets its falling edge in the control section, once lap 2 has ended.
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
xtdc arm strobe0 strobe1
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clka clkb supply 0 tdc
xwires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ strobe0 strobe1 clka clkb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ 0 tdc_wires
xstrobe tdc_enable arm strobe done supply 0 strobe_done
xstrobe_tree strobe strobe0 strobe1 supply 0 strobe_tree
cload_clkb clkb 0 2f
cload_done done 0 2f

* LAP COUNT
* Two toggle flip-flops count clka, which rises with p0 at flips 1, 65 and 129, so the count
* reaches 3 just after lap 2 at any corner. The first stage is also the load that counter A
* puts on clka in the core.
xlaps0 clka arm laps0 laps0_n supply 0 tff
xlaps1 laps0_n arm laps1 laps1_n supply 0 tff

.control
set num_threads=1
save v(supply) v(tdc_enable) v(strobe) v(laps0) v(laps1)
+ v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15)
+ v(p16) v(p17) v(p18) v(p19) v(p20) v(p21) v(p22) v(p23) v(p24) v(p25) v(p26) v(p27) v(p28) v(p29) v(p30) v(p31)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15)
+ v(n16) v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15)
+ v(en16) v(en17) v(en18) v(en19) v(en20) v(en21) v(en22) v(en23) v(en24) v(en25) v(en26) v(en27) v(en28) v(en29) v(en30) v(en31)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

* FIRST LAP
* One lap and the first nine cells of the next give every bin once (laps = 1); laps = 2 averages
* two laps. The step is 20 ps with the trapezoidal rule. On the drawn blocks, every bin of the
* one-lap run stayed within 0.03 LSB of a 1 ps gear run at typical, at fast and at ff with 1.32 V
* and 0 C (note on the time step of the dnl deck). The LSB reads long at this step, so the LSB for
* resolution comes from a converged step (within 0.5 % at 5 ps), never from t_lsb_ps here.
* The first nanosecond is left out of the stop, because at the uic start the supply step couples
* the counter outputs up to 0.7 V before the reset from arm pulls them down. 40 ns is only a bound.
let laps = 1
if laps eq 1
  stop when v(laps1) gt 0.5 when time gt 1e-9
else
  stop when v(laps0) gt 0.5 when v(laps1) gt 0.5 when time gt 1e-9
end
tran 20p 40n 0 20p uic

* END OF THE PULSE
* The pulse ends the drawn fraction of a ring period after the count reaches the lap count, and
* after the first nine cells of the next lap on one lap, through a falling edge given to the PWL of
* vsense. The period is twice the time from crossing 2 to crossing 3 of cell 0.
* At a 1 ps step the supply step of the uic start shows as a glitch on tdc_enable, strobe and
* every enable in the first 50 ps, so every edge is taken after the sense pulse starts at 0.5 ns.
let half = v(supply)[0] / 2
let rail = v(supply)[0]
let trunk = -1
let half_start = -1
let half_end = -1
meas tran trunk when v(tdc_enable)=$&half rise=1 from=0.5n
meas tran half_start when v(p0)=v(n0) cross=2 from=$&trunk
meas tran half_end when v(p0)=v(n0) cross=3 from=$&trunk
let period = 2 * (half_end - half_start)
let run_on = (laps eq 1) * 10 / 64
let pulse_end = time[length(time) - 1] + (run_on + draw) * period
let pulse_edge = pulse_end + 20e-12
alter @vsense[pwl] = [ 0 0 0.5n 0 0.52n $&rail $&pulse_end $&rail $&pulse_edge 0 ]
delete all
stop when v(strobe) gt $&half
resume

* READ
* The latches resolve 8 to 10 % of a ring period after the strobe (180 ps at the fast corner,
* 410 ps at the slow one), so the word is read a fifth of a period after it and the run ends there.
let strobe_at = -1
meas tran strobe_at when v(strobe)=$&half rise=1 from=$&trunk
let read_at = strobe_at + period / 5
delete all
stop when time gt $&read_at
resume

* ENABLE EDGES
* The cells freeze on the fall of their own enable, so each crossing is timed against that fall and
* not against the rise, whose skew can differ. The pulse has ended by now, so every fall is in the run.
let missing = 0
let arrival = vector(32)
let release = vector(32)
let cell = 0
while cell lt 32
  let t = -1
  meas tran t when v(en$&cell)=$&half rise=1 from=$&trunk
  if t lt 0
    let missing = missing + 1
  end
  let arrival[cell] = t
  let t = -1
  meas tran t when v(en$&cell)=$&half fall=1 from=$&trunk
  if t lt 0
    let missing = missing + 1
  end
  let release[cell] = t
  let cell = cell + 1
end

* CROSSINGS
* Flip f (from 1) is crossing number floor((f - 1) / 32) + 1 of cell (f - 1) mod 32.
* Counting starts at the trunk edge, since the rails are equal for an instant at the uic start.
* A failed measurement keeps the old value, so each one starts from a negative marker.
let flips = 73 + (laps - 1) * 56
let stamp = vector(flips)
let j = 0
while j lt flips
  let f = 1 + j
  let cell = f - 1 - 32 * floor((f - 1) / 32)
  let count = floor((f - 1) / 32) + 1
  let t = -1
  meas tran t when v(p$&cell)=v(n$&cell) cross=$&count from=$&trunk
  if t lt 0
    let missing = missing + 1
  end
  let stamp[j] = t - release[cell]
  let j = j + 1
end

* BINS
* Codes 0 to 7 come from the second lap alone, because the start of the ring still rings through the
* first cells of the first lap (code 1 is 5 % narrow there at a 1 ps step, and the two laps agree to
* 0.4 % beyond code 7). On two laps the other codes are the mean of both.
let bins = vector(64)
let j = 0
while j lt 64
  if j lt 8
    let bins[j] = stamp[j + 65] - stamp[j + 64]
  else
    if laps eq 1
      let bins[j] = stamp[j + 1] - stamp[j]
    else
      let bins[j] = (stamp[j + 1] - stamp[j] + stamp[j + 65] - stamp[j + 64]) / 2
    end
  end
  let j = j + 1
end
let lsb = mean(bins)
let worst_lsb = maximum(abs(bins / lsb - 1))
echo $&bins > dnl_bins.txt
let period_ns = 64 * lsb * 1e9
let t_lsb_ps = lsb * 1e12
let skew_ps = (maximum(release) - minimum(release)) * 1e12
let tree_ps = mean(arrival - trunk) * 1e12

* FREEZE CHECK
* Each cell's state is its reset state (p high in odd cells) flipped once for every crossing
* before the fall of its own enable. A cell whose last crossing lies in the band around that
* fall can latch either way and is left out. The edge cell, the one that crossed last before
* the band, must be at full swing at the strobe. The two cells after it are the ones that
* were switching, so they may be left out, and so is either of them that is short of full swing
* at the strobe without having crossed. A cell left out anywhere else means that a cell did not
* freeze, and it counts as an error.
* The early side is in LSB of the run, and the late side in time, because a late crossing is the
* switching cell running on after its enable falls. make freeze (the record of the freeze sweep)
* found no cell that crossed before its own enable fall and then latched wrong or stood short of full
* swing at the strobe, so the early side only covers the error of a crossing time at this step. A
* cell that is switching at the fall crosses after it and latches the flipped state: on the tdc
* block up to 91 ps at typical, 63 ps at fast and 46 ps at ff with 1.32 V and 0 C, and on the
* earlier drawn blocks up to 290 ps at typical. The late side is 450 ps.
let band_early_lsb = 0.25
let band_late_ps = 450
let band_early = band_early_lsb * lsb
let band_late = band_late_ps * 1e-12
let full_swing = 0.8 * rail
let predicted = vector(32)
let latched = vector(32)
let swing = vector(32)
let left_out = vector(32)
let edge_cell = -1
let edge_at = -1
let cell = 0
while cell lt 32
  let fall = release[cell]
  * make freeze reads each cell's fall from the log
  print fall
  let last = -1
  meas tran last when v(p$&cell)=v(n$&cell) cross=LAST from=$&trunk
  if last lt 0
    let missing = missing + 1
  end
  let before = 0
  let crossing = 1
  while crossing le 12
    let t = -1
    meas tran t when v(p$&cell)=v(n$&cell) cross=$&crossing from=$&trunk
    if t lt fall
      let before = before + 1
    end
    if t ge last
      break
    end
    let crossing = crossing + 1
  end
  let q_read = 0
  let p_strobe = 0
  let n_strobe = 0
  meas tran q_read find v(q$&cell) at=$&read_at
  meas tran p_strobe find v(p$&cell) at=$&strobe_at
  meas tran n_strobe find v(n$&cell) at=$&strobe_at
  let predicted[cell] = cell + before - 2 * floor((cell + before) / 2)
  let latched[cell] = q_read gt half
  let swing[cell] = abs(p_strobe - n_strobe)
  let left_out[cell] = (last gt (fall - band_early)) * (last lt (fall + band_late))
  if last lt (fall - band_early)
    if last gt edge_at
      let edge_cell = cell
      let edge_at = last
    end
  end
  let cell = cell + 1
end

* WORD
let freeze_errors = 0
let freeze_skipped = 0
if edge_cell lt 0
  let missing = missing + 1
else
  if swing[edge_cell] lt full_swing
    let freeze_errors = freeze_errors + 1
  end
end
let cell = 0
while cell lt 32
  let after_edge = cell - edge_cell + 32 - 32 * floor((cell - edge_cell + 32) / 32)
  if after_edge le 2
    if swing[cell] lt full_swing
      let left_out[cell] = 1
    end
  end
  if left_out[cell] gt 0
    let freeze_skipped = freeze_skipped + 1
    if after_edge gt 2
      let freeze_errors = freeze_errors + 1
    end
  else
    if latched[cell] ne predicted[cell]
      let freeze_errors = freeze_errors + 1
    end
  end
  let cell = cell + 1
end
if strobe_at lt 0
  let missing = missing + 1
end

if missing gt 0
  echo "dnl failed: $&missing crossings, enable edges or the strobe not found"
else
  print period_ns t_lsb_ps skew_ps tree_ps freeze_errors freeze_skipped
  if freeze_errors eq 0
    print worst_lsb
  end
end
.endc

.end
