# One guard code short at slow devices, 125 C and 1.6 V

## What failed

At the crossing of ss devices with 125 C and 1.6 V, which no sign-off corner covers, the read slice at 12 uA of `ibias` gives a spread of the data column's earliest start against the replica's of about 0.33 delay steps sigma over 30 samples, with a mean of about -0.09 step. Mean plus three sigma is 0.91 step against the 0.75 of the `read_slice_guard` row, so mean plus four sigma exceeds the one step that a single guard code leaves. The shortest step of the 12 uA line at the same crossing is 0.192 ns, under the 0.2 ns that the step row holds at the slow corners.

## Cause

Not analysed yet. Two things move together at this crossing: the starved stages step faster at 125 C than at -40 C, and the spread of the read time grows, which at the hot corners points at the leakage of the fifteen unselected cells on each bitline and at the latch's offset.

## Fix

Two changes made for other rows mend it. The delay line's supply-tracking leg lengthens the steps at 1.6 V (the shortest read-slice step here is now 189 ps), and the latch's widened pairs halve its offset, which set most of the spread. On the design as it stands the same run gives a sigma of 0.155 step and mean plus three sigma of 0.423 step, both met. The same holds at fs_hot with 12 uA (`signoff sim signoff/faintleak.toml read_slice --corner fs_hot --at ibias_ua=12`), where the first latch on the fixed-bias line gave 0.282 and 0.765 and now gives 0.150 and 0.402.

## Runs

`signoff sim benches/crossings.toml read_slice --corner ss_hot --at ibias_ua=12 -j 4`, schematic with the extracted bitline wiring, 30 fixed-seed samples. The same command after the fix, with `-j 7`.
