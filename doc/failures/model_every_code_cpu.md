# Model timing of every code too slow in the core's timing run

## What failed

The model took each code's `sae` time as its tap plus one multiplexer delay measured at code 0, so it could not see a code that selects the wrong tap or a multiplexer path slower than the others. The first fix read all 16 codes in the timing run itself, 16 reads at 50 MHz with the code counting up between them, on the timing control, the registers, the row drivers and the precharges. At fs_125 that run took 465 s of CPU with the 20 ps step cap and 375 s with device bypass, against 22 s for the single read before. Without the cap (`trtol=1`) it still took 212 s and read the long codes up to 43 ps late.

## Cause

Every read moves the whole line twice, up and back, and each time point evaluates the 1,300 devices of the core's read path, about 28 ms a point. The 20 ps cap keeps 16,500 points over 318 ns.

## Fix

The timing run keeps its single read at code 15 and gives every tap as the core drives the line. A second run holds the delay line alone, with the logic's 2 kOhm code inputs and the same `sae` load, reads the 16 codes in turn and gives each code's time from its own tap to `sae`. The model's start-to-sae time for a code is the sum of the two. At fs_125 the sums agree with the direct 16-read run within 4 ps at every code. The delay line run uses `trtol=0.3` without a step cap, which lands every tap-to-sae time within 0.5 ps of a 20 ps cap's run, and takes 20 s of CPU at fs_125 and 21 s at ss_m40.

## Runs

Hand-run ngspice decks on the fs_125 and ss_m40 headers that `signoff sim benches/temperature.toml model_blocks` writes (not kept).

## Block runs too slow for the CI run

### What failed

The CI run took 124 minutes against its limit of 120. The model bench's block runs took 148 to 262 s of CPU a corner, its temperature points 496 to 767 s, and `model_lead` 146 to 251 s, which the planted fault `replica_read_stack` reruns at five corners.

### Cause

A profile of `model_lead` at sf_cold (the three decks of the run folder rerun with `rusage` after every transient) gave 31 s for the timing run, 22 s for the code run and 142 s for the read slice. Every one of the slice's nine initial solutions fell back to gmin stepping (about 870 iterations each, half of the deck's time), and so did the timing run's (1,610 iterations, 10 s). In the slice, the extracted array's 8,445 capacitors lay on only 2,934 pairs of nets, and the transient time was mostly matrix loading. The timing run spent about 4 ns before the clock edge and 5 ns after the last tap at its 20 ps step cap.

### Fix

- The slice hints every starved stage of the delay line high and `sae` low, as the read slice does. No run at tt, sf_cold, fs_hot or ss at 125 C and 1.6 V needs gmin stepping now.
- The timing run hints the control's outputs at rest, `sae` low and every register's slave at '0'. With the line's hints alone, gmin stepping stayed, and when only the control was hinted the read register settled at '1' at tt and `t_clk_ren` moved by 1.2 ps. Without hints that state was left to the solver (all registers '0' at tt and sf_cold, all but one '1' at fs_hot). The clock edge moves from 5 ns to 3 ns and the run ends at 12 ns. At ss, 125 C and 1.6 V, the slowest point of the model bench, the last tap rises 6.2 ns after the clock edge.
- The model bench writes each pair of nets of the array slice as one capacitor, the sum of its parallel ones. At tt this cut the slice from 83 s to 69 s with the same figures to the last digit.
- The slice's first run places `start` at 3 ns in place of 5 ns and ends at 5 ns. It now fails if a sampled bitline crosses `vref` after `start`. At ss, 125 C and 1.6 V the crossings come by 2.3 ns.
- Every run of the slice checks its start state at 40 ps and stops if one is wrong, because an initial solution reached by gmin stepping can settle falsely with no error (see the note on whole-macro time steps). The state checked is the latches' `.ic` states, `ren` and `rwl0` low, and `vref` within 10 mV of 0.25 V under `vdd`. A copy with `vref` 0.3 V under `vdd` stopped at its first run.
- The slice also ran with device bypass for a while, which cut it from 70 s to 57 s at tt and from 56 s to 47 s at fs_hot and moved no figure by more than 0.2 ps. In `signoff sim signoff/faintleak.toml model` at all five corners, the temperature point of ff_hot at -40 C and 1.6 V then stopped at its first run. Its initial solution, reached by gmin stepping, had `ren` at 0.78 V, `rwl0` at 0.44 V and 0.25 A through the supply. Without bypass the same deck passed and gave `t_replica` 0.556373 ns against 0.556433 ns in the rehearsal of 44d57e6, so bypass is off again.

These were tried and dropped, because each moved a figure by more than 2 ps or saved nothing:

| Try | Result |
|---|---|
| Code run with device bypass | no saving; `t_tap_sae` moved up to 2.0 ps at sf_cold |
| Code run at `trtol=0.5` | about a fifth fewer time points; `t_tap_sae` moved up to 4.8 ps |
| Code run with a 50 ps or 200 ps step cap | more time points, and up to 2.6 ps |
| Timing run with device bypass | gmin stepping came back at tt; stage 15 moved 2.4 ps at sf_cold |
| Timing run at `trtol=0.3` without a step cap | 839 time points against 879; stage 15 moved 8.9 ps at tt |
| Slice with a 40 ps step cap | `t_data` moved 3.9 ps at tt |
| Slice with its window's ends run last, as the read slice does | two runs fewer, but `t_data` moved 2.5 ps at sf_cold and 2.9 ps at tt |

The last try moves the figures because the search halves brackets that start from the ends' measured windows. Run last, the ends give other midpoints, and the result lands elsewhere within the 8 ps of the search.

### Figures before and after

Each pair below ran side by side with `signoff sim signoff/faintleak.toml model_lead --corner C`. One run in each pair used a copy of commit 57f1a06 and the other used this change. `block_cpu_s` is the bench's own figure, and the total is user plus system time from `/usr/bin/time`.

| Corner | `block_cpu_s` before | `block_cpu_s` after | Saving | Total CPU before / after (s) |
|---|---|---|---|---|
| tt | 143.4 | 109.3 | 24% | 154.3 / 120.8 |
| fs_hot | 148.2 | 112.2 | 24% | 159.2 / 123.3 |
| sf_cold | 242.8 | 120.0 | 51% | 252.4 / 130.5 |

Over the three corners the block runs fell from 534 s to 342 s. Every parameter in `model.params` agrees with the previous bench to within 0.4 ps. `replica_lead_steps` is 0 and 0 at tt, -0.0187 and -0.0184 at sf_cold, and 0 and 0 at fs_hot. `model_code` is unchanged (3, 4 and 3). The temperature points use the same decks, so their -40 C points gain as sf_cold does and their 125 C points as fs_hot does. Neither the `model` bench nor its temperature points were run.

At tt and fs_hot the code run (22 s to 29 s) and the slice's transients, held at their 20 ps step cap, now take most of the time. Neither can be cut further without moving the figures.
