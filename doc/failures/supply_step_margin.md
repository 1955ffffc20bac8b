# '0' margin lost when the supply falls after calibration

## What failed

In the `supply_step` bench at ss_cold (calibration and writes at 1.95 V, then the supply ramps to 1.6 V with no new reset and every word is read back), the reads return no bit error, but the worst '0' margin is 8.7 mV against the 60 mV of the `supply_step_margin` row. The first macro, with the latch that sampled only `vref`, kept 152.8 mV in the same case.

## Cause

The delay line runs on the fixed `ibias` current, so the starved edge of each stage gets no slower as the supply falls, and the line as a whole slows by less than the read path does. At ss_cold its code 3 took 1.233 ns at 1.95 V and 1.601 ns at 1.6 V, 1.30 times as long, while the word line, the read stack and the sampled latch slow down by more. Calibration at 1.95 V picks code 3, and at 1.6 V the same corner calibrates to code 4, so after the step the strobe comes about one delay step early. The sampled latch of the second review decides on a node that trails the falling bitline and resolves later than the first latch, which used up the margin that one code of guard had left in this case with the first latch.

## Fix: a supply-tracking bias leg

A `res_high_po_0p35` resistor, 53 um long (about 60 kOhm), now runs from `vdd` into the bias diode, so the diode carries `ibias` plus (vdd - Vgs)/R. At ss_cold that adds 11.6 uA at 1.6 V and 17.3 uA at 1.95 V (an operating point of the bias alone), so the stage current rises by 1.27 times over the supply range where it used to stay flat. The diode was widened from 1 um to 2.6 um to bring the stage current back down. We set it at fs_hot and 1.6 V, where Vgs is lowest and the resistor adds most (16.4 uA), to the 16.5 uA of the fixed-bias line there, because the read slice at fs_hot had the least room in delay steps. The other corners at 1.6 V get less current than before and slower steps, which the step rows welcome. The mirror leg to the PMOS side keeps its 1 um, so both sides scale alike.

The sizing aimed at about 120 ps more delay at 1.6 V, relative to the delay at 1.95 V, at ss_cold. That is where one delay step of 235 ps is worth about 100 mV of '0' margin. The block bench gives 130 ps at code 3. At the old ratio of 1.30, the new line's 1.287 ns at 1.95 V would have become 1.671 ns at 1.6 V, and it becomes 1.802 ns.

Delay from `start` to `sae` at 10 uA (`delay_line` bench, schematic), before and after, in ns:

| Corner | Supply (V) | Code 1 | Code 2 | Code 3 | Code 4 |
|---|---|---|---|---|---|
| ss_cold | 1.6 | 1.102 / 1.197 | 1.345 / 1.503 | 1.601 / 1.802 | 1.854 / 2.111 |
| ss_cold | 1.95 | 0.813 / 0.840 | 1.020 / 1.062 | 1.233 / 1.287 | 1.453 / 1.520 |
| tt | 1.6 | 0.902 / 0.956 | 1.117 / 1.193 | 1.327 / 1.431 | 1.547 / 1.666 |
| tt | 1.95 | 0.733 / 0.729 | 0.927 / 0.921 | 1.124 / 1.111 | 1.317 / 1.300 |
| ff_hot | 1.6 | 0.773 / 0.795 | 0.962 / 0.990 | 1.146 / 1.186 | 1.331 / 1.375 |
| ff_hot | 1.95 | 0.697 / 0.658 | 0.891 / 0.834 | 1.086 / 1.014 | 1.282 / 1.190 |
| sf_cold | 1.6 | 1.002 / 1.058 | 1.254 / 1.336 | 1.513 / 1.615 | 1.779 / 1.903 |
| sf_cold | 1.95 | 0.785 / 0.774 | 1.018 / 0.997 | 1.249 / 1.220 | 1.488 / 1.440 |
| fs_hot | 1.6 | 0.865 / 0.904 | 1.056 / 1.112 | 1.245 / 1.317 | 1.427 / 1.529 |
| fs_hot | 1.95 | 0.710 / 0.705 | 0.883 / 0.875 | 1.058 / 1.047 | 1.228 / 1.219 |

At ss_cold the ratio of code 3 between the two supplies grew from 1.30 to 1.40.

## Runs

Before the fix, `signoff run signoff/faintleak.toml` in a fresh clone (`.ci/run`), `supply_step` at ss_cold, extracted array.

After it, `signoff sim signoff/faintleak.toml BENCH --corner CORNER`, one bench at a time:

| Bench | Corner | Figure | Before | After | Limit |
|---|---|---|---|---|---|
| `supply_step` (extracted array) | ss_cold | `margin0_mv` | 8.7 | 101.8 | at least 60 |
| `supply_step` | ss_cold | `bit_errors` | 0 | 0 | 0 |
| `supply_step` | ss_cold | `cal_code` | 3 | 3 | |
| `supply_step` | ss_cold | `access_ns` at 1.6 V after the step | | 3.589 | at most 5 |
| `read_slice`, 30 samples | ss_cold | sigma / mean plus three sigma (steps) | 0.173 / 0.474 | 0.124 / 0.343 | 0.25 / 0.75 |
| `read_slice`, 30 samples | fs_hot | sigma / mean plus three sigma (steps) | 0.254 / 0.682 | 0.198 / 0.544 | 0.25 / 0.75 |
| `delay_line` | ss_cold | `step_min_ns`, 8 to 12 uA | 0.219 | 0.250 | at least 0.2 |
| `delay_line` | sf_cold | `step_min_ns` | 0.219 | 0.248 | at least 0.2 |
| `delay_line` | tt | `step_min_ns` | 0.176 | 0.191 | at least 0.05 |
| `delay_line` | ff_hot | `step_min_ns` | 0.171 | 0.166 | at least 0.05 |
| `delay_line` | fs_hot | `step_min_ns` | 0.171 | 0.197 | at least 0.05 |
| `delay_line` | all five | `first_tap_error_pct`, worst | 0.060 | 0.67 (ss_cold) | at most 5 |
| `delay_line` | all five | `sae_rest_mv`, worst | 0.57 | 0.57 | at most 100 |
| `delay_line` | all five | `sae_rises_per_start` | 1 | 1 | 1 |
| `delay_line_mismatch`, 30 samples | fs_hot | `step_min_ns`, worst | 0.129 | 0.132 | at least 0.05 |
| `delay_line_mismatch`, 30 samples | ff_hot | `step_min_ns`, worst | 0.153 | 0.147 | at least 0.05 |
| `timing` | ss_cold | `sae_to_precharge_ns` | 1.224 | 1.219 | at least 0.92, now 1.0 |
| `timing` | all five | `clr_rep_margin_ns`, least | 0.680 (ff_hot) | 0.624 (ff_hot) | at least 0 |

The other `timing` rows (pulse counts, gate, replica and reset errors, register setup) are unchanged at every corner. The before figures of `delay_line` and `timing` come from the same commands on the commit before the fix, and those of the read slice and of the mismatch runs from the last `.ci/run`. The read slice's first code runs were lengthened to hold `sae` at ss_cold, where code 2 of the new line takes about 1.5 ns and overran the old 1.5 ns window in 22 of 30 samples. At fs_hot the lengthened deck gives the same figures as the old one on the new line. The opposite step (calibration at 1.6 V, reads at 1.95 V) has not been run, and it matters now, because a line that speeds up with the supply faster than the read path would strobe early after a rising supply. The `macro` bench, the mismatch run of the delay line at tt and ss_cold, the read slice at tt, ff_hot and sf_cold, and the runs at 8 uA and 12 uA and at the crossings have not been repeated with the new line.

With the widened latch as well, the `.ci/run` of commit 553986d (fresh clone, extracted array) ran the case as two benches of eight words each, `supply_step_lower` and `supply_step_upper`. Both gave 0 bit errors, code 3 and a worst '0' margin of 96.5 mV. The opposite step, calibration at 1.6 V and reads at 1.95 V, was then run with `signoff sim signoff/faintleak.toml supply_step_lower --corner ss_cold --at vdd=1.95 --at cal_vdd=1.6`. It calibrates to code 4 and reads with 0 bit errors and a '0' margin of 417.5 mV, so a rising supply costs only access time at ss_cold. It has not been run at the other corners.
