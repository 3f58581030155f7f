* whole-circuit fine conversion with the sequencer and decoder co-simulated

.include $ROOT/benches/whole_circuit.inc
.model controller d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/cosim/convert_fine_top.vvp"]
.include $ROOT/benches/convert_measure.inc
