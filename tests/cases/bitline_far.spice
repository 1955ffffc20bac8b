* A replica 20% above its data columns
.subckt tiny rbl0 rbl1 rbl_rep vss
C0 rbl0 vss 10f
C1 rbl1 vss 10f
C2 rbl_rep vss 12f
.ends
