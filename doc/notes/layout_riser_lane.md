# Risers in a lane that was too narrow

## What failed

The first latch_bank layout failed LVS with strobe_b joined to vss. Magic's own DRC found nothing, because the wires met rather than came too close.

## Cause

Lane 0, left of the first slot, held four Metal2 risers (vdd, vss, arm and strobe_b) at a pitch of 0.5 um in a lane 1.6 um wide. The fourth riser landed on the vss column of the first cell.

## Fix

The latch_bank lanes are 2.4 um wide, and draw_core.tcl stops with an error when a lane holds more risers than fit. LVS then matched 682 devices and 100 ports, measured by running `signoff run signoff/latch_bank.toml`.
