v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail, 5 um, clocked by sae_d, so it
conducts only once both sampling
switches are off} -40 80 0 0 0.2 0.2 {}
T {Input pair, 6 um by 0.3 um, about
4.4 mV sigma of threshold mismatch
between the two and 10 fC of channel
charge. Held there because the charge
dips C1 and C2 and the pair must stay
on at ss_cold} 360 80 0 0 0.2 0.2 {}
T {Cross-coupled pair, NMOS 6 um, PMOS
3 um. At 2 um and 1 um their threshold
mismatch was the largest share of the
offset at fs_hot. Minimum length keeps
the regeneration fast} 1160 80 0 0 0.2 0.2 {}
T {Reset devices, minimum width. They
hang on sae_d, so sae carries only
the switches and one inverter} 1960 80 0 0 0.2 0.2 {}
T {Sampling switches, identical, 1 um, on
while sae is low. rbl_s lags a falling
rbl by about 0.2 ns at tt, which the
replica latch shares, so calibration
takes it up} -40 1080 0 0 0.2 0.2 {}
T {C1 and C2, 4 um by 4 um (35 fF), kept
because C1 loads rbl while it tracks and
a larger one would slow the slope that
turns offset into read time. The pair
draws its 10 fC from them alike, an
estimated common dip of 0.3 V} 360 1080 0 0 0.2 0.2 {}
T {Two inverters from sae to sae_d. The
first trips late (NMOS 0.42 um by 0.3 um), so the tail
starts after sae is near vdd and both
switches are off, at ff_hot too} 1560 1330 0 0 0.2 0.2 {}
T {Output buffers. The strong PMOS trips
them early on a falling output. Their input
load does not depend on the stored result} 760 680 0 0 0.2 0.2 {}
T {Set-reset stage, 1.68 um to flip the
keeper quickly} 1560 680 0 0 0.2 0.2 {}
T {Keeper, weak and long so the set-reset
stage wins at ss_cold and sf_cold} 2360 680 0 0 0.2 0.2 {}
T {Pulls y high while clr_n is low, so q = 1.
2 um, because at 1 um it stalls y at 0.6 V
against the keeper at sf_cold} 3160 680 0 0 0.2 0.2 {}
T {Output inverter for 10 fF, wide because
q falls only one stage after outb} 3960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sae_d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=da}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=rbl_s}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=6 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=db}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vref_s}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=outa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=outb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=da}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=outb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=outa}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=db}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l21 lab=outa}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l22 lab=outb}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M7 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l25 lab=outb}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l26 lab=outa}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l29 lab=outa}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l30 lab=sae_d}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l33 lab=outb}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l34 lab=sae_d}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l37 lab=da}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=sae_d}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l41 lab=db}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 lab=sae_d}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l45 lab=rbl_s}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l46 lab=sae}
C {devices/lab_pin.sym} 20 970 0 1 {name=l47 lab=rbl}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=l49 lab=rbl_s}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l51 lab=vref_s}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l52 lab=sae}
C {devices/lab_pin.sym} 820 970 0 1 {name=l53 lab=vref}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l55 lab=vref_s}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l57 lab=sae_n}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l58 lab=sae}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=M15 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l61 lab=sae_n}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l62 lab=sae}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l65 lab=sae_d}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l66 lab=sae_n}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 1 {name=l69 lab=sae_d}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l70 lab=sae_n}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l73 lab=sa}
C {devices/lab_pin.sym} 780 300 0 0 {name=l74 lab=outa}
C {devices/lab_pin.sym} 820 270 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 1 {name=l77 lab=sa}
C {devices/lab_pin.sym} 780 550 0 0 {name=l78 lab=outa}
C {devices/lab_pin.sym} 820 580 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 550 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l81 lab=sb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l82 lab=outb}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l85 lab=sb}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l86 lab=outb}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M22 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l89 lab=x}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l90 lab=outb}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l93 lab=x}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l94 lab=sa}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l97 lab=y}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l98 lab=outa}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l101 lab=y}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l102 lab=sb}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M26 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l105 lab=y}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l106 lab=x}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=M27 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l109 lab=y}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l110 lab=x}
C {devices/lab_pin.sym} 2420 580 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=M28 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l113 lab=x}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l114 lab=y}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=M29 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l117 lab=x}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l118 lab=y}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l121 lab=y}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l122 lab=clr_n}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=M31 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l125 lab=q}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l126 lab=x}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 550 0 0 {name=M32 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 520 0 1 {name=l129 lab=q}
C {devices/lab_pin.sym} 3980 550 0 0 {name=l130 lab=x}
C {devices/lab_pin.sym} 4020 580 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 4020 550 0 1 {name=l132 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=sae}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=rbl}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=clr_n}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=vss}
