* faintleak-sram macro: calibration, then a write and a read at each end of the word lines, for the model bench
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/model.stim.spice
vdd vdd 0 {vdd}

.tran 1n {tstop}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_macro_waves.txt all
.endc
.end
