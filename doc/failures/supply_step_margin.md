# '0' margin lost when the supply falls after calibration

## What failed

In the `supply_step` bench at ss_cold (calibration and writes at 1.95 V, then the supply ramps to 1.6 V with no new reset and every word is read back), the reads return no bit error, but the worst '0' margin is 8.7 mV against the 60 mV of the `supply_step_margin` row. The first macro, with the latch that sampled only `vref`, kept 152.8 mV in the same case.

## Cause

The delay line runs on the fixed `ibias` current, so its delay hardly changes with the supply, while the word line, the read stack and the latch slow down as the supply falls. Calibration at 1.95 V picks code 3, and at 1.6 V the same corner calibrates to code 4, so after the step the strobe comes about one delay step early. The sampled latch of the second review decides on a node that trails the falling bitline and resolves later than the first latch, which used up the margin that one code of guard had left in this case with the first latch.

## Fix

Not mended yet. Either the system must reset the macro, which recalibrates and keeps the data, after the supply has moved by more than a window still to be found, or the strobe must track the supply (for example a bias that follows `vdd`). The row stands in the pending list until one of them is built and run.

## Runs

`signoff run signoff/faintleak.toml` in a fresh clone (`.ci/run`), `supply_step` at ss_cold, extracted array.
