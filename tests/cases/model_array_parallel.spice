* A small extracted array for the model bench's slice: one cell on rwl0 with
* capacitors in parallel, given in both orders of their nets, and two that
* meet on ground once the dropped cell's net is taken as ground
.subckt faintleak_array rwl0 rwl1 rbl0 vdd vss
X0 rbl0 rwl0 xr0c0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X1 rbl0 rwl1 xr1c0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
C0 rwl0 vss 10f
C1 rbl0 xr0c0_mid 1f
C2 xr0c0_mid rbl0 2f
C3 rbl0 xr0c0_mid 4e-15
C4 rwl1 vss 1f
C5 rbl0 vss 3f
C6 rbl0 xr1c0_mid 5f
C7 rbl0 xr1c0_mid 0.5f
.ends
