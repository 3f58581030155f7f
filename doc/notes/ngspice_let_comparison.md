# Comparisons in ngspice control lines

The first convert deck printed no raw code. Its `let raw_code = raw_code + 2^bit*(v(rN)[last] > half)` lines were rejected as an invalid right-hand side, and `let half = 0.5*vdd` failed because a netlist parameter is not a vector in the control language.

In a control line, `>` is taken as output redirection. The decks now compare with `gt`, read the supply as `v(vdd)[0]`, and pass vectors to `meas` as `$&half`.
