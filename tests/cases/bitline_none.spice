* No read bitline at all
.subckt tiny wl0 vss
C0 wl0 vss 10f
.ends
