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
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=MP1 L=1 W=30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -240 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 -210 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 820 -240 0 1 {name=l20 lab=vdd}
T {mirror diode, same length as mvcn} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -240 0 0 {name=MP2 L=1 W=30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1080 -240 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1120 -210 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 1120 -240 0 1 {name=l24 lab=vdd}
T {1:1 mirror} 1140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MSW3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 1080 -100 0 0 {name=l26 lab=ceb}
C {lab_pin.sym} 1120 -70 0 1 {name=l27 lab=vop}
C {lab_pin.sym} 1120 -100 0 1 {name=l28 lab=vdd}
T {cascode switch, pfet twice the nfet} 1140 -110 0 0 0.2 0.2 {}
