* A capacitor whose value is not a number
.subckt faintleak_array rwl0 vss
X0 rwl0 rwl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 rwl0 vss tenf
.ends
