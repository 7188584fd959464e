v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vinx}
C {opin.sym} -400 20 0 0 {name=p2 lab=vg}
C {ipin.sym} -400 40 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -400 60 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=le}
C {ipin.sym} -400 100 0 0 {name=p6 lab=leb}
C {ipin.sym} -400 120 0 0 {name=p7 lab=ps}
C {ipin.sym} -400 140 0 0 {name=p8 lab=psb}
C {ipin.sym} -400 160 0 0 {name=p9 lab=spd}
C {ipin.sym} -400 180 0 0 {name=p10 lab=spdb}
C {ipin.sym} -400 200 0 0 {name=p11 lab=bp}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vss}
C {ipin.sym} -400 260 0 0 {name=p14 lab=ge}
C {ipin.sym} -400 280 0 0 {name=p15 lab=geb}
T {threshold replica} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPTH L=2 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 -10 0 1 {name=l3 lab=vth}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vdd}
T {2.5 uA, half the 5 uA diode: the crossing current that ends the longest 8 MHz transfer in time at ss_hot with K1's wider input pair on the virtual ground} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MTH L=1 W=50 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=vth}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=vth}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
T {2.5x mvcn1 at its length, weak inversion at 2.5 uA} 40 70 0 0 0.2 0.2 {}
T {shift capacitors, x = c1/c2} 400 -120 0 0 0.3 0.3 {}
T {0.255 pF on vrefp, 9 units} 400 -300 0 0 0.2 0.2 {}
T {0.312 pF on vrefn, x = 1.22 alone, 11 units} 400 -460 0 0 0.2 0.2 {}
T {c1 and c2 drawn as interleaved 3.61 um units, separate so that each has its own mismatch: 11 units give 0.3127 pF against 0.3122 pF of one 12.33 um plate and 9 units 0.2559 pF against 0.2555 pF of one 11.14 um plate by the kit model at tt} 400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -220 0 0 {name=C2a model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -250 0 0 {name=l100 lab=t2}
C {lab_pin.sym} 400 -190 0 0 {name=l120 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -220 0 0 {name=C2b model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l101 lab=t2}
C {lab_pin.sym} 480 -190 0 0 {name=l121 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -220 0 0 {name=C2c model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -250 0 0 {name=l102 lab=t2}
C {lab_pin.sym} 560 -190 0 0 {name=l122 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -220 0 0 {name=C2d model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -250 0 0 {name=l103 lab=t2}
C {lab_pin.sym} 640 -190 0 0 {name=l123 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -220 0 0 {name=C2e model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -250 0 0 {name=l104 lab=t2}
C {lab_pin.sym} 720 -190 0 0 {name=l124 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -220 0 0 {name=C2f model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -250 0 0 {name=l105 lab=t2}
C {lab_pin.sym} 800 -190 0 0 {name=l125 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -220 0 0 {name=C2g model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l106 lab=t2}
C {lab_pin.sym} 880 -190 0 0 {name=l126 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -220 0 0 {name=C2h model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -250 0 0 {name=l107 lab=t2}
C {lab_pin.sym} 960 -190 0 0 {name=l127 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -220 0 0 {name=C2i model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -250 0 0 {name=l108 lab=t2}
C {lab_pin.sym} 1040 -190 0 0 {name=l128 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -380 0 0 {name=C1a model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -410 0 0 {name=l140 lab=t1}
C {lab_pin.sym} 400 -350 0 0 {name=l160 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -380 0 0 {name=C1b model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -410 0 0 {name=l141 lab=t1}
C {lab_pin.sym} 480 -350 0 0 {name=l161 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -380 0 0 {name=C1c model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -410 0 0 {name=l142 lab=t1}
C {lab_pin.sym} 560 -350 0 0 {name=l162 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -380 0 0 {name=C1d model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -410 0 0 {name=l143 lab=t1}
C {lab_pin.sym} 640 -350 0 0 {name=l163 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -380 0 0 {name=C1e model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l144 lab=t1}
C {lab_pin.sym} 720 -350 0 0 {name=l164 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -380 0 0 {name=C1f model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -410 0 0 {name=l145 lab=t1}
C {lab_pin.sym} 800 -350 0 0 {name=l165 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -380 0 0 {name=C1g model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -410 0 0 {name=l146 lab=t1}
C {lab_pin.sym} 880 -350 0 0 {name=l166 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -380 0 0 {name=C1h model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -410 0 0 {name=l147 lab=t1}
C {lab_pin.sym} 960 -350 0 0 {name=l167 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -380 0 0 {name=C1i model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -410 0 0 {name=l148 lab=t1}
C {lab_pin.sym} 1040 -350 0 0 {name=l168 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -380 0 0 {name=C1j model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 0 {name=l149 lab=t1}
C {lab_pin.sym} 1120 -350 0 0 {name=l169 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -380 0 0 {name=C1k model=cap_mim_m3_1 W=3.61 L=3.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -410 0 0 {name=l150 lab=t1}
C {lab_pin.sym} 1200 -350 0 0 {name=l170 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CX model=cap_mim_m3_1 W=10.28 L=10.28 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=cxt}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=cxb}
T {220 fF joins c1 at spd = 1, x = 2.09: with the gates held until the enable the longest 8 MHz transfer needs this drive to end in time at ss_hot} 820 -10 0 0 0.2 0.2 {}
T {sampling phase} 0 260 0 0 0.3 0.3 {}
C {tgate.sym} 100 400 0 0 {name=XS1}
C {lab_pin.sym} 60 400 0 0 {name=l15 lab=t2}
C {lab_pin.sym} 140 400 0 1 {name=l16 lab=vrefp}
C {lab_pin.sym} 100 360 0 0 {name=l17 lab=ps}
C {lab_pin.sym} 100 440 0 0 {name=l18 lab=psb}
C {lab_pin.sym} 120 360 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=vss}
C {tgate.sym} 300 400 0 0 {name=XS2}
C {lab_pin.sym} 260 400 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 340 400 0 1 {name=l22 lab=vrefn}
C {lab_pin.sym} 300 360 0 0 {name=l23 lab=ps}
C {lab_pin.sym} 300 440 0 0 {name=l24 lab=psb}
C {lab_pin.sym} 320 360 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 440 0 1 {name=l26 lab=vss}
C {tgate.sym} 500 400 0 0 {name=XS5}
C {lab_pin.sym} 460 400 0 0 {name=l27 lab=vg}
C {lab_pin.sym} 540 400 0 1 {name=l28 lab=vth}
C {lab_pin.sym} 500 360 0 0 {name=l29 lab=geb}
C {lab_pin.sym} 500 440 0 0 {name=l30 lab=ge}
C {lab_pin.sym} 520 360 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 520 440 0 1 {name=l32 lab=vss}
T {gates held at vth while sampling and through the preset, released by ge just before le} 440 460 0 0 0.2 0.2 {}
T {transfer phase, opened at done} 0 520 0 0 0.3 0.3 {}
C {tgate.sym} 100 640 0 0 {name=XS3}
C {lab_pin.sym} 60 640 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 140 640 0 1 {name=l34 lab=vinx}
C {lab_pin.sym} 100 600 0 0 {name=l35 lab=le}
C {lab_pin.sym} 100 680 0 0 {name=l36 lab=leb}
C {lab_pin.sym} 120 600 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 120 680 0 1 {name=l38 lab=vss}
C {tgate.sym} 300 640 0 0 {name=XS4}
C {lab_pin.sym} 260 640 0 0 {name=l39 lab=t1}
C {lab_pin.sym} 340 640 0 1 {name=l40 lab=vinx}
C {lab_pin.sym} 300 600 0 0 {name=l41 lab=le}
C {lab_pin.sym} 300 680 0 0 {name=l42 lab=leb}
C {lab_pin.sym} 320 600 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 680 0 1 {name=l44 lab=vss}
T {mode ratio} 600 520 0 0 0.3 0.3 {}
C {tgate.sym} 700 640 0 0 {name=XS6}
C {lab_pin.sym} 660 640 0 0 {name=l45 lab=cxb}
C {lab_pin.sym} 740 640 0 1 {name=l46 lab=vg}
C {lab_pin.sym} 700 600 0 0 {name=l47 lab=spd}
C {lab_pin.sym} 700 680 0 0 {name=l48 lab=spdb}
C {lab_pin.sym} 720 600 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 720 680 0 1 {name=l50 lab=vss}
C {tgate.sym} 900 640 0 0 {name=XS7}
C {lab_pin.sym} 860 640 0 0 {name=l51 lab=cxb}
C {lab_pin.sym} 940 640 0 1 {name=l52 lab=vth}
C {lab_pin.sym} 900 600 0 0 {name=l53 lab=spdb}
C {lab_pin.sym} 900 680 0 0 {name=l54 lab=spd}
C {lab_pin.sym} 920 600 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 920 680 0 1 {name=l56 lab=vss}
T {cx parked on vth and vrefn in the slow mode, both plates off t1 and vg, so it takes no charge from vinx} 840 700 0 0 0.2 0.2 {}
C {tgate.sym} 1100 640 0 0 {name=XS8}
C {lab_pin.sym} 1060 640 0 0 {name=l57 lab=cxt}
C {lab_pin.sym} 1140 640 0 1 {name=l58 lab=t1}
C {lab_pin.sym} 1100 600 0 0 {name=l59 lab=spd}
C {lab_pin.sym} 1100 680 0 0 {name=l60 lab=spdb}
C {lab_pin.sym} 1120 600 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 680 0 1 {name=l62 lab=vss}
C {tgate.sym} 1300 640 0 0 {name=XS9}
C {lab_pin.sym} 1260 640 0 0 {name=l63 lab=cxt}
C {lab_pin.sym} 1340 640 0 1 {name=l64 lab=vrefn}
C {lab_pin.sym} 1300 600 0 0 {name=l65 lab=spdb}
C {lab_pin.sym} 1300 680 0 0 {name=l66 lab=spd}
C {lab_pin.sym} 1320 600 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 680 0 1 {name=l68 lab=vss}
