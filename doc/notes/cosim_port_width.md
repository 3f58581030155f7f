# d_cosim ports wider than 32 bits

The first conversion wrapper had one 56-bit input port (clk, done, count_a, count_b and phase). In ngspice 45 with Icarus 13 the low bits of that port came through shifted, and the upper word held X and Z, so the wrapper never saw a clean clk and the deck ended with raw_code 0.

The Icarus shim of d_cosim keeps one 32-bit value word per port and hands it to VPI as a single vector word. Every bit above 31 is therefore lost or undefined. A probe module with ports of 8, 32, 33 and 40 bits showed it: 8 and 32 bits were exact, 33 and 40 bits were not.

We split the inputs into two ports, control_in[23:0] (clk, done, count_a, count_b) and phase[31:0]. The shim takes the ports in declaration order and each port from its MSB, so the node list of the instance is unchanged. The output port has 23 bits and stays whole. The rule for later wrappers is that no port of a d_cosim module may exceed 32 bits.
