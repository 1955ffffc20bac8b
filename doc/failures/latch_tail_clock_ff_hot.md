# Sense latch tail started before the sampling switches were off at ff_hot

## What failed

The first cut of the sampled latch delayed `sae` to `sae_d` through two inverters of channel length 0.15 um, the first 1 um over 0.42 um. In the latch bench at ff_hot with the bitline at 24.5 fF, `sae` was 7.6 mV below the floating `rbl` (`switch_off_mv = -7.6`) when `sae_d` rose through 10% of `vdd`. The gate of the `rbl` switch had not yet reached its source, so the switch was only just off as the tail began to draw the pair's channel charge.

## Cause

At ff_hot the two inverters are fast while the `sae` edge from the delay line into 17 latches still has its slow last 10%, and the source of the switch sits 50 mV above `vref` (1.75 V of 1.95 V) on a '1' read.

## Fix

The NMOS of the first inverter is 0.3 um long. It trips later and pulls `sae_n` down more slowly, so `sae_d` starts about 20 ps later at ff_hot. The same case now gives `switch_off_mv = 61.8` (`sae` above both inputs when the tail starts).

## Runs

`signoff sim signoff/faintleak.toml latch --corner ff_hot --at cbl=24.5f`, before and after the change.
