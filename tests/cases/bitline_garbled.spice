* A capacitor whose value is not a number
.subckt tiny rbl0 rbl_rep vss
C0 rbl0 vss 10f
C1 rbl_rep vss ten
.ends
