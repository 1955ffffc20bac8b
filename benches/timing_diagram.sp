* faintleak-sram model sequence with the enables and word lines kept, for the datasheet's timing diagram
.include netlist/faintleak_array.spice
.include netlist/faintleak_core.spice
.include benches/macro_rig.spice
.include benches/model.stim.spice
vdd vdd 0 {vdd}

* The rig saves what the macro measurements read; the diagram also shows the pins' enables
.save we re a0 a3

.tran 500p {tstop}
.control
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata timing_diagram_waves.txt all

* Release of rst_n to the rise of cal_done
let half = v(vdd)[0] / 2
meas tran release when v(rst_n)=$&half rise=1
meas tran done when v(cal_done)=$&half rise=1
let cal_cycles = (done - release) / 20e-9
echo "cal_cycles = $&cal_cycles"
.endc
.end
