model deck case: a title line, two includes and a rig that names the root
.include netlist/faintleak_array.spice
.include tests/cases/model_rig.spice
.ic v(xarray.xr0c15.q)=0 v(xarray.xr12c3.qb)={vdd}
+ v(xcell.q)=0
vdd vdd 0 {vdd}
.end
