# $isunknown in Icarus 13

The reset check of the sequencer testbench counted an unknown output on every cycle, although every output printed as 0 or 1. The cause is `$isunknown` applied to a concatenation in Icarus 13, which printed 0 with `%0d` and 1 with `%b` for the same fully known value, and an `if` on it took the true branch.

The testbench now tests for unknown bits with a reduction XOR compared by `=== 1'bx`, which gives X for any X or Z bit. We do not use `$isunknown` in the logic testbenches.
