# Model's replica pass time 15 ps to 25 ps late against the macro

## What failed

The first model bench took `t_replica` and `t_data` from a read slice of schematic cells (`ppn10t`, `ppn10t_replica`) on the drawn array's extracted line capacitances, as the `read_slice` bench holds them. Its code agreed with the short macro run at tt (3) and ss_cold (4), but with little to spare at tt: `t_replica` was 0.558 ns and the window of code 2 is 0.579 ns. Read at the same window as a read of the macro run, its data column's bitline had discharged less than the macro's. At tt, with the window at 0.80 ns, the latch's sampled margin was 202.5 mV in the slice and 221.4 mV in the macro, about 23 ps of discharge at that slope. At ss_cold the slice was 6 mV to 9 mV short at 1.41 ns.

## Cause

The macro simulates the array's extraction, whose devices carry the drawn diffusions (the read stack's middle node has 0.0525 um2 of source, against 0.1218 um2 in the schematic's estimate) and whose wiring couples the lines to the cells' own nodes. The same slice with the whole extracted array in place of the schematic cells gave 219.7 mV at 0.80 ns at tt, within 2 mV of the macro. The slice's numerics were ruled out: with the macro's 500 ps step cap and a truncation tolerance of 2 it read within 1 mV of its own tight run.

A second difference is the data of row 0, which calibration reads. In the macro it is the power-up state that the operating point finds: all '1' at tt and all '0' at ss_cold. With all '0', every bitline discharges with the replica's and the read devices load `rwl0` most, so the replica passes about 12 ps later at tt than with the row's data left to the operating point.

## Fix

The model bench cuts the extraction down to the cells on `rwl0`, `rbl15` and `rbl_rep` (row 0, data column 15 and the replica column, 342 devices with the wiring of every line) and the read slice simulates that in place of schematic cells. Every cell holds its data through its write port, with no `.ic` on the array, and row 0 holds '0' in every column but 14, the slowest calibration read. The whole extracted array in the slice would cost about 15 s a transient.

## Runs

Hand-run copies of the `model_slice` deck from the run folders of `signoff sim signoff/faintleak.toml model --corner tt` and `--corner ss_cold`, one transient at each window read from the macro run's waveforms, with the latch margin taken as `scripts/macro_measure.tcl` takes it. With the cut-down extraction and row 0 at '0', ss_cold gives -94.8 mV at 1.096 ns and +44.5 mV at 0.781 ns against the macro's -95.1 mV at 1.094 ns and +46.1 mV at 0.778 ns, both calibration reads with row 0 at '0'. `t_replica` moved from 0.558 ns to 0.552 ns at tt and from 0.884 ns to 0.874 ns at ss_cold.
