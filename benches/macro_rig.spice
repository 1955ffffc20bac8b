* Macro bench rig: the core at its pins, the calibration logic and the bench's sources and loads

* Ground, clock and analog inputs. The deck gives the supply, and every source
* takes its level from v(vdd), so a supply step moves the pins and vref with it.
vss vss 0 0
vclk clk_level 0 pulse(0 1 19.95n 100p 100p 9.9n 20n)
bclk clk_src 0 v=v(clk_level)*v(vdd)
rclk clk_src clk 200
vvref vdd vref_src 0.25
rvref vref_src vref 1k
iibias vdd ibias 10u

* Macro
xcore clk rst_n a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we re
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ code0 code1 code2 code3 cal_done cal_read rep_q vref ibias vdd vss faintleak_core

* Output loads
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f
crepq rep_q 0 5f

* Calibration logic in Icarus. The bridges work on levels as fractions of v(vdd)
* and switch at half of it, so no edge passes through an unknown level and the
* logic follows a moving supply as standard cells on vdd would.
bctrl_clk ctrl_clk_level 0 v=v(clk)/v(vdd)
bctrl_rst_n ctrl_rst_n_level 0 v=v(rst_n)/v(vdd)
bctrl_rep_q ctrl_rep_q_level 0 v=v(rep_q)/v(vdd)
.model ctrl_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faintleak_ctrl.vvp"]
actrl_in [ctrl_clk_level ctrl_rst_n_level ctrl_rep_q_level] [ctrl_clk ctrl_rst_n ctrl_rep_q] ctrl_in
actrl [ctrl_clk ctrl_rst_n ctrl_rep_q] [ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_done ctrl_read] ctrl
actrl_out [ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0 ctrl_done ctrl_read]
+ [code3_level code2_level code1_level code0_level cal_done_level cal_read_level] ctrl_out
bcode3 code3_src 0 v=v(code3_level)*v(vdd)
bcode2 code2_src 0 v=v(code2_level)*v(vdd)
bcode1 code1_src 0 v=v(code1_level)*v(vdd)
bcode0 code0_src 0 v=v(code0_level)*v(vdd)
bcal_done cal_done_src 0 v=v(cal_done_level)*v(vdd)
bcal_read cal_read_src 0 v=v(cal_read_level)*v(vdd)
* Standard-cell output resistance
rcode3 code3_src code3 2k
rcode2 code2_src code2 2k
rcode1 code1_src code1 2k
rcode0 code0_src code0 2k
rcal_done cal_done_src cal_done 2k
rcal_read cal_read_src cal_read 2k

* Nodes that the measurements read: pins, the read timing, every word line and
* the two sampled inputs and delayed tail clock of each data latch
.save clk vdd rst_n cal_done code0 code1 code2 code3 i(vdd)
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xcore.sae xcore.ren
+ xcore.wl0 xcore.wl1 xcore.wl2 xcore.wl3 xcore.wl4 xcore.wl5 xcore.wl6 xcore.wl7
+ xcore.wl8 xcore.wl9 xcore.wl10 xcore.wl11 xcore.wl12 xcore.wl13 xcore.wl14 xcore.wl15
+ xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7
+ xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15
+ xcore.xsl0.rbl_s xcore.xsl0.vref_s xcore.xsl0.sae_d
+ xcore.xsl1.rbl_s xcore.xsl1.vref_s xcore.xsl1.sae_d
+ xcore.xsl2.rbl_s xcore.xsl2.vref_s xcore.xsl2.sae_d
+ xcore.xsl3.rbl_s xcore.xsl3.vref_s xcore.xsl3.sae_d
+ xcore.xsl4.rbl_s xcore.xsl4.vref_s xcore.xsl4.sae_d
+ xcore.xsl5.rbl_s xcore.xsl5.vref_s xcore.xsl5.sae_d
+ xcore.xsl6.rbl_s xcore.xsl6.vref_s xcore.xsl6.sae_d
+ xcore.xsl7.rbl_s xcore.xsl7.vref_s xcore.xsl7.sae_d
+ xcore.xsl8.rbl_s xcore.xsl8.vref_s xcore.xsl8.sae_d
+ xcore.xsl9.rbl_s xcore.xsl9.vref_s xcore.xsl9.sae_d
+ xcore.xsl10.rbl_s xcore.xsl10.vref_s xcore.xsl10.sae_d
+ xcore.xsl11.rbl_s xcore.xsl11.vref_s xcore.xsl11.sae_d
+ xcore.xsl12.rbl_s xcore.xsl12.vref_s xcore.xsl12.sae_d
+ xcore.xsl13.rbl_s xcore.xsl13.vref_s xcore.xsl13.sae_d
+ xcore.xsl14.rbl_s xcore.xsl14.vref_s xcore.xsl14.sae_d
+ xcore.xsl15.rbl_s xcore.xsl15.vref_s xcore.xsl15.sae_d

* Solver for every macro-level deck. KLU, a 1 ns step cap (in each deck's .tran), a
* truncation tolerance of 2 for the XSPICE bridges (ngspice lowers it to 1) and
* device bypass. Against the 500 ps cap without bypass they cost 21% to 28% less
* CPU and read access up to 27 ps faster and margins within 3 mV; that cap had
* read 38 ps slow against 200 ps at tolerance 1 (see the note on the macro time
* step). A tolerance of 7 reads wrong. Bypass can settle an
* initial solution falsely where ngspice has to step gmin, so the upset deck, whose
* power-up state is its subject, turns it off.
.options klu xtrtol=2 bypass=1
