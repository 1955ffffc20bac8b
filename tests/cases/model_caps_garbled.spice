* A capacitor whose value is not a number
.subckt faintleak_array rwl0 vss
C0 rwl0 vss tenf
.ends
