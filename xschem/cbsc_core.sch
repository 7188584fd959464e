v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vxp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vxn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vop}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=von}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vrefp}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vrefn}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=pre}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=ce}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=ceb}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=le}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=leb}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=pt}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=ptb}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=ps}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=psb}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=spd}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=spdb}
C {opin.sym} -600 -40 0 0 {name=p19 lab=k1}
C {iopin.sym} -600 -20 0 0 {name=p20 lab=ik}
C {iopin.sym} -600 0 0 0 {name=p21 lab=ibf}
C {iopin.sym} -600 20 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p23 lab=vss}
C {ipin.sym} -600 60 0 0 {name=p24 lab=ge}
C {ipin.sym} -600 80 0 0 {name=p25 lab=geb}
T {threshold detection, reset in the preset} -100 -180 0 0 0.3 0.3 {}
C {zcd.sym} 0 0 0 0 {name=xk}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=vxp}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=vxn}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=pre}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=k1}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=ik}
C {lab_pin.sym} 0 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l7 lab=vss}
T {level shift of the falling virtual ground} 320 -60 0 0 0.3 0.3 {}
C {vls.sym} 400 0 0 0 {name=xls}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vxn}
C {lab_pin.sym} 320 20 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 320 40 0 0 {name=l10 lab=vrefp}
C {lab_pin.sym} 320 60 0 0 {name=l11 lab=vrefn}
C {lab_pin.sym} 320 80 0 0 {name=l12 lab=le}
C {lab_pin.sym} 320 100 0 0 {name=l13 lab=leb}
C {lab_pin.sym} 320 120 0 0 {name=l14 lab=ps}
C {lab_pin.sym} 320 140 0 0 {name=l15 lab=psb}
C {lab_pin.sym} 320 160 0 0 {name=l16 lab=spd}
C {lab_pin.sym} 320 180 0 0 {name=l17 lab=spdb}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=ibf}
C {lab_pin.sym} 320 220 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 240 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l44 lab=ge}
C {lab_pin.sym} 320 280 0 0 {name=l45 lab=geb}
T {charging pair and mirror} 620 -60 0 0 0.3 0.3 {}
C {chg.sym} 700 0 0 0 {name=xch}
C {lab_pin.sym} 620 0 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 620 20 0 0 {name=l22 lab=von}
C {lab_pin.sym} 620 40 0 0 {name=l23 lab=vop}
C {lab_pin.sym} 620 60 0 0 {name=l24 lab=ce}
C {lab_pin.sym} 620 80 0 0 {name=l25 lab=ceb}
C {lab_pin.sym} 620 100 0 0 {name=l46 lab=vrefp}
C {lab_pin.sym} 620 120 0 0 {name=l47 lab=vrefn}
C {lab_pin.sym} 620 140 0 0 {name=l48 lab=pre}
C {lab_pin.sym} 620 160 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 180 0 0 {name=l27 lab=vss}
T {common-mode correction} 920 -60 0 0 0.3 0.3 {}
C {cmfb.sym} 1000 0 0 0 {name=xcm}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vop}
C {lab_pin.sym} 920 20 0 0 {name=l29 lab=von}
C {lab_pin.sym} 920 40 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 920 60 0 0 {name=l31 lab=ce}
C {lab_pin.sym} 920 80 0 0 {name=l32 lab=ceb}
C {lab_pin.sym} 920 100 0 0 {name=l33 lab=pt}
C {lab_pin.sym} 920 120 0 0 {name=l34 lab=ptb}
C {lab_pin.sym} 920 140 0 0 {name=l35 lab=ps}
C {lab_pin.sym} 920 160 0 0 {name=l36 lab=psb}
C {lab_pin.sym} 920 180 0 0 {name=l37 lab=ibf}
C {lab_pin.sym} 920 200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 920 220 0 0 {name=l39 lab=vss}
T {fixed bias diode} 1280 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB L=2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l41 lab=ibf}
C {lab_pin.sym} 1320 30 0 1 {name=l42 lab=ibf}
C {lab_pin.sym} 1320 0 0 1 {name=l43 lab=vdd}
T {5 uA from the bias block, unit for vls and cmfb} 1340 -10 0 0 0.2 0.2 {}
T {charge balance of the level-shifter on vxp} 1600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CDA model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l49 lab=td}
C {lab_pin.sym} 1600 30 0 0 {name=l50 lab=vss}
T {2.6 fF, the smallest plate: from a settled reset int_offset needs little balance at spd = 0} 1620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CDB model=cap_mim_m3_1 W=3.46 L=3.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l51 lab=tdb}
C {lab_pin.sym} 1900 30 0 0 {name=l52 lab=vss}
T {26 fF more at spd = 1, where cx joins c1 and the network takes four times the charge from vxn} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=lMD1d lab=td}
C {lab_pin.sym} 1680 200 0 0 {name=lMD1g lab=ps}
C {lab_pin.sym} 1720 230 0 1 {name=lMD1s lab=vrefn}
C {lab_pin.sym} 1720 200 0 1 {name=lMD1b lab=vss}
T {precharge with c1, minimum size to keep its junctions small against cda} 1740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=lMD2d lab=td}
C {lab_pin.sym} 1880 200 0 0 {name=lMD2g lab=le}
C {lab_pin.sym} 1920 230 0 1 {name=lMD2s lab=vxp}
C {lab_pin.sym} 1920 200 0 1 {name=lMD2b lab=vss}
T {joined while the shift network is on vxn, low threshold to pass 0.9 V at ss_cold} 1940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=lMD3d lab=td}
C {lab_pin.sym} 2080 200 0 0 {name=lMD3g lab=spd}
C {lab_pin.sym} 2120 230 0 1 {name=lMD3s lab=tdb}
C {lab_pin.sym} 2120 200 0 1 {name=lMD3b lab=vss}
