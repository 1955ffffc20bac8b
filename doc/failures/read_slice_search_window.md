# Read-slice search started before the sampled bitline had crossed

## What failed

With the sampled-input sense latch in the `read_slice` bench, the first run at tt stopped with "the data latch gives the wrong decision at an end of its search window": at the late end of the window both latches still read '1'.

## Cause

The bench placed its window of `start` times around the instant the read bitline itself crossed `vref`, less the code's delay. The latch no longer decides on the bitline. It decides on `rbl_s`, which follows the bitline through the sampling switch onto 35 fF and lags a falling bitline by about 0.2 ns at tt. The whole window therefore sat too early, and neither latch had seen its input cross when `sae` opened the switches.

## Fix

The window is now centred where each latch's `rbl_s` crosses its own `vref_s` in a run with `sae` late, and it spans 0.15 ns either side. The two end runs still check that both latches fail at the early end and pass at the late end, so a window in the wrong place stops the run instead of giving a figure.

## Runs

`signoff sim signoff/faintleak.toml read_slice --corner tt --samples 0`, schematic, before and after the change; after it, 3 samples at ss_cold.
