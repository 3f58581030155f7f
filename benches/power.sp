* whole-circuit power of one fast conversion and the idle core after it

.include $ROOT/benches/whole_circuit.inc
.model controller d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/cosim/convert_top.vvp"]

.save v(vdd) v(arm) v(start) v(done) v(converted) i(vcore) i(vclock_supply)

.control
set num_threads=1

* The truncation-controlled step reads conversion times 1.6 to 2.4 % long against a 2.5 ps gear step
* (make convergence, schematic). The charge of a conversion has not been compared between the two steps.

* XSPICE would cut trtol to 1 for the whole circuit, which triples the time points of the rings, so the
* SPICE default is kept. The run starts from uic, because arm is low from t = 0 and resets every state.
set xtrtol=7
tran 1n 1.6u uic
let half = 0.5*v(vdd)[0]
meas tran t_arm_rise when v(arm)=$&half rise=1 from=10n
meas tran t_start_fall when v(start)=$&half fall=1 from=t_arm_rise
meas tran t_converted when v(converted)=$&half rise=1 from=t_arm_rise

* The window closes 100 ns after start falls, when the rings have stopped, and the idle current is taken over
* the four whole clk periods after it, because the reference gate's flip-flops are clocked all the time.
let t_window_end = t_start_fall + 100n
let t_idle_end = t_window_end + 400n
meas tran supply_charge integ i(vcore) from=t_arm_rise to=t_window_end
meas tran idle_charge integ i(vcore) from=t_window_end to=t_idle_end
let charge_pc = -supply_charge*1e12
let idle_na = -idle_charge/400n*1e9
let window_ns = (t_window_end - t_arm_rise)*1e9

* CLK PIN
* The clk buffer's own source carries the charge into the core's clk pin and the buffer's own
* switching, so the figure is an upper bound on the pin's share.
meas tran clock_supply_charge integ i(vclock_supply) from=t_arm_rise to=t_window_end
meas tran clock_idle_charge integ i(vclock_supply) from=t_window_end to=t_idle_end
let clock_charge_pc = -clock_supply_charge*1e12
let clock_idle_na = -clock_idle_charge/400n*1e9
print charge_pc idle_na window_ns clock_charge_pc clock_idle_na
.endc
.end
