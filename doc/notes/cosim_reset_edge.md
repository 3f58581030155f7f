# Wrapper reset from a level

The conversion wrapper now takes rst_n from the bench, so that arm can rise on the first clk edge instead of the second. In the first version the bench held rst_n low from t = 0 and raised it at 2 ns. The d_cosim check then showed arm and start rising together at 2 ns, and no capture followed.

- Cause: the sequencer's flip-flops reset on the falling edge of rst_n. A level that is low from the first time point gives Icarus no falling edge, so every register stayed unknown until rst_n rose, and the bridges turned the unknown outputs into a high arm and start.
- Fix: the bench drives rst_n high at t = 0, low from 0.5 ns and high again from 2 ns. The falling edge resets the sequencer, and the first clk edge at 10 ns raises arm.
- Test: tests/test_logic.py checks arm at 10 ns, start at 110 ns and the capture at 510 ns in the d_cosim check deck, which fails with the first version.
