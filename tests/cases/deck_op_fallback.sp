* operating point fallback: a latch set by .ic beside a loop of two high-gain stages that Newton cannot solve in three iterations
vdd vdd 0 1.8
b1 0 x i = 1.8m / (1 + exp(-50 * (0.9 - v(y))))
r1 x 0 1k
c1 x 0 1p
b2 0 y i = 1.8m / (1 + exp(-50 * (0.9 - v(x))))
r2 y 0 1k
c2 y 0 1p
b3 u 0 v = 1.8 / (1 + exp(-50 * (0.9 - v(w))))
r3 u w 1k
c3 w 0 1p
.options itl1=3 gminsteps=2 srcsteps=2
.ic v(x)=0
.tran 10p 1n
.control
run
let x_start = v(x)[0]
echo "x_start = $&x_start"
.endc
.end
