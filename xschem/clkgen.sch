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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ck_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=ck_n}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {clk inverted for p1e alone, small} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=R0 L=1.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -70 0 1 {name=l10 lab=cdn_r}
C {lab_pin.sym} 380 -100 0 0 {name=l11 lab=vss}
T {with mp2 and mc1, holds p1 on about 0.8 ns after p1e falls} 420 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=cdn_r}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=cdn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vdd}
T {charges cdn once clk falls} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l16 lab=cdn}
C {lab_pin.sym} 420 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 420 100 0 1 {name=l19 lab=vss}
T {clears cdn as clk rises} 440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MC1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=cdn}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=vdd}
T {about 35 ff, most of it below vdd-vtp} 840 40 0 0 0.15 0.15 {}

T {phase 1 outputs} 0 300 0 0 0.2 0.2 {}
T {p1 rises as q2 falls through the vtn of its wide nfet and falls when cdn rises. p1e follows clk instead of cdn, so it opens first.} 0 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP3 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=p1e_s}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=ck_n}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP4 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l28 lab=p1e_s}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=p1e}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=q2}
C {lab_pin.sym} 20 500 0 1 {name=l31 lab=vdd}
T {series pull-up, p1e is 20 ff} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l32 lab=p1e}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=q2}
C {lab_pin.sym} 20 600 0 1 {name=l35 lab=vss}
T {wide for a trip near vtn} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 1 {name=l36 lab=p1e}
C {lab_pin.sym} 180 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 140 600 0 0 {name=l38 lab=ck_n}
C {lab_pin.sym} 180 600 0 1 {name=l39 lab=vss}
T {minimum} 200 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP5 L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l41 lab=p1eb}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=p1e}
C {lab_pin.sym} 420 400 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN5 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l44 lab=p1eb}
C {lab_pin.sym} 420 530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=p1e}
C {lab_pin.sym} 420 500 0 1 {name=l47 lab=vss}
T {40 ff} 440 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP6 L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l49 lab=p1_s}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=cdn}
C {lab_pin.sym} 820 400 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP7 L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l52 lab=p1_s}
C {lab_pin.sym} 820 530 0 1 {name=l53 lab=p1}
C {lab_pin.sym} 780 500 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 820 500 0 1 {name=l55 lab=vdd}
T {series pull-up for 100 ff} 840 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN6 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l56 lab=p1}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=q2}
C {lab_pin.sym} 820 600 0 1 {name=l59 lab=vss}
T {wide, so p1 trips near the vtn of q2, which offsets the slower ramp at ss} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l60 lab=p1}
C {lab_pin.sym} 980 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 940 600 0 0 {name=l62 lab=cdn}
C {lab_pin.sym} 980 600 0 1 {name=l63 lab=vss}
T {weak, so cdn must rise well past mid-rail} 1000 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP8 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l65 lab=p1b}
C {lab_pin.sym} 1380 400 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 1420 400 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN8 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l68 lab=p1b}
C {lab_pin.sym} 1420 530 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l70 lab=p1}
C {lab_pin.sym} 1420 500 0 1 {name=l71 lab=vss}
T {300 ff in 0.5 ns} 1440 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MP9 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l73 lab=strb_s}
C {lab_pin.sym} 1780 400 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 1820 400 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l76 lab=strb}
C {lab_pin.sym} 1820 530 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 1820 500 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 400 0 0 {name=MP9B L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l72b lab=strb_s}
C {lab_pin.sym} 1980 430 0 1 {name=l73b lab=strb_t}
C {lab_pin.sym} 1940 400 0 0 {name=l74b lab=clk}
C {lab_pin.sym} 1980 400 0 1 {name=l75b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 500 0 0 {name=MN9B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 470 0 1 {name=l76b lab=strb}
C {lab_pin.sym} 1980 530 0 1 {name=l77b lab=vss}
C {lab_pin.sym} 1940 500 0 0 {name=l78b lab=clk}
C {lab_pin.sym} 1980 500 0 1 {name=l79b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 400 0 0 {name=MP9C L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 370 0 1 {name=l72c lab=strb_t}
C {lab_pin.sym} 2140 430 0 1 {name=l73c lab=strb}
C {lab_pin.sym} 2100 400 0 0 {name=l74c lab=p2}
C {lab_pin.sym} 2140 400 0 1 {name=l75c lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 500 0 0 {name=MN9C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 470 0 1 {name=l76c lab=strb}
C {lab_pin.sym} 2140 530 0 1 {name=l77c lab=vss}
C {lab_pin.sym} 2100 500 0 0 {name=l78c lab=p2}
C {lab_pin.sym} 2140 500 0 1 {name=l79c lab=vss}
T {strb = NOR(p1, clk, p2), 50 ff: high only in the gap after the CLK fall between p1 off and p2 on,
about 1.9 ns at tt. The StrongARMs decide in its first 0.3 ns and the SR latches hold the code from
then on, so neither comparator is latched at a CLK edge or while pre1 presets int2's output, and
its reset falls together with p2's rise. Three series pfets at three times the old inverter's width.} 1840 540 0 0 0.15 0.15 {}

T {phase 1 preset and enable} 0 800 0 0 0.2 0.2 {}
T {pre1 is p1 while q1 is still low. en1 waits for pre1 to fall, so the two never overlap whatever the corner.} 0 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l81 lab=pre1_s2}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=cdn}
C {lab_pin.sym} 20 900 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l84 lab=pre1_s2}
C {lab_pin.sym} 20 1030 0 1 {name=l85 lab=pre1_s1}
C {lab_pin.sym} -20 1000 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 20 1000 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l88 lab=pre1_s1}
C {lab_pin.sym} 20 1130 0 1 {name=l89 lab=pre1}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=q2}
C {lab_pin.sym} 20 1100 0 1 {name=l91 lab=vdd}
T {three series pull-ups for 20 ff} 40 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN10 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l92 lab=pre1}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=q2}
C {lab_pin.sym} 20 1200 0 1 {name=l95 lab=vss}
T {wide, trips with p1} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1200 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1170 0 1 {name=l96 lab=pre1}
C {lab_pin.sym} 180 1230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 140 1200 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 180 1200 0 1 {name=l99 lab=vss}
T {ends the preset as q1 rises} 200 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l100 lab=pre1}
C {lab_pin.sym} 340 1230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 300 1200 0 0 {name=l102 lab=cdn}
C {lab_pin.sym} 340 1200 0 1 {name=l103 lab=vss}
T {minimum} 360 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=MP13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 720 930 0 1 {name=l105 lab=pre1b}
C {lab_pin.sym} 680 900 0 0 {name=l106 lab=pre1}
C {lab_pin.sym} 720 900 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l108 lab=pre1b}
C {lab_pin.sym} 720 1030 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 680 1000 0 0 {name=l110 lab=pre1}
C {lab_pin.sym} 720 1000 0 1 {name=l111 lab=vss}
T {drives the preset pfets, fast so en1 finds them off} 740 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MP14 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1120 930 0 1 {name=l113 lab=en1_s2}
C {lab_pin.sym} 1080 900 0 0 {name=l114 lab=cdn}
C {lab_pin.sym} 1120 900 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MP15 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l116 lab=en1_s2}
C {lab_pin.sym} 1120 1030 0 1 {name=l117 lab=en1_s1}
C {lab_pin.sym} 1080 1000 0 0 {name=l118 lab=p1b}
C {lab_pin.sym} 1120 1000 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1100 0 0 {name=MP16 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l120 lab=en1_s1}
C {lab_pin.sym} 1120 1130 0 1 {name=l121 lab=en1}
C {lab_pin.sym} 1080 1100 0 0 {name=l122 lab=pre1}
C {lab_pin.sym} 1120 1100 0 1 {name=l123 lab=vdd}
T {three series pull-ups for 20 ff} 1140 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l124 lab=en1}
C {lab_pin.sym} 1120 1230 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1080 1200 0 0 {name=l126 lab=pre1}
C {lab_pin.sym} 1120 1200 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l128 lab=en1}
C {lab_pin.sym} 1280 1230 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1240 1200 0 0 {name=l130 lab=p1b}
C {lab_pin.sym} 1280 1200 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1200 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 1 {name=l132 lab=en1}
C {lab_pin.sym} 1440 1230 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1400 1200 0 0 {name=l134 lab=cdn}
C {lab_pin.sym} 1440 1200 0 1 {name=l135 lab=vss}
T {minimum, cdn ends en1 with p1} 1460 1260 0 0 0.15 0.15 {}

T {delay line q1} 0 1400 0 0 0.2 0.2 {}
T {q1 is a slow copy of p1, made by its own nor from the same inputs. it rises through r1 to end pre1 and falls through r2 to release p2. poly resistors into a pfet capacitor spread less between ss_cold and ff_cold than long-channel current sources do.} 0 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP17 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=q1_t}
C {lab_pin.sym} -20 1500 0 0 {name=l138 lab=cdn}
C {lab_pin.sym} 20 1500 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP18 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l140 lab=q1_t}
C {lab_pin.sym} 20 1630 0 1 {name=l141 lab=q1_u}
C {lab_pin.sym} -20 1600 0 0 {name=l142 lab=q2}
C {lab_pin.sym} 20 1600 0 1 {name=l143 lab=vdd}
T {series pull-up, wide so r1 sets the rise} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1800 0 0 {name=R1 L=34.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 1 {name=l144 lab=q1_u}
C {lab_pin.sym} 0 1830 0 1 {name=l145 lab=q1}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=vss}
T {sets the 4 ns preset} 20 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l147 lab=q1_d}
C {lab_pin.sym} 420 1730 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 380 1700 0 0 {name=l149 lab=q2}
C {lab_pin.sym} 420 1700 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1700 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1670 0 1 {name=l151 lab=q1_d}
C {lab_pin.sym} 580 1730 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 540 1700 0 0 {name=l153 lab=cdn}
C {lab_pin.sym} 580 1700 0 1 {name=l154 lab=vss}
T {r2 sets the fall} 600 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1900 0 0 {name=R2 L=17.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1870 0 1 {name=l155 lab=q1}
C {lab_pin.sym} 400 1930 0 1 {name=l156 lab=q1_d}
C {lab_pin.sym} 380 1900 0 0 {name=l157 lab=vss}
T {sets the 2 ns gap after p1} 420 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MC2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l160 lab=q1}
C {lab_pin.sym} 820 1800 0 1 {name=l161 lab=vdd}
T {about 130 ff, most of it below vdd-vtp} 840 1840 0 0 0.15 0.15 {}

T {phase 2 outputs} 0 2100 0 0 0.2 0.2 {}
T {p2 rises as q1 falls through the vtn of its wide nfet and falls with clk.} 0 2060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MP19 L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l163 lab=p2_s}
C {lab_pin.sym} -20 2200 0 0 {name=l164 lab=clk}
C {lab_pin.sym} 20 2200 0 1 {name=l165 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MP20 L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l166 lab=p2_s}
C {lab_pin.sym} 20 2330 0 1 {name=l167 lab=p2}
C {lab_pin.sym} -20 2300 0 0 {name=l168 lab=q1}
C {lab_pin.sym} 20 2300 0 1 {name=l169 lab=vdd}
T {series pull-up for 100 ff} 40 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MN19 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l170 lab=p2}
C {lab_pin.sym} 20 2430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l172 lab=q1}
C {lab_pin.sym} 20 2400 0 1 {name=l173 lab=vss}
T {wide, as in phase 1} 40 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 2400 0 0 {name=MN20 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2370 0 1 {name=l174 lab=p2}
C {lab_pin.sym} 180 2430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 140 2400 0 0 {name=l176 lab=clk}
C {lab_pin.sym} 180 2400 0 1 {name=l177 lab=vss}
T {ends p2 as clk rises} 200 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MP21 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 620 2230 0 1 {name=l179 lab=p2b}
C {lab_pin.sym} 580 2200 0 0 {name=l180 lab=p2}
C {lab_pin.sym} 620 2200 0 1 {name=l181 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=MN21 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l182 lab=p2b}
C {lab_pin.sym} 620 2330 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 580 2300 0 0 {name=l184 lab=p2}
C {lab_pin.sym} 620 2300 0 1 {name=l185 lab=vss}
T {300 ff in 0.5 ns} 640 2340 0 0 0.15 0.15 {}

T {phase 2 preset and enable} 0 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MP22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l187 lab=pre2_s2}
C {lab_pin.sym} -20 2700 0 0 {name=l188 lab=clk}
C {lab_pin.sym} 20 2700 0 1 {name=l189 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MP23 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l190 lab=pre2_s2}
C {lab_pin.sym} 20 2830 0 1 {name=l191 lab=pre2_s1}
C {lab_pin.sym} -20 2800 0 0 {name=l192 lab=q2}
C {lab_pin.sym} 20 2800 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MP24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l194 lab=pre2_s1}
C {lab_pin.sym} 20 2930 0 1 {name=l195 lab=pre2}
C {lab_pin.sym} -20 2900 0 0 {name=l196 lab=q1}
C {lab_pin.sym} 20 2900 0 1 {name=l197 lab=vdd}
T {three series pull-ups for 20 ff} 40 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MN22 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l198 lab=pre2}
C {lab_pin.sym} 20 3030 0 1 {name=l199 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l200 lab=q1}
C {lab_pin.sym} 20 3000 0 1 {name=l201 lab=vss}
T {wide, trips with p2} 40 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 3000 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2970 0 1 {name=l202 lab=pre2}
C {lab_pin.sym} 180 3030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 140 3000 0 0 {name=l204 lab=q2}
C {lab_pin.sym} 180 3000 0 1 {name=l205 lab=vss}
T {ends the preset as q2 rises} 200 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 3000 0 0 {name=MN24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2970 0 1 {name=l206 lab=pre2}
C {lab_pin.sym} 340 3030 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 300 3000 0 0 {name=l208 lab=clk}
C {lab_pin.sym} 340 3000 0 1 {name=l209 lab=vss}
T {minimum} 360 3080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=MP25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 720 2730 0 1 {name=l211 lab=pre2b}
C {lab_pin.sym} 680 2700 0 0 {name=l212 lab=pre2}
C {lab_pin.sym} 720 2700 0 1 {name=l213 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2800 0 0 {name=MN25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2770 0 1 {name=l214 lab=pre2b}
C {lab_pin.sym} 720 2830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 680 2800 0 0 {name=l216 lab=pre2}
C {lab_pin.sym} 720 2800 0 1 {name=l217 lab=vss}
T {drives the preset pfets, fast so en2 finds them off} 740 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2700 0 0 {name=MP26 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2670 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1120 2730 0 1 {name=l219 lab=en2_s2}
C {lab_pin.sym} 1080 2700 0 0 {name=l220 lab=clk}
C {lab_pin.sym} 1120 2700 0 1 {name=l221 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2800 0 0 {name=MP27 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 1 {name=l222 lab=en2_s2}
C {lab_pin.sym} 1120 2830 0 1 {name=l223 lab=en2_s1}
C {lab_pin.sym} 1080 2800 0 0 {name=l224 lab=p2b}
C {lab_pin.sym} 1120 2800 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2900 0 0 {name=MP28 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2870 0 1 {name=l226 lab=en2_s1}
C {lab_pin.sym} 1120 2930 0 1 {name=l227 lab=en2}
C {lab_pin.sym} 1080 2900 0 0 {name=l228 lab=pre2}
C {lab_pin.sym} 1120 2900 0 1 {name=l229 lab=vdd}
T {three series pull-ups for 20 ff} 1140 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3000 0 0 {name=MN26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 1 {name=l230 lab=en2}
C {lab_pin.sym} 1120 3030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1080 3000 0 0 {name=l232 lab=pre2}
C {lab_pin.sym} 1120 3000 0 1 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3000 0 0 {name=MN27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 1 {name=l234 lab=en2}
C {lab_pin.sym} 1280 3030 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1240 3000 0 0 {name=l236 lab=p2b}
C {lab_pin.sym} 1280 3000 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 3000 0 0 {name=MN28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2970 0 1 {name=l238 lab=en2}
C {lab_pin.sym} 1440 3030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1400 3000 0 0 {name=l240 lab=clk}
C {lab_pin.sym} 1440 3000 0 1 {name=l241 lab=vss}
T {minimum, clk ends en2 before p2} 1460 3060 0 0 0.15 0.15 {}

T {delay line q2} 0 3200 0 0 0.2 0.2 {}
T {q2 is a slow copy of p2 in the same way. it rises through r3 to end pre2 and falls through r4 to release p1.} 0 3160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MP29 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 20 3330 0 1 {name=l243 lab=q2_t}
C {lab_pin.sym} -20 3300 0 0 {name=l244 lab=clk}
C {lab_pin.sym} 20 3300 0 1 {name=l245 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MP30 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l246 lab=q2_t}
C {lab_pin.sym} 20 3430 0 1 {name=l247 lab=q2_u}
C {lab_pin.sym} -20 3400 0 0 {name=l248 lab=q1}
C {lab_pin.sym} 20 3400 0 1 {name=l249 lab=vdd}
T {series pull-up, wide so r3 sets the rise} 40 3440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3600 0 0 {name=R3 L=33.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 1 {name=l250 lab=q2_u}
C {lab_pin.sym} 0 3630 0 1 {name=l251 lab=q2}
C {lab_pin.sym} -20 3600 0 0 {name=l252 lab=vss}
T {sets the 4 ns preset} 20 3590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3500 0 0 {name=MN29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3470 0 1 {name=l253 lab=q2_d}
C {lab_pin.sym} 420 3530 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 380 3500 0 0 {name=l255 lab=q1}
C {lab_pin.sym} 420 3500 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 3500 0 0 {name=MN30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3470 0 1 {name=l257 lab=q2_d}
C {lab_pin.sym} 580 3530 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 540 3500 0 0 {name=l259 lab=clk}
C {lab_pin.sym} 580 3500 0 1 {name=l260 lab=vss}
T {r4 sets the fall} 600 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3700 0 0 {name=R4 L=15.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3670 0 1 {name=l261 lab=q2}
C {lab_pin.sym} 400 3730 0 1 {name=l262 lab=q2_d}
C {lab_pin.sym} 380 3700 0 0 {name=l263 lab=vss}
T {sets the 2 ns gap after p2} 420 3690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=MC3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 820 3630 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 780 3600 0 0 {name=l266 lab=q2}
C {lab_pin.sym} 820 3600 0 1 {name=l267 lab=vdd}
T {about 130 ff, most of it below vdd-vtp} 840 3640 0 0 0.15 0.15 {}

T {reset and mode buffers} 0 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MP31 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 20 4030 0 1 {name=l269 lab=rst}
C {lab_pin.sym} -20 4000 0 0 {name=l270 lab=rst_n}
C {lab_pin.sym} 20 4000 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4100 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4070 0 1 {name=l272 lab=rst}
C {lab_pin.sym} 20 4130 0 1 {name=l273 lab=vss}
C {lab_pin.sym} -20 4100 0 0 {name=l274 lab=rst_n}
C {lab_pin.sym} 20 4100 0 1 {name=l275 lab=vss}
T {100 ff, not timed} 40 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4000 0 0 {name=MP32 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 420 4030 0 1 {name=l277 lab=rstb}
C {lab_pin.sym} 380 4000 0 0 {name=l278 lab=rst}
C {lab_pin.sym} 420 4000 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 4100 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4070 0 1 {name=l280 lab=rstb}
C {lab_pin.sym} 420 4130 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 380 4100 0 0 {name=l282 lab=rst}
C {lab_pin.sym} 420 4100 0 1 {name=l283 lab=vss}
T {100 ff, not timed} 440 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4000 0 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3970 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 820 4030 0 1 {name=l285 lab=spdb}
C {lab_pin.sym} 780 4000 0 0 {name=l286 lab=spd}
C {lab_pin.sym} 820 4000 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 4100 0 0 {name=MN33 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4070 0 1 {name=l288 lab=spdb}
C {lab_pin.sym} 820 4130 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 780 4100 0 0 {name=l290 lab=spd}
C {lab_pin.sym} 820 4100 0 1 {name=l291 lab=vss}
T {static level, minimum size} 840 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4000 0 0 {name=MP34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 1220 4030 0 1 {name=l293 lab=spdo}
C {lab_pin.sym} 1180 4000 0 0 {name=l294 lab=spdb}
C {lab_pin.sym} 1220 4000 0 1 {name=l295 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4100 0 0 {name=MN34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4070 0 1 {name=l296 lab=spdo}
C {lab_pin.sym} 1220 4130 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1180 4100 0 0 {name=l298 lab=spdb}
C {lab_pin.sym} 1220 4100 0 1 {name=l299 lab=vss}
T {static level, minimum size} 1240 4140 0 0 0.15 0.15 {}
