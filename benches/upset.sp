* faintleak-sram macro: power-up with the read latch set and rep_q at 0, rst_n released 20 ps before a clock edge, then a clean reset
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/upset.stim.spice
.options bypass=0
vdd vdd 0 {vdd}

* Power-up state: read latch set (precharge off), replica latch reporting a pass
.ic v(xcore.xtc.read_q)={vdd} v(xcore.xtc.read_qb)=0 v(xcore.xslr.x)={vdd} v(xcore.xslr.y)=0
.save xcore.xtc.read_q xcore.xtc.read_qb rep_q

* The power-up state is the case here, so the run stops unless the initial
* solution holds it. rst_n is low from the start and clears the read latch at
* once, so the state is checked at the first time point.
.tran 1n {tstop}
.control
run
* wrong stays 1 where a node is missing, as a let that fails leaves it unchanged
let wrong = 1
let vdd_start = v(vdd)[0]
let wrong = (v(xcore.xtc.read_q)[0] lt 0.9 * vdd_start) + (v(xcore.xtc.read_qb)[0] gt 0.1 * vdd_start)
let wrong = wrong + (v(rep_q)[0] gt 0.1 * vdd_start)
if wrong gt 0
  echo "upset: the initial solution does not hold the read latch set and rep_q at 0"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata upset_waves.txt all
.endc
.end
