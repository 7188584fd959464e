v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 50 0 0 {name=p2 lab=b}
C {ipin.sym} 0 100 0 0 {name=p3 lab=en}
C {ipin.sym} 0 150 0 0 {name=p4 lab=enb}
C {iopin.sym} 0 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 50 0 0 {name=M1 L=0.15 W=6.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 50 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 80 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 50 0 1 {name=l4 lab=vss}
T {four times tgate's nfet in one device, so a quarter of its on-resistance for two transistors} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M2 L=0.35 W=14.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vdd}
T {four times tgate's pfet, the same mid-rail balance} 260 190 0 0 0.2 0.2 {}
