* Two data columns and the replica, values in three notations. wbl rises from
* column 0 to column 1 and wblb falls.
.subckt tiny wl0 rbl0 rbl1 rbl_rep vdd vss
X0 rbl0 wl0 mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
C0 rbl0 vss 10f
C1 rbl0 wbl0 2e-15
C2 wblb0 rbl0 3.0e-15
C3 rbl1 vss 0.012p
C4 rbl1 wbl1
+ 3f
C5 rbl_rep vss 1.56e-14
C6 rbl0 rbl1 1f
C7 wl0 vss 4f
C8 wblb1 vss 1f
.ends
