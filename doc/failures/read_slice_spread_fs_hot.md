# Read-slice spread over a quarter step at fs_hot

## What failed

With the read slice rebuilt as the second review asked (data and replica latches on one `sae` from the delay line's output stage, the sampled-input latch, the extracted bitline wiring, the step taken at codes 1 to 3), the sigma of the data column's earliest start against the replica's over 30 samples is 0.254 delay steps at fs_hot, against the 0.25 of the `read_slice_spread` row. The other corners give 0.138 (ff_hot) to 0.176 (sf_cold), and mean plus three sigma stays under its 0.75 row everywhere (0.68 at fs_hot). The first read slice gave 0.125 at fs_hot, with the replica latch on an `sae` of its own and the step taken at codes 7 to 8.

## Cause

Not analysed in full. The new bench counts both latches' offsets on a common strobe, and at fs_hot the step between the low codes is the shortest of the five corners (about 0.17 ns), so the same spread in picoseconds is a larger share of a step. With 12 uA of `ibias` the step shrinks further and the sigma reaches 0.28 step (outside CI).

## Fix

None yet. A longer step at the low codes, or better matching in the read stack and the latch's input pair, must bring four sigma under one step at every corner and bias. The row stands in the pending list until then.

## Runs

`signoff run signoff/faintleak.toml` in a fresh clone (`.ci/run`), `read_slice` at fs_hot, 30 fixed-seed samples, schematic with the extracted bitline wiring; `make read_slice_bias` at fs_hot for 8 and 12 uA.
