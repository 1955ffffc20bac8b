# Model bench without a replica output time under the planted fault

## What failed

The first whole `.ci/run` with the model bench ran the planted fault `mux_taps_swapped` at the five corners. At tt and ff_hot the transistors calibrated to code 2 and the model to code 3, as the fault intends, but at ss_cold and sf_cold the model bench stopped in its read slice: `measure rep_out when(WHEN) : out of interval`. With two corners giving no value, signoff did not count the fault as caught.

## Cause

In the slice's last run, which times the replica latch's output at the window of the calibrated code, `rep_q` never fell. The initial solution had settled the replica's set-reset latch at 'pass' (`rep_q` low), and the bench's clear pulse (0.45 ns of `clr_rep_n` low) is too short at ss_cold for the clearing device to turn the weak holding pair over against the output inverters' gate load. The latch went back to 'pass' when the clear ended, so there was no falling edge to time. Which state the initial solution finds is left to chance, and the fault's netlist, whose devices are numbered differently, happened to settle at 'pass' where the fault-free one had settled at 'fail'. The fault itself does not touch the slice, which runs the delay line at code 0.

## Fix

The replica latch starts at 'fail' under `.ic`, as its clear leaves it, beside the two data latches that already start at known levels. With the fault applied, the slice at ss_cold and sf_cold now gives the same parameters as without it (`t_replica` 0.874 ns and 0.767 ns).

## Runs

The fault run's `model_slice` deck from the CI folder, rerun by hand with `clr_rep_n`, `rep_q` and the replica's sampled nodes saved, then `signoff sim benches/temperature.toml model_blocks --corner ss_m40` and `--corner sf_m40` (the ss_cold and sf_cold conditions) in a copy with the patch applied and in the project.
