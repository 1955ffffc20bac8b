* stopped transient: a stop condition with no resume leaves the run short of its end
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 100n
.control
stop when time > 10n
run
print length(time)
.endc
.end
