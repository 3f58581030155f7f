Edge jitter of one sensing ring stage from its noise at the switching point

* KLU breaks .noise, so the deck goes back to Sparse 1.3 after the header's options. ngspice keeps the
* last .options line, and every analysis logs the solver that it used.
.options sparse method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* STAGE AT ITS SWITCHING POINT
* The 10 MOhm feedback resistor sets the input to the stage's own trip point, and the 10 pF capacitor
* holds it still above a few kHz, so the noise band sees the stage and its loads alone. sense_wire is
* the extracted wiring of one ring node, which the script reads from the corner's netlist.
rbias bias_out bias_in 10meg
cbias bias_in bias_hold 10p
vhold bias_hold 0 0 ac 1
xbias bias_in bias_out vdd vss sense_inv
xbias_tap bias_out bias_spare vdd vss inv
cbias_wire bias_out vss {sense_wire}
xbias_next bias_out bias_next vdd vss sense_inv
xbias_next_tap bias_next bias_next_spare vdd vss inv
cbias_next_wire bias_next vss {sense_wire}
xbias_after bias_next bias_after vdd vss sense_inv
cbias_after_wire bias_after vss {sense_wire}

* EDGES THROUGH THE RING'S STAGES
* The bench edge passes 1 kOhm, an inverter pair and one sense_inv, so the measured stage sees a ring
* edge at its input and a ring stage with its tap at its output.
vedge edge_source 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.1n {vdd} 1.15n 0)
redge edge_source edge_r 1k
xedge1 edge_r edge_m vdd vss inv
xedge2 edge_m edge vdd vss inv
xstage_before edge stage_in vdd vss sense_inv
xtap_before stage_in spare_before vdd vss inv
cwire_before stage_in vss {sense_wire}
xstage stage_in stage_out vdd vss sense_inv
xtap stage_out spare vdd vss inv
cwire stage_out vss {sense_wire}
xstage_next stage_out next_out vdd vss sense_inv
xtap_next next_out spare_next vdd vss inv
cwire_next next_out vss {sense_wire}
xstage_after next_out after_out vdd vss sense_inv
xtap_after after_out spare_after vdd vss inv
cwire_after after_out vss {sense_wire}

.control
set num_threads=1

* SWITCHING POINT
op
let sense_trip_v = v(bias_out)
let sense_trip_error_mv = (v(bias_out) - v(bias_in)) * 1e3
print sense_trip_v sense_trip_error_mv
set trip = $&sense_trip_v

* DELAY AND SLEW AT THE TRIP POINT
* The ring hands an edge on where a node crosses the next stage's trip point, so both are taken there.
* The slew is taken over -+25 mV about it, and a 0.5 ps step moves the jitter by 0.03 %.
save v(stage_in) v(stage_out)
tran 2p 2.2n 0 2p
let trip_low = $trip - 0.025
let trip_high = $trip + 0.025
meas tran in_fall when v(stage_in)=$trip fall=1
meas tran out_rise when v(stage_out)=$trip rise=1
meas tran in_rise when v(stage_in)=$trip rise=1
meas tran out_fall when v(stage_out)=$trip fall=1
meas tran rise_low when v(stage_out)=$&trip_low rise=1
meas tran rise_high when v(stage_out)=$&trip_high rise=1
meas tran fall_high when v(stage_out)=$&trip_high fall=1
meas tran fall_low when v(stage_out)=$&trip_low fall=1
let slew_rise = 0.05 / (rise_high - rise_low)
let slew_fall = 0.05 / (fall_low - fall_high)
let sense_delay_rise_ps = (out_rise - in_fall) * 1e12
let sense_delay_fall_ps = (out_fall - in_rise) * 1e12
let sense_slew_rise_v_per_ns = slew_rise * 1e-9
let sense_slew_fall_v_per_ns = slew_fall * 1e-9
print sense_delay_rise_ps sense_delay_fall_ps sense_slew_rise_v_per_ns sense_slew_fall_v_per_ns
let rise_weight = (out_rise - in_fall) / (2 * slew_rise^2)
let fall_weight = (out_fall - in_rise) / (2 * slew_fall^2)
let band_low = 1 / (pi * (out_rise - in_fall + out_fall - in_rise))
let band_high = 2 * band_low

* NOISE BAND
* Below about 300 MHz the stage's own output conductance shunts the node, and above about 3 GHz the
* induced gate noise of the devices lifts the spectrum. From 1 / (2 pi t_d) to twice that (about 1
* to 2 GHz at tt) the node is a capacitor, with S_v falling as f^-1.8, so the band's integrated
* output noise is taken as a white current on that capacitor,
* S_i / C^2 = v_band^2 (2 pi)^2 / (1 / f_low - 1 / f_high). The band follows the delay, so it
* stays on the capacitive part of the spectrum at every corner.
* The transient's save list would leave .noise nothing to save, so it is cleared first.
delete all
noise v(bias_out) vhold lin 5 $&band_low $&band_high
setplot noise2
let sense_band_low_hz = noise1.frequency[0]
let sense_band_high_hz = noise1.frequency[4]
let sense_band_slope = 2 * ln(noise1.onoise_spectrum[0] / noise1.onoise_spectrum[4]) / ln(sense_band_high_hz / sense_band_low_hz)
let sense_noise_v2_hz = onoise_total^2 * (2 * pi)^2 / (1 / sense_band_low_hz - 1 / sense_band_high_hz)
print sense_band_low_hz sense_band_high_hz sense_band_slope sense_noise_v2_hz

* EDGE JITTER
* White-noise jitter of one inverter stage after A. A. Abidi, "Phase Noise and Jitter in CMOS Ring
* Oscillators" (IEEE Journal of Solid-State Circuits, 2006): the node integrates its noise current
* over the stage delay, and the voltage error turns into time through the slew at the threshold,
* sigma^2 = S_i t_d / (2 I^2). With I = C dv/dt the capacitance cancels. The ring carries rising
* and falling edges alike, so the figure is the rms over one of each.
let sense_edge_jitter_fs = sqrt(sense_noise_v2_hz * (tran1.rise_weight + tran1.fall_weight) / 2) * 1e15
print sense_edge_jitter_fs
.endc

.end
