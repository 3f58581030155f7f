# Start edge found at the uic start

## What failed

In `make corners MODE=fast`, eight fs runs (1.2 V at 50 to 100 C, and 1.32 V at every temperature) printed conversion times of 204 to 235 ns, against 64 to 112 ns at every other corner, with codes that fit the other runs. Their start-to-capture read 440 ns instead of 300 ns.

## Cause

The deck took the first rise of start above half the supply as the start edge. At the uic start the supply steps from 0 V, and at fs with 1.2 V or more the start buffer's output passes half the supply for an instant near 0.5 ns. t_start was 0.48 to 0.55 ns in those runs, while the real start edge came at 140.1 ns as in every other run. done_at_start and the pulse end were measured from the same instant, so the done-order check was looser than meant there too.

## Fix

Every edge of the convert deck is now looked for after 10 ns (arm rises at 40 ns), and done and the pulse end after the start edge. The power deck and the convergence deck take their edges the same way. The fs corner was run again with the fixed measures (doc/runs.md).
