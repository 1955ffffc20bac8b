# Temperature window after calibration

The macro chooses its sense code once, at reset, and keeps it until the next reset. If the die then warms or cools, the read path and the delay line change speed by different amounts, and the sense window that the code leaves moves with them. ngspice holds one temperature for a whole run, so no transistor bench can calibrate at one temperature and read at another. The model can: it calibrates on the parameter file of one temperature (`+params=`) and, once `cal_done` has risen, reads on the file of another (`+params_after_cal=`), with the same code.

Every parameter file comes from the model bench's block runs (timing control and delay line, the read slice on the extracted array's own cells of row 0, data column 15 and the replica column, and the standby array), at five temperatures for each process corner at its sign-off supply and passives: tt at 1.8 V, ss and sf at 1.6 V with the high resistor and capacitor corners, fs at 1.6 V and ff at 1.95 V with the low ones. For each process, the model then runs March C- (both data backgrounds) for every pair of calibration and read temperature. The window left is the smallest sense window of the data reads less `t_data`, the window that the slowest data column needs at the read temperature. It is negative where a stored '0' reads as '1'.

## Result

Every pair of every process returned zero March C- errors, so with nominal devices the temperature may move anywhere in -40 C to 125 C after a calibration at any temperature. Heating narrows the window and cooling widens it, because the read path slows with temperature more than the delay line, whose bias is set by `ibias` and its own resistor leg.

| Process | Calibrated at | Code | Reads with no error | Least window left (ns), read at 125 C |
|---|---|---|---|---|
| tt | -40 C to 27 C | 3 | -40 C to 125 C | 0.150 |
| tt | 85 C, 125 C | 4 | -40 C to 125 C | 0.350 |
| ss | -40 C to 85 C | 4 | -40 C to 125 C | 0.205 |
| ss | 125 C | 5 | -40 C to 125 C | 0.459 |
| ff | -40 C to 125 C | 3 | -40 C to 125 C | 0.254 |
| sf | -40 C to 125 C | 4 | -40 C to 125 C | 0.311 |
| fs | -40 C | 3 | -40 C to 125 C | 0.031 |
| fs | 0 C to 125 C | 4 | -40 C to 125 C | 0.237 |

The window left depends only on the code and the read temperature. For fs, the process with the least:

| fs, code | Read at -40 C | 0 C | 27 C | 85 C | 125 C |
|---|---|---|---|---|---|
| 3 (calibrated at -40 C) | 0.277 | 0.211 | 0.171 | 0.081 | 0.031 |
| 4 (calibrated at 0 C to 125 C) | 0.514 | 0.438 | 0.393 | 0.292 | 0.237 |

The model has no mismatch, and the one code of guard is also there to cover the spread between the replica and the slowest data column. At fs_hot that spread is 0.150 delay steps sigma and 0.405 steps at mean plus three sigma (the `read_slice` rows in the README), so mean plus four sigma is about 0.56 of the 0.206 ns step at 125 C, 0.114 ns. Only a calibration at -40 C on fs leaves less than that, once the die has warmed past about 65 C (0.171 ns left at 27 C, 0.081 ns at 85 C). We therefore state the window as a rise of at most 100 C after calibration: a system whose die has warmed by more than 100 C since the last reset must reset the macro to recalibrate. A fall in temperature never needs a reset, though it leaves a code longer than needed, so access stays at the calibration temperature's. The stored words survive the reset, because calibration never writes.

## Planted fault: replica read stack

The planted fault `replica_read_stack` (`tests/faults/replica_read_stack.patch`) draws and netlists the replica cell's read stack at twice a data cell's width, so the replica reads faster than the data columns. The model bench's block runs carry it into `t_replica`, and calibration can then leave a code one step shorter. The figures below come from the model, on parameter files of the block runs with and without the patch.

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

At its own temperature the guard code still covers the data columns, because the code drops by one step at most. A die on ss calibrated at 27 C and read at 125 C, a rise of 98 C inside the 100 C that the window allows, reads every stored '0' of the March C- as '1'. The fs pair calibrated at -40 C keeps its code under the fault and its 0.028 ns left at 125 C.

These are runs of `signoff sim benches/temperature.toml model_blocks` at the six corners in the table, in the project and in a copy with the patch applied, and the model's March bench (`compile_model` and `run_model` of `scripts/model_bench.tcl`) on each file and on the pairs of fs_m40 and fs_125 and of ss_m40, ss_27 and ss_125. The other corners of the window were not run with the fault.

## Runs

```
make temperature_window
```

The target runs `signoff sim benches/temperature.toml model_blocks` at the 25 corners of `benches/temperature.toml` (tt, ss, ff, sf and fs at -40 C, 0 C, 27 C, 85 C and 125 C), two at a time (`TEMPERATURE_JOBS`), and then `tclsh scripts/temperature_window.tcl build/temperature`, which prints the tables of every process into `build/temperature/window.md`. The figures above are from a run with `TEMPERATURE_JOBS=1`, beside a macro-level run, which took 27 minutes and 26.5 minutes of CPU. A corner took 44 s to 73 s of CPU, and the three at -40 C other than ss 80 s to 110 s, because the delay line's operating point needs gmin stepping in every transient of the read slice.
