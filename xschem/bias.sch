v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=spd}
C {opin.sym} -200 150 0 0 {name=p2 lab=ik1}
C {opin.sym} -200 200 0 0 {name=p3 lab=ik2}
C {opin.sym} -200 250 0 0 {name=p4 lab=if1}
C {opin.sym} -200 300 0 0 {name=p5 lab=if2}
C {iopin.sym} -300 350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p7 lab=vss}
T {beta multiplier} 60 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M4 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {long, matches m3} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M3 L=2 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vdd}
T {wide for headroom at ss cold} 340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l12 lab=vss}
T {unit of every mirror, near weak inversion for low output headroom} 140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=2 W=12 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 320 330 0 1 {name=l15 lab=degeneration}
C {lab_pin.sym} 320 300 0 1 {name=l16 lab=vss}
T {four units, sets gm with r1} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 1 {name=l17 lab=degeneration}
C {lab_pin.sym} 500 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l19 lab=vss}
T {5u in the core at tt} 520 300 0 0 0.2 0.2 {}
T {start-up} 660 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M5 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=l22 lab=start}
C {lab_pin.sym} 720 100 0 1 {name=l23 lab=vdd}
T {weak pull-up under 1u, ss model rejects l=20} 740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M6 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l24 lab=start}
C {lab_pin.sym} 680 300 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 720 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l27 lab=vss}
T {unit, overpowers m5 once running} 740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l28 lab=pbias}
C {lab_pin.sym} 880 200 0 0 {name=l29 lab=start}
C {lab_pin.sym} 920 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vss}
T {small, pulls pbias down until the core runs} 940 210 0 0 0.2 0.2 {}
T {outputs} 60 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M8 L=2 W=12 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l32 lab=ik1}
C {lab_pin.sym} 80 600 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 120 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l35 lab=vss}
T {two units, 10u in both modes, so that int1's K1 keeps half its bias at spd = 0} 140 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M9 L=2 W=12.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l36 lab=ik1}
C {lab_pin.sym} 280 600 0 0 {name=l37 lab=fast_gate}
C {lab_pin.sym} 320 630 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l39 lab=vss}
T {two units on with spd, 2.5% wide for the low drain at 20u} 340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M10 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l40 lab=ik2}
C {lab_pin.sym} 480 600 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 520 630 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l43 lab=vss}
T {unit, 5u in both modes} 540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M11 L=2 W=12.3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l44 lab=ik2}
C {lab_pin.sym} 680 600 0 0 {name=l45 lab=fast_gate}
C {lab_pin.sym} 720 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l47 lab=vss}
T {three units on with spd, 2.5% wide for the low drain at 20u} 740 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M12 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l48 lab=if1}
C {lab_pin.sym} 880 600 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 920 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l51 lab=vss}
T {unit} 940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M13 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l52 lab=if2}
C {lab_pin.sym} 1080 600 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1120 630 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l55 lab=vss}
T {unit} 1140 610 0 0 0.2 0.2 {}
T {mode select} 60 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l56 lab=nbias}
C {lab_pin.sym} 80 900 0 0 {name=l57 lab=spd}
C {lab_pin.sym} 120 930 0 1 {name=l58 lab=fast_gate}
C {lab_pin.sym} 120 900 0 1 {name=l59 lab=vss}
T {minimum, passes a static gate} 140 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l60 lab=fast_gate}
C {lab_pin.sym} 280 900 0 0 {name=l61 lab=spdb}
C {lab_pin.sym} 320 930 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l63 lab=vss}
T {minimum, grounds the idle fingers} 340 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 850 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 820 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 480 850 0 0 {name=l65 lab=spd}
C {lab_pin.sym} 520 880 0 1 {name=l66 lab=spdb}
C {lab_pin.sym} 520 850 0 1 {name=l67 lab=vdd}
T {small inverter, pfet twice the nfet} 540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l68 lab=spdb}
C {lab_pin.sym} 480 950 0 0 {name=l69 lab=spd}
C {lab_pin.sym} 520 980 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 520 950 0 1 {name=l71 lab=vss}
T {minimum inverter} 540 960 0 0 0.2 0.2 {}
