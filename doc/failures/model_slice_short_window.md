# Model slice without a data output time where the calibrated code is too short

## What failed

With every code timed through the multiplexer, the planted fault `mux_taps_swapped` reaches the model's parameters, and at tt_27 the model's block runs stopped in the read slice: `measure data_out when(WHEN) : out of interval`. No parameter file was written, so the model never ran on the fault.

## Cause

The slice's last run times the latch outputs at the window of the code that calibration would leave. Under the fault that code is 2, whose window now comes from tap 1 (0.371 ns at tt_27), shorter than the 0.552 ns that the data column needs. The data latch then read '1', its output never fell, and the failed measure voided the run.

## Fix

Where the calibrated code's window is under the shortest window at which a latch passed in the search, the last run moves 10 ps past that window, so both outputs move and have a time. The model still judges each read from `t_data` and `t_replica`. With the fault at tt_27 the block runs now finish, the model calibrates to code 2 as the transistors did in the CI rehearsal, and its March C- reads 128 errors with a window 0.181 ns short of `t_data`.

## Runs

`signoff sim benches/temperature.toml model_blocks --corner tt_27` in a copy with the patch applied, before and after the fix, then the model's March bench (`compile_model` and `run_model` of `scripts/model_bench.tcl`) on the parameter file.
