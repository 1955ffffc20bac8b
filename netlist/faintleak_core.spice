* faintleak_core: the macro below its pins, hand-written
* Wire loads are estimates until the array is drawn, marked "wire estimate".

.subckt faintleak_core clk rst_n a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we re
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ code0 code1 code2 code3 cal_done cal_read rep_q vref ibias vdd vss

* Address registers
xra0 a0 clk aq0 aqn0 vdd vss dff
xra1 a1 clk aq1 aqn1 vdd vss dff
xra2 a2 clk aq2 aqn2 vdd vss dff
xra3 a3 clk aq3 aqn3 vdd vss dff

* Data registers
xrd0 din0 clk d0 dn0 vdd vss dff
xrd1 din1 clk d1 dn1 vdd vss dff
xrd2 din2 clk d2 dn2 vdd vss dff
xrd3 din3 clk d3 dn3 vdd vss dff
xrd4 din4 clk d4 dn4 vdd vss dff
xrd5 din5 clk d5 dn5 vdd vss dff
xrd6 din6 clk d6 dn6 vdd vss dff
xrd7 din7 clk d7 dn7 vdd vss dff
xrd8 din8 clk d8 dn8 vdd vss dff
xrd9 din9 clk d9 dn9 vdd vss dff
xrd10 din10 clk d10 dn10 vdd vss dff
xrd11 din11 clk d11 dn11 vdd vss dff
xrd12 din12 clk d12 dn12 vdd vss dff
xrd13 din13 clk d13 dn13 vdd vss dff
xrd14 din14 clk d14 dn14 vdd vss dff
xrd15 din15 clk d15 dn15 vdd vss dff

* Mode registers and self-timed control
xrmw wr_d clk wr wr_n vdd vss dff
xrmr rd_d clk rd rd_n vdd vss dff
xtc clk rst_n we re cal_done cal_read rd wr sae rd_d wr_d pre_n rpulse wpulse start clr_rep_n
+ vdd vss timing_ctrl

* Decoding
xpa aq0 aqn0 aq1 aqn1 pa0 pa1 pa2 pa3 vdd vss predecoder
xpb aq2 aqn2 aq3 aqn3 pb0 pb1 pb2 pb3 vdd vss predecoder
xdr rpulse wpulse ren wen vdd vss decoder_replica

* Predecoded lines and enables run the height of 16 rows: wire estimate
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

* Row drivers, row r on pa(r mod 4) and pb(r div 4)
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

* Dummy row: its far-end word line tells the write drivers that every wl has closed
xrowd vdd vdd wen vss wld rwld vdd vss row_driver
xdummy wld wl_rep vdd vss faintleak_dummy_row
* wl_rep runs back along the 16 write drivers: wire estimate
cwlrep wl_rep vss 15f

* Array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep
+ vdd vss faintleak_array

* Write drivers
xwd0 d0 wen wl_rep wbl0 wblb0 vdd vss write_driver
xwd1 d1 wen wl_rep wbl1 wblb1 vdd vss write_driver
xwd2 d2 wen wl_rep wbl2 wblb2 vdd vss write_driver
xwd3 d3 wen wl_rep wbl3 wblb3 vdd vss write_driver
xwd4 d4 wen wl_rep wbl4 wblb4 vdd vss write_driver
xwd5 d5 wen wl_rep wbl5 wblb5 vdd vss write_driver
xwd6 d6 wen wl_rep wbl6 wblb6 vdd vss write_driver
xwd7 d7 wen wl_rep wbl7 wblb7 vdd vss write_driver
xwd8 d8 wen wl_rep wbl8 wblb8 vdd vss write_driver
xwd9 d9 wen wl_rep wbl9 wblb9 vdd vss write_driver
xwd10 d10 wen wl_rep wbl10 wblb10 vdd vss write_driver
xwd11 d11 wen wl_rep wbl11 wblb11 vdd vss write_driver
xwd12 d12 wen wl_rep wbl12 wblb12 vdd vss write_driver
xwd13 d13 wen wl_rep wbl13 wblb13 vdd vss write_driver
xwd14 d14 wen wl_rep wbl14 wblb14 vdd vss write_driver
xwd15 d15 wen wl_rep wbl15 wblb15 vdd vss write_driver

* Read bitline precharge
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

* Sense latches. The replica's sits on sae like the others and is cleared to 'fail'
* at the start of each read. The data latches are never cleared.
xsl0 sae rbl0 vref vdd dout0 vdd vss sense_latch
xsl1 sae rbl1 vref vdd dout1 vdd vss sense_latch
xsl2 sae rbl2 vref vdd dout2 vdd vss sense_latch
xsl3 sae rbl3 vref vdd dout3 vdd vss sense_latch
xsl4 sae rbl4 vref vdd dout4 vdd vss sense_latch
xsl5 sae rbl5 vref vdd dout5 vdd vss sense_latch
xsl6 sae rbl6 vref vdd dout6 vdd vss sense_latch
xsl7 sae rbl7 vref vdd dout7 vdd vss sense_latch
xsl8 sae rbl8 vref vdd dout8 vdd vss sense_latch
xsl9 sae rbl9 vref vdd dout9 vdd vss sense_latch
xsl10 sae rbl10 vref vdd dout10 vdd vss sense_latch
xsl11 sae rbl11 vref vdd dout11 vdd vss sense_latch
xsl12 sae rbl12 vref vdd dout12 vdd vss sense_latch
xsl13 sae rbl13 vref vdd dout13 vdd vss sense_latch
xsl14 sae rbl14 vref vdd dout14 vdd vss sense_latch
xsl15 sae rbl15 vref vdd dout15 vdd vss sense_latch
xslr sae rbl_rep vref clr_rep_n rep_q vdd vss sense_latch

* sae and vref run along 17 columns: wire estimate
csae sae vss 30f
cvref vref vss 30f

* Sense delay
xdl start code0 code1 code2 code3 ibias sae vdd vss delay_line

* vref decoupling, 1 pF of MIM (about 2 fF/um2)
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1

.ends faintleak_core

* A row of replica cells on a word line like the array's, to time the end of a write.
* Its cells hold q at vss and qb at vdd, so wbl at vss and wblb at vdd carry no current.
.subckt faintleak_dummy_row wl wl_far vdd vss
* word line ladder (wire estimate: 5 Ohm and 1 fF a column, as in the array)
r0 wl c0 5
c0 c0 vss 1f
r1 c0 c1 5
c1 c1 vss 1f
r2 c1 c2 5
c2 c2 vss 1f
r3 c2 c3 5
c3 c3 vss 1f
r4 c3 c4 5
c4 c4 vss 1f
r5 c4 c5 5
c5 c5 vss 1f
r6 c5 c6 5
c6 c6 vss 1f
r7 c6 c7 5
c7 c7 vss 1f
r8 c7 c8 5
c8 c8 vss 1f
r9 c8 c9 5
c9 c9 vss 1f
r10 c9 c10 5
c10 c10 vss 1f
r11 c10 c11 5
c11 c11 vss 1f
r12 c11 c12 5
c12 c12 vss 1f
r13 c12 c13 5
c13 c13 vss 1f
r14 c13 c14 5
c14 c14 vss 1f
r15 c14 c15 5
c15 c15 vss 1f
r16 c15 wl_far 5
c16 wl_far vss 1f
* the unused rwl beside it (wire estimate: 0.25 fF a column)
ck wl_far vss 4.25f
xd0 c0 vss vss vdd vss vdd vss ppn10t_replica
xd1 c1 vss vss vdd vss vdd vss ppn10t_replica
xd2 c2 vss vss vdd vss vdd vss ppn10t_replica
xd3 c3 vss vss vdd vss vdd vss ppn10t_replica
xd4 c4 vss vss vdd vss vdd vss ppn10t_replica
xd5 c5 vss vss vdd vss vdd vss ppn10t_replica
xd6 c6 vss vss vdd vss vdd vss ppn10t_replica
xd7 c7 vss vss vdd vss vdd vss ppn10t_replica
xd8 c8 vss vss vdd vss vdd vss ppn10t_replica
xd9 c9 vss vss vdd vss vdd vss ppn10t_replica
xd10 c10 vss vss vdd vss vdd vss ppn10t_replica
xd11 c11 vss vss vdd vss vdd vss ppn10t_replica
xd12 c12 vss vss vdd vss vdd vss ppn10t_replica
xd13 c13 vss vss vdd vss vdd vss ppn10t_replica
xd14 c14 vss vss vdd vss vdd vss ppn10t_replica
xd15 c15 vss vss vdd vss vdd vss ppn10t_replica
xd16 wl_far vss vss vdd vss vdd vss ppn10t_replica
.ends faintleak_dummy_row
