# One guard code short at slow devices, 125 C and 1.6 V

## What failed

At the crossing of ss devices with 125 C and 1.6 V, which no sign-off corner covers, the read slice at 12 uA of `ibias` gives a spread of the data column's earliest start against the replica's of about 0.33 delay steps sigma over 30 samples, with a mean of about -0.09 step. Mean plus three sigma is 0.91 step against the 0.75 of the `read_slice_guard` row, so mean plus four sigma exceeds the one step that a single guard code leaves. The shortest step of the 12 uA line at the same crossing is 0.192 ns, under the 0.2 ns that the step row holds at the slow corners.

## Cause

Not analysed yet. Two things move together at this crossing: the starved stages step faster at 125 C than at -40 C, and the spread of the read time grows, which at the hot corners points at the leakage of the fifteen unselected cells on each bitline and at the latch's offset.

## Fix

None yet. The case stands in the pending list (`guard_hot`) until the step or the guard is made to cover it.

## Runs

`signoff sim benches/crossings.toml read_slice --corner ss_hot --at ibias_ua=12 -j 4`, schematic with the extracted bitline wiring, 30 fixed-seed samples.
