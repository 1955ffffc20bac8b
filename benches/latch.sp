sense latch on a precharged read bitline, sae from the delay line's output stage into 17 latches

.param cbl=19f
.param tstart0=1.6n trwl1=6.4n tlag=0.6n

Vdd vdd 0 {vdd}

* Reference: bench source, 1 kOhm, 1 pF of MIM and the vref wire
Vref vref_source 0 {vdd-0.25}
Rref vref_source vref 1k
Xcref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
Cvref vref 0 30f

* Read bitline: precharge, cbl and a read stack like the bit cell's, lower gate held on.
* cbl is the drawn array's extracted bitline wiring (15.78 fF, make bitlines) and
* the drains of the 15 unselected read stacks, about 3 fF.
Xprecharge pre_n rbl vdd precharge
Crbl rbl 0 {cbl}
Xread rbl rwl read_mid 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstack read_mid vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cycle 1 discharges rbl until sae, which samples it 50 mV below vref.
* Cycle 2 stops the discharge 50 mV above vref, then fires sae.
* tlag is the delay line's start to sae, measured in the first run.
Vpre pre_source 0 pwl(0 0 1n 0 1.1n {vdd} {tstart0+tlag+0.4n} {vdd} {tstart0+tlag+0.5n} 0
+ 5.5n 0 5.6n {vdd} {trwl1+tlag+0.4n} {vdd} {trwl1+tlag+0.5n} 0)
Rpre pre_source pre_n 1k
Vrwl rwl_source 0 pwl(0 0 1.2n 0 1.3n {vdd} {tstart0+tlag+0.1n} {vdd} {tstart0+tlag+0.2n} 0
+ 5.7n 0 5.8n {vdd} {trwl1} {vdd} {trwl1+0.1n} 0)
Rrwl rwl_source rwl 1k
Vstart start_source 0 pwl(0 0 {tstart0} 0 {tstart0+0.1n} {vdd} {tstart0+1n} {vdd} {tstart0+1.1n} 0
+ {trwl1+0.1n} 0 {trwl1+0.2n} {vdd} {trwl1+1.1n} {vdd} {trwl1+1.2n} 0)
Rstart start_source start 1k

* Delay line at code 0 and 10 uA drives sae
Ibias vdd ibias 10u
Rcode0 code0 0 1k
Rcode1 code1 0 1k
Rcode2 code2 0 1k
Rcode3 code3 0 1k
Xline start code0 code1 code2 code3 ibias sae vdd 0 delay_line
Csae sae 0 30f

* clr_n pulse sets q to 1 ahead of the '0' decision
Vclr clr_source 0 pwl(0 0 0.4n 0 0.5n {vdd})
Rclr clr_source clr_n 1k

Xdut sae rbl vref clr_n q vdd 0 sense_latch
Cq q 0 10f

* The other 16 latches on sae, each on its own precharged bitline
Xlatch1 sae rbl1 vref vdd q1 vdd 0 sense_latch
Xlatch2 sae rbl2 vref vdd q2 vdd 0 sense_latch
Xlatch3 sae rbl3 vref vdd q3 vdd 0 sense_latch
Xlatch4 sae rbl4 vref vdd q4 vdd 0 sense_latch
Xlatch5 sae rbl5 vref vdd q5 vdd 0 sense_latch
Xlatch6 sae rbl6 vref vdd q6 vdd 0 sense_latch
Xlatch7 sae rbl7 vref vdd q7 vdd 0 sense_latch
Xlatch8 sae rbl8 vref vdd q8 vdd 0 sense_latch
Xlatch9 sae rbl9 vref vdd q9 vdd 0 sense_latch
Xlatch10 sae rbl10 vref vdd q10 vdd 0 sense_latch
Xlatch11 sae rbl11 vref vdd q11 vdd 0 sense_latch
Xlatch12 sae rbl12 vref vdd q12 vdd 0 sense_latch
Xlatch13 sae rbl13 vref vdd q13 vdd 0 sense_latch
Xlatch14 sae rbl14 vref vdd q14 vdd 0 sense_latch
Xlatch15 sae rbl15 vref vdd q15 vdd 0 sense_latch
Xlatch16 sae rbl16 vref vdd q16 vdd 0 sense_latch
Xprecharge1 pre_n rbl1 vdd precharge
Xprecharge2 pre_n rbl2 vdd precharge
Xprecharge3 pre_n rbl3 vdd precharge
Xprecharge4 pre_n rbl4 vdd precharge
Xprecharge5 pre_n rbl5 vdd precharge
Xprecharge6 pre_n rbl6 vdd precharge
Xprecharge7 pre_n rbl7 vdd precharge
Xprecharge8 pre_n rbl8 vdd precharge
Xprecharge9 pre_n rbl9 vdd precharge
Xprecharge10 pre_n rbl10 vdd precharge
Xprecharge11 pre_n rbl11 vdd precharge
Xprecharge12 pre_n rbl12 vdd precharge
Xprecharge13 pre_n rbl13 vdd precharge
Xprecharge14 pre_n rbl14 vdd precharge
Xprecharge15 pre_n rbl15 vdd precharge
Xprecharge16 pre_n rbl16 vdd precharge
Crbl1 rbl1 0 {cbl}
Crbl2 rbl2 0 {cbl}
Crbl3 rbl3 0 {cbl}
Crbl4 rbl4 0 {cbl}
Crbl5 rbl5 0 {cbl}
Crbl6 rbl6 0 {cbl}
Crbl7 rbl7 0 {cbl}
Crbl8 rbl8 0 {cbl}
Crbl9 rbl9 0 {cbl}
Crbl10 rbl10 0 {cbl}
Crbl11 rbl11 0 {cbl}
Crbl12 rbl12 0 {cbl}
Crbl13 rbl13 0 {cbl}
Crbl14 rbl14 0 {cbl}
Crbl15 rbl15 0 {cbl}
Crbl16 rbl16 0 {cbl}
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f
Cq8 q8 0 10f
Cq9 q9 0 10f
Cq10 q10 0 10f
Cq11 q11 0 10f
Cq12 q12 0 10f
Cq13 q13 0 10f
Cq14 q14 0 10f
Cq15 q15 0 10f
Cq16 q16 0 10f

.options klu

.control
save rbl vref sae q vdd start xdut.rbl_s xdut.vref_s xdut.sae_d
set tstop = 10n

* Discharge rate, and sae against start, with the edges where the deck puts them.
* The run ends once the deck's second read has stopped discharging rbl, because
* nothing later is measured.
tran 10p 6.6n
meas tran vdd_v find v(vdd) at=0.1n
let half = vdd_v / 2
let tenth = vdd_v / 10
let below = vdd_v - 0.3
let above = vdd_v - 0.2
let upper = vdd_v - 0.15
set half = $&half
set tenth = $&tenth
meas tran tx0 when v(rbl)=$&below fall=1
meas tran tx1 when v(rbl)=$&above fall=1 td=5.5n
meas tran tu1 when v(rbl)=$&upper fall=1 td=5.5n
meas tran tstart_edge when v(start)=$half rise=1
meas tran tsae_edge when v(sae)=$half rise=1
let slope = 0.05 / (tx1 - tu1)
let lag = tsae_edge - tstart_edge
let t0 = tx0 - lag
let t1 = tx1
set slope = $&slope
set lag = $&lag
set t0 = $&t0
set t1 = $&t1
alterparam tlag = $lag

* Cycle 1: the sampled difference at the tail's start is -50 mV.
* Cycle 2: rbl floats 50 mV above vref as sae starts to rise.
* The first step uses the bitline's slope, later ones the secant of the runs.
* Placement stops once both sides are within 0.5 mV. Each measure of a run is
* set to -1 first and the run stops if it is still -1, because one that finds
* no edge leaves no value and the tests on it are then skipped.
set slope0 = $slope
set slope1 = $slope
set t0_last = 0
set t1_last = 0
set placed = 0
repeat 6
  if $placed eq 0
    alterparam tstart0 = $t0
    alterparam trwl1 = $t1
    reset
    tran 10p $tstop
    let sampled = v(xdut.rbl_s) - v(xdut.vref_s)
    let input = v(rbl) - v(vref)
    let in0 = -1
    let in1 = -1
    meas tran in0 find sampled when v(xdut.sae_d)=$tenth rise=1
    meas tran in1 find input when v(sae)=$tenth rise=2
    if (in0 eq -1) | (in1 eq -1)
      echo "latch: no sae edge in a placement run"
      quit 1
    end
    if $t0_last ne 0
      let step0 = $t0 - $t0_last
      let step1 = $t1 - $t1_last
      if abs(step0) gt 1p
        let slope0 = ($in0_last - in0) / step0
        set slope0 = $&slope0
      end
      if abs(step1) gt 1p
        let slope1 = ($in1_last - in1) / step1
        set slope1 = $&slope1
      end
    end
    set t0_last = $t0
    set t1_last = $t1
    set in0_last = $&in0
    set in1_last = $&in1
    let t0 = $t0 + (in0 + 0.05) / $slope0
    let t1 = $t1 + (in1 - 0.05) / $slope1
    set t0 = $&t0
    set t1 = $&t1
    let placed = (abs(in0 + 0.05) lt 0.5m) * (abs(in1 - 0.05) lt 0.5m)
    set placed = $&placed
  end
end

* Decisions, resolution and switch state
meas tran ts0 when v(sae)=$half rise=1
meas tran ts1 when v(sae)=$half rise=2
meas tran qclr find v(q) at=0.9n
meas tran q0 find v(q) when v(sae)=$half rise=2
meas tran q1 find v(q) at=9.9n
meas tran tq0 when v(q)=$half fall=1
meas tran tq1 when v(q)=$half rise=1
meas tran in1_sampled find sampled when v(xdut.sae_d)=$tenth rise=2
let clr_ok = qclr gt $half
let q0_ok = q0 lt $half
let q1_ok = q1 gt $half
let resolve0_ps = (tq0 - ts0) * 1e12
let resolve1_ps = (tq1 - ts1) * 1e12
let resolve_ps = (resolve0_ps gt resolve1_ps) * resolve0_ps + (resolve0_ps le resolve1_ps) * resolve1_ps

* sae above both inputs by this much when the tail starts, so the switches are off
let over_vref = v(sae) - v(vref)
let over_rbl = v(sae) - v(rbl)
meas tran gate0 find over_vref when v(xdut.sae_d)=$tenth rise=1
meas tran gate1 find over_rbl when v(xdut.sae_d)=$tenth rise=2
let switch_off_mv = ((gate0 lt gate1) * gate0 + (gate0 ge gate1) * gate1) * 1000

* vref dip while each decision is made
let pre0 = ts0 - 60p
let end0 = ts0 + 500p
let pre1 = ts1 - 60p
let end1 = ts1 + 500p
meas tran vpre0 find v(vref) at=$&pre0
meas tran vmin0 min v(vref) from=$&pre0 to=$&end0
meas tran vpre1 find v(vref) at=$&pre1
meas tran vmin1 min v(vref) from=$&pre1 to=$&end1
let kick0 = vpre0 - vmin0
let kick1 = vpre1 - vmin1
let kick_mv = ((kick0 gt kick1) * kick0 + (kick0 le kick1) * kick1) * 1000
let in0_mv = in0 * 1000
let in1_mv = in1 * 1000
let in1_sampled_mv = in1_sampled * 1000
let sae_lag_ps = $lag * 1e12

print resolve_ps resolve0_ps resolve1_ps q0_ok q1_ok clr_ok switch_off_mv kick_mv in0_mv in1_mv in1_sampled_mv sae_lag_ps

* Offset: the level of the floating rbl against vref at which cycle 2 turns from '1'
* to '0', by bisection on the end of the discharge. The last runs bound the level
* from both sides. A first run 100 mV lower must decide '0'.
* The decision falls with a later end of the discharge, so one run decides every
* bisection step on its own side. After the lower run, two runs bound the cell of
* 1/32 of the bracket that holds the threshold seen so far (4.5 mV), and the
* bisection runs only the steps that no run has decided yet. It ends on the same
* times and levels as a full bisection, and a wrong guess costs one run at most.
* These runs end 1 ns after sae has fallen again and read q just before, since
* q only has to hold the decision. The placement run above still reads q at 9.9 ns.
set t_high = $t1_last
set level_high = $in1_last
let t_low = $t1_last + 0.1 / $slope1
set t_low = $&t_low
set known_high = $t_high
set known_level_high = $level_high
set known_low = 0
set known_level_low = 0
set guess_high = 0
set guess_low = 0
set steps = 0
set low_ok = 0
repeat 12

  * Next run: the lower run, an open end of the guessed cell, or an open step
  set t1 = 0
  if $known_low eq 0
    set t1 = $t_low
  else
    if ($guess_high gt $known_high) & ($guess_high lt $known_low)
      set t1 = $guess_high
    else
      if ($guess_low gt $known_high) & ($guess_low lt $known_low)
        set t1 = $guess_low
      end
    end
  end
  if $t1 eq 0
    while ($steps lt 8) & ($t1 eq 0)
      let t_mid = ($t_high + $t_low) / 2
      set t_mid = $&t_mid
      if $t_mid le $known_high
        set t_high = $t_mid
        let steps = $steps + 1
        set steps = $&steps
      else
        if $t_mid ge $known_low
          set t_low = $t_mid
          let steps = $steps + 1
          set steps = $&steps
        else
          set t1 = $t_mid
        end
      end
    end
  end

  * Run
  if $t1 ne 0
    alterparam trwl1 = $t1
    let t_search = $t1 + $lag + 2.2n
    let t_hold = t_search - 0.1n
    set t_search = $&t_search
    set t_hold = $&t_hold
    reset
    tran 10p $t_search
    let input = v(rbl) - v(vref)
    let level = -1
    let q1 = -1
    meas tran level find input when v(sae)=$tenth rise=2
    meas tran q1 find v(q) at=$t_hold
    if (level eq -1) | (q1 eq -1)
      echo "latch: no second sae edge or no output in an offset run"
      quit 1
    end

    * The lower run closes the bracket whatever it decides, as low_ok reports
    if $known_low eq 0
      let low_ok = q1 lt $half
      set low_ok = $&low_ok
      set known_low = $t1
      set known_level_low = $&level
      if $low_ok eq 1
        let t_guess = $t_high + ($level_high - 4.5e-3) / ($level_high - $known_level_low) * ($t_low - $t_high)
        set guess_high = $t_high
        set guess_low = $t_low
        repeat 5
          let t_mid = ($guess_high + $guess_low) / 2
          set t_mid = $&t_mid
          if t_guess lt $t_mid
            set guess_low = $t_mid
          else
            set guess_high = $t_mid
          end
        end
      end
    else
      if q1 gt $half
        set known_high = $t1
        set known_level_high = $&level
      else
        set known_low = $t1
        set known_level_low = $&level
      end
    end
  end
end

* The bracket's ends must be runs
if ($steps ne 8) | ($known_high ne $t_high) | ($known_low ne $t_low)
  echo "latch: the offset search did not close on two runs"
  quit 1
end
let low_ok = $low_ok
let offset_mv = ($known_level_low + $known_level_high) / 2 * 1000
let bracket_mv = ($known_level_high - $known_level_low) * 1000
print offset_mv bracket_mv low_ok
.endc

.end
