data retention voltage of one ppn10t

.param bottom = 0.9

* The supply falls from vdd to the bottom level in 1 ms, stays there 2 ms and
* comes back in 1 ms, once with a 1 and once with a 0 written. Faster edges
* let the storage nodes keep their charge through a supply that can no longer
* hold them, which reads as a false pass at low levels.
vsupply supply 0 pwl(0 {vdd} 10u {vdd} 1.01m {bottom} 3.01m {bottom} 4.01m {vdd}
+ 4.2m {vdd} 5.2m {bottom} 7.2m {bottom} 8.2m {vdd})
vss vss 0 0
xcell wl rwl wbl wblb rbl supply vss ppn10t

* write 1 at 5 ns, write 0 at 4.1 ms
vwl wl_src 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 4.1m 0 4.1000001m {vdd} 4.102m {vdd} 4.1020001m 0)
rwl wl wl_src 1k
vwbl wbl_src 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
rwbl wbl wbl_src 1k
vwblb wblb_src 0 pwl(0 0 4.099m 0 4.0990001m {vdd} 4.103m {vdd} 4.1030001m 0)
rwblb wblb wblb_src 1k
rrwl rwl vss 1k
rrbl rbl supply 1k

.control
save v(supply) v(xcell.q) v(xcell.qb)
op
let top = v(supply)
set high = "$&top"
set low = 0

* Bisection on the bottom level
* A level passes when the 1 and the 0 both read back once vdd has returned.
* A matched cell that has lost its state at the bottom still returns the old
* data, because the small charge difference left over tips it on the way up,
* so the nodes must also be at least half the level apart at the end of each
* hold. The bounds live in shell variables, because every run starts a new plot.
* Each level is set to -1 before it is measured, so a measure that finds nothing
* stops the run.
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam bottom = $middle
  reset
  tran 1u 8.3m
  let half = v(supply)[0] / 2
  let one_written = -1
  let one_kept = -1
  let zero_written = -1
  let zero_kept = -1
  let one_bottom_q = -1
  let one_bottom_qb = -1
  let zero_bottom_q = -1
  let zero_bottom_qb = -1
  meas tran one_written find v(xcell.q) at=1u
  meas tran one_kept find v(xcell.q) at=4.09m
  meas tran zero_written find v(xcell.q) at=4.11m
  meas tran zero_kept find v(xcell.q) at=8.3m
  meas tran one_bottom_q find v(xcell.q) at=3m
  meas tran one_bottom_qb find v(xcell.qb) at=3m
  meas tran zero_bottom_q find v(xcell.q) at=7.19m
  meas tran zero_bottom_qb find v(xcell.qb) at=7.19m
  let missing = (one_written eq -1) + (one_kept eq -1) + (zero_written eq -1) + (zero_kept eq -1)
  let missing = missing + (one_bottom_q eq -1) + (one_bottom_qb eq -1) + (zero_bottom_q eq -1) + (zero_bottom_qb eq -1)
  if missing gt 0
    echo "retention: a level was not found in the run at $middle V"
    quit 1
  end
  let apart = $middle / 2
  let pass = (one_written gt half) * (one_kept gt half) * (zero_written lt half) * (zero_kept lt half)
  let pass = pass * ((one_bottom_q - one_bottom_qb) gt apart) * ((zero_bottom_qb - zero_bottom_q) gt apart)
  if pass
    set high = $middle
  else
    set low = $middle
  end
end

let drv_mv = 1000 * $high
print drv_mv
.endc
.end
