* faintleak-sram macro: calibration, checkerboard on all words, each read before its inverse is written, inverse read back
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/macro.stim.spice
vdd vdd 0 {vdd}

* Window of the 30 alternating reads and writes, for the supply power. It is
* measured in the control section, because a .meas card makes ngspice -b run
* the transient a second time, and d_cosim cannot start Icarus twice.
.csparam power_start={power_from}
.csparam power_end={power_to}

.tran 1n {tstop}
.control
run
set power_start = $&power_start
set power_end = $&power_end
meas tran supply_a avg i(vdd) from=$power_start to=$power_end
let power_mw = -1e3 * supply_a * v(vdd)[0]
print power_mw
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata macro_waves.txt all
.endc
.end
