v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vg}
C {iopin.sym} -400 20 0 0 {name=p2 lab=von}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vop}
C {ipin.sym} -400 60 0 0 {name=p4 lab=ce}
C {ipin.sym} -400 80 0 0 {name=p5 lab=ceb}
C {ipin.sym} -400 100 0 0 {name=p8 lab=vrefp}
C {ipin.sym} -400 120 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -400 140 0 0 {name=p10 lab=pre}
C {iopin.sym} -400 160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
T {sink into von} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MSW1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=von}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=ce}
C {lab_pin.sym} 20 -10 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vss}
T {cascode switch, small against mvcn1} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MVCN1 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
T {about 3 uA at the crossing, weak inversion} 40 70 0 0 0.2 0.2 {}
T {replica into the mirror} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MSW2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l9 lab=pd}
C {lab_pin.sym} 380 -40 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -10 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 420 -40 0 1 {name=l12 lab=vss}
T {matches msw1, always on so the mirror stays biased} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MVCN2 L=1 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 380 80 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 420 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l16 lab=vss}
T {replica of mvcn1} 440 70 0 0 0.2 0.2 {}
T {source into vop} 800 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=MP1 L=0.35 W=10.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -240 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 -210 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 820 -240 0 1 {name=l20 lab=vdd}
T {mirror diode, 1/8 the gate of a 30/1 pair at the same w/l, so its gate follows mvcn2 as the current falls} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=MP2 L=0.35 W=10.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1080 -240 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1120 -210 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 1120 -240 0 1 {name=l24 lab=vdd}
T {1:1 mirror, same size as mp1} 1140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MSW3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 1080 -100 0 0 {name=l26 lab=ceb}
C {lab_pin.sym} 1120 -70 0 1 {name=l27 lab=vop}
C {lab_pin.sym} 1120 -100 0 1 {name=l28 lab=vdd}
T {cascode switch, pfet twice the nfet} 1140 -110 0 0 0.2 0.2 {}
T {drains parked at the preset levels} 0 300 0 0 0.3 0.3 {}
T {n1 and n3 would otherwise sit near vss and vdd and kick both outputs and vg when the switches close. They are parked only in the preset, so the idle current of mvcn1 and the mirror never loads the references while the dac is on them} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPK1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=preb}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=vrefp}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
T {n1 to vrefp, von's preset level, 30 fF well within the preset} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MNK3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 1080 400 0 0 {name=l34 lab=pre}
C {lab_pin.sym} 1120 430 0 1 {name=l35 lab=vrefn}
C {lab_pin.sym} 1120 400 0 1 {name=l36 lab=vss}
T {n3 to vrefn, vop's preset level} 1140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=pre}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=preb}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {preb for mpk1} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=preb}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=pre}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {half of mpi} 40 790 0 0 0.2 0.2 {}
