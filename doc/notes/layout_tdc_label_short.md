# Supply labels of the tdc block

## What failed

The first drawing of the tdc block passed Magic's DRC, but `signoff run signoff/tdc.toml` failed LVS and extraction with "the ports vdd and vss are shorted".

## Cause

Each port label sits on a pad of 0.8 x 0.2 um of its layer. The vdd and vss labels were placed on their straps 0.8 um apart at the same height, so the two Metal2 pads met end to end. Magic's `select short vdd vss` picked out nothing useful on the flattened block, and erasing everything right of a moving line showed the short within 0.14 um of the left edge, where only the straps and their labels stand.

## Fix

The vss label sits 3 um below the vdd label on its own strap. LVS then matched, and the extraction passed.
