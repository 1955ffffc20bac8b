# Read-slice spread over a quarter step at fs_hot

## What failed

With the read slice rebuilt as the second review asked (data and replica latches on one `sae` from the delay line's output stage, the sampled-input latch, the extracted bitline wiring, the step taken at codes 1 to 3), the sigma of the data column's earliest start against the replica's over 30 samples is 0.254 delay steps at fs_hot, against the 0.25 of the `read_slice_spread` row. The other corners give 0.138 (ff_hot) to 0.176 (sf_cold), and mean plus three sigma stays under its 0.75 row everywhere (0.68 at fs_hot). The first read slice gave 0.125 at fs_hot, with the replica latch on an `sae` of its own and the step taken at codes 7 to 8.

## Cause

The two latches' offsets dominate the difference, and the read stacks come second. The kit draws mismatch as a threshold shift on each transistor, scaled by one over the square root of its `mult`. In copies of six fs_hot sample folders of the read slice, the mismatch of one group of devices was switched off by giving those devices `mult=1e12` in the copied netlist, which leaves every other draw and every device size as it was, and each copy was rerun with signoff's start-up file. An unchanged copy gave the sample's own figure to the printed digit. Against the 27.7 ps sigma of the six samples as drawn, the groups moved the difference by these amounts (rms over the six samples):

| Mismatch switched off | Change of the difference (ps rms) | Sigma left (ps) |
|---|---|---|
| Whole sense latch, both columns | 31.4 | 12.5 |
| Input pair only | 16.7 | 21.3 |
| Cross-coupled NMOS and PMOS only | 20.5 | 20.4 |
| Sampling switches only | 2.8 | 28.1 |
| Read stacks of every cell, data and replica | 26.0 (14.3 about its mean) | 28.2 |

The latch's offset reaches the difference through the slope of the sampled bitline at the decision. The difference of two latches at 10.7 mV each (the offset sigma at fs_hot, 50 samples) is 15.1 mV, and the latch group moved the difference by 27.2 ps about its mean, so the sampled node falls at about 0.55 V/ns there. This is the slowest slope of the five corners, with slow NMOS read stacks at 125 C. The switches' threshold mismatch moves their turn-off by a picosecond on the 0.1 ns `sae` edge and their resistance by under 2%, which is why they hardly count. Within the latch, the cross-coupled pair at 2 um and 1 um counted for more than the input pair at 4 um by 0.3 um. The kit's NMOS mismatch grows with a geometry factor that is 1.8 at 2 um by 0.15 um, so each of those NMOS had about 11 mV sigma of threshold against 4 mV in each input device. The reset devices counted for little: widening them to 0.84 um took the latch's offset sigma at fs_hot only from 7.69 mV to 7.48 mV.

## Fix

The cross-coupled NMOS went from 2 um to 6 um and the PMOS from 1 um to 3 um, both at 0.15 um, and the input pair from 4 um to 6 um at 0.3 um. Step by step, the latch's offset sigma at fs_hot (`latch_mismatch`, 50 samples) went from 10.66 mV to 7.69 mV with the cross-coupled pair at 4 um and 2 um, to 6.99 mV at 6 um and 3 um, and to 5.63 mV with the wider input pair. The sampling capacitors stay at 35 fF. C1 hangs on `rbl` while it tracks, so a larger one would slow the very slope that turns offset into read time, and the switches, which hardly count, stay at 1 um, which leaves the load on `sae` as the benches estimate it. The input pair stops at 6 um because its channel charge, now about 10 fC, dips both sampled nodes by about 0.3 V at the start of a decision (the 0.2 V of the old 7 fC, scaled), and the pair must stay on at ss_cold.

The latch now resolves in 499 ps at ss_cold (459 ps before), so the `precharge_return` row, twice that time, was raised from 0.92 ns to 1.0 ns. The timing bench's 1.224 ns meets it.

## Runs

Before: `signoff run signoff/faintleak.toml` in a fresh clone (`.ci/run`), `read_slice` at fs_hot, 30 fixed-seed samples, schematic with the extracted bitline wiring; `make read_slice_bias` at fs_hot for 8 and 12 uA. After, with `signoff sim signoff/faintleak.toml BENCH --corner CORNER -j 2` on the schematic:

| Bench | Corner | Figure | Before | After | Limit |
|---|---|---|---|---|---|
| `read_slice`, 30 samples | fs_hot | sigma of the difference (steps) | 0.254 | 0.180 | at most 0.25 |
| `read_slice`, 30 samples | fs_hot | mean plus three sigma (steps) | 0.682 | 0.485 | at most 0.75 |
| `read_slice`, 30 samples | tt | sigma of the difference (steps) | 0.167 | 0.090 | at most 0.25 |
| `read_slice`, 30 samples | tt | mean plus three sigma (steps) | 0.434 | 0.232 | at most 0.75 |
| `read_slice`, 30 samples | ss_cold | sigma of the difference (steps) | 0.173 | 0.120 | at most 0.25 |
| `read_slice`, 30 samples | ss_cold | mean plus three sigma (steps) | 0.474 | 0.324 | at most 0.75 |
| `latch_mismatch`, 50 samples | tt | offset sigma (mV) | 11.9 | 6.08 | at most 15 |
| `latch_mismatch`, 50 samples | ss_cold | offset sigma (mV) | 9.6 | 5.82 | at most 15 |
| `latch_mismatch`, 50 samples | fs_hot | offset sigma (mV) | 10.66 | 5.63 | none at this corner |
| `latch` | tt | threshold, bitline 13.3 / 19 / 24.7 fF (mV) | 8.6 / 7.0 / 5.9 | 6.2 / 4.6 / 3.9 | within 20 |
| `latch` | ss_cold | threshold, bitline 13.3 / 19 / 24.7 fF (mV) | 5.3 / 3.7 / 2.1 | 5.5 / 3.6 / 2.5 | within 20 |
| `latch` | ff_hot | threshold, bitline 13.3 / 19 / 24.7 fF (mV) | 7.9 / 6.7 / 6.2 | 4.3 / 3.5 / 3.1 | within 20 |
| `latch` | sf_cold | threshold, bitline 13.3 / 19 / 24.7 fF (mV) | 5.6 / 3.0 / 1.0 | 5.2 / 2.6 / 0.9 | within 20 |
| `latch` | fs_hot | threshold, bitline 13.3 / 19 / 24.7 fF (mV) | 4.5 / 3.7 / 2.8 | 3.6 / 2.7 / 1.9 | within 20 |
| `latch` | all five | '0' and '1' decisions 50 mV either side of `vref`, all three bitlines | right | right | both right |
| `latch` | tt / ss_cold / ff_hot / sf_cold / fs_hot | resolution (ps) | 324 / 459 / 277 / 396 / 433 | 343 / 499 / 295 / 425 / 468 | |
| `timing` | ss_cold | `sae` to precharge on again (ns) | 1.224 | 1.224 | at least 0.92, now 1.0 |

The switches are off when the tail starts at every corner, by 41 mV at ff_hot with the bitline 30% light, and the `vref` dip during a decision stays under 1 mV in the latch bench. ff_hot and sf_cold of the read slice, the read slice at 8 and 12 uA, and the macro-level benches have not been run on the new latch.

With the supply-tracking delay line as well, `signoff sim signoff/faintleak.toml read_slice --corner CORNER --samples 30` on the deck as it now stands gives a sigma of 0.077, 0.101, 0.073, 0.108 and 0.150 step at tt, ss_cold, ff_hot, sf_cold and fs_hot, and mean plus three sigma of at most 0.405 step (fs_hot). At fs_hot with 12 uA of `ibias` it gives 0.150 and 0.402.
