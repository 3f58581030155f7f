# dnl crossing count

## What failed

At the slow corner the last crossing counted for lap 3 came about 30 flips early, although the bins looked right.

## Cause

A deck that starts from uic begins with both rails of every cell at 0 V, so `when v(p)=v(n) cross=1` finds the instant where the reset separates them. Every count was one crossing late, and the bins came from the end of lap 1 and lap 2.

## Fix

The crossings are counted from the rising edge of tdc_enable, and the transient runs to 15 ns so that lap 3 ends inside it at the slow corner (period 4.34 ns).
