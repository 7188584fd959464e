v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vop}
C {iopin.sym} -400 20 0 0 {name=p2 lab=von}
C {ipin.sym} -400 40 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 60 0 0 {name=p4 lab=ce}
C {ipin.sym} -400 80 0 0 {name=p5 lab=ceb}
C {ipin.sym} -400 100 0 0 {name=p6 lab=pt}
C {ipin.sym} -400 120 0 0 {name=p7 lab=ptb}
C {ipin.sym} -400 140 0 0 {name=p8 lab=ps}
C {ipin.sym} -400 160 0 0 {name=p9 lab=psb}
C {ipin.sym} -400 180 0 0 {name=p10 lab=bp}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vss}
T {fixed branches ia} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPA1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=na1}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
T {2 uA, two fifths of the diode} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=na1}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=ceb}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vop}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=MPA2 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -240 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 320 -210 0 1 {name=l11 lab=na2}
C {lab_pin.sym} 320 -240 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l13 lab=na2}
C {lab_pin.sym} 280 -120 0 0 {name=l14 lab=ceb}
C {lab_pin.sym} 320 -90 0 1 {name=l15 lab=von}
C {lab_pin.sym} 320 -120 0 1 {name=l16 lab=vdd}
T {controlled branches ib} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MSB1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=vop}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=ce}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=nb1}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=nb1}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vctl}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {matches mnr, 2 uA at vctl = vbn} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MSB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l25 lab=von}
C {lab_pin.sym} 280 80 0 0 {name=l26 lab=ce}
C {lab_pin.sym} 320 110 0 1 {name=l27 lab=nb2}
C {lab_pin.sym} 320 80 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNB2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=nb2}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vctl}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=vss}
T {reference for ib} 600 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MPR L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -240 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 620 -210 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 620 -240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MNR L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 580 -120 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 620 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l40 lab=vss}
T {sense capacitors} 900 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CC1 model=cap_mim_m3_1 W=6.18 L=6.18 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l41 lab=vctl}
C {lab_pin.sym} 900 -170 0 0 {name=l42 lab=vop}
T {80 fF, light load on the output} 920 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=CC2 model=cap_mim_m3_1 W=6.18 L=6.18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l43 lab=vctl}
C {lab_pin.sym} 1100 -170 0 0 {name=l44 lab=von}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CM1 model=cap_mim_m3_1 W=4.33 L=4.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l45 lab=m1t}
C {lab_pin.sym} 900 30 0 0 {name=l46 lab=m1b}
T {40 fF, half of cc, settles in a few clocks} 920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CM2 model=cap_mim_m3_1 W=4.33 L=4.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l47 lab=m2t}
C {lab_pin.sym} 1100 30 0 0 {name=l48 lab=m2b}
T {refresh while sampling} 900 140 0 0 0.3 0.3 {}
C {tgate.sym} 1000 260 0 0 {name=XS1}
C {lab_pin.sym} 960 260 0 0 {name=l49 lab=m1b}
C {lab_pin.sym} 1040 260 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} 1000 220 0 0 {name=l51 lab=ps}
C {lab_pin.sym} 1000 300 0 0 {name=l52 lab=psb}
C {lab_pin.sym} 1020 220 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 300 0 1 {name=l54 lab=vss}
C {tgate.sym} 1200 260 0 0 {name=XS2}
C {lab_pin.sym} 1160 260 0 0 {name=l55 lab=m2b}
C {lab_pin.sym} 1240 260 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 1200 220 0 0 {name=l57 lab=ps}
C {lab_pin.sym} 1200 300 0 0 {name=l58 lab=psb}
C {lab_pin.sym} 1220 220 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l61 lab=m1t}
C {lab_pin.sym} 1380 260 0 0 {name=l62 lab=ps}
C {lab_pin.sym} 1420 290 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 1420 260 0 1 {name=l64 lab=vss}
T {vbn is low, nfet alone passes it} 1440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l65 lab=m2t}
C {lab_pin.sym} 1580 260 0 0 {name=l66 lab=ps}
C {lab_pin.sym} 1620 290 0 1 {name=l67 lab=vbn}
C {lab_pin.sym} 1620 260 0 1 {name=l68 lab=vss}
T {share with the outputs in transfer} 900 380 0 0 0.3 0.3 {}
C {tgate.sym} 1000 500 0 0 {name=XS3}
C {lab_pin.sym} 960 500 0 0 {name=l69 lab=m1b}
C {lab_pin.sym} 1040 500 0 1 {name=l70 lab=vop}
C {lab_pin.sym} 1000 460 0 0 {name=l71 lab=pt}
C {lab_pin.sym} 1000 540 0 0 {name=l72 lab=ptb}
C {lab_pin.sym} 1020 460 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 540 0 1 {name=l74 lab=vss}
C {tgate.sym} 1200 500 0 0 {name=XS4}
C {lab_pin.sym} 1160 500 0 0 {name=l75 lab=m2b}
C {lab_pin.sym} 1240 500 0 1 {name=l76 lab=von}
C {lab_pin.sym} 1200 460 0 0 {name=l77 lab=pt}
C {lab_pin.sym} 1200 540 0 0 {name=l78 lab=ptb}
C {lab_pin.sym} 1220 460 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 540 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l81 lab=m1t}
C {lab_pin.sym} 1380 500 0 0 {name=l82 lab=pt}
C {lab_pin.sym} 1420 530 0 1 {name=l83 lab=vctl}
C {lab_pin.sym} 1420 500 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MS8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l85 lab=m2t}
C {lab_pin.sym} 1580 500 0 0 {name=l86 lab=pt}
C {lab_pin.sym} 1620 530 0 1 {name=l87 lab=vctl}
C {lab_pin.sym} 1620 500 0 1 {name=l88 lab=vss}
