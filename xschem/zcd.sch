v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 50 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 100 0 0 {name=p3 lab=rst}
C {opin.sym} -300 150 0 0 {name=p4 lab=out}
C {ipin.sym} -400 200 0 0 {name=p5 lab=ik}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p7 lab=vss}
T {preamplifier} 0 -150 0 0 0.4 0.4 {}
T {decision stage} 900 -150 0 0 0.4 0.4 {}
T {output buffer} 2100 -150 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M0 L=0.5 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ik}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ik}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ik diode, 1 uA/sq keeps vgs low} -60 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M5 L=0.5 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ik}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {tail, 4x ik} 240 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=M1 L=0.7 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 320 280 0 1 {name=l10 lab=amp1}
C {lab_pin.sym} 280 250 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 320 250 0 1 {name=l12 lab=tail}
T {50 um2 for a 2 mV pair sigma, long rather than wide so that its overlap and Miller charge stay off the virtual ground, own well for headroom} 240 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M2 L=0.7 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 620 280 0 1 {name=l14 lab=amp2}
C {lab_pin.sym} 580 250 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 620 250 0 1 {name=l16 lab=tail}
T {matches M1} 540 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M3 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l17 lab=amp1}
C {lab_pin.sym} 280 500 0 0 {name=l18 lab=amp1}
C {lab_pin.sym} 320 530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l20 lab=vss}
T {long diode load for a preamplifier gain near 3, standard vt for its lower mismatch, wide enough that amp1 stays below the tail at full steering} 240 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M4 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l21 lab=amp2}
C {lab_pin.sym} 580 500 0 0 {name=l22 lab=amp2}
C {lab_pin.sym} 620 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l24 lab=vss}
T {matches M3} 540 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M6 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l25 lab=latch1}
C {lab_pin.sym} 880 500 0 0 {name=l26 lab=amp1}
C {lab_pin.sym} 920 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l28 lab=vss}
T {2x M3 into the latch} 840 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M7 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l29 lab=latch2}
C {lab_pin.sym} 1180 500 0 0 {name=l30 lab=amp2}
C {lab_pin.sym} 1220 530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l32 lab=vss}
T {matches M6} 1140 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M8 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l34 lab=latch1}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=latch1}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vdd}
T {latch diode, 1.5 um2: matching against node cap} 840 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M9 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l38 lab=latch2}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=latch2}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vdd}
T {matches M8} 1140 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M10 L=0.5 W=2.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l42 lab=latch1}
C {lab_pin.sym} 1480 0 0 0 {name=l43 lab=latch2}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
T {0.85x the diode: the feedback multiplies the stage's gain about 6.7 times and leaves it one state for each input, with no hysteresis} 1440 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M11 L=0.5 W=2.55 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l46 lab=latch2}
C {lab_pin.sym} 1780 0 0 0 {name=l47 lab=latch1}
C {lab_pin.sym} 1820 0 0 1 {name=l48 lab=vdd}
T {matches M10} 1740 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l49 lab=latch1}
C {lab_pin.sym} 1480 500 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 1520 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l52 lab=vss}
T {reset, outpulls M7 at full overload} 1440 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M13 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l54 lab=mirror}
C {lab_pin.sym} 2080 0 0 0 {name=l55 lab=latch1}
C {lab_pin.sym} 2120 0 0 1 {name=l56 lab=vdd}
T {as wide as the latch diode, for a fast buf edge} 2040 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l58 lab=buf}
C {lab_pin.sym} 2380 0 0 0 {name=l59 lab=latch2}
C {lab_pin.sym} 2420 0 0 1 {name=l60 lab=vdd}
T {matches M13} 2340 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 2080 500 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 2120 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l64 lab=vss}
T {mirror load} 2040 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l65 lab=buf}
C {lab_pin.sym} 2380 500 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 2420 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l68 lab=vss}
T {matches M15} 2340 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l70 lab=drive}
C {lab_pin.sym} 2680 0 0 0 {name=l71 lab=buf}
C {lab_pin.sym} 2720 0 0 1 {name=l72 lab=vdd}
T {small, light load on buf} 2640 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l73 lab=drive}
C {lab_pin.sym} 2680 500 0 0 {name=l74 lab=buf}
C {lab_pin.sym} 2720 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l76 lab=vss}
T {minimum width} 2640 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l78 lab=out}
C {lab_pin.sym} 2980 0 0 0 {name=l79 lab=drive}
C {lab_pin.sym} 3020 0 0 1 {name=l80 lab=vdd}
T {output inverter, one clock pin} 2940 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l81 lab=out}
C {lab_pin.sym} 2980 500 0 0 {name=l82 lab=drive}
C {lab_pin.sym} 3020 530 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3020 500 0 1 {name=l84 lab=vss}
T {output inverter} 2940 560 0 0 0.2 0.2 {}
