# Time step too small after arm rises

## What failed

One of the 30 mismatch samples at the slow corner (seed 27, ss, 1.08 V, 0 C) stopped with `Timestep too small; time = 1.06135e-07, timestep = 1.25e-21: cause unrecorded`, 1 ns after arm rose. The other 29 samples and every corner converted. The same deck with maxord=2 or gmin=1e-11 stopped at the same instant.

## Cause

arm releases every reset of the core within a few tens of ps. At that instant some internal nodes of the PSP devices are left with no DC path of their own while their drivers change state, and the Newton iteration at the default reltol does not settle. reltol=1e-4 also gets past it, but at about three times the run time of every whole-circuit deck.

## Fix

Every simulation runs with `rshunt=1e12`, which puts 1 TOhm from every node to ground. At 1.2 V that is 1.2 pA a node, far below the 293 nA idle current of the core, and the seed-27 deck then runs past arm.
