Edge jitter of one TDC ring cell from its noise at the switching point

* KLU breaks .noise, so the deck goes back to Sparse 1.3 after the header's options. ngspice keeps the
* last .options line, and every analysis logs the solver that it used.
.options sparse method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CELL AT ITS SWITCHING POINT
* Each rail's 10 MOhm feedback resistor sets its input to the trip point, and the 10 pF capacitors hold
* both inputs still above a few kHz. The cell is enabled and armed, and every rail carries the loads
* it has in the ring: the next cell, its tap, one input of its latch and the extracted wiring, with
* the coupling between the two rails of a cell drawn as its own capacitor because they swing apart.
* tdc_wire and tdc_pair_wire come from the corner's netlist, read by the script.
rbias_p bias_p bias_in_p 10meg
rbias_n bias_n bias_in_n 10meg
cbias_p bias_in_p bias_hold 10p
cbias_n bias_in_n bias_hold 10p
vhold bias_hold 0 0 ac 1
xbias bias_in_p bias_in_n vdd vdd bias_p bias_n vdd vss tdc_cell
xtap_p_bias bias_p tap_p_bias vdd vss tdc_tap
xtap_n_bias bias_n tap_n_bias vdd vss tdc_tap
xlatch_bias vss bias_p bias_n vdd q_bias vdd vss sa_latch
cwire_p_bias bias_p vss {tdc_wire}
cwire_n_bias bias_n vss {tdc_wire}
cpair_bias bias_p bias_n {tdc_pair_wire}
xbias_next bias_p bias_n vdd vdd bias_next_p bias_next_n vdd vss tdc_cell
xtap_p_bias_next bias_next_p tap_p_bias_next vdd vss tdc_tap
xtap_n_bias_next bias_next_n tap_n_bias_next vdd vss tdc_tap
xlatch_bias_next vss bias_next_p bias_next_n vdd q_bias_next vdd vss sa_latch
cwire_p_bias_next bias_next_p vss {tdc_wire}
cwire_n_bias_next bias_next_n vss {tdc_wire}
cpair_bias_next bias_next_p bias_next_n {tdc_pair_wire}

* EDGES THROUGH THE RING'S CELLS
* Complementary bench edges pass 1 kOhm and an inverter pair each, then one cell, so the measured
* cell sees ring edges on both inputs.
vedge_p edge_p_source 0 pwl(0 0 0.2n 0 0.25n {vdd} 0.55n {vdd} 0.6n 0)
vedge_n edge_n_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 0.55n 0 0.6n {vdd})
redge_p edge_p_source edge_p_r 1k
redge_n edge_n_source edge_n_r 1k
xedge_p1 edge_p_r edge_p_m vdd vss inv
xedge_p2 edge_p_m edge_p vdd vss inv
xedge_n1 edge_n_r edge_n_m vdd vss inv
xedge_n2 edge_n_m edge_n vdd vss inv
xbefore edge_p edge_n vdd vdd in_p in_n vdd vss tdc_cell
xtap_p_before in_p tap_p_before vdd vss tdc_tap
xtap_n_before in_n tap_n_before vdd vss tdc_tap
xlatch_before vss in_p in_n vdd q_before vdd vss sa_latch
cwire_p_before in_p vss {tdc_wire}
cwire_n_before in_n vss {tdc_wire}
cpair_before in_p in_n {tdc_pair_wire}
xstage in_p in_n vdd vdd out_p out_n vdd vss tdc_cell
xtap_p_stage out_p tap_p_stage vdd vss tdc_tap
xtap_n_stage out_n tap_n_stage vdd vss tdc_tap
xlatch_stage vss out_p out_n vdd q_stage vdd vss sa_latch
cwire_p_stage out_p vss {tdc_wire}
cwire_n_stage out_n vss {tdc_wire}
cpair_stage out_p out_n {tdc_pair_wire}
xnext out_p out_n vdd vdd next_p next_n vdd vss tdc_cell
xtap_p_next next_p tap_p_next vdd vss tdc_tap
xtap_n_next next_n tap_n_next vdd vss tdc_tap
xlatch_next vss next_p next_n vdd q_next vdd vss sa_latch
cwire_p_next next_p vss {tdc_wire}
cwire_n_next next_n vss {tdc_wire}
cpair_next next_p next_n {tdc_pair_wire}
xafter next_p next_n vdd vdd after_p after_n vdd vss tdc_cell
xtap_p_after after_p tap_p_after vdd vss tdc_tap
xtap_n_after after_n tap_n_after vdd vss tdc_tap
xlatch_after vss after_p after_n vdd q_after vdd vss sa_latch
cwire_p_after after_p vss {tdc_wire}
cwire_n_after after_n vss {tdc_wire}
cpair_after after_p after_n {tdc_pair_wire}

.control
set num_threads=1

* SWITCHING POINT
op
let tdc_trip_v = (v(bias_p) + v(bias_n)) / 2
let tdc_trip_error_mv = (v(bias_p) - v(bias_in_p)) * 1e3
let tdc_offset_mv = (v(bias_p) - v(bias_n)) * 1e3
print tdc_trip_v tdc_trip_error_mv tdc_offset_mv

* DELAY AND SLEW AT THE CROSSING OF THE RAILS
* The latches read the difference of the rails, so the slew and the noise are both taken on
* v(p) - v(n), where the shared head and foot transistors cancel. The slew is taken over -+50 mV of
* the difference, and a 1 ps step moves the jitter by 0.4 %.
save v(in_p) v(in_n) v(out_p) v(out_n)
tran 5p 1.2n 0 5p
let in_difference = v(in_p) - v(in_n)
let out_difference = v(out_p) - v(out_n)
meas tran in_fall when in_difference=0 fall=1
meas tran out_rise when out_difference=0 rise=1
meas tran in_rise when in_difference=0 rise=1
meas tran out_fall when out_difference=0 fall=1
meas tran rise_low when out_difference=-0.05 rise=1
meas tran rise_high when out_difference=0.05 rise=1
meas tran fall_high when out_difference=0.05 fall=1
meas tran fall_low when out_difference=-0.05 fall=1
let slew_rise = 0.1 / (rise_high - rise_low)
let slew_fall = 0.1 / (fall_low - fall_high)
let tdc_delay_rise_ps = (out_rise - in_fall) * 1e12
let tdc_delay_fall_ps = (out_fall - in_rise) * 1e12
let tdc_slew_rise_v_per_ns = slew_rise * 1e-9
let tdc_slew_fall_v_per_ns = slew_fall * 1e-9
print tdc_delay_rise_ps tdc_delay_fall_ps tdc_slew_rise_v_per_ns tdc_slew_fall_v_per_ns
let rise_weight = (out_rise - in_fall) / (2 * slew_rise^2)
let fall_weight = (out_fall - in_rise) / (2 * slew_fall^2)
let band_low = 1 / (pi * (out_rise - in_fall + out_fall - in_rise))
let band_high = 2 * band_low

* NOISE BAND
* The difference mode peaks near 150 MHz, where the cross-coupled keepers cancel most of the output
* conductance, and falls close to f^-2 from 1 to 4 GHz at tt. The band is placed as in the sensing
* stage, and its integrated noise is taken as a white current on the rail capacitance.
* The head and foot are fully-on switches. Their thermal noise reads positive and cancels in the
* difference, but a fully-on high-voltage switch can read negative, so none may enter this deck.
* The transient's save list would leave .noise nothing to save, so it is cleared first.
delete all
noise v(bias_p, bias_n) vhold lin 5 $&band_low $&band_high
setplot noise2
let tdc_band_low_hz = noise1.frequency[0]
let tdc_band_high_hz = noise1.frequency[4]
let tdc_band_slope = 2 * ln(noise1.onoise_spectrum[0] / noise1.onoise_spectrum[4]) / ln(tdc_band_high_hz / tdc_band_low_hz)
let tdc_noise_v2_hz = onoise_total^2 * (2 * pi)^2 / (1 / tdc_band_low_hz - 1 / tdc_band_high_hz)
print tdc_band_low_hz tdc_band_high_hz tdc_band_slope tdc_noise_v2_hz

* EDGE JITTER
* sigma^2 = S_i t_d / (2 I^2) as in the sensing stage, on the difference of the rails. Every cell
* transition is one LSB step of the ring, and the figure is the rms over one transition each way.
let tdc_edge_jitter_fs = sqrt(tdc_noise_v2_hz * (tran1.rise_weight + tran1.fall_weight) / 2) * 1e15
print tdc_edge_jitter_fs
.endc

.end
