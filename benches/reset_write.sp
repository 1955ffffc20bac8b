* faintleak-sram macro: reset 0.5 ns into a write, and a cycle with we and re together
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/reset_write.stim.spice
vdd vdd 0 {vdd}

.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata reset_write_waves.txt all
.endc
.end
