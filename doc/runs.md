# Whole-circuit runs outside CI

These are the make targets of the specification that run the whole circuit on transistors outside CI. Every run here is on the schematic (xschem leaf cells, SPICE blocks with estimated wire loads), with the sequencer and decoder co-simulated in Icarus. Each section gives what the target printed, failures included.

## Mismatch at the slow corner

`make mc VDD=1.08` runs 30 fixed-seed mismatch samples at ss, 1.08 V and 0 C, with the arm buffer in the core and the clk-level fix in the wrapper. Every sample converted, with codes from 1122 to 1136 (3.6 LSB sigma, about 1.1 C) and conversion times from 86.2 to 87.0 ns. It printed:

```
convert slow vdd=1.08: t_start=2.0513e-07, t_done=2.9172e-07, done_at_start=9.978e-09, t_pulse_end=2.8922e-07, converted=1, raw_code=1129, t_conv_ns=86.591, done_in_order=1
convert slow vdd=1.08 mismatch: t_start=2.0513e-07..2.0514e-07(sigma 2.19e-12), t_done=2.9133e-07..2.9213e-07(sigma 1.79e-10), done_at_start=9.367e-09..1.0572e-08(sigma 3.32e-10), t_pulse_end=2.8885e-07..2.8961e-07(sigma 1.69e-10), converted=1, raw_code=1122..1136(sigma 3.63), t_conv_ns=86.188..86.993(sigma 0.179), done_in_order=1
row mismatch_converts, met on the schematic: 1 (at least 1) at slow vdd=1.08 sample 1; 30 values from 1 to 1
```

Two earlier runs of the same target stopped in some samples with a time step too small (see the notes on the arm edge and on the unknown clk).
