step case: a default that the header overrides
.param cal_vdd=1.95 other=2
.param kept=3
.end
