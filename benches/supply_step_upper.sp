* faintleak-sram macro: calibrate and write words 8 to 15 at cal_vdd, move the supply to the corner's, read them
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/supply_step_upper.stim.spice

.param cal_vdd=1.95
vdd vdd 0 pwl(0 {cal_vdd} {ramp_from} {cal_vdd} {ramp_to} {vdd})

.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply_step_upper_waves.txt all
.endc
.end
