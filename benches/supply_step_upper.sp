* faintleak-sram macro: calibrate and write words 8 to 15 at cal_vdd, move the supply to the corner's, read them
.include benches/macro_rig.spice
.include benches/supply_step_upper.stim.spice

.param cal_vdd=1.95
vdd vdd 0 pwl(0 {cal_vdd} {ramp_from} {cal_vdd} {ramp_to} {vdd})

* KLU, a 500 ps step cap and a truncation tolerance of 2 for the XSPICE bridges
* (ngspice lowers it to 1) cut the CPU time by about 30% against the 200 ps cap at
* 1, and read access up to 38 ps slower and margins within 9 mV of it (see the
* note on the macro time step). A tolerance of 7 reads wrong.
.options klu xtrtol=2
.tran 500p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply_step_upper_waves.txt all
.endc
.end
