* faintleak-sram macro: power-up with the read latch set and rep_q at 0, rst_n released 20 ps before a clock edge, then a clean reset
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/upset.stim.spice
.options bypass=0
vdd vdd 0 {vdd}

* Power-up state: read latch set (precharge off), replica latch reporting a pass
.ic v(xcore.xtc.read_q)={vdd} v(xcore.xtc.read_qb)=0 v(xcore.xslr.x)={vdd} v(xcore.xslr.y)=0

.tran 1n {tstop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata upset_waves.txt all
.endc
.end
