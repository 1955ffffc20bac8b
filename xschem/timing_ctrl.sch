v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=rst_n}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=we}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=re}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=cal_done}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=cal_read}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=rd}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=wr}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=sae}
C {devices/opin.sym} -400 -20 0 0 {name=p10 lab=rd_d}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=wr_d}
C {devices/opin.sym} -400 20 0 0 {name=p12 lab=pre_n}
C {devices/opin.sym} -400 40 0 0 {name=p13 lab=rpulse}
C {devices/opin.sym} -400 60 0 0 {name=p14 lab=wpulse}
C {devices/opin.sym} -400 80 0 0 {name=p15 lab=start}
C {devices/opin.sym} -400 100 0 0 {name=p16 lab=clr_rep_n}
C {devices/iopin.sym} -400 120 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mwe_invert_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=we_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=we}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mwe_invert_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=we_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=we}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=Mread_gate_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l9 lab=read_gate_n}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=re}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 260 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mread_gate_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 0 {name=l13 lab=read_gate_n}
C {devices/lab_pin.sym} 300 0 0 0 {name=l14 lab=we_n}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mread_gate_pc W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=read_gate_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=cal_done}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=Mread_gate_na W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 70 0 0 {name=l21 lab=read_gate_n}
C {devices/lab_pin.sym} 220 100 0 0 {name=l22 lab=re}
C {devices/lab_pin.sym} 260 130 0 0 {name=l23 lab=read_gate_upper}
C {devices/lab_pin.sym} 260 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=Mread_gate_nb W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l25 lab=read_gate_upper}
C {devices/lab_pin.sym} 220 200 0 0 {name=l26 lab=we_n}
C {devices/lab_pin.sym} 260 230 0 0 {name=l27 lab=read_gate_lower}
C {devices/lab_pin.sym} 260 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=Mread_gate_nc W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l29 lab=read_gate_lower}
C {devices/lab_pin.sym} 220 300 0 0 {name=l30 lab=cal_done}
C {devices/lab_pin.sym} 260 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=Mcal_read_invert_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 0 {name=l33 lab=cal_read_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=l34 lab=cal_read}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=Mcal_read_invert_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l37 lab=cal_read_n}
C {devices/lab_pin.sym} 540 100 0 0 {name=l38 lab=cal_read}
C {devices/lab_pin.sym} 580 130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mread_mode_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l41 lab=rd_d}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=read_gate_n}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=Mread_mode_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 0 0 {name=l45 lab=rd_d}
C {devices/lab_pin.sym} 860 0 0 0 {name=l46 lab=cal_read_n}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mread_mode_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l49 lab=rd_d}
C {devices/lab_pin.sym} 780 100 0 0 {name=l50 lab=read_gate_n}
C {devices/lab_pin.sym} 820 130 0 0 {name=l51 lab=read_mode_mid}
C {devices/lab_pin.sym} 820 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mread_mode_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l53 lab=read_mode_mid}
C {devices/lab_pin.sym} 780 200 0 0 {name=l54 lab=cal_read_n}
C {devices/lab_pin.sym} 820 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Mwrite_gate_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l57 lab=write_gate_n}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l58 lab=we}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=Mwrite_gate_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l61 lab=write_gate_n}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l62 lab=cal_done}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=Mwrite_gate_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l65 lab=write_gate_n}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l66 lab=we}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l67 lab=write_gate_mid}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=Mwrite_gate_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l69 lab=write_gate_mid}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l70 lab=cal_done}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mwrite_mode_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l73 lab=wr_d}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l74 lab=write_gate_n}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=Mwrite_mode_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l77 lab=wr_d}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l78 lab=write_gate_n}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mclk_in_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l81 lab=clk_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 20 470 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 500 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mclk_in_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l85 lab=clk_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 20 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 500 0 0 {name=Mclk_delay_1_p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 530 0 0 {name=l89 lab=clk_late}
C {devices/lab_pin.sym} 220 500 0 0 {name=l90 lab=clk_n}
C {devices/lab_pin.sym} 260 470 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 260 500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=Mclk_delay_1_n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l93 lab=clk_late}
C {devices/lab_pin.sym} 220 600 0 0 {name=l94 lab=clk_n}
C {devices/lab_pin.sym} 260 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 260 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=Mclk_stop_1_p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 530 0 0 {name=l97 lab=clk_stop_1}
C {devices/lab_pin.sym} 460 500 0 0 {name=l98 lab=clk_late}
C {devices/lab_pin.sym} 500 470 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 500 500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=Mclk_stop_1_n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l101 lab=clk_stop_1}
C {devices/lab_pin.sym} 460 600 0 0 {name=l102 lab=clk_late}
C {devices/lab_pin.sym} 500 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=Mclk_stop_2_p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 530 0 0 {name=l105 lab=clk_stop_2}
C {devices/lab_pin.sym} 700 500 0 0 {name=l106 lab=clk_stop_1}
C {devices/lab_pin.sym} 740 470 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 740 500 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=Mclk_stop_2_n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l109 lab=clk_stop_2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l110 lab=clk_stop_1}
C {devices/lab_pin.sym} 740 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 740 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 500 0 0 {name=Mclk_stop_3_p W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 530 0 0 {name=l113 lab=clk_stop_n}
C {devices/lab_pin.sym} 940 500 0 0 {name=l114 lab=clk_stop_2}
C {devices/lab_pin.sym} 980 470 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=Mclk_stop_3_n W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l117 lab=clk_stop_n}
C {devices/lab_pin.sym} 940 600 0 0 {name=l118 lab=clk_stop_2}
C {devices/lab_pin.sym} 980 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mpulse_gate_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l121 lab=pulse_n}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l122 lab=clk_late}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 500 0 0 {name=Mpulse_gate_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l125 lab=pulse_n}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l126 lab=clk_stop_n}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mpulse_gate_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l129 lab=pulse_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l130 lab=clk_late}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l131 lab=pulse_gate_mid}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Mpulse_gate_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l133 lab=pulse_gate_mid}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l134 lab=clk_stop_n}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 0 {name=Mpulse_out_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 530 0 0 {name=l137 lab=pulse}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l138 lab=pulse_n}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=Mpulse_out_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l141 lab=pulse}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l142 lab=pulse_n}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l144 lab=vss}
T {The pulse starts after the mode registers' clk-to-q at every corner
and lasts three slow inverters, whatever clk does after its edge.} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mread_set_gate_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l145 lab=read_set_n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l146 lab=pulse}
C {devices/lab_pin.sym} 20 970 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 1000 0 0 {name=Mread_set_gate_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l149 lab=read_set_n}
C {devices/lab_pin.sym} 60 1000 0 0 {name=l150 lab=rd}
C {devices/lab_pin.sym} 100 970 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 100 1000 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 1000 0 0 {name=Mread_set_gate_pc W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l153 lab=read_set_n}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l154 lab=rst_n}
C {devices/lab_pin.sym} 180 970 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mread_set_gate_na W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l157 lab=read_set_n}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l158 lab=pulse}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l159 lab=read_set_gate_upper}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mread_set_gate_nb W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l161 lab=read_set_gate_upper}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l162 lab=rd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l163 lab=read_set_gate_lower}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mread_set_gate_nc W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l165 lab=read_set_gate_lower}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l166 lab=rst_n}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1000 0 0 {name=Mread_set_out_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l169 lab=read_set}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l170 lab=read_set_n}
C {devices/lab_pin.sym} 340 970 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=Mread_set_out_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l173 lab=read_set}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l174 lab=read_set_n}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1000 0 0 {name=Mclear_replica_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1030 0 0 {name=l177 lab=clr_rep_n}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l178 lab=read_set}
C {devices/lab_pin.sym} 580 970 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=Mclear_replica_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1070 0 0 {name=l181 lab=clr_rep_n}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l182 lab=read_set}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=Mread_latch_q_pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l185 lab=read_latch_q_mid}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l186 lab=read_clear}
C {devices/lab_pin.sym} 820 970 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=Mread_latch_q_pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l189 lab=read_q}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l190 lab=read_qb}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l191 lab=read_latch_q_mid}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Mread_latch_q_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l193 lab=read_q}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l194 lab=read_clear}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=Mread_latch_q_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l197 lab=read_q}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l198 lab=read_qb}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=Mread_latch_qb_pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l201 lab=read_latch_qb_mid}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l202 lab=read_set}
C {devices/lab_pin.sym} 1060 970 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=Mread_latch_qb_pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l205 lab=read_qb}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l206 lab=read_q}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l207 lab=read_latch_qb_mid}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=Mread_latch_qb_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l209 lab=read_qb}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l210 lab=read_set}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=Mread_latch_qb_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1170 0 0 {name=l213 lab=read_qb}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l214 lab=read_q}
C {devices/lab_pin.sym} 1140 1230 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1000 0 0 {name=Mprecharge_out_p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l217 lab=pre_n}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l218 lab=read_qb}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1300 1000 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=Mprecharge_out_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l221 lab=pre_n}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l222 lab=read_qb}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1000 0 0 {name=Mprecharge_sense_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1030 0 0 {name=l225 lab=pre_sense_n}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l226 lab=pre_n}
C {devices/lab_pin.sym} 1540 970 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1100 0 0 {name=Mprecharge_sense_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1070 0 0 {name=l229 lab=pre_sense_n}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l230 lab=pre_n}
C {devices/lab_pin.sym} 1540 1130 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1000 0 0 {name=Mstart_out_p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l233 lab=start}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l234 lab=pre_sense_n}
C {devices/lab_pin.sym} 1780 970 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1100 0 0 {name=Mstart_out_n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1070 0 0 {name=l237 lab=start}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l238 lab=pre_sense_n}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=Mrpulse_gate_pa W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l241 lab=rpulse_gate_mid}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l242 lab=pre_sense_n}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=Mrpulse_gate_pb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l245 lab=rpulse}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l246 lab=sae}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l247 lab=rpulse_gate_mid}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Mrpulse_gate_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l249 lab=rpulse}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l250 lab=pre_sense_n}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=Mrpulse_gate_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l253 lab=rpulse}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l254 lab=sae}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l256 lab=vss}
T {pre_n drives 17 precharge gates and their wire. rpulse and
start are taken from pre_n itself, so precharge is off before they rise.} 1200 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Msae_delay_1_p W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l257 lab=sae_slow_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l258 lab=sae}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Msae_delay_1_n W=0.42 L=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l261 lab=sae_slow_n}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l262 lab=sae}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1500 0 0 {name=Msae_settle_1_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l265 lab=sae_settle_1}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l266 lab=sae_slow_n}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 1600 0 0 {name=Msae_settle_1_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1570 0 0 {name=l269 lab=sae_settle_1}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l270 lab=sae_slow_n}
C {devices/lab_pin.sym} 260 1630 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1500 0 0 {name=Msae_settle_2_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l273 lab=sae_late_n}
C {devices/lab_pin.sym} 460 1500 0 0 {name=l274 lab=sae_settle_1}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1600 0 0 {name=Msae_settle_2_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l277 lab=sae_late_n}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l278 lab=sae_settle_1}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=Mread_clear_gate_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l281 lab=read_clear}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l282 lab=sae_late_n}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Mread_clear_gate_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l285 lab=read_clear}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l286 lab=rst_n}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=Mread_clear_gate_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l289 lab=read_clear}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l290 lab=sae_late_n}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l291 lab=read_clear_gate_mid}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=Mread_clear_gate_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 0 {name=l293 lab=read_clear_gate_mid}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l294 lab=rst_n}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 740 1700 0 0 {name=l296 lab=vss}
T {sae to precharge on is at least twice the sense latch's
resolution time at ss_cold, so the bitline holds while it decides.} 0 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=Mwrite_set_gate_pa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l297 lab=write_set_n}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l298 lab=pulse}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 2500 0 0 {name=Mwrite_set_gate_pb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 2530 0 0 {name=l301 lab=write_set_n}
C {devices/lab_pin.sym} 60 2500 0 0 {name=l302 lab=wr}
C {devices/lab_pin.sym} 100 2470 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 100 2500 0 0 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=Mwrite_set_gate_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l305 lab=write_set_n}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l306 lab=pulse}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l307 lab=write_set_gate_mid}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=Mwrite_set_gate_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l309 lab=write_set_gate_mid}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l310 lab=wr}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 2500 0 0 {name=Mwrite_set_out_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2530 0 0 {name=l313 lab=write_set}
C {devices/lab_pin.sym} 220 2500 0 0 {name=l314 lab=write_set_n}
C {devices/lab_pin.sym} 260 2470 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 260 2500 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 2600 0 0 {name=Mwrite_set_out_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2570 0 0 {name=l317 lab=write_set}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l318 lab=write_set_n}
C {devices/lab_pin.sym} 260 2630 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 260 2600 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 2500 0 0 {name=Mwrite_latch_q_pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2530 0 0 {name=l321 lab=write_latch_q_mid}
C {devices/lab_pin.sym} 460 2500 0 0 {name=l322 lab=write_clear}
C {devices/lab_pin.sym} 500 2470 0 0 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 2600 0 0 {name=Mwrite_latch_q_pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l325 lab=write_q}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l326 lab=write_qb}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l327 lab=write_latch_q_mid}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 2700 0 0 {name=Mwrite_latch_q_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l329 lab=write_q}
C {devices/lab_pin.sym} 460 2700 0 0 {name=l330 lab=write_clear}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2700 0 0 {name=Mwrite_latch_q_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2670 0 0 {name=l333 lab=write_q}
C {devices/lab_pin.sym} 540 2700 0 0 {name=l334 lab=write_qb}
C {devices/lab_pin.sym} 580 2730 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2500 0 0 {name=Mwrite_latch_qb_pa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2530 0 0 {name=l337 lab=write_latch_qb_mid}
C {devices/lab_pin.sym} 700 2500 0 0 {name=l338 lab=write_set}
C {devices/lab_pin.sym} 740 2470 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 740 2500 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 2600 0 0 {name=Mwrite_latch_qb_pb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2630 0 0 {name=l341 lab=write_qb}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l342 lab=write_q}
C {devices/lab_pin.sym} 740 2570 0 0 {name=l343 lab=write_latch_qb_mid}
C {devices/lab_pin.sym} 740 2600 0 0 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2700 0 0 {name=Mwrite_latch_qb_na W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2670 0 0 {name=l345 lab=write_qb}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l346 lab=write_set}
C {devices/lab_pin.sym} 740 2730 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 740 2700 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=Mwrite_latch_qb_nb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l349 lab=write_qb}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l350 lab=write_q}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 2500 0 0 {name=Mwpulse_out_p W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2530 0 0 {name=l353 lab=wpulse}
C {devices/lab_pin.sym} 940 2500 0 0 {name=l354 lab=write_qb}
C {devices/lab_pin.sym} 980 2470 0 0 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 980 2500 0 0 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=Mwpulse_out_n W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2570 0 0 {name=l357 lab=wpulse}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l358 lab=write_qb}
C {devices/lab_pin.sym} 980 2630 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=Mwrite_delay_1_p W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l361 lab=write_delay_1}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l362 lab=write_q}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=Mwrite_delay_1_n W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l365 lab=write_delay_1}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l366 lab=write_q}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 3000 0 0 {name=Mwrite_delay_2_p W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 3030 0 0 {name=l369 lab=write_delay_2}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l370 lab=write_delay_1}
C {devices/lab_pin.sym} 260 2970 0 0 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 260 3000 0 0 {name=l372 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 3100 0 0 {name=Mwrite_delay_2_n W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 3070 0 0 {name=l373 lab=write_delay_2}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l374 lab=write_delay_1}
C {devices/lab_pin.sym} 260 3130 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 260 3100 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 3000 0 0 {name=Mwrite_delay_3_p W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3030 0 0 {name=l377 lab=write_delay_3}
C {devices/lab_pin.sym} 460 3000 0 0 {name=l378 lab=write_delay_2}
C {devices/lab_pin.sym} 500 2970 0 0 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l380 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 3100 0 0 {name=Mwrite_delay_3_n W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3070 0 0 {name=l381 lab=write_delay_3}
C {devices/lab_pin.sym} 460 3100 0 0 {name=l382 lab=write_delay_2}
C {devices/lab_pin.sym} 500 3130 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l384 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 3000 0 0 {name=Mwrite_delay_4_p W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 3030 0 0 {name=l385 lab=write_clear}
C {devices/lab_pin.sym} 700 3000 0 0 {name=l386 lab=write_delay_3}
C {devices/lab_pin.sym} 740 2970 0 0 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 740 3000 0 0 {name=l388 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 3100 0 0 {name=Mwrite_delay_4_n W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 3070 0 0 {name=l389 lab=write_clear}
C {devices/lab_pin.sym} 700 3100 0 0 {name=l390 lab=write_delay_3}
C {devices/lab_pin.sym} 740 3130 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 740 3100 0 0 {name=l392 lab=vss}
T {The write pulse lasts the four slow inverters plus the latch. Neither rst_n
nor clk can end it early, so a word is never left half-written.} 0 2920 0 0 0.2 0.2 {}
T {Generated by scripts/timing_ctrl_schematic.tcl; edit the script, not this file} -400 -300 0 0 0.2 0.2 {}
