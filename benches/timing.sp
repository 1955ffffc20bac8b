timing control with its mode registers: reads, writes, resets and the mode gates, the delay line closing each read

Vdd vdd 0 {vdd}

* Clock at 50 MHz, rising at 5 + 20k ns. It stops high from 145 ns to 185 ns and
* low after 255 ns.
Vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd}
+ 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd}
+ 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd}
+ 215n {vdd} 215.1n 0 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0 245n 0 245.1n {vdd}
+ 255n {vdd} 255.1n 0)
Rclk clk_source clk 200

* Mode inputs, changed at the falling clk edge ahead of each cycle:
* calibration reads at 5 and 25 ns, a normal read at 45 ns, we and re together at 65 ns,
* idle at 85 ns, writes at 105 ns (rst_n low inside it) and 145 ns (clock stopped),
* a read at 125 ns cut by rst_n, idle at 205 ns, a read at 225 ns and idle at 245 ns.
* From 270 ns, with the clock stopped, they count through all 16 states, 4 ns each,
* with we as the lowest bit.
Vwe we_source 0 pwl(0 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd}
+ 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 175n {vdd} 175.1n 0 274n 0 274.1n {vdd}
+ 278n {vdd} 278.1n 0 282n 0 282.1n {vdd} 286n {vdd} 286.1n 0 290n 0 290.1n {vdd}
+ 294n {vdd} 294.1n 0 298n 0 298.1n {vdd} 302n {vdd} 302.1n 0 306n 0 306.1n {vdd}
+ 310n {vdd} 310.1n 0 314n 0 314.1n {vdd} 318n {vdd} 318.1n 0 322n 0 322.1n {vdd}
+ 326n {vdd} 326.1n 0 330n 0 330.1n {vdd})
Vre re_source 0 pwl(0 0 35n 0 35.1n {vdd} 75n {vdd} 75.1n 0 115n 0 115.1n {vdd}
+ 135n {vdd} 135.1n 0 215n 0 215.1n {vdd} 235n {vdd} 235.1n 0 278n 0 278.1n {vdd}
+ 286n {vdd} 286.1n 0 294n 0 294.1n {vdd} 302n {vdd} 302.1n 0 310n 0 310.1n {vdd}
+ 318n {vdd} 318.1n 0 326n 0 326.1n {vdd})
Vcal_done cal_done_source 0 pwl(0 0 35n 0 35.1n {vdd} 270n {vdd} 270.1n 0 286n 0 286.1n {vdd}
+ 302n {vdd} 302.1n 0 318n 0 318.1n {vdd})
Vcal_read cal_read_source 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 302n 0 302.1n {vdd})
Rwe we_source we 1k
Rre re_source re 1k
Rcal_done cal_done_source cal_done 1k
Rcal_read cal_read_source cal_read 1k

* Reset at power-up, inside the write at 105 ns and inside the read at 125 ns
Vrst rst_source 0 pwl(0 0 3n 0 3.1n {vdd} 106n {vdd} 106.1n 0 107n 0 107.1n {vdd}
+ 126.2n {vdd} 126.3n 0 128n 0 128.1n {vdd})
Rrst rst_source rst_n 1k

* Mode registers
Xread_register rd_d clk rd rd_n vdd 0 dff
Xwrite_register wr_d clk wr wr_n vdd 0 dff

Xctrl clk rst_n we re cal_done cal_read rd wr sae rd_d wr_d pre_n rpulse wpulse start
+ clr_rep_n vdd 0 timing_ctrl

* Delay line at code 0, the earliest sae, and 10 uA
Ibias vdd ibias 10u
Rcode0 0 code0 1k
Rcode1 0 code1 1k
Rcode2 0 code2 1k
Rcode3 0 code3 1k
Xline start code0 code1 code2 code3 ibias sae vdd 0 delay_line

* Loads: 17 precharge devices on pre_n, each on a read bitline of 19 fF (the
* extracted wiring of 15.78 fF from make bitlines and about 3 fF of read drains),
* the replica latch and 16 more on sae, the decoder replica on rpulse and wpulse
Xprecharge0 pre_n rbl0 vdd precharge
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
Xprecharge_replica pre_n rbl_replica vdd precharge
Cpre_wire pre_n 0 20f
Crbl0 rbl0 0 19f
Crbl1 rbl1 0 19f
Crbl2 rbl2 0 19f
Crbl3 rbl3 0 19f
Crbl4 rbl4 0 19f
Crbl5 rbl5 0 19f
Crbl6 rbl6 0 19f
Crbl7 rbl7 0 19f
Crbl8 rbl8 0 19f
Crbl9 rbl9 0 19f
Crbl10 rbl10 0 19f
Crbl11 rbl11 0 19f
Crbl12 rbl12 0 19f
Crbl13 rbl13 0 19f
Crbl14 rbl14 0 19f
Crbl15 rbl15 0 19f
Crbl_replica rbl_replica 0 19f
Csae sae 0 94f
Crpulse rpulse 0 20f
Cwpulse wpulse 0 20f

* Replica latch on clr_rep_n, wired as in the core. Its bitline input is held
* below vref, so every read decides 'pass' and each clear starts from 'pass'.
Vref vref_source 0 {vdd-0.25}
Rref vref_source vref 1k
Xcref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
Vrbl_rep rbl_rep_source 0 {vdd-0.5}
Rrbl_rep rbl_rep_source rbl_rep 1k
Xreplica_latch sae rbl_rep vref clr_rep_n rep_q vdd 0 sense_latch
Crep_q rep_q 0 5f

* Power-up with the read latch set and the replica latch at 'pass' (rep_q low).
* sae is high at power-up, so the replica latch's sampled inputs and outputs are
* set too, as a 'pass' decision leaves them. Left free, the initial solution puts
* them anywhere and the latch decides on that before reset ends the read.
.ic v(xctrl.read_q)={vdd} v(xctrl.read_qb)=0 v(xreplica_latch.x)={vdd} v(xreplica_latch.y)=0
.ic v(xreplica_latch.rbl_s)={vdd-0.5} v(xreplica_latch.vref_s)={vdd-0.25}
.ic v(xreplica_latch.outa)={vdd} v(xreplica_latch.outb)=0

.options trtol=1

.control
save clk rst_n rd wr sae pre_n rpulse wpulse start clr_rep_n rep_q rd_d wr_d xctrl.pulse vdd
tran 0.1n 340n 0 2n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9

* Read at 25 ns
meas tran clk_to_pulse trig v(clk) val=$&half rise=1 td=20n targ v(xctrl.pulse) val=$&half rise=1 td=20n
meas tran clk_to_pre trig v(clk) val=$&half rise=1 td=20n targ v(pre_n) val=$&half rise=1 td=20n
meas tran clk_to_start trig v(clk) val=$&half rise=1 td=20n targ v(start) val=$&half rise=1 td=20n
meas tran clk_to_rpulse trig v(clk) val=$&half rise=1 td=20n targ v(rpulse) val=$&half rise=1 td=20n
meas tran pre_to_rpulse trig v(pre_n) val=$&half rise=1 td=20n targ v(rpulse) val=$&half rise=1 td=20n
meas tran sae_to_rpulse trig v(sae) val=$&half rise=1 td=20n targ v(rpulse) val=$&half fall=1 td=20n
meas tran sae_to_precharge trig v(sae) val=$&half rise=1 td=20n targ v(pre_n) val=$&half fall=1 td=20n
meas tran sae_to_start trig v(sae) val=$&half rise=1 td=20n targ v(start) val=$&half fall=1 td=20n
meas tran clr_rep trig v(clr_rep_n) val=$&half fall=1 td=20n targ v(clr_rep_n) val=$&half rise=1 td=20n

* Registers settled before the pulse: at 65 ns rd falls and wr rises
meas tran pulse_write trig v(clk) val=$&half rise=1 td=60n targ v(xctrl.pulse) val=$&half rise=1 td=60n
meas tran rd_settle trig v(clk) val=$&half rise=1 td=60n targ v(rd) val=$&half fall=1 td=60n
meas tran wr_settle trig v(clk) val=$&half rise=1 td=60n targ v(wr) val=$&half rise=1 td=60n
let register_margin = pulse_write - rd_settle
if wr_settle gt rd_settle
  let register_margin = pulse_write - wr_settle
end

* Writes at 65, 105 and 145 ns
meas tran clk_to_wpulse trig v(clk) val=$&half rise=1 td=60n targ v(wpulse) val=$&half rise=1 td=60n
meas tran write_width trig v(wpulse) val=$&half rise=1 td=60n targ v(wpulse) val=$&half fall=1 td=60n
meas tran write_width_reset trig v(wpulse) val=$&half rise=1 td=100n targ v(wpulse) val=$&half fall=1 td=100n
meas tran write_width_clock trig v(wpulse) val=$&half rise=1 td=140n targ v(wpulse) val=$&half fall=1 td=140n

* Pulses counted: four reads (the one cut by rst_n left out) and three writes
let rising = (v(rpulse) gt half) * ((time lt 120e-9) + (time gt 200e-9))
let last = length(rising) - 1
let previous = last - 1
let jumps = rising[1,$&last] - rising[0,$&previous]
let read_pulses = mean(jumps gt 0) * length(jumps)
let rising = v(wpulse) gt half
let jumps = rising[1,$&last] - rising[0,$&previous]
let write_pulses = mean(jumps gt 0) * length(jumps)

* Replica latch cleared in both calibration reads: 'pass' before the clock edge,
* 'fail' as sae starts to rise. The margin runs from the later of rep_q rising
* and clr_rep_n released to sae, the smaller of the two reads.
meas tran start_max max v(rep_q) from=0 to=4.9n
meas tran pass_second find v(rep_q) at=24.9n
meas tran clear_first min v(clr_rep_n) from=5n to=15n
meas tran clear_second min v(clr_rep_n) from=25n to=35n
meas tran sae_first when v(sae)=$&half rise=1 td=5n
meas tran sae_second when v(sae)=$&half rise=1 td=25n
meas tran sae_start_first when v(sae)=$&low rise=1 td=5n
meas tran sae_start_second when v(sae)=$&low rise=1 td=25n
meas tran fail_first find v(rep_q) at=$&sae_start_first
meas tran fail_second find v(rep_q) at=$&sae_start_second
meas tran rep_q_first when v(rep_q)=$&half rise=1 td=5n
meas tran rep_q_second when v(rep_q)=$&half rise=1 td=25n
meas tran released_first when v(clr_rep_n)=$&half rise=1 td=5n
meas tran released_second when v(clr_rep_n)=$&half rise=1 td=25n
let cleared_first = rep_q_first
if released_first gt rep_q_first
  let cleared_first = released_first
end
let cleared_second = rep_q_second
if released_second gt rep_q_second
  let cleared_second = released_second
end
let clr_rep_margin = sae_first - cleared_first
if sae_second - cleared_second lt clr_rep_margin
  let clr_rep_margin = sae_second - cleared_second
end
let replica_errors = (start_max gt low) + (pass_second gt low) + (clear_first gt low) + (clear_second gt low)
let replica_errors = replica_errors + (fail_first lt high) + (fail_second lt high)

* Resets: the latch set at power-up, and the read at 125 ns
meas tran pre_powerup find v(pre_n) at=1n
meas tran start_powerup find v(start) at=1n
meas tran pre_reset find v(pre_n) at=127.3n
meas tran start_reset find v(start) at=127.3n
meas tran rpulse_reset find v(rpulse) at=127.3n
let reset_errors = (pre_powerup gt low) + (start_powerup gt low) + (pre_reset gt low) + (start_reset gt low) + (rpulse_reset gt low)

* Mode gates over all 16 input states. A measure that finds nothing keeps the
* value it had, so each is set to -1 first.
let gate_errors = 0
let state = 0
while state < 16
  let at = 270e-9 + 4e-9 * state + 3.5e-9
  let we = state - 2 * floor(state / 2)
  let re = floor(state / 2) - 2 * floor(state / 4)
  let done = floor(state / 4) - 2 * floor(state / 8)
  let cal_read = floor(state / 8)
  let want_wr = we * done
  let want_rd = (re * (1 - we) * done + cal_read) gt 0
  let got_rd = -1
  let got_wr = -1
  meas tran got_rd find v(rd_d) at=$&at
  meas tran got_wr find v(wr_d) at=$&at
  if (got_rd eq -1) | (got_wr eq -1)
    echo "timing: no mode register level in input state $&state"
    quit 1
  end
  let gate_errors = gate_errors + ((got_rd gt half) ne want_rd) + ((got_wr gt half) ne want_wr)
  let state = state + 1
end

let clk_to_pulse_ns = 1e9 * clk_to_pulse
let clk_to_pre_ns = 1e9 * clk_to_pre
let clk_to_start_ns = 1e9 * clk_to_start
let clk_to_rpulse_ns = 1e9 * clk_to_rpulse
let pre_to_rpulse_ns = 1e9 * pre_to_rpulse
let sae_to_rpulse_ns = 1e9 * sae_to_rpulse
let sae_to_precharge_ns = 1e9 * sae_to_precharge
let sae_to_start_ns = 1e9 * sae_to_start
let clr_rep_ns = 1e9 * clr_rep
let clr_rep_margin_ns = 1e9 * clr_rep_margin
let register_margin_ns = 1e9 * register_margin
let clk_to_wpulse_ns = 1e9 * clk_to_wpulse
let wpulse_ns = 1e9 * write_width
let wpulse_reset_ns = 1e9 * write_width_reset
let wpulse_clock_ns = 1e9 * write_width_clock
echo "clk_to_pulse_ns = $&clk_to_pulse_ns"
echo "clk_to_pre_ns = $&clk_to_pre_ns"
echo "clk_to_start_ns = $&clk_to_start_ns"
echo "clk_to_rpulse_ns = $&clk_to_rpulse_ns"
echo "pre_to_rpulse_ns = $&pre_to_rpulse_ns"
echo "sae_to_rpulse_ns = $&sae_to_rpulse_ns"
echo "sae_to_precharge_ns = $&sae_to_precharge_ns"
echo "sae_to_start_ns = $&sae_to_start_ns"
echo "clr_rep_ns = $&clr_rep_ns"
echo "clr_rep_margin_ns = $&clr_rep_margin_ns"
echo "register_margin_ns = $&register_margin_ns"
echo "clk_to_wpulse_ns = $&clk_to_wpulse_ns"
echo "wpulse_ns = $&wpulse_ns"
echo "wpulse_reset_ns = $&wpulse_reset_ns"
echo "wpulse_clock_ns = $&wpulse_clock_ns"
echo "read_pulses = $&read_pulses"
echo "write_pulses = $&write_pulses"
echo "replica_errors = $&replica_errors"
echo "reset_errors = $&reset_errors"
echo "gate_errors = $&gate_errors"
.endc

.end
