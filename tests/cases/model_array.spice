* A small extracted array for the model bench's slice: two cells on rwl0, one
* of them on rbl1, a third cell on rwl1 only, and a strap device on the rails
.subckt other rwl0 vss
X0 rwl0 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt faintleak_array rwl0 rwl1 rbl0 rbl1 vdd vss
X0 rbl0 rwl0 xr0c0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X1 xr0c0_mid xr0c0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X2 xr0c0_qb net_7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 rbl1 rwl0 xr0c1_mid vss
+ sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X4 xr0c1_mid xr0c1_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X5 rbl0 rwl1 xr1c0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X6 xr1c0_mid xr1c0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
X7 vdd vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 rwl0 vss 10f
C1 rbl1 xr1c0_qb 2f
C2 xr0c0_qb net_7 1f
C3 xr1c0_mid xr1c0_qb 3f
C4 rbl0 rbl1 0.5f
C5 xr1c0_mid vss 1f
.ends
