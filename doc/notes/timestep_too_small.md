# Time step too small after arm rises

## What failed

One of the 30 mismatch samples at the slow corner (seed 27, ss, 1.08 V, 0 C) stopped with `Timestep too small; time = 1.06135e-07, timestep = 1.25e-21: cause unrecorded`, 1 ns after arm rose. The other 29 samples and every corner converted.

## Cause

arm releases every reset of the core within a few tens of ps. At that instant the Newton iteration at the default reltol does not settle on some node. The cause was not isolated further.

## Attempts

| attempt | seed 27 at slow | other runs |
|---|---|---|
| maxord=2 | stops at the same instant | not run |
| gmin=1e-11 | stops at the same instant | not run |
| rshunt=1e12 on every simulation | runs past arm and converts | the fast corner convert then stopped with `time reversal in Icarus Shim VPI` at 105 ns |
| reltol=1e-4 | not finished in the time left | about three times the run time of every whole-circuit deck |

## State

The decks run at the default reltol with no shunt, so seed 27 still fails, and mismatch_converts stays on the pending list with 29 of 30 samples converted. The next step is to find the node with `option ngdebug` at 106 ns, or to give arm a slower edge inside the core so that the resets are not released all at once.

## With KLU

After the solver was changed to KLU for the run time, seed 27 was run again on its own and converted (raw code 1118 in 86.4 ns). The whole mismatch run at the slow corner (`make mc`) then stopped in seeds 13 and 19 instead, both at 605.86 ns, while arm fell after the capture. Every stop so far fell about 1 ns after a clk edge that moved arm, so the arm edge itself was measured next (see the note on the arm edge).

A run of the trapezoidal method at the typical corner also stops 0.7 ns after arm rises. Its node voltages ring from step to step, the known ringing of that method, so it is not used.

## Lap counter at sf, 1.08 V, 75 C

On the tdc block, one of the 75 runs of `make corners MODE=fast` (sf, 1.08 V, 75 C) stopped with `Timestep too small; time = 2.42158e-07, timestep = 6.25e-21` 3 ns after its pulse had ended. A rerun of its deck to 242.15 ns with every node saved showed the first two stages of the lap counter toggling there, the sensing ring running on until arm falls: the steepest nodes were bit 1's internal nodes (7.4 V/ns) and q0 of bit 0, and no node of the tdc block moved. The same deck with the truncation tolerance at 6 in place of 7 (`set xtrtol=6`) ran through and converted with raw code 1281 and done in order, and one at reltol 5e-4 was stopped unfinished. The stop is the step control of the function runs at one toggle of the lap counter, not a fault of the circuit, so the decks keep their settings, and the record of the corners lists that run as stopped.
