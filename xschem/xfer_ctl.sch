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
C {opin.sym} -300 200 0 0 {name=p5 lab=done}
C {opin.sym} -300 250 0 0 {name=p6 lab=ce}
C {opin.sym} -300 300 0 0 {name=p7 lab=ceb}
C {opin.sym} -300 350 0 0 {name=p8 lab=se}
C {opin.sym} -300 400 0 0 {name=p9 lab=seb}
C {opin.sym} -300 450 0 0 {name=p10 lab=le}
C {opin.sym} -300 500 0 0 {name=p11 lab=leb}
C {iopin.sym} -400 550 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p13 lab=vss}

C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=pre}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=reset_n}
T {pre is active high, the reset is not} -60 40 0 0 0.2 0.2 {}

C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -20 0 0 {name=l3 lab=k1}
C {lab_pin.sym} 210 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 210 20 0 0 {name=l5 lab=reset_n}
C {lab_pin.sym} 390 -20 0 1 {name=l6 lab=done}
T {set by the crossing, cleared by the preset} 220 50 0 0 0.2 0.2 {}

T {le/leb open first, ce/ceb are derived from leb} 600 -100 0 0 0.3 0.3 {}

C {sky130_stdcells/nor2b_1.sym} 700 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 -20 0 0 {name=l7 lab=done}
C {lab_pin.sym} 640 20 0 0 {name=l8 lab=ph}
C {lab_pin.sym} 760 0 0 1 {name=l9 lab=le}
T {x1 drive, 20 fF load} 640 40 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_2.sym} 1000 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=le}
C {lab_pin.sym} 1040 0 0 1 {name=l11 lab=leb}
T {x2, leb must rise before ce falls} 960 40 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2b_1.sym} 700 250 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 230 0 0 {name=l12 lab=done}
C {lab_pin.sym} 640 270 0 0 {name=l13 lab=ph}
C {lab_pin.sym} 760 250 0 1 {name=l14 lab=se}
T {x1 drive, 40 fF load} 640 290 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_2.sym} 1000 250 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 250 0 0 {name=l15 lab=se}
C {lab_pin.sym} 1040 250 0 1 {name=l16 lab=seb}
T {x2 drive, 40 fF load} 960 290 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2b_2.sym} 1300 0 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 -20 0 0 {name=l17 lab=leb}
C {lab_pin.sym} 1240 20 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1360 0 0 1 {name=l19 lab=ce}
T {x2 drive, 60 fF load} 1240 40 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_2.sym} 1600 0 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 0 0 0 {name=l20 lab=ce}
C {lab_pin.sym} 1640 0 0 1 {name=l21 lab=ceb}
T {x2 drive, 60 fF load} 1560 40 0 0 0.2 0.2 {}
