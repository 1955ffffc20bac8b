# First drawn ppn10t cell failed Magic's full rules

## What failed

The first cell from `layout/ppn10t.tcl` gave 26 errors in Magic's `drc(full)` style, apart from the well edges that only the mirrored neighbour completes:

| Rule | Where |
|---|---|
| licon.9 + psdm.5a | both `wl` poly contacts, 0.19 um from the P+ tap under the `vss` rail |
| li.5 | li flush with the `qb` contact on col2 and the `q` contact on col3 |
| poly.2 | a 0.04 um notch between the col1 to col2 poly bridge and the col2 contact pad |
| met1.5 | met1 only 0.03 um past the mcon at the left end of the `wblb` stub and the right end of the `rbl` stub |
| li.3 | in the replica, the li tie from `q` to `vss` 0.075 um from the col3 contact pad |

## Cause

The cell was first laid out with 0.19 um from a poly contact to any diffusion, but the rule to P+ diffusion is 0.235 um and the tap counts as P+ diffusion. The li and met1 overlaps are directional rules that want the overlap on both sides in one direction, and the cell had it on one side only. The poly bridge stopped 0.04 um short of the contact pad above it.

## Fix

The word line, its contacts and everything above them moved up by 45 nm (the cell is 3.92 um tall). The li over the two gate contacts extends 0.08 um along the branch (col2) or up and down (col3), the bridge now reaches the pad, both stubs go 0.06 um past their mcon, and the replica's tie covers the contact pad. The array has no Magic or KLayout errors since.

## Run

Magic's `drc check` on each cell in the `drc(full)` style, then `signoff run signoff/faintleak_array.toml` on the array.
