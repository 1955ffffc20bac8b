* read slice: the replica column and the slowest data column under mismatch on the real sae wire, earliest start of each, in delay steps

.param tstart=4n cb0=0 cb1=1 cb2=0 cb3=0 ibias_ua=10
* A code of 0 or more adds one read at that code, start placed after ren as in
* the core (make read_slice_code); -1 leaves it out
.param check_code=-1 start_after_ren=0
vdd vdd 0 {vdd}

* vref: bench source, 1 kOhm, and the macro's 1 pF of MIM
vvref vdd vref_src 0.25
rvref vref_src vref 1k
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1

* Precharge off at 1 ns, the replica latch cleared to 'fail' before the read, ren at 1.2 ns.
* Precharge stays off to the end.
vpre pre_src 0 pwl(0 0 0.95n 0 1.05n {vdd})
rpre pre_src pre_n 200
vclr clr_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 0.85n 0 0.95n {vdd})
rclr clr_src clr_n 1k
vren ren_src 0 pwl(0 0 1.15n 0 1.25n {vdd})
rren ren_src ren 200

* ren runs along 16 row drivers (wire estimate)
cren ren 0 20f

* Row 0 addressed, the write word line closed
rpa vdd pa 1k
rpb vdd pb 1k
rwen wen 0 1k
xrow pa pb wen ren wl rwl vdd 0 row_driver

* Row 0 read word line to the far end (wire estimate, as in the array)
r0 rwl c0 5
r1 c0 c1 5
r2 c1 c2 5
r3 c2 c3 5
r4 c3 c4 5
r5 c4 c5 5
r6 c5 c6 5
r7 c6 c7 5
r8 c7 c8 5
r9 c8 c9 5
r10 c9 c10 5
r11 c10 c11 5
r12 c11 c12 5
r13 c12 c13 5
r14 c13 c14 5
r15 c14 c15 5
r16 c15 c16 5
cw0 c0 0 1.25f
cw1 c1 0 1.25f
cw2 c2 0 1.25f
cw3 c3 0 1.25f
cw4 c4 0 1.25f
cw5 c5 0 1.25f
cw6 c6 0 1.25f
cw7 c7 0 1.25f
cw8 c8 0 1.25f
cw9 c9 0 1.25f
cw10 c10 0 1.25f
cw11 c11 0 1.25f
cw12 c12 0 1.25f
cw13 c13 0 1.25f
cw14 c14 0 1.25f
cw15 c15 0 1.25f
cw16 c16 0 1.25f

* Columns 0 to 14 of row 0 load the word line; their bitlines stay precharged
xr0c0 wl c0 0 0 vdd vdd 0 ppn10t
xr0c1 wl c1 0 0 vdd vdd 0 ppn10t
xr0c2 wl c2 0 0 vdd vdd 0 ppn10t
xr0c3 wl c3 0 0 vdd vdd 0 ppn10t
xr0c4 wl c4 0 0 vdd vdd 0 ppn10t
xr0c5 wl c5 0 0 vdd vdd 0 ppn10t
xr0c6 wl c6 0 0 vdd vdd 0 ppn10t
xr0c7 wl c7 0 0 vdd vdd 0 ppn10t
xr0c8 wl c8 0 0 vdd vdd 0 ppn10t
xr0c9 wl c9 0 0 vdd vdd 0 ppn10t
xr0c10 wl c10 0 0 vdd vdd 0 ppn10t
xr0c11 wl c11 0 0 vdd vdd 0 ppn10t
xr0c12 wl c12 0 0 vdd vdd 0 ppn10t
xr0c13 wl c13 0 0 vdd vdd 0 ppn10t
xr0c14 wl c14 0 0 vdd vdd 0 ppn10t

* Data column 15: the addressed cell holds '0' and discharges rbl, and its 15
* neighbours hold '0' as well, so each leaks through its off read device
xd0 wl c15 0 0 rbl vdd 0 ppn10t
xd1 0 0 0 0 rbl vdd 0 ppn10t
xd2 0 0 0 0 rbl vdd 0 ppn10t
xd3 0 0 0 0 rbl vdd 0 ppn10t
xd4 0 0 0 0 rbl vdd 0 ppn10t
xd5 0 0 0 0 rbl vdd 0 ppn10t
xd6 0 0 0 0 rbl vdd 0 ppn10t
xd7 0 0 0 0 rbl vdd 0 ppn10t
xd8 0 0 0 0 rbl vdd 0 ppn10t
xd9 0 0 0 0 rbl vdd 0 ppn10t
xd10 0 0 0 0 rbl vdd 0 ppn10t
xd11 0 0 0 0 rbl vdd 0 ppn10t
xd12 0 0 0 0 rbl vdd 0 ppn10t
xd13 0 0 0 0 rbl vdd 0 ppn10t
xd14 0 0 0 0 rbl vdd 0 ppn10t
xd15 0 0 0 0 rbl vdd 0 ppn10t

* Replica column at the far end, write bitlines tied as in the array
xp0 wl c16 0 vdd rbl_rep vdd 0 ppn10t_replica
xp1 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp2 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp3 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp4 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp5 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp6 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp7 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp8 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp9 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp10 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp11 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp12 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp13 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp14 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica
xp15 0 0 0 vdd rbl_rep vdd 0 ppn10t_replica

* Only q is set in each cell, as every node under .ic slows each iteration of
* the initial solution, and qb follows from its own inverters
.ic v(xd0.q)=0 v(xd1.q)=0 v(xd2.q)=0 v(xd3.q)=0 v(xd4.q)=0 v(xd5.q)=0 v(xd6.q)=0 v(xd7.q)=0
+ v(xd8.q)=0 v(xd9.q)=0 v(xd10.q)=0 v(xd11.q)=0 v(xd12.q)=0 v(xd13.q)=0 v(xd14.q)=0 v(xd15.q)=0
+ v(xr0c0.q)=0 v(xr0c1.q)=0 v(xr0c2.q)=0 v(xr0c3.q)=0 v(xr0c4.q)=0 v(xr0c5.q)=0 v(xr0c6.q)=0 v(xr0c7.q)=0
+ v(xr0c8.q)=0 v(xr0c9.q)=0 v(xr0c10.q)=0 v(xr0c11.q)=0 v(xr0c12.q)=0 v(xr0c13.q)=0 v(xr0c14.q)=0

* Hints for the initial solution, each true at the start of every run: with
* start low, every starved stage of the delay line high and sae low, and both
* latches' outputs at 'fail' (x low, q high). Without the line's hints plain
* Newton fails in many mismatch samples and the initial solution falls back to
* gmin stepping, at 6 to 17 times the iterations. The data latch's output has
* no clear, so its hint sets the state that a read must overturn. Left at
* 'pass', a probe near the edge could end at 'pass' without the output ever
* changing.
.nodeset v(xdl.stage0_mid)={vdd} v(xdl.stage1_mid)={vdd} v(xdl.stage2_mid)={vdd} v(xdl.stage3_mid)={vdd}
+ v(xdl.stage4_mid)={vdd} v(xdl.stage5_mid)={vdd} v(xdl.stage6_mid)={vdd} v(xdl.stage7_mid)={vdd}
+ v(xdl.stage8_mid)={vdd} v(xdl.stage9_mid)={vdd} v(xdl.stage10_mid)={vdd} v(xdl.stage11_mid)={vdd}
+ v(xdl.stage12_mid)={vdd} v(xdl.stage13_mid)={vdd} v(xdl.stage14_mid)={vdd} v(xdl.stage15_mid)={vdd}
+ v(sae)=0 v(xsd.x)=0 v(xsr.x)=0

* Read bitline wiring as extracted from the drawn array (make bitlines): the
* largest data column's 15.78 fF (columns 0 to 14, where column 15 has 15.50 fF)
* and the replica's 15.41 fF, between static tracks. The read drains come with
* the cells above.
crbl rbl 0 15.78f
crbl_rep rbl_rep 0 15.41f
xpd pre_n rbl vdd precharge
xpr pre_n rbl_rep vdd precharge

* Delay line at the bench's bias, its code from the registers' outputs
iibias vdd ibias {ibias_ua * 1u}
vstart start_src 0 pwl(0 0 {tstart - 50p} 0 {tstart + 50p} {vdd})
rstart start_src start 1k
vcode0 code0_src 0 {cb0 * vdd}
vcode1 code1_src 0 {cb1 * vdd}
vcode2 code2_src 0 {cb2 * vdd}
vcode3 code3_src 0 {cb3 * vdd}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
xdl start code0 code1 code2 code3 ibias sae vdd 0 delay_line

* The sae wire as in the core: the data and replica latches, the wire itself
* (estimate), and the sae inputs of the 15 other data latches as 4.3 fF each,
* the charge one latch draws on a rising sae at tt over the swing
csae sae 0 30f
csae_latches sae 0 64f
xsd sae rbl vref vdd dout vdd 0 sense_latch
xsr sae rbl_rep vref clr_n rep_q vdd 0 sense_latch
cdout dout 0 10f
crep rep_q 0 5f

* The code runs hold sae at ss_cold with 10 uA, where code 3 takes about 1.8 ns
* from start. Below 10 uA the codes are slower, so the runs are stretched to keep
* sae inside them.
.csparam stretch={ibias_ua < 9.99 ? 1.4 : 1}
.csparam vdd_level={vdd}
.csparam check_code={check_code}
.csparam start_after_ren={start_after_ren}

* Every run below changes its start time and code by alter, not by alterparam
* and reset, so the netlist is parsed once.
.options klu
.control
set saved = ( rbl rbl_rep ren sae dout rep_q vdd start xsd.rbl_s xsd.vref_s xsr.rbl_s xsr.vref_s
+ xsd.outa xsd.outb xsr.outa xsr.outb )
save $saved
set stretch = $&stretch
set vdd_level = $&vdd_level
set check_code = $&check_code
set start_after_ren = $&start_after_ren

* Every cell that .ic holds at '0'. An initial solution can lose a cell's state
* with no error, so each run that reads checks them all up to 0.4 ns, before
* any source moves.
set held = ( xd0.q xd1.q xd2.q xd3.q xd4.q xd5.q xd6.q xd7.q xd8.q xd9.q xd10.q xd11.q xd12.q xd13.q xd14.q xd15.q
+ xr0c0.q xr0c1.q xr0c2.q xr0c3.q xr0c4.q xr0c5.q xr0c6.q xr0c7.q xr0c8.q xr0c9.q xr0c10.q xr0c11.q xr0c12.q xr0c13.q xr0c14.q )
save $held

* Step between codes 1 and 2 and between 2 and 3, each from a start early in a
* short run with no read. Figures are kept in variables, as each run below
* starts a plot of its own.
* Each code run stops once sae is high, as nothing after it is measured. A stop
* leaves every point before it as in a whole run. 'delete all' clears the saves
* along with the stop, so the saves are given again after it.
let sae_high = 0.9 * $vdd_level
set sae_high = $&sae_high
alter @vstart[pwl] = [ 0 0 0.25n 0 0.35n $vdd_level ]
alter vcode0 dc = $vdd_level
alter vcode1 dc = 0
let run_end = 3e-9 * $stretch
stop when v(sae) > $sae_high
tran 20p $&run_end
delete all
save $saved $held
meas tran vdd_v find v(vdd) at=0.1n
let half = vdd_v / 2
set half = $&half
let tenth = vdd_v / 10
set tenth = $&tenth
meas tran delay1 trig v(start) val=$half rise=1 targ v(sae) val=$half rise=1
set delay1 = $&delay1
alter vcode0 dc = $vdd_level
alter vcode1 dc = $vdd_level
stop when v(sae) > $sae_high
tran 20p $&run_end
delete all
save $saved $held
meas tran delay3 trig v(start) val=$half rise=1 targ v(sae) val=$half rise=1
set delay3 = $&delay3

* Code 2 from here on: its delay, and where each latch's sampled bitline crosses
* its sampled vref with sae late. The sampled node lags the bitline by about
* 0.2 ns, so the bitline's own crossing would start the search too early.
alter @vstart[pwl] = [ 0 0 2.95n 0 3.05n $vdd_level ]
alter vcode0 dc = 0
alter vcode1 dc = $vdd_level
let run_end = 5.5e-9 * $stretch
stop when v(sae) > $sae_high
tran 20p $&run_end
delete all
save $saved $held
let held_q = 0 * v(vdd)
foreach node $held
  let held_q = held_q + v($node)
end
let held_max = -1
meas tran held_max max held_q from=0 to=0.4n
if (held_max eq -1) | (held_max gt $tenth)
  echo "read_slice: a held cell's q is not at 0 before the read"
  quit 1
end
meas tran delay2 trig v(start) val=$half rise=1 targ v(sae) val=$half rise=1
meas tran data_at when v(xsd.rbl_s)=v(xsd.vref_s) fall=1
meas tran replica_at when v(xsr.rbl_s)=v(xsr.vref_s) fall=1
set delay2 = $&delay2
let step = delay2 - $delay1
let step_up = $delay3 - delay2
if step_up lt step
  let step = step_up
end
if step le 0
  echo "read_slice: code 1, 2 and 3 do not slow down in turn, so there is no step to divide by"
  quit 1
end
set step = $&step
let early = data_at - delay2 - 0.15e-9
let late = data_at - delay2 + 0.15e-9
if replica_at lt data_at
  let early = replica_at - delay2 - 0.15e-9
end
if replica_at gt data_at
  let late = replica_at - delay2 + 0.15e-9
end
set low_end = $&early
set high_end = $&late

* Guess at each latch's earliest start. In 16 samples at the five corners it lay
* 8 to 67 ps after the sampled crossing, about 0.15 of a step on average.
let guess_data = data_at - delay2 + 0.15 * step
let guess_rep = replica_at - delay2 + 0.15 * step
set guess_data = $&guess_data
set guess_rep = $&guess_rep

* Earliest start at which each latch reads the discharge. Both latches sit on
* the one sae, so every run tests one start for both: each run halves the wider
* of the two brackets and narrows the other where it can.
* Each search closes to 8 ps, under 5% of the shortest step at any corner; the
* rounding adds about 3 ps rms to the difference, which raises its sigma by under 1%.
* The window's ends are run last, and only where a closed bracket still reaches
* one, since a latch that failed or passed inside the window already shows its
* decision at that end. Both latches must fail at the early end and pass at the
* late end, so a window in the wrong place still stops the run.

* Runs far from the guess are skipped. The search is replayed from the window
* after every run, with each start that was run taken from its run and every
* other start decided by the guess where it lies more than 20 ps from it, and a
* run is made at the first start that is neither. Once the brackets close, each
* end of a bracket inside the window must come from a run, so an end that was
* guessed is run next. With both ends of every bracket run, a latch whose
* decision changes once across the window gives exactly the brackets of the
* plain search, whatever the guess.
set pass_data = ( -1 )
set fail_data = ( -1 )
set pass_rep = ( -1 )
set fail_rep = ( -1 )
set guess_data_used = 1
set guess_rep_used = 1
set probe = 0
set repeated_runs = 0
set split_time = 0
set search_done = 0
while $probe < 24

  * Replay up to the next start that needs a run
  set low_data = $low_end
  set high_data = $high_end
  set low_rep = $low_end
  set high_rep = $high_end
  set need = 0
  set steps = 0
  while $steps < 24
    let width_data = $high_data - $low_data
    let width_rep = $high_rep - $low_rep
    if (width_data lt 8e-12) & (width_rep lt 8e-12)
      break
    end
    if width_data ge width_rep
      let mid = ($low_data + $high_data) / 2
    else
      let mid = ($low_rep + $high_rep) / 2
    end
    set t = $&mid
    set data_result = -1
    set rep_result = -1
    foreach known $pass_data
      if abs($known - $t) lt 1e-16
        set data_result = 1
      end
    end
    foreach known $fail_data
      if abs($known - $t) lt 1e-16
        set data_result = 0
      end
    end
    foreach known $pass_rep
      if abs($known - $t) lt 1e-16
        set rep_result = 1
      end
    end
    foreach known $fail_rep
      if abs($known - $t) lt 1e-16
        set rep_result = 0
      end
    end
    if ($data_result eq -1) | ($rep_result eq -1)
      set near = 0
      if ($t gt $low_data) & ($t lt $high_data)
        if ($guess_data_used eq 0) | (abs($t - $guess_data) le 20e-12)
          set near = 1
        end
      end
      if ($t gt $low_rep) & ($t lt $high_rep)
        if ($guess_rep_used eq 0) | (abs($t - $guess_rep) le 20e-12)
          set near = 1
        end
      end
      if $near eq 1
        set need = $t
        break
      end
      set data_result = 0
      if $t gt $guess_data
        set data_result = 1
      end
      set rep_result = 0
      if $t gt $guess_rep
        set rep_result = 1
      end
    end
    if ($t gt $low_data) & ($t lt $high_data)
      if $data_result eq 1
        set high_data = $t
      else
        set low_data = $t
      end
    end
    if ($t gt $low_rep) & ($t lt $high_rep)
      if $rep_result eq 1
        set high_rep = $t
      else
        set low_rep = $t
      end
    end
    let steps = $steps + 1
    set steps = $&steps
  end
  if $need eq 0
    let width_data = $high_data - $low_data
    let width_rep = $high_rep - $low_rep
    if width_data ge 8e-12
      echo "read_slice: the data latch's search did not close within its runs"
      quit 1
    end
    if width_rep ge 8e-12
      echo "read_slice: the replica latch's search did not close within its runs"
      quit 1
    end
  end

  * Every bracket end inside the window from a run
  if $need eq 0
    set known_starts = ( $pass_data $fail_data )
    foreach bound $low_data $high_data $low_rep $high_rep
      set bound_known = 0
      if ($bound eq $low_end) | ($bound eq $high_end)
        set bound_known = 1
      end
      foreach known $known_starts
        if abs($known - $bound) lt 1e-16
          set bound_known = 1
        end
      end
      if $bound_known eq 0
        if $need eq 0
          set need = $bound
        end
      end
    end
  end

  * Window ends, once the brackets are settled
  if $need eq 0
    foreach end_probe 1 2
      set end_touched = 0
      if $end_probe eq 1
        set end_at = $low_end
        set end_wanted = 0
        if ($low_data eq $low_end) | ($low_rep eq $low_end)
          set end_touched = 1
        end
      else
        set end_at = $high_end
        set end_wanted = 1
        if ($high_data eq $high_end) | ($high_rep eq $high_end)
          set end_touched = 1
        end
      end
      if ($end_touched eq 1) & ($need eq 0)
        set data_result = -1
        set rep_result = -1
        foreach known $pass_data
          if abs($known - $end_at) lt 1e-16
            set data_result = 1
          end
        end
        foreach known $fail_data
          if abs($known - $end_at) lt 1e-16
            set data_result = 0
          end
        end
        foreach known $pass_rep
          if abs($known - $end_at) lt 1e-16
            set rep_result = 1
          end
        end
        foreach known $fail_rep
          if abs($known - $end_at) lt 1e-16
            set rep_result = 0
          end
        end
        if ($data_result eq -1) | ($rep_result eq -1)
          set need = $end_at
        else
          if $data_result ne $end_wanted
            echo "read_slice: the data latch gives the wrong decision at an end of its search window"
            quit 1
          end
          if $rep_result ne $end_wanted
            echo "read_slice: the replica latch gives the wrong decision at an end of its search window"
            quit 1
          end
        end
      end
    end
  end
  if $need eq 0
    set search_done = 1
    break
  end

  * One run at the start that is needed. Once the runs have shown how long the
  * latches take to decide after sae (split_time, the longest yet), a run may
  * stop at twice that time if it is under 1 ns. Near its edge a latch takes up
  * to twice as long as far from it (0.33 to 0.9 ns in sf_cold sample 2), and at
  * ss_cold up to the whole 1.2 ns. The stopped run is used only where both
  * latches have decided: each StrongARM stage split by half the supply 50 ps
  * before the sample, and each output at the rail that its split gives.
  * Otherwise the run is repeated whole, as in the plain search.
  set t = $need
  let edge_from = $t - 50e-12
  let edge_to = $t + 50e-12
  alter @vstart[pwl] = [ 0 0 $&edge_from 0 $&edge_to $vdd_level ]
  let sae_at = $t + $delay2
  set sae_at = $&sae_at
  let last = $sae_at + 1.2e-9
  set last = $&last
  let sample = $last - 20e-12
  set sample = $&sample
  set whole = 1
  if $split_time gt 0
    let lead = 2 * $split_time
    if lead lt 1e-9
      set whole = 0
    end
  end
  if $whole eq 0
    let sample = $sae_at + lead
    set sample = $&sample
    let split_at = $sample - 50e-12
    set split_at = $&split_at
    let stop_at = $sample + 20e-12
    set stop_at = $&stop_at
    stop when time > $stop_at
    tran 20p $last
    delete all
    save $saved $held
    let settled = 0
    let data_decided = -1
    let rep_decided = -1
    let data_outa = -1
    let data_outb = -1
    let rep_outa = -1
    let rep_outb = -1
    meas tran data_decided find v(dout) at=$sample
    meas tran rep_decided find v(rep_q) at=$sample
    meas tran data_outa find v(xsd.outa) at=$split_at
    meas tran data_outb find v(xsd.outb) at=$split_at
    meas tran rep_outa find v(xsr.outa) at=$split_at
    meas tran rep_outb find v(xsr.outb) at=$split_at
    if (data_decided ne -1) & (rep_decided ne -1) & (data_outa ne -1) & (data_outb ne -1) & (rep_outa ne -1) & (rep_outb ne -1)
      let data_settled = (((data_outb - data_outa) gt $half) & (data_decided gt ($vdd_level - $tenth))) | (((data_outa - data_outb) gt $half) & (data_decided lt $tenth))
      let rep_settled = (((rep_outb - rep_outa) gt $half) & (rep_decided gt ($vdd_level - $tenth))) | (((rep_outa - rep_outb) gt $half) & (rep_decided lt $tenth))
      let settled = data_settled & rep_settled
    end
    if settled eq 0
      set whole = 1
      let sample = $last - 20e-12
      set sample = $&sample
      let repeated_runs = $repeated_runs + 1
      set repeated_runs = $&repeated_runs
    end
  end
  if $whole eq 1
    tran 20p $last
  end

  * Time to decide: the last point after sae where either StrongARM stage is
  * split by less than half the supply. It is taken from vectors, not by a
  * measure, as a latch that has not split by the end of the run is a case here
  * and not a fault. Such a run gives the time of its end, which rules out
  * stopping any later run.
  let apart = abs(v(xsd.outb) - v(xsd.outa))
  let rep_apart = abs(v(xsr.outb) - v(xsr.outa))
  let rep_closer = rep_apart lt apart
  let apart = apart + rep_closer * (rep_apart - apart)
  let undecided = (apart lt $half) * (time gt $sae_at)
  let slower = maximum(time * undecided) - $sae_at
  if slower gt $split_time
    set split_time = $&slower
  end

  let held_q = 0 * v(vdd)
  foreach node $held
    let held_q = held_q + v($node)
  end
  let held_max = -1
  meas tran held_max max held_q from=0 to=0.4n
  if (held_max eq -1) | (held_max gt $tenth)
    echo "read_slice: a held cell's q is not at 0 before the read"
    quit 1
  end

  * Each decision is set to -1 first, so a measure that finds nothing stops the run
  let data_decided = -1
  let rep_decided = -1
  meas tran data_decided find v(dout) at=$sample
  meas tran rep_decided find v(rep_q) at=$sample
  if (data_decided eq -1) | (rep_decided eq -1)
    echo "read_slice: no latch output at the end of a probe"
    quit 1
  end
  let data_pass = data_decided lt $half
  let rep_pass = rep_decided lt $half
  if data_pass
    set pass_data = ( $pass_data $t )
  else
    set fail_data = ( $fail_data $t )
  end
  if rep_pass
    set pass_rep = ( $pass_rep $t )
  else
    set fail_rep = ( $fail_rep $t )
  end

  * A latch that decides against its guess more than 20 ps from it has a poor
  * guess, and its search goes on without one. Otherwise each run would move
  * its bracket by one step of the search.
  if abs($t - $guess_data) gt 20e-12
    if data_pass ne ($t gt $guess_data)
      set guess_data_used = 0
    end
  end
  if abs($t - $guess_rep) gt 20e-12
    if rep_pass ne ($t gt $guess_rep)
      set guess_rep_used = 0
    end
  end
  let probe = $probe + 1
  set probe = $&probe
end
if $search_done eq 0
  echo "read_slice: the searches did not close within 24 runs"
  quit 1
end

* Positive where the data column needs a later sae than the replica
let data_ps = 1e12 * ($low_data + $high_data) / 2
let replica_ps = 1e12 * ($low_rep + $high_rep) / 2
let step_ps = 1e12 * $step
let difference_ps = data_ps - replica_ps
let difference_steps = difference_ps / step_ps
let runs = $probe
echo "runs = $&runs"
echo "repeated_runs = $repeated_runs"
echo "data_ps = $&data_ps"
echo "replica_ps = $&replica_ps"
echo "step_ps = $&step_ps"
echo "difference_ps = $&difference_ps"
echo "difference_steps = $&difference_steps"

* One read at a fixed code with start placed after ren as the timing control
* places it (start_after_ren in ns, from the model bench's t_clk_start less
* t_clk_ren at the same corner). The margin is the code's sae less the sae
* that each column needs, from its earliest start at code 2.
if $check_code ge 0
  let ren_at = -1
  meas tran ren_at when v(ren)=$half rise=1
  if ren_at eq -1
    echo "read_slice: no ren edge to place the fixed-code read after"
    quit 1
  end
  let t_check = ren_at + 1e-9 * $start_after_ren
  let edge_from = t_check - 50e-12
  let edge_to = t_check + 50e-12
  set t_check = $&t_check
  set data_ps = $&data_ps
  set replica_ps = $&replica_ps
  alter @vstart[pwl] = [ 0 0 $&edge_from 0 $&edge_to $vdd_level ]
  let code_left = $check_code
  let bit = 0
  while bit < 4
    let level = $vdd_level * (code_left - 2 * floor(code_left / 2))
    let code_left = floor(code_left / 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let last = $t_check + 4e-9 * $stretch
  set last = $&last
  tran 20p $last
  let held_q = 0 * v(vdd)
  foreach node $held
    let held_q = held_q + v($node)
  end
  let held_max = -1
  meas tran held_max max held_q from=0 to=0.4n
  if (held_max eq -1) | (held_max gt $tenth)
    echo "read_slice: a held cell's q is not at 0 before the fixed-code read"
    quit 1
  end
  let delay_check = -1
  meas tran delay_check trig v(start) val=$half rise=1 targ v(sae) val=$half rise=1
  if delay_check le 0
    echo "read_slice: sae does not rise after start at code $check_code"
    quit 1
  end
  let sample = $last - 20e-12
  set sample = $&sample
  let data_decided = -1
  let rep_decided = -1
  meas tran data_decided find v(dout) at=$sample
  meas tran rep_decided find v(rep_q) at=$sample
  if (data_decided eq -1) | (rep_decided eq -1)
    echo "read_slice: no latch output at the end of the fixed-code read"
    quit 1
  end
  let check_data_pass = data_decided lt $half
  let check_replica_pass = rep_decided lt $half
  let sae_check = $t_check + delay_check
  let check_data_margin_ps = 1e12 * (sae_check - $delay2) - $data_ps
  let check_replica_margin_ps = 1e12 * (sae_check - $delay2) - $replica_ps
  let check_delay_ps = 1e12 * delay_check
  echo "check_code = $check_code"
  echo "check_delay_ps = $&check_delay_ps"
  echo "check_data_pass = $&check_data_pass"
  echo "check_replica_pass = $&check_replica_pass"
  echo "check_data_margin_ps = $&check_data_margin_ps"
  echo "check_replica_margin_ps = $&check_replica_margin_ps"
end
.endc

.end
