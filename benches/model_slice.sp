model slice: earliest sae after ren at which the replica and a data column read their discharge, and the latch outputs

vdd vdd 0 {vdd}
vss vss 0 0

* vref: bench source through 1 kOhm, the wire and the 1 pF of MIM, as in the core
vvref vdd vref_src 0.25
rvref vref_src vref 1k
cvref vref vss 30f
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1

* The replica latch cleared to 'fail' for 0.5 ns as the timing control does,
* precharge off at 0.5 ns, then rpulse at 0.6 ns. The decoder replica drives
* ren into the 16 row drivers, so the ren edge is the core's.
vclr clr_src 0 pwl(0 {vdd} 0.05n {vdd} 0.15n 0 0.6n 0 0.7n {vdd})
rclr clr_src clr_rep_n 1k
vpre pre_src 0 pwl(0 0 0.45n 0 0.55n {vdd})
rpre pre_src pre_n 200
vrpulse rpulse_src 0 pwl(0 0 0.55n 0 0.65n {vdd})
rrpulse rpulse_src rpulse 1k
xdr rpulse vss ren wen vdd vss decoder_replica
cren ren vss 20f
cwen wen vss 20f

* Row 0 addressed. The 16 row drivers load ren as in the core; their write word
* lines are left open, as the array's are held high below.
rpa0 vdd pa0 1k
rpa1 vss pa1 1k
rpa2 vss pa2 1k
rpa3 vss pa3 1k
rpb0 vdd pb0 1k
rpb1 vss pb1 1k
rpb2 vss pb2 1k
rpb3 vss pb3 1k
xrow0 pa0 pb0 wen ren wl0 rwl0 vdd vss row_driver
xrow1 pa1 pb0 wen ren wl1 rwl1 vdd vss row_driver
xrow2 pa2 pb0 wen ren wl2 rwl2 vdd vss row_driver
xrow3 pa3 pb0 wen ren wl3 rwl3 vdd vss row_driver
xrow4 pa0 pb1 wen ren wl4 rwl4 vdd vss row_driver
xrow5 pa1 pb1 wen ren wl5 rwl5 vdd vss row_driver
xrow6 pa2 pb1 wen ren wl6 rwl6 vdd vss row_driver
xrow7 pa3 pb1 wen ren wl7 rwl7 vdd vss row_driver
xrow8 pa0 pb2 wen ren wl8 rwl8 vdd vss row_driver
xrow9 pa1 pb2 wen ren wl9 rwl9 vdd vss row_driver
xrow10 pa2 pb2 wen ren wl10 rwl10 vdd vss row_driver
xrow11 pa3 pb2 wen ren wl11 rwl11 vdd vss row_driver
xrow12 pa0 pb3 wen ren wl12 rwl12 vdd vss row_driver
xrow13 pa1 pb3 wen ren wl13 rwl13 vdd vss row_driver
xrow14 pa2 pb3 wen ren wl14 rwl14 vdd vss row_driver
xrow15 pa3 pb3 wen ren wl15 rwl15 vdd vss row_driver

* The drawn array's extraction, cut down by the model bench to the cells on
* rwl0, rbl15 and rbl_rep (faintleak_array_slice): row 0, data column 15 and
* the replica column, with the wiring of every line. Every cell holds its data
* through its write port (wl high, the data on wbl and its inverse on wblb),
* because each node under .ic slows the initial solution of every run (about
* twice as slow at -40 C with 33 nodes). Row 0 holds '0' but in column 14, so
* all but one of its bitlines discharge with the replica's, the slowest case
* for rwl0, and column 14's latch output rises. Bitlines 0 to 13 carry no
* latch. The other cells of column 15 hold '0', so each leaks through its off
* read device.
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep
+ vdd vss faintleak_array_slice
xpc0 pre_n rbl0 vdd precharge
xpc1 pre_n rbl1 vdd precharge
xpc2 pre_n rbl2 vdd precharge
xpc3 pre_n rbl3 vdd precharge
xpc4 pre_n rbl4 vdd precharge
xpc5 pre_n rbl5 vdd precharge
xpc6 pre_n rbl6 vdd precharge
xpc7 pre_n rbl7 vdd precharge
xpc8 pre_n rbl8 vdd precharge
xpc9 pre_n rbl9 vdd precharge
xpc10 pre_n rbl10 vdd precharge
xpc11 pre_n rbl11 vdd precharge
xpc12 pre_n rbl12 vdd precharge
xpc13 pre_n rbl13 vdd precharge
xpc14 pre_n rbl14 vdd precharge
xpc15 pre_n rbl15 vdd precharge
xpcr pre_n rbl_rep vdd precharge

* The data latch starts at '1' and the '1' column's at '0', so both outputs move.
* The replica's starts at 'fail', as its clear leaves it: where the initial
* solution settles it at 'pass', the bench's clear pulse is too short at ss_cold
* to turn the weak holding pair over, and rep_q then never falls.
.ic v(xsl15.x)=0 v(xsl14.x)={vdd} v(xslr.x)=0

* Hints for the initial solution, true at the start of every run since start
* is low then: every starved stage of the delay line high and sae low. Without
* them every run at -40 C falls back to gmin stepping, which took half of the
* deck's time at sf_cold.
.nodeset v(xdl.stage0_mid)={vdd} v(xdl.stage1_mid)={vdd} v(xdl.stage2_mid)={vdd} v(xdl.stage3_mid)={vdd}
+ v(xdl.stage4_mid)={vdd} v(xdl.stage5_mid)={vdd} v(xdl.stage6_mid)={vdd} v(xdl.stage7_mid)={vdd}
+ v(xdl.stage8_mid)={vdd} v(xdl.stage9_mid)={vdd} v(xdl.stage10_mid)={vdd} v(xdl.stage11_mid)={vdd}
+ v(xdl.stage12_mid)={vdd} v(xdl.stage13_mid)={vdd} v(xdl.stage14_mid)={vdd} v(xdl.stage15_mid)={vdd}
+ v(sae)=0

* Delay line at code 0, started by a source at the time under test
iibias vdd ibias 10u
vstart start_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
rstart start_src start 1k
xdl start vss vss vss vss ibias sae vdd vss delay_line

* sae as in the core: the two latches read here and the '1' column's, the wire,
* and the other 14 latches and the timing control's input as the charge they
* draw on a rising sae at tt, 4.3 fF a latch and 7.1 fF
xsl14 sae rbl14 vref vdd dout14 vdd vss sense_latch
xsl15 sae rbl15 vref vdd dout15 vdd vss sense_latch
xslr sae rbl_rep vref clr_rep_n rep_q vdd vss sense_latch
csae sae vss 30f
csae_loads sae vss 67f
cdout14 dout14 vss 10f
cdout15 dout15 vss 10f
crep_q rep_q vss 5f

* Every run checks its start state below, as an initial solution reached by
* gmin stepping can settle falsely with no error. Device bypass made that happen
* at ff, -40 C and 1.6 V, so it stays off here.
.options trtol=1 klu
.csparam vdd_level={vdd}

* Every run below moves start by alter, so the netlist is parsed once. Times are
* windows, sae 50% less ren 50%; start is placed from the line's own delay.
.control
save ren rwl0 vref sae start dout14 dout15 rep_q vdd xsl15.rbl_s xsl15.vref_s xslr.rbl_s xslr.vref_s
set vdd_level = $&vdd_level

* A late sae: ren, the line's delay, and where each latch's sampled bitline
* crosses its sampled vref, which starts each search. The crossings come by
* 2.3 ns at the slowest point of the model bench (ss, 125 C, 1.6 V), and
* must come before start.
alter @vstart[pwl] = [ 0 0 2.95n 0 3.05n $vdd_level ]
tran 5p 5n 0 20p
meas tran vdd_v find v(vdd) at=0.1n
let half = vdd_v / 2
set half = $&half
set vdd_volts = $&vdd_v

* The start state, checked before the clear pulse begins at 50 ps, as an
* initial solution can lose a latch's .ic state or settle falsely with no
* error: dout15 at '1', dout14 at '0', rep_q at 'fail', ren and rwl0 low and
* vref 0.25 V under vdd. The probes and the last run check it again.
let dout15_start = -1
let dout14_start = -1
let rep_q_start = -1
meas tran dout15_start find v(dout15) at=40p
meas tran dout14_start find v(dout14) at=40p
meas tran rep_q_start find v(rep_q) at=40p
meas tran ren_start find v(ren) at=40p
meas tran rwl0_start find v(rwl0) at=40p
meas tran vref_start find v(vref) at=40p
let wrong = (dout15_start lt 0.9 * vdd_v) + (dout14_start eq -1) + (dout14_start gt 0.1 * vdd_v) + (rep_q_start lt 0.9 * vdd_v)
let wrong = wrong + (ren_start gt 0.1 * vdd_v) + (rwl0_start gt 0.1 * vdd_v) + (abs(vref_start - vdd_v + 0.25) gt 0.01)
if wrong gt 0
  echo "model_slice: the late-sae run does not start from the reset state"
  quit 1
end

meas tran ren_at when v(ren)=$half rise=1
meas tran start_at when v(start)=$half rise=1
meas tran sae_at when v(sae)=$half rise=1
meas tran data_cross when v(xsl15.rbl_s)=v(xsl15.vref_s) fall=1
meas tran replica_cross when v(xslr.rbl_s)=v(xslr.vref_s) fall=1
if (data_cross ge start_at) | (replica_cross ge start_at)
  echo "model_slice: a sampled bitline crosses vref after start in the late-sae run"
  quit 1
end
set ren_at = $&ren_at
let line_delay = sae_at - start_at
set line_delay = $&line_delay
let early = data_cross - ren_at
let late = data_cross - ren_at + 0.1e-9
if replica_cross lt data_cross
  let early = replica_cross - ren_at
end
if replica_cross gt data_cross
  let late = replica_cross - ren_at + 0.1e-9
end
set low = $&early
set high = $&late

* Earliest window at which each latch reads the discharge. Both latches sit on
* the one sae, so every run tests one window for both. The search starts from
* the sampled crossing, which the pass lies about 35 ps (tt) to 60 ps (ss_cold)
* after. The low end is moved down by 0.1 ns while either latch still passes
* there, then the high end up while either fails, and each run after them
* halves the wider bracket and narrows the other where it can, to 8 ps.
* phase 0: low end, 1: high end, 2: halving
set phase = 0
set moves = 0
set probe = 0
while $probe < 24
  if $phase eq 0
    set w = $low
  end
  if $phase eq 1
    set w = $high
  end
  if $phase eq 2
    let width_data = $high_data - $low_data
    let width_rep = $high_rep - $low_rep
    if width_data lt 8e-12
      if width_rep lt 8e-12
        break
      end
    end
    if width_data ge width_rep
      let mid = ($low_data + $high_data) / 2
    else
      let mid = ($low_rep + $high_rep) / 2
    end
    set w = $&mid
  end
  let edge = $ren_at + $w - $line_delay
  let edge_from = edge - 50e-12
  let edge_to = edge + 50e-12
  alter @vstart[pwl] = [ 0 0 $&edge_from 0 $&edge_to $vdd_level ]
  let last = $ren_at + $w + 1e-9
  set last = $&last
  tran 5p $last 0 20p
  meas tran dout15_start find v(dout15) at=40p
  meas tran rep_q_start find v(rep_q) at=40p
  meas tran ren_start find v(ren) at=40p
  meas tran rwl0_start find v(rwl0) at=40p
  meas tran vref_start find v(vref) at=40p
  let wrong = (dout15_start lt 0.9 * $vdd_volts) + (rep_q_start lt 0.9 * $vdd_volts) + (ren_start gt 0.1 * $vdd_volts)
  let wrong = wrong + (rwl0_start gt 0.1 * $vdd_volts) + (abs(vref_start - $vdd_volts + 0.25) gt 0.01)
  if wrong gt 0
    echo "model_slice: a probe does not start from the reset state"
    quit 1
  end
  meas tran ren_run when v(ren)=$half rise=1
  meas tran sae_run when v(sae)=$half rise=1
  let measured = sae_run - ren_run
  set w = $&measured
  let sample = $last - 20e-12
  meas tran data_decided find v(dout15) at=$&sample
  meas tran rep_decided find v(rep_q) at=$&sample
  let data_pass = data_decided lt $half
  let rep_pass = rep_decided lt $half
  let probe = $probe + 1
  set probe = $&probe
  if $phase eq 2
    if $w gt $low_data
      if $w lt $high_data
        if data_pass
          set high_data = $w
        else
          set low_data = $w
        end
      end
    end
    if $w gt $low_rep
      if $w lt $high_rep
        if rep_pass
          set high_rep = $w
        else
          set low_rep = $w
        end
      end
    end
  end
  if $phase eq 1
    if data_pass & rep_pass
      set high_data = $w
      set high_rep = $w
      set phase = 2
    else
      let moved = $high + 0.1e-9
      set high = $&moved
      let moves = $moves + 1
      set moves = $&moves
    end
  end
  if $phase eq 0
    if data_pass | rep_pass
      let moved = $low - 0.1e-9
      set low = $&moved
      let moves = $moves + 1
      set moves = $&moves
    else
      set low_data = $w
      set low_rep = $w
      set phase = 1
    end
  end
  if $moves gt 4
    echo "model_slice: the search window's ends do not give a fail and a pass within 0.5 ns of the crossing"
    quit 1
  end
end
let width_data = $high_data - $low_data
let width_rep = $high_rep - $low_rep
if width_data ge 8e-12
  echo "model_slice: the data latch's search did not close within its runs"
  quit 1
end
if width_rep ge 8e-12
  echo "model_slice: the replica latch's search did not close within its runs"
  quit 1
end
let t_data = 1e9 * ($low_data + $high_data) / 2
let t_replica = 1e9 * ($low_rep + $high_rep) / 2

* The window of the code that calibration would leave, the first passing code
* plus one, from the timing run's figures (ns) given to the deck as t_clk_start,
* t_clk_ren and t_start_sae_0 to t_start_sae_15
let windows = vector(16)
let k = 0
while k < 16
  set n = $&k
  let windows[$&k] = t_clk_start + t_start_sae_$n - t_clk_ren
  let k = k + 1
end
let code = 15
let k = 15
while k ge 0
  if windows[$&k] ge t_replica
    let code = k + 1
  end
  let k = k - 1
end
if code gt 15
  let code = 15
end
set code = $&code
set t_replica = $&t_replica
set t_data = $&t_data
let w = 1e-9 * windows[$&code]

* Where that window is under the shortest at which a latch passed in the
* search, the latch may read '1' and leave no falling output to time, so the
* run moves 10 ps past it. The model still reads its errors from t_data and
* t_replica.
if w lt $high_data
  let w = $high_data + 10e-12
end
if w lt $high_rep
  let w = $high_rep + 10e-12
end
let edge = $ren_at + w - $line_delay
let edge_from = edge - 50e-12
let edge_to = edge + 50e-12
alter @vstart[pwl] = [ 0 0 $&edge_from 0 $&edge_to $vdd_level ]
let last = $ren_at + w + 1.5e-9
tran 5p $&last 0 20p
meas tran dout15_start find v(dout15) at=40p
meas tran rep_q_start find v(rep_q) at=40p
meas tran ren_start find v(ren) at=40p
meas tran rwl0_start find v(rwl0) at=40p
meas tran vref_start find v(vref) at=40p
let wrong = (dout15_start lt 0.9 * $vdd_volts) + (rep_q_start lt 0.9 * $vdd_volts) + (ren_start gt 0.1 * $vdd_volts)
let wrong = wrong + (rwl0_start gt 0.1 * $vdd_volts) + (abs(vref_start - $vdd_volts + 0.25) gt 0.01)
if wrong gt 0
  echo "model_slice: the last run does not start from the reset state"
  quit 1
end
meas tran sae_run when v(sae)=$half rise=1
meas tran data_out when v(dout15)=$half fall=1
meas tran one_out when v(dout14)=$half rise=1
meas tran rep_out when v(rep_q)=$half fall=1
let t_sae_dout = 1e9 * (data_out - sae_run)
let one_ns = 1e9 * (one_out - sae_run)
if one_ns gt t_sae_dout
  let t_sae_dout = one_ns
end
let t_sae_rep = 1e9 * (rep_out - sae_run)
let runs = $probe + 2

echo "t_replica = $t_replica"
echo "t_data = $t_data"
echo "t_sae_dout = $&t_sae_dout"
echo "t_sae_rep = $&t_sae_rep"
echo "slice_code = $code"
echo "slice_runs = $&runs"
.endc
