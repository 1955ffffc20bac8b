# Temperature window after calibration

The macro chooses its sense code once, at reset, and keeps it until the next reset. If the die then warms or cools, or the supply moves, the read path and the delay line change speed by different amounts, and the sense window that the code leaves moves with them. ngspice holds one temperature for a whole run, so no transistor bench can calibrate at one temperature and read at another. The model can: it calibrates on the parameter file of one point (`+params=`) and, once `cal_done` has risen, reads on the file of another (`+params_after_cal=`), with the same code.

The window left is the smallest sense window of the data reads less `t_data`, the window that the slowest data column needs at the read point. It is negative where a stored '0' reads as '1'. The one code of guard must also cover the spread between the replica and the slowest data column, which the model does not hold, so the window left must be at least the read slice's mean plus four sigma at its worst corner, 0.114 ns at fs_hot with the 60 kOhm line (row `temperature_window`).

## The model bench's pairs

At every sign-off corner the model bench makes its block runs again at -40 C and 125 C, each at 1.6 V and 1.95 V, with the corner's process and passives, and runs the model's March C- on all 16 ordered pairs of calibration and read point, a point's own pair included. `window_left_ns` is the least window left over the 16 pairs and `pair_march_errors` their March C- errors. These are CI rows; the figures of the present line below are from `signoff sim signoff/faintleak.toml model` at the five corners, outside a whole CI run (model, block runs on the extracted array's own cells).

| Process (corner) | Codes at -40 C 1.6 V / -40 C 1.95 V / 125 C 1.6 V / 125 C 1.95 V | Least window left (ns) | Calibrated at | Read at | March C- errors |
|---|---|---|---|---|---|
| tt (tt) | 4 / 4 / 4 / 3 | 0.149 | 125 C, 1.95 V | -40 C, 1.95 V | 0 |
| ss (ss_cold) | 4 / 4 / 4 / 3 | 0.157 | 125 C, 1.95 V | -40 C, 1.95 V | 0 |
| ff (ff_hot) | 4 / 3 / 3 / 3 | 0.150 | -40 C, 1.95 V | -40 C, 1.95 V | 0 |
| sf (sf_cold) | 4 / 4 / 4 / 3 | 0.053 | 125 C, 1.95 V | -40 C, 1.6 V | 0 |
| fs (fs_hot) | 3 / 3 / 3 / 3 | 0.209 | -40 C, 1.6 V | -40 C, 1.95 V | 0 |

No pair returned a March C- error at any process. A change of temperature alone, at either supply, leaves at least 0.114 ns (sf, calibrated at 125 C and read at -40 C, both at 1.95 V). The least window comes with a read in the cold, and only on sf is it under the row, for a calibration at 125 C and 1.95 V read after the supply has fallen to 1.6 V: from 1.95 V to 1.6 V the read slows by up to 1.7 times and the delay line by up to 1.55 times ("A code from a cold start that misreads at the hot end" under `doc/failures/`). The row stands in `signoff/pending`.

## Temperature alone at each process's supply

`make temperature_window` makes the block runs at -40 C, 0 C, 27 C, 85 C and 125 C for each process at its sign-off supply, and runs the model on every ordered pair of them. Run on the present line (commit 7dc5403, outside CI, model, block runs on the extracted array's own cells), it gave:

| Process (supply) | Code from -40 C to 125 C | Least window left (ns) | Calibrated at | Read at | March C- errors |
|---|---|---|---|---|---|
| tt (1.8 V) | 4 at -40 C and 0 C, 3 from 27 C | 0.159 | 27 C to 125 C | -40 C | 0 |
| ss (1.6 V) | 4 | 0.469 | any | -40 C | 0 |
| ff (1.95 V) | 3 | 0.150 | any | -40 C | 0 |
| sf (1.6 V) | 4 | 0.302 | any | -40 C | 0 |
| fs (1.6 V) | 3 | 0.302 | any | -40 C | 0 |

Every pair leaves more than 0.114 ns, and the window is least for a read at -40 C at every process. On fs, where the 60 kOhm line left 0.031 ns at 125 C after a calibration at -40 C, the same pair now leaves 0.327 ns. The run took 28 minutes with three corners at a time (`TEMPERATURE_JOBS=3`), beside other work.

## Before the line followed the read stack

With the 60 kOhm supply leg, the same study (on the line of commit 134d318) showed heating narrowing the window, because the read path slowed with temperature while the line sped up. On fs a calibration at -40 C picked code 3, which left 0.031 ns at 125 C. The read slice at fs_hot with one more read at code 3, placed after `ren` as the timing control places it (`make read_slice_code`, 30 samples, the CI seed, schematic cells), read the stored '0' as '1' in 7 of 30 samples, and the worst needed 22.5 ps more than code 3 gives. The same run on the present line (`START_AFTER_REN=-0.486` from the model's fs_hot timing) passed in all 30 samples. Run again on commit 7dc5403, whose read slice starts the data latch at 'fail' and hints its initial solution, it passed in all 30 samples with at least 250.5 ps to spare, a spread of 0.089 steps sigma and mean plus three sigma of 0.242 steps.

## Planted fault: replica read stack

The planted fault `replica_read_stack` (`tests/faults/replica_read_stack.patch`) draws and netlists the replica cell's read stack at twice a data cell's width, so the replica reads faster than the data columns. The block runs carry it into `t_replica`, which comes out shorter than `t_data`, and the row `replica_lead` of the `model_lead` bench catches it on the model's own figures. With the present line, the model bench on a copy with the patch applied gave a lead of 0.516 step at ss_cold (`t_replica` 0.725 ns against `t_data` 0.877 ns, from -0.017 step without the fault) and 0.715 step at fs_hot (0.598 ns against 0.797 ns, from 0.000), against 0.25. At the calibration point the guard code still covers the data columns, because the code drops by one step at most, and no pair of either corner returned a March C- error with the fault.

On the 60 kOhm line the same fault was run through the five-temperature study at six corners, with these figures from the model on parameter files of the block runs with and without the patch:

| Corner | `t_replica` (ns), without / with | Code, without / with | Window left (ns), without / with | March C- errors with the fault |
|---|---|---|---|---|
| fs_125 | 0.795 / 0.599 | 4 / 3 | 0.234 / 0.028 | 0 |
| fs_m40 | 0.665 / 0.538 | 3 / 3 | 0.275 / 0.270 | 0 |
| ff_125 | 0.438 / 0.357 | 3 / 3 | 0.253 / 0.249 | 0 |
| ss_m40 | 0.874 / 0.725 | 4 / 3 | 0.520 / 0.206 | 0 |
| ss_27 | 0.910 / 0.712 | 4 / 3 | 0.397 / 0.107 | 0 |
| ss_125 | 0.994 / 0.731 | 5 / 4 | 0.457 / 0.201 | 0 |
| ss, calibrated at 27 C, read at 125 C | | 4 / 3 | 0.203 / -0.051 | 128 |
| ss, calibrated at -40 C, read at 125 C | | 4 / 3 | 0.203 / -0.051 | 128 |

At its own temperature the guard code still covers the data columns, because the code drops by one step at most. A die on ss calibrated at 27 C and read at 125 C, a rise of 98 C, reads every stored '0' of the March C- as '1'. The fs pair calibrated at -40 C keeps its code under the fault and its 0.028 ns left at 125 C.

These are runs of `signoff sim benches/temperature.toml model_blocks` at the six corners in the table, in the project and in a copy with the patch applied, and the model's March bench (`compile_model` and `run_model` of `scripts/model_bench.tcl`) on each file and on the pairs of fs_m40 and fs_125 and of ss_m40, ss_27 and ss_125. The other corners of the window were not run with the fault.

## Runs

The pairs of the present line are the model bench's (`signoff sim signoff/faintleak.toml model`, or the whole `signoff run`). They add four sets of block runs to each model bench run, without the standby run, which the window does not need; their CPU time is printed as `temperature_cpu_s`.

```
make temperature_window
```

The five-temperature study runs `signoff sim benches/temperature.toml model_blocks` at the 25 corners of `benches/temperature.toml` (tt, ss, ff, sf and fs at -40 C, 0 C, 27 C, 85 C and 125 C), two at a time (`TEMPERATURE_JOBS`), and then `tclsh scripts/temperature_window.tcl build/temperature`, which prints the tables of every process into `build/temperature/window.md`. On the 60 kOhm line it took 27 minutes with `TEMPERATURE_JOBS=1`. Its record on the present line is the section above, from commit 7dc5403.
