# Clock edges of the TDC period runs

## What failed

On the first tdc block, `make calibration` stopped because every LSB run of the model printed no t_lsb_ps: the measure of the third clka fall found no edge before the run ended.

## Cause

The run counted clka falls from time zero and stopped at the first fall after the counter's second stage rose, which took three falls for granted. clka follows p0 through the tap and the clock inverter, and the reset leaves p0 low in cell 0, so clka is low after the reset. On the earlier drawn blocks the uic start had driven clka up and down once before the ring started, which gave the count its extra fall. On the tdc block that glitch no longer crossed half the supply, so the run stopped at the second fall.

## Fix

The model's LSB run (benches/model_lsb.sp) times the period between the second and third clka rises, counted from 0.4 ns, after the uic start has settled and before the enable edge, and stops once the first two counter stages have counted three. The resolution bench's LSB run (benches/tdc_lsb.sp) counts its rises from 0.4 ns too. Neither count now depends on what the uic start does to clka.

The same check of the step on the tdc block showed the LSB run at 10 ps reading 0.59 % long at ff with 1.32 V and 0 C, against the 0.5 % that figure runs may take, so the run now uses 8 ps (doc/runs.md, steps of the model's block runs).
