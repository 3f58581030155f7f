# Wide-line spacing beside a neighbour that jogs

## What failed

The own measurement of the wide-line space passed two layouts that break the rule:

| layout | rule | before the fix | after the fix |
|---|---|---|---|
| 0.5 um Metal1 line, neighbour 0.21 um away over 0.9 um, then 0.19 um away over the next 0.9 um | M1.e, 0.22 um | no violation | one M1.e violation, space 0.190 um over a run of 1.800 um |
| 0.5 um Metal3 line, neighbour 0.23 um away over 0.6 um, then 0.22 um away over the next 0.6 um | M3.e, 0.24 um | no violation | one M3.e violation, space 0.220 um over a run of 1.200 um |

Both are tests in the layout rules test file, run with `python3 -m pytest -q tests/test_layout_rules.py`. With the measurement as it was, they are the only two of its 36 tests that fail.

## Cause

The space check gives one edge pair for each pair of facing edges. A neighbour that jogs has one edge for each step, so it gives one pair for each step, and the measurement took the run of each pair alone. Each step was shorter than the 1 um run of the rule, although the whole stretch of the wide line that faces the neighbour at a space under the rule is longer.

## Fix

The parts of the facing edges that lie on a wide part are now collected from every pair and merged along each edge before their length is compared with the run of the rule. A merged run above the limit is one violation, together with every pair that lies on it, so a step count does not multiply the report. The space that is reported is the smallest in the group. A step that moves the neighbour out to the space of the rule ends the run, and a test keeps that case passing.

`make layout rules` on the drawn latch_bank, sense_ring and tdc_ring printed the same figures before and after the fix, with no wide-line violation. No neighbour on those blocks sits under the wide-line space beside a wide part, so the merge has nothing to join there.
