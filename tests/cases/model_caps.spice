* Capacitors of a small extracted array, for the model bench's net reader
.subckt other rwl0 vss
C0 rwl0 vss 1p
.ends
.subckt faintleak_array rwl0 rbl15 rbl_rep vdd vss
X0 rbl15 rwl0 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
C0 rwl0 vss 10f
C1 rwl0 rbl15 2.5e-15
C2 net_1 rwl0
+ 500e-18
c3 rbl15 vdd 0.25f
C4 rbl_rep vss 4f
.ends
C9 rwl0 vss 1p
