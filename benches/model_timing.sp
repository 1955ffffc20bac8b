model timing: clk to ren and start, and every delay-line tap, on the core's read path and loads

vdd vdd 0 {vdd}
vss vss 0 0

* Clock as the macro bench drives it: a 100 ps edge through 200 Ohm at 3 ns
vclk clk_src 0 pwl(0 0 2.95n 0 3.05n {vdd})
rclk clk_src clk 200

* One read after reset, at code 15 so that start stays high until every tap has
* risen. A tap node does not depend on the code, because each tap feeds the
* multiplexer through its own inverter. Mode inputs come through the pins'
* 1 kOhm and the logic's 2 kOhm.
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rst_n 1k
rwe vss we 1k
rre vdd re 1k
rcal_done vdd cal_done 2k
rcal_read vss cal_read 2k
rcode0 vdd code0 2k
rcode1 vdd code1 2k
rcode2 vdd code2 2k
rcode3 vdd code3 2k

* Address and data registers, on clk only
xra0 0 clk aq0 aqn0 vdd vss dff
xra1 0 clk aq1 aqn1 vdd vss dff
xra2 0 clk aq2 aqn2 vdd vss dff
xra3 0 clk aq3 aqn3 vdd vss dff
xrd0 0 clk d0 dn0 vdd vss dff
xrd1 0 clk d1 dn1 vdd vss dff
xrd2 0 clk d2 dn2 vdd vss dff
xrd3 0 clk d3 dn3 vdd vss dff
xrd4 0 clk d4 dn4 vdd vss dff
xrd5 0 clk d5 dn5 vdd vss dff
xrd6 0 clk d6 dn6 vdd vss dff
xrd7 0 clk d7 dn7 vdd vss dff
xrd8 0 clk d8 dn8 vdd vss dff
xrd9 0 clk d9 dn9 vdd vss dff
xrd10 0 clk d10 dn10 vdd vss dff
xrd11 0 clk d11 dn11 vdd vss dff
xrd12 0 clk d12 dn12 vdd vss dff
xrd13 0 clk d13 dn13 vdd vss dff
xrd14 0 clk d14 dn14 vdd vss dff
xrd15 0 clk d15 dn15 vdd vss dff

* Mode registers and self-timed control
xrmw wr_d clk wr wr_n vdd vss dff
xrmr rd_d clk rd rd_n vdd vss dff
xtc clk rst_n we re cal_done cal_read rd wr sae rd_d wr_d pre_n rpulse wpulse start clr_rep_n
+ vdd vss timing_ctrl

* Enables, and the 16 row drivers on them with row 0 addressed. Word lines
* are left unloaded, as nothing measured here follows them.
xdr rpulse wpulse ren wen vdd vss decoder_replica
rpa0 vdd pa0 1k
rpa1 vss pa1 1k
rpa2 vss pa2 1k
rpa3 vss pa3 1k
rpb0 vdd pb0 1k
rpb1 vss pb1 1k
rpb2 vss pb2 1k
rpb3 vss pb3 1k
cpa0 pa0 vss 20f
cpa1 pa1 vss 20f
cpa2 pa2 vss 20f
cpa3 pa3 vss 20f
cpb0 pb0 vss 20f
cpb1 pb1 vss 20f
cpb2 pb2 vss 20f
cpb3 pb3 vss 20f
cren ren vss 20f
cwen wen vss 20f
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
xrowd vdd vdd wen vss wld rwld vdd vss row_driver

* Precharge on every read bitline, each with its wiring and drains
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
crbl0 rbl0 vss 19f
crbl1 rbl1 vss 19f
crbl2 rbl2 vss 19f
crbl3 rbl3 vss 19f
crbl4 rbl4 vss 19f
crbl5 rbl5 vss 19f
crbl6 rbl6 vss 19f
crbl7 rbl7 vss 19f
crbl8 rbl8 vss 19f
crbl9 rbl9 vss 19f
crbl10 rbl10 vss 19f
crbl11 rbl11 vss 19f
crbl12 rbl12 vss 19f
crbl13 rbl13 vss 19f
crbl14 rbl14 vss 19f
crbl15 rbl15 vss 19f
crbl_rep rbl_rep vss 19f

* sae: the wire and the 17 latches as the charge they draw on a rising sae at
* tt, 4.3 fF each. The taps do not see this load.
csae sae vss 30f
csae_latches sae vss 73f

* Delay line
iibias vdd ibias 10u
xdl start code0 code1 code2 code3 ibias sae vdd vss delay_line

* Hints for the initial solution, each true in reset: the control's outputs
* at rest, sae low and every register holding '0'. Without them most corners
* fall back to gmin stepping, and the registers settle at random, which moves
* clk to ren by 1 ps through the clock's load.
.nodeset v(sae)=0 v(start)=0 v(pre_n)=0 v(rpulse)=0 v(wpulse)=0 v(rd_d)={vdd} v(wr_d)=0
+ v(xrmr.s1)=0 v(xrmr.s2)={vdd} v(xrmw.s1)=0 v(xrmw.s2)={vdd}
+ v(xra0.s1)=0 v(xra0.s2)={vdd} v(xra1.s1)=0 v(xra1.s2)={vdd} v(xra2.s1)=0 v(xra2.s2)={vdd} v(xra3.s1)=0 v(xra3.s2)={vdd}
+ v(xrd0.s1)=0 v(xrd0.s2)={vdd} v(xrd1.s1)=0 v(xrd1.s2)={vdd} v(xrd2.s1)=0 v(xrd2.s2)={vdd} v(xrd3.s1)=0 v(xrd3.s2)={vdd}
+ v(xrd4.s1)=0 v(xrd4.s2)={vdd} v(xrd5.s1)=0 v(xrd5.s2)={vdd} v(xrd6.s1)=0 v(xrd6.s2)={vdd} v(xrd7.s1)=0 v(xrd7.s2)={vdd}
+ v(xrd8.s1)=0 v(xrd8.s2)={vdd} v(xrd9.s1)=0 v(xrd9.s2)={vdd} v(xrd10.s1)=0 v(xrd10.s2)={vdd} v(xrd11.s1)=0 v(xrd11.s2)={vdd}
+ v(xrd12.s1)=0 v(xrd12.s2)={vdd} v(xrd13.s1)=0 v(xrd13.s2)={vdd} v(xrd14.s1)=0 v(xrd14.s2)={vdd} v(xrd15.s1)=0 v(xrd15.s2)={vdd}

* With trtol=1 and a 20 ps step cap every tap lands within 5 ps of a 5 ps cap's,
* where a 50 ps cap put the last one 22 ps late. The last tap rises by 6.2 ns
* after clk at the slowest point of the model bench (ss, 125 C, 1.6 V), so the
* run ends 9 ns after clk.
.options trtol=1 klu

.control
save clk vdd ren start sae
let tap = 0
while tap < 16
  set t = $&tap
  save xdl.tap{$t}
  let tap = tap + 1
end
tran 5p 12n 0 20p
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
meas tran ren_delay trig v(clk) val=$&half rise=1 targ v(ren) val=$&half rise=1
meas tran start_delay trig v(clk) val=$&half rise=1 targ v(start) val=$&half rise=1
let t_clk_ren = 1e9 * ren_delay
let t_clk_start = 1e9 * start_delay
echo "t_clk_ren = $&t_clk_ren"
echo "t_clk_start = $&t_clk_start"

* Every tap from start. A measure that finds no edge keeps its last value, so
* each is set out of range first and checked.
let tap = 0
while tap < 16
  set t = $&tap
  let delay = -1
  meas tran delay trig v(start) val=$&half rise=1 targ v(xdl.tap{$t}) val=$&half rise=1
  if delay le 0
    echo "model_timing: no rising edge on tap $t after start"
    quit 1
  end
  let value = 1e9 * delay
  echo "stage$t = $&value"
  let tap = tap + 1
end
.endc
