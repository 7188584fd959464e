v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=k1}
C {ipin.sym} -400 50 0 0 {name=p2 lab=pre}
C {ipin.sym} -400 100 0 0 {name=p3 lab=en}
C {ipin.sym} -400 150 0 0 {name=p4 lab=ph}
C {opin.sym} -300 250 0 0 {name=p6 lab=ce}
C {opin.sym} -300 300 0 0 {name=p7 lab=ceb}
C {opin.sym} -300 350 0 0 {name=p8 lab=se}
C {opin.sym} -300 400 0 0 {name=p9 lab=seb}
C {opin.sym} -300 450 0 0 {name=p10 lab=le}
C {opin.sym} -300 500 0 0 {name=p11 lab=leb}
C {opin.sym} -300 520 0 0 {name=p14 lab=ge}
C {opin.sym} -300 540 0 0 {name=p15 lab=geb}
C {iopin.sym} -400 550 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p13 lab=vss}

T {hold: a precharged node, set high by the preset and emptied by k1. No device holds it, so it has one state for each k1 and the simulator cannot flip it between steps} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=h1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=h2 lab=pre}
C {lab_pin.sym} 20 30 0 1 {name=h3 lab=preb}
C {lab_pin.sym} 20 0 0 1 {name=h4 lab=vdd}
T {preb for the precharge gate} -60 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=h5 lab=preb}
C {lab_pin.sym} -20 350 0 0 {name=h6 lab=pre}
C {lab_pin.sym} 20 380 0 1 {name=h7 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=h8 lab=vss}
T {half of M1} -60 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=h9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=h10 lab=preb}
C {lab_pin.sym} 320 30 0 1 {name=h11 lab=hold}
C {lab_pin.sym} 320 0 0 1 {name=h12 lab=vdd}
T {fills hold and its 40 fF within the preset} 240 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=h13 lab=hold}
C {lab_pin.sym} 280 350 0 0 {name=h14 lab=k1}
C {lab_pin.sym} 320 380 0 1 {name=h15 lab=hn}
C {lab_pin.sym} 320 350 0 1 {name=h16 lab=vss}
T {series pair with M5: empties hold in about 0.2 ns} 240 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=h17 lab=hn}
C {lab_pin.sym} 280 500 0 0 {name=h18 lab=k1}
C {lab_pin.sym} 320 530 0 1 {name=h19 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=h20 lab=vss}
T {matches M4; the stack leaks far less than one device} 240 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M6 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=h21 lab=vss}
C {lab_pin.sym} 580 350 0 0 {name=h22 lab=hold}
C {lab_pin.sym} 620 380 0 1 {name=h23 lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=h24 lab=vss}
T {gate capacitor, about 34 fF, so leakage moves hold little in a 250 ns phase} 540 410 0 0 0.2 0.2 {}

T {hold falls with k1 itself, so le, se and ce turn off within a gate delay of k1's edge} 0 650 0 0 0.2 0.2 {}
T {level-shifter switch, closes after ge and opens first} 1200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=ph}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=leb}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
T {drives two pfet gates, 25 fF} 1140 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 1520 30 0 1 {name=l39 lab=leb}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=vdd}
T {matches M9} 1440 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l41 lab=leb}
C {lab_pin.sym} 1180 350 0 0 {name=l42 lab=ph}
C {lab_pin.sym} 1220 380 0 1 {name=l43 lab=ln1}
C {lab_pin.sym} 1220 350 0 1 {name=l44 lab=vss}
T {stack of three with M12 and M28} 1140 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l45 lab=ln1}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 1220 530 0 1 {name=l47 lab=ln2}
C {lab_pin.sym} 1220 500 0 1 {name=l48 lab=vss}
T {matches M11} 1140 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l106 lab=ge}
C {lab_pin.sym} 1520 -170 0 1 {name=l107 lab=leb}
C {lab_pin.sym} 1520 -200 0 1 {name=l108 lab=vdd}
T {matches M9} 1440 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 620 0 1 {name=l109 lab=ln2}
C {lab_pin.sym} 1180 650 0 0 {name=l110 lab=ge}
C {lab_pin.sym} 1220 680 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 650 0 1 {name=l112 lab=vss}
T {matches M11} 1140 710 0 0 0.2 0.2 {}

T {gate release, ahead of le} 1200 800 0 0 0.3 0.3 {}
T {the level-shifter's gates are held at vth until en, and le waits for ge, so vg floats before t1 and t2 reach the virtual ground and c1, c2 keep their sampled charge} 1200 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1220 930 0 1 {name=l115 lab=geb}
C {lab_pin.sym} 1220 900 0 1 {name=l116 lab=vdd}
T {one nfet gate and M31} 1140 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l117 lab=geb}
C {lab_pin.sym} 1180 1100 0 0 {name=l118 lab=en}
C {lab_pin.sym} 1220 1130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l120 lab=vss}
T {half of M29} 1140 1160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l122 lab=geb}
C {lab_pin.sym} 1520 930 0 1 {name=l123 lab=ge}
C {lab_pin.sym} 1520 900 0 1 {name=l124 lab=vdd}
T {one pfet gate and the le gate, 15 fF} 1440 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l125 lab=ge}
C {lab_pin.sym} 1480 1100 0 0 {name=l126 lab=geb}
C {lab_pin.sym} 1520 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l128 lab=vss}
T {half of M31} 1440 1160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=leb}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=le}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=vdd}
T {two nfet gates and ceb's input} 1740 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l53 lab=le}
C {lab_pin.sym} 1780 350 0 0 {name=l54 lab=leb}
C {lab_pin.sym} 1820 380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l56 lab=vss}
T {half of M13} 1740 410 0 0 0.2 0.2 {}

T {switch s to the next stage} 2100 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=ph}
C {lab_pin.sym} 2120 30 0 1 {name=l59 lab=seb}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=vdd}
T {drives the s pfet gates, 45 fF} 2040 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 2420 30 0 1 {name=l63 lab=seb}
C {lab_pin.sym} 2420 0 0 1 {name=l64 lab=vdd}
T {matches M15} 2340 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l65 lab=seb}
C {lab_pin.sym} 2080 350 0 0 {name=l66 lab=ph}
C {lab_pin.sym} 2120 380 0 1 {name=l67 lab=sn1}
C {lab_pin.sym} 2120 350 0 1 {name=l68 lab=vss}
T {series pair, 2x for the 45 fF fall} 2040 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l69 lab=sn1}
C {lab_pin.sym} 2080 500 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 2120 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l72 lab=vss}
T {matches M17} 2040 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l74 lab=seb}
C {lab_pin.sym} 2720 30 0 1 {name=l75 lab=se}
C {lab_pin.sym} 2720 0 0 1 {name=l76 lab=vdd}
T {the s nfet gates, 10 fF} 2640 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 350 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 320 0 1 {name=l77 lab=se}
C {lab_pin.sym} 2680 350 0 0 {name=l78 lab=seb}
C {lab_pin.sym} 2720 380 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2720 350 0 1 {name=l80 lab=vss}
T {half of M19} 2640 410 0 0 0.2 0.2 {}

T {charging current, off after le has fallen} 3000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l82 lab=le}
C {lab_pin.sym} 3020 30 0 1 {name=l83 lab=ceb}
C {lab_pin.sym} 3020 0 0 1 {name=l84 lab=vdd}
T {drives the charging switch pfets, 10 fF} 2940 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l86 lab=en}
C {lab_pin.sym} 3320 30 0 1 {name=l87 lab=ceb}
C {lab_pin.sym} 3320 0 0 1 {name=l88 lab=vdd}
T {matches M21} 3240 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 350 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 320 0 1 {name=l89 lab=ceb}
C {lab_pin.sym} 2980 350 0 0 {name=l90 lab=le}
C {lab_pin.sym} 3020 380 0 1 {name=l91 lab=cn1}
C {lab_pin.sym} 3020 350 0 1 {name=l92 lab=vss}
T {series pair} 2940 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l93 lab=cn1}
C {lab_pin.sym} 2980 500 0 0 {name=l94 lab=en}
C {lab_pin.sym} 3020 530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3020 500 0 1 {name=l96 lab=vss}
T {matches M23} 2940 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l98 lab=ceb}
C {lab_pin.sym} 3620 30 0 1 {name=l99 lab=ce}
C {lab_pin.sym} 3620 0 0 1 {name=l100 lab=vdd}
T {the charging switch nfets, 5 fF} 3540 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3600 350 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 320 0 1 {name=l101 lab=ce}
C {lab_pin.sym} 3580 350 0 0 {name=l102 lab=ceb}
C {lab_pin.sym} 3620 380 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3620 350 0 1 {name=l104 lab=vss}
T {half of M25} 3540 410 0 0 0.2 0.2 {}

