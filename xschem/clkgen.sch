v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 40 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -600 80 0 0 {name=p3 lab=spd}
C {opin.sym} -600 120 0 0 {name=p4 lab=p1}
C {opin.sym} -600 160 0 0 {name=p5 lab=p1b}
C {opin.sym} -600 200 0 0 {name=p6 lab=p1e}
C {opin.sym} -600 240 0 0 {name=p7 lab=p1eb}
C {opin.sym} -600 280 0 0 {name=p8 lab=p2}
C {opin.sym} -600 320 0 0 {name=p9 lab=p2b}
C {opin.sym} -600 360 0 0 {name=p10 lab=pre1}
C {opin.sym} -600 400 0 0 {name=p11 lab=pre1b}
C {opin.sym} -600 440 0 0 {name=p12 lab=en1}
C {opin.sym} -600 480 0 0 {name=p13 lab=pre2}
C {opin.sym} -600 520 0 0 {name=p14 lab=pre2b}
C {opin.sym} -600 560 0 0 {name=p15 lab=en2}
C {opin.sym} -600 600 0 0 {name=p16 lab=strb}
C {opin.sym} -600 640 0 0 {name=p17 lab=rst}
C {opin.sym} -600 680 0 0 {name=p18 lab=rstb}
C {opin.sym} -600 720 0 0 {name=p19 lab=spdo}
C {opin.sym} -600 760 0 0 {name=p20 lab=spdb}
C {iopin.sym} -600 800 0 0 {name=p21 lab=vdd}
C {iopin.sym} -600 840 0 0 {name=p22 lab=vss}

T {clock input} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clk_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {squares up the 1 ns input edge} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=clk_buf}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=clk_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
T {one gate load, minimum} 440 140 0 0 0.15 0.15 {}

T {non-overlap core} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=p1e_stack}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=clk_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=p1e_stack}
C {lab_pin.sym} 820 130 0 1 {name=l22 lab=p1e_int}
C {lab_pin.sym} 780 100 0 0 {name=l23 lab=p2_dly}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=p1e_int}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=clk_n}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l29 lab=p1e_int}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=p2_dly}
C {lab_pin.sym} 980 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l32 lab=vss}
T {series pull-up 4x to rise as fast as it falls} 840 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP5 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l34 lab=p1n_stack}
C {lab_pin.sym} 1280 0 0 0 {name=l35 lab=p1e_int}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP6 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l37 lab=p1n_stack}
C {lab_pin.sym} 1320 130 0 1 {name=l38 lab=p1_n}
C {lab_pin.sym} 1280 100 0 0 {name=l39 lab=p1e_rc}
C {lab_pin.sym} 1320 100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=p1_n}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=p1e_int}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l45 lab=p1_n}
C {lab_pin.sym} 1440 200 0 0 {name=l46 lab=p1e_rc}
C {lab_pin.sym} 1480 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 1 {name=l48 lab=vss}
T {drives p1 driver and both preset gates} 1340 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l50 lab=p2_stack}
C {lab_pin.sym} 1780 0 0 0 {name=l51 lab=clk_buf}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l53 lab=p2_stack}
C {lab_pin.sym} 1820 130 0 1 {name=l54 lab=p2_int}
C {lab_pin.sym} 1780 100 0 0 {name=l55 lab=p1_dly}
C {lab_pin.sym} 1820 100 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=p2_int}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=clk_buf}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 170 0 1 {name=l61 lab=p2_int}
C {lab_pin.sym} 1940 200 0 0 {name=l62 lab=p1_dly}
C {lab_pin.sym} 1980 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1980 200 0 1 {name=l64 lab=vss}
T {series pull-up 4x to rise as fast as it falls} 1840 260 0 0 0.15 0.15 {}

T {delays} 0 480 0 0 0.2 0.2 {}
T {delays are poly resistors into nfet gate capacitors rather than delay cells, which spread too far between ss_cold and ff_cold for the 1.5 to 3 ns gap. the nfet load loses capacitance as its threshold rises, which offsets part of the slower gates at ss.} 0 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R0 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l65 lab=p1e_int}
C {lab_pin.sym} 0 630 0 1 {name=l66 lab=p1e_rc}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=vss}
T {sets p1e 0.7 ns ahead of p1} 20 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 700 0 0 {name=MC0 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 670 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 130 700 0 0 {name=l69 lab=p1e_rc}
C {lab_pin.sym} 170 730 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 170 700 0 1 {name=l71 lab=vss}
T {about 75 ff gate capacitor} 190 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=R1 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l72 lab=p1b}
C {lab_pin.sym} 400 630 0 1 {name=l73 lab=p1b_rc}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=vss}
T {sets 2 ns gap after p1} 420 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 700 0 0 {name=MC1 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 530 700 0 0 {name=l76 lab=p1b_rc}
C {lab_pin.sym} 570 730 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 570 700 0 1 {name=l78 lab=vss}
T {about 75 ff gate capacitor} 590 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l80 lab=p1_dly}
C {lab_pin.sym} 780 600 0 0 {name=l81 lab=p1b_rc}
C {lab_pin.sym} 820 600 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l83 lab=p1_dly}
C {lab_pin.sym} 780 700 0 0 {name=l84 lab=p1b_rc}
C {lab_pin.sym} 820 730 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l86 lab=vss}
T {2:1 puts the trip point near vdd/2} 840 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R2 L=34.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l87 lab=p2b}
C {lab_pin.sym} 1200 630 0 1 {name=l88 lab=p2b_rc}
C {lab_pin.sym} 1180 600 0 0 {name=l89 lab=vss}
T {sets 2 ns gap after p2} 1220 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 700 0 0 {name=MC2 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 670 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1330 700 0 0 {name=l91 lab=p2b_rc}
C {lab_pin.sym} 1370 730 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1370 700 0 1 {name=l93 lab=vss}
T {about 75 ff gate capacitor} 1390 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1620 630 0 1 {name=l95 lab=p2_dly}
C {lab_pin.sym} 1580 600 0 0 {name=l96 lab=p2b_rc}
C {lab_pin.sym} 1620 600 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l98 lab=p2_dly}
C {lab_pin.sym} 1580 700 0 0 {name=l99 lab=p2b_rc}
C {lab_pin.sym} 1620 730 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l101 lab=vss}
T {2:1 puts the trip point near vdd/2} 1640 740 0 0 0.15 0.15 {}

T {phase drivers} 0 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP11 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l103 lab=p1eb}
C {lab_pin.sym} -20 1200 0 0 {name=l104 lab=p1e_int}
C {lab_pin.sym} 20 1200 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN11 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l106 lab=p1eb}
C {lab_pin.sym} -20 1300 0 0 {name=l107 lab=p1e_int}
C {lab_pin.sym} 20 1330 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l109 lab=vss}
T {100 ff, edges match p1} 40 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l111 lab=p1e_n}
C {lab_pin.sym} 380 1200 0 0 {name=l112 lab=p1e_int}
C {lab_pin.sym} 420 1200 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l114 lab=p1e_n}
C {lab_pin.sym} 380 1300 0 0 {name=l115 lab=p1e_int}
C {lab_pin.sym} 420 1330 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l117 lab=vss}
T {predriver} 440 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP13 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=l119 lab=p1e}
C {lab_pin.sym} 780 1200 0 0 {name=l120 lab=p1e_n}
C {lab_pin.sym} 820 1200 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MN13 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l122 lab=p1e}
C {lab_pin.sym} 780 1300 0 0 {name=l123 lab=p1e_n}
C {lab_pin.sym} 820 1330 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l125 lab=vss}
T {100 ff, edges match p1} 840 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP14 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l127 lab=p1}
C {lab_pin.sym} 1180 1200 0 0 {name=l128 lab=p1_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MN14 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l130 lab=p1}
C {lab_pin.sym} 1180 1300 0 0 {name=l131 lab=p1_n}
C {lab_pin.sym} 1220 1330 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l133 lab=vss}
T {300 ff in 0.5 ns} 1240 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l135 lab=p1_int}
C {lab_pin.sym} 1580 1200 0 0 {name=l136 lab=p1_n}
C {lab_pin.sym} 1620 1200 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l138 lab=p1_int}
C {lab_pin.sym} 1580 1300 0 0 {name=l139 lab=p1_n}
C {lab_pin.sym} 1620 1330 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l141 lab=vss}
T {predriver} 1640 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP16 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2020 1230 0 1 {name=l143 lab=p1b}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 lab=p1_int}
C {lab_pin.sym} 2020 1200 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MN16 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l146 lab=p1b}
C {lab_pin.sym} 1980 1300 0 0 {name=l147 lab=p1_int}
C {lab_pin.sym} 2020 1330 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l149 lab=vss}
T {300 ff in 0.5 ns} 2040 1340 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP17 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l151 lab=p2b}
C {lab_pin.sym} -20 1800 0 0 {name=l152 lab=p2_int}
C {lab_pin.sym} 20 1800 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MN17 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l154 lab=p2b}
C {lab_pin.sym} -20 1900 0 0 {name=l155 lab=p2_int}
C {lab_pin.sym} 20 1930 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 20 1900 0 1 {name=l157 lab=vss}
T {300 ff in 0.5 ns} 40 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MP18 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l159 lab=p2_n}
C {lab_pin.sym} 380 1800 0 0 {name=l160 lab=p2_int}
C {lab_pin.sym} 420 1800 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MN18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l162 lab=p2_n}
C {lab_pin.sym} 380 1900 0 0 {name=l163 lab=p2_int}
C {lab_pin.sym} 420 1930 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 420 1900 0 1 {name=l165 lab=vss}
T {predriver, also drives pre2 and en2} 440 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MP19 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l167 lab=p2}
C {lab_pin.sym} 780 1800 0 0 {name=l168 lab=p2_n}
C {lab_pin.sym} 820 1800 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=MN19 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l170 lab=p2}
C {lab_pin.sym} 780 1900 0 0 {name=l171 lab=p2_n}
C {lab_pin.sym} 820 1930 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 820 1900 0 1 {name=l173 lab=vss}
T {300 ff in 0.5 ns} 840 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MP20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1220 1830 0 1 {name=l175 lab=strb}
C {lab_pin.sym} 1180 1800 0 0 {name=l176 lab=p1}
C {lab_pin.sym} 1220 1800 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 1 {name=l178 lab=strb}
C {lab_pin.sym} 1180 1900 0 0 {name=l179 lab=p1}
C {lab_pin.sym} 1220 1930 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1220 1900 0 1 {name=l181 lab=vss}
T {50 ff, taken after p1 so it trips once p1 is off} 1240 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MP21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1620 1830 0 1 {name=l183 lab=rst}
C {lab_pin.sym} 1580 1800 0 0 {name=l184 lab=rst_n}
C {lab_pin.sym} 1620 1800 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1870 0 1 {name=l186 lab=rst}
C {lab_pin.sym} 1580 1900 0 0 {name=l187 lab=rst_n}
C {lab_pin.sym} 1620 1930 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1620 1900 0 1 {name=l189 lab=vss}
T {100 ff, not timed} 1640 1940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MP22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2020 1830 0 1 {name=l191 lab=rstb}
C {lab_pin.sym} 1980 1800 0 0 {name=l192 lab=rst}
C {lab_pin.sym} 2020 1800 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l194 lab=rstb}
C {lab_pin.sym} 1980 1900 0 0 {name=l195 lab=rst}
C {lab_pin.sym} 2020 1930 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2020 1900 0 1 {name=l197 lab=vss}
T {100 ff, not timed} 2040 1940 0 0 0.15 0.15 {}

T {phase 1 preset and enable} 0 2300 0 0 0.2 0.2 {}
T {en1 waits for pre1 to fall, so the two never overlap whatever the corner.} 0 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2400 0 0 {name=R3 L=94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=l198 lab=p1}
C {lab_pin.sym} 0 2430 0 1 {name=l199 lab=p1_rc}
C {lab_pin.sym} -20 2400 0 0 {name=l200 lab=vss}
T {sets the 4 ns preset} 20 2390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 2500 0 0 {name=MC3 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 2470 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 130 2500 0 0 {name=l202 lab=p1_rc}
C {lab_pin.sym} 170 2530 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 170 2500 0 1 {name=l204 lab=vss}
T {about 75 ff gate capacitor} 190 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MP23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 420 2430 0 1 {name=l206 lab=pre1_end_n}
C {lab_pin.sym} 380 2400 0 0 {name=l207 lab=p1_rc}
C {lab_pin.sym} 420 2400 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l209 lab=pre1_end_n}
C {lab_pin.sym} 380 2500 0 0 {name=l210 lab=p1_rc}
C {lab_pin.sym} 420 2530 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 420 2500 0 1 {name=l212 lab=vss}
T {2:1 puts the trip point near vdd/2} 440 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MP24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 820 2430 0 1 {name=l214 lab=pre1_end}
C {lab_pin.sym} 780 2400 0 0 {name=l215 lab=pre1_end_n}
C {lab_pin.sym} 820 2400 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=MN24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2470 0 1 {name=l217 lab=pre1_end}
C {lab_pin.sym} 780 2500 0 0 {name=l218 lab=pre1_end_n}
C {lab_pin.sym} 820 2530 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 820 2500 0 1 {name=l220 lab=vss}
T {one gate load, small} 840 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MP25 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1220 2430 0 1 {name=l222 lab=pre1_stack}
C {lab_pin.sym} 1180 2400 0 0 {name=l223 lab=p1_n}
C {lab_pin.sym} 1220 2400 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=MP26 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l225 lab=pre1_stack}
C {lab_pin.sym} 1220 2530 0 1 {name=l226 lab=pre1}
C {lab_pin.sym} 1180 2500 0 0 {name=l227 lab=pre1_end}
C {lab_pin.sym} 1220 2500 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MN25 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l229 lab=pre1}
C {lab_pin.sym} 1180 2600 0 0 {name=l230 lab=p1_n}
C {lab_pin.sym} 1220 2630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2600 0 0 {name=MN26 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2570 0 1 {name=l233 lab=pre1}
C {lab_pin.sym} 1340 2600 0 0 {name=l234 lab=pre1_end}
C {lab_pin.sym} 1380 2630 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1380 2600 0 1 {name=l236 lab=vss}
T {100 ff, fast fall ends the preset} 1240 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2400 0 0 {name=MP27 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1720 2430 0 1 {name=l238 lab=en1_stack1}
C {lab_pin.sym} 1680 2400 0 0 {name=l239 lab=p1_n}
C {lab_pin.sym} 1720 2400 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2500 0 0 {name=MP28 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2470 0 1 {name=l241 lab=en1_stack1}
C {lab_pin.sym} 1720 2530 0 1 {name=l242 lab=en1_stack2}
C {lab_pin.sym} 1680 2500 0 0 {name=l243 lab=pre1_end_n}
C {lab_pin.sym} 1720 2500 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2600 0 0 {name=MP29 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 1 {name=l245 lab=en1_stack2}
C {lab_pin.sym} 1720 2630 0 1 {name=l246 lab=en1}
C {lab_pin.sym} 1680 2600 0 0 {name=l247 lab=pre1}
C {lab_pin.sym} 1720 2600 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2700 0 0 {name=MN27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2670 0 1 {name=l249 lab=en1}
C {lab_pin.sym} 1680 2700 0 0 {name=l250 lab=p1_n}
C {lab_pin.sym} 1720 2730 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1720 2700 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2700 0 0 {name=MN28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 2670 0 1 {name=l253 lab=en1}
C {lab_pin.sym} 1840 2700 0 0 {name=l254 lab=pre1_end_n}
C {lab_pin.sym} 1880 2730 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1880 2700 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2700 0 0 {name=MN29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2670 0 1 {name=l257 lab=en1}
C {lab_pin.sym} 2000 2700 0 0 {name=l258 lab=pre1}
C {lab_pin.sym} 2040 2730 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2040 2700 0 1 {name=l260 lab=vss}
T {100 ff through three series pull-ups} 1740 2760 0 0 0.15 0.15 {}

T {phase 2 preset and enable} 0 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3000 0 0 {name=R4 L=94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 1 {name=l261 lab=p2}
C {lab_pin.sym} 0 3030 0 1 {name=l262 lab=p2_rc}
C {lab_pin.sym} -20 3000 0 0 {name=l263 lab=vss}
T {sets the 4 ns preset} 20 2990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 3100 0 0 {name=MC4 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 3070 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 130 3100 0 0 {name=l265 lab=p2_rc}
C {lab_pin.sym} 170 3130 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 170 3100 0 1 {name=l267 lab=vss}
T {about 75 ff gate capacitor} 190 3120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MP30 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 420 3030 0 1 {name=l269 lab=pre2_end_n}
C {lab_pin.sym} 380 3000 0 0 {name=l270 lab=p2_rc}
C {lab_pin.sym} 420 3000 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3100 0 0 {name=MN30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l272 lab=pre2_end_n}
C {lab_pin.sym} 380 3100 0 0 {name=l273 lab=p2_rc}
C {lab_pin.sym} 420 3130 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 420 3100 0 1 {name=l275 lab=vss}
T {2:1 puts the trip point near vdd/2} 440 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 820 3030 0 1 {name=l277 lab=pre2_end}
C {lab_pin.sym} 780 3000 0 0 {name=l278 lab=pre2_end_n}
C {lab_pin.sym} 820 3000 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3100 0 0 {name=MN31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3070 0 1 {name=l280 lab=pre2_end}
C {lab_pin.sym} 780 3100 0 0 {name=l281 lab=pre2_end_n}
C {lab_pin.sym} 820 3130 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 820 3100 0 1 {name=l283 lab=vss}
T {one gate load, small} 840 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MP32 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 1220 3030 0 1 {name=l285 lab=pre2_stack}
C {lab_pin.sym} 1180 3000 0 0 {name=l286 lab=p2_n}
C {lab_pin.sym} 1220 3000 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3100 0 0 {name=MP33 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l288 lab=pre2_stack}
C {lab_pin.sym} 1220 3130 0 1 {name=l289 lab=pre2}
C {lab_pin.sym} 1180 3100 0 0 {name=l290 lab=pre2_end}
C {lab_pin.sym} 1220 3100 0 1 {name=l291 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MN32 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l292 lab=pre2}
C {lab_pin.sym} 1180 3200 0 0 {name=l293 lab=p2_n}
C {lab_pin.sym} 1220 3230 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 1220 3200 0 1 {name=l295 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3200 0 0 {name=MN33 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3170 0 1 {name=l296 lab=pre2}
C {lab_pin.sym} 1340 3200 0 0 {name=l297 lab=pre2_end}
C {lab_pin.sym} 1380 3230 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 1380 3200 0 1 {name=l299 lab=vss}
T {100 ff, fast fall ends the preset} 1240 3260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3000 0 0 {name=MP34 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2970 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1720 3030 0 1 {name=l301 lab=en2_stack1}
C {lab_pin.sym} 1680 3000 0 0 {name=l302 lab=p2_n}
C {lab_pin.sym} 1720 3000 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3100 0 0 {name=MP35 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 3070 0 1 {name=l304 lab=en2_stack1}
C {lab_pin.sym} 1720 3130 0 1 {name=l305 lab=en2_stack2}
C {lab_pin.sym} 1680 3100 0 0 {name=l306 lab=pre2_end_n}
C {lab_pin.sym} 1720 3100 0 1 {name=l307 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3200 0 0 {name=MP36 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 3170 0 1 {name=l308 lab=en2_stack2}
C {lab_pin.sym} 1720 3230 0 1 {name=l309 lab=en2}
C {lab_pin.sym} 1680 3200 0 0 {name=l310 lab=pre2}
C {lab_pin.sym} 1720 3200 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3300 0 0 {name=MN34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 3270 0 1 {name=l312 lab=en2}
C {lab_pin.sym} 1680 3300 0 0 {name=l313 lab=p2_n}
C {lab_pin.sym} 1720 3330 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1720 3300 0 1 {name=l315 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 3300 0 0 {name=MN35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 3270 0 1 {name=l316 lab=en2}
C {lab_pin.sym} 1840 3300 0 0 {name=l317 lab=pre2_end_n}
C {lab_pin.sym} 1880 3330 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1880 3300 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 3300 0 0 {name=MN36 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 3270 0 1 {name=l320 lab=en2}
C {lab_pin.sym} 2000 3300 0 0 {name=l321 lab=pre2}
C {lab_pin.sym} 2040 3330 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 2040 3300 0 1 {name=l323 lab=vss}
T {100 ff through three series pull-ups} 1740 3360 0 0 0.15 0.15 {}
T {preset complements and mode buffers} 0 3500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MPB1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l902 lab=pre1}
C {lab_pin.sym} 20 3630 0 1 {name=l903 lab=pre1b}
C {lab_pin.sym} 20 3600 0 1 {name=l904 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=MNB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l905 lab=pre1b}
C {lab_pin.sym} -20 3700 0 0 {name=l906 lab=pre1}
C {lab_pin.sym} 20 3730 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 20 3700 0 1 {name=l908 lab=vss}
T {drives the preset pfets, 100 fF} 40 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=MPB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 380 3600 0 0 {name=l910 lab=pre2}
C {lab_pin.sym} 420 3630 0 1 {name=l911 lab=pre2b}
C {lab_pin.sym} 420 3600 0 1 {name=l912 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3700 0 0 {name=MNB2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3670 0 1 {name=l913 lab=pre2b}
C {lab_pin.sym} 380 3700 0 0 {name=l914 lab=pre2}
C {lab_pin.sym} 420 3730 0 1 {name=l915 lab=vss}
C {lab_pin.sym} 420 3700 0 1 {name=l916 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=MPS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} 780 3600 0 0 {name=l918 lab=spd}
C {lab_pin.sym} 820 3630 0 1 {name=l919 lab=spdb}
C {lab_pin.sym} 820 3600 0 1 {name=l920 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3700 0 0 {name=MNS1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3670 0 1 {name=l921 lab=spdb}
C {lab_pin.sym} 780 3700 0 0 {name=l922 lab=spd}
C {lab_pin.sym} 820 3730 0 1 {name=l923 lab=vss}
C {lab_pin.sym} 820 3700 0 1 {name=l924 lab=vss}
T {static level, minimum size} 840 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=MPS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l925 lab=vdd}
C {lab_pin.sym} 1180 3600 0 0 {name=l926 lab=spdb}
C {lab_pin.sym} 1220 3630 0 1 {name=l927 lab=spdo}
C {lab_pin.sym} 1220 3600 0 1 {name=l928 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3700 0 0 {name=MNS2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 1 {name=l929 lab=spdo}
C {lab_pin.sym} 1180 3700 0 0 {name=l930 lab=spdb}
C {lab_pin.sym} 1220 3730 0 1 {name=l931 lab=vss}
C {lab_pin.sym} 1220 3700 0 1 {name=l932 lab=vss}
