# Time step too small as arm rises on the first clk edge

In the whole CI run of d0e5b5e, mismatch samples 23 and 29 at the slow corner stopped with a time step too small at 10.73 and 10.90 ns, 0.7 to 0.9 ns after arm rose on the first clk edge. The other 28 samples converted, with codes 753 to 765.

- Cause: not found yet. The run now releases arm 10 ns after the uic start instead of 105 ns, so arm's edge reaches over a hundred reset inputs while the drawn blocks' nodes may still settle from the start. The same symptom at arm's falling edge was met before (see the note on the arm edge).
- Fix: not made. The first things to try are a later first clk edge in the bench (arm after 30 to 50 ns of reset) and reltol 1e-4 around the edge. mismatch_converts is on the pending list until then.
