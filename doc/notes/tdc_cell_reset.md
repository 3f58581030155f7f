# tdc_cell reset against the keeper

## What failed

With a 0.3 um reset pmos, a cell whose keeper had settled the other way stayed there while arm was low (outp 1.09 V, outn 0.54 V).

## Cause

The reset pmos pulls outn up against the keeper nmos, which is on with its gate near vdd. A 0.15 um nmos is stronger than a 0.3 um pmos in this kit.

## Fix

The reset pmos is 0.84 um, and the dummy pmos on the other rail follows it so both rails keep the same load. The dnl and freeze decks start from uic with arm low, and every cell reaches its reset state before arm rises.
