sense latch threshold under mismatch, inputs from sources and sae with the output stage's edge

.param level=0

Vdd vdd 0 {vdd}

* Reference: bench source, 1 kOhm, 1 pF of MIM and the vref wire
Vref vref_source 0 {vdd-0.25}
Rref vref_source vref 1k
Xcref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
Cvref vref 0 30f

* Read bitline held by a source: 100 mV below vref for the first decision, then at the level tried.
* 19 fF is the extracted wiring of 15.78 fF (make bitlines) and about 3 fF of read drains.
Vrbl rbl_source 0 pwl(0 {vdd-0.35} 2.4n {vdd-0.35} 2.5n {vdd-0.25+level})
Rrbl rbl_source rbl 1k
Crbl rbl 0 19f

* sae rises in about 0.1 ns (10% to 90%) at tt, as from the delay line into 17 latches and the wire.
* Cycle 1 decides '0', cycle 2 decides at the level tried.
Vsae sae_source 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd})
Rsae sae_source sae 100
Csae sae 0 130f

* clr_n pulse sets q to 1 ahead of the first decision
Vclr clr_source 0 pwl(0 0 0.4n 0 0.5n {vdd})
Rclr clr_source clr_n 1k

Xdut sae rbl vref clr_n q vdd 0 sense_latch
Cq q 0 10f

.control
save rbl vref sae q vdd
set tstop = 5n

* Bisection on the level of rbl against vref, kept as reached at the second sae
* edge. Each measure is set to -1 first and the run stops if it is still -1,
* because one that finds no edge leaves no value and the test on it is skipped.
tran 10p $tstop
meas tran vdd_v find v(vdd) at=0.1n
let half = vdd_v / 2
let tenth = vdd_v / 10
set half = $&half
set tenth = $&tenth
set low = -0.1
set high = 0.1
set level_low = -0.1
set level_high = 0.1
repeat 9
  let aim = ($low + $high) / 2
  set aim = $&aim
  alterparam level = $aim
  reset
  tran 10p $tstop
  let input = v(rbl) - v(vref)
  let reached = -1
  let q2 = -1
  meas tran reached find input when v(sae)=$tenth rise=2
  meas tran q2 find v(q) at=4.9n
  if (reached eq -1) | (q2 eq -1)
    echo "latch_mismatch: no second sae edge or no output in a run"
    quit 1
  end
  if q2 gt $half
    set high = $aim
    set level_high = $&reached
  else
    set low = $aim
    set level_low = $&reached
  end
end
let offset_mv = ($level_low + $level_high) / 2 * 1000
print offset_mv
.endc

.end
