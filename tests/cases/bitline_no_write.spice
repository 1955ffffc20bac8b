* Column 1 without a wblb net
.subckt tiny rbl0 rbl1 rbl_rep wbl0 wblb0 wbl1 vss
C0 rbl0 vss 10f
C1 rbl1 vss 10f
C2 rbl_rep vss 10f
C3 wbl0 vss 13f
C4 wblb0 vss 23f
C5 wbl1 vss 13f
.ends
