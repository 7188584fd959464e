v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=x2p}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=x2n}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -800 -280 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=strb}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=rst_n}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=p1}
C {ipin.sym} -800 -120 0 0 {name=p8 lab=p2}
C {opin.sym} -600 -400 0 0 {name=p9 lab=qh}
C {opin.sym} -600 -360 0 0 {name=p10 lab=ql}
C {opin.sym} -600 -320 0 0 {name=p11 lab=d1p}
C {opin.sym} -600 -280 0 0 {name=p12 lab=d1pb}
C {opin.sym} -600 -240 0 0 {name=p13 lab=d1z}
C {opin.sym} -600 -200 0 0 {name=p14 lab=d1zb}
C {opin.sym} -600 -160 0 0 {name=p15 lab=d1m}
C {opin.sym} -600 -120 0 0 {name=p16 lab=d1mb}
C {opin.sym} -600 -80 0 0 {name=p17 lab=d2p}
C {opin.sym} -600 -40 0 0 {name=p18 lab=d2pb}
C {opin.sym} -600 0 0 0 {name=p19 lab=d2z}
C {opin.sym} -600 40 0 0 {name=p20 lab=d2zb}
C {opin.sym} -600 80 0 0 {name=p21 lab=d2m}
C {opin.sym} -600 120 0 0 {name=p22 lab=d2mb}
C {iopin.sym} -800 -40 0 0 {name=p23 lab=vdd}
C {iopin.sym} -800 0 0 0 {name=p24 lab=vss}

T {threshold string qref, 31:2:31} -460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=R1 L=96.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -30 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} -400 30 0 1 {name=l2 lab=ref_hi}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=vss}
T {31 units, 4 ua string} -380 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 150 0 0 {name=R2 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 120 0 1 {name=l4 lab=ref_hi}
C {lab_pin.sym} -400 180 0 1 {name=l5 lab=ref_lo}
C {lab_pin.sym} -420 150 0 0 {name=l6 lab=vss}
T {2 units, length allows for the head} -380 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 300 0 0 {name=R3 L=96.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 270 0 1 {name=l7 lab=ref_lo}
C {lab_pin.sym} -400 330 0 1 {name=l8 lab=vrefn}
C {lab_pin.sym} -420 300 0 0 {name=l9 lab=vss}
T {31 units} -380 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 80 0 0 {name=C1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -250 50 0 1 {name=l10 lab=ref_hi}
C {lab_pin.sym} -250 110 0 1 {name=l11 lab=vss}
T {0.5 pf, holds tap against kickback} -230 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 230 0 0 {name=C2 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -250 200 0 1 {name=l12 lab=ref_lo}
C {lab_pin.sym} -250 260 0 1 {name=l13 lab=vss}
T {0.5 pf, holds tap against kickback} -230 210 0 0 0.15 0.15 {}

T {high comparator, trips at x2 = +25 mv} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MH9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=hi_outp}
C {lab_pin.sym} 80 0 0 0 {name=l16 lab=strb}
C {lab_pin.sym} 120 0 0 1 {name=l17 lab=vdd}
T {precharge, small} 135 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MH7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l19 lab=hi_outp}
C {lab_pin.sym} 240 0 0 0 {name=l20 lab=hi_outn}
C {lab_pin.sym} 280 0 0 1 {name=l21 lab=vdd}
T {latch pull-up, fast regeneration} 295 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MH8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 440 30 0 1 {name=l23 lab=hi_outn}
C {lab_pin.sym} 400 0 0 0 {name=l24 lab=hi_outp}
C {lab_pin.sym} 440 0 0 1 {name=l25 lab=vdd}
T {matches mh7} 455 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MH10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l27 lab=hi_outn}
C {lab_pin.sym} 560 0 0 0 {name=l28 lab=strb}
C {lab_pin.sym} 600 0 0 1 {name=l29 lab=vdd}
T {precharge, small} 615 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MH11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 120 180 0 1 {name=l31 lab=hi_a}
C {lab_pin.sym} 80 150 0 0 {name=l32 lab=strb}
C {lab_pin.sym} 120 150 0 1 {name=l33 lab=vdd}
T {precharge, small} 135 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 150 0 0 {name=MH5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 120 0 1 {name=l34 lab=hi_outp}
C {lab_pin.sym} 240 150 0 0 {name=l35 lab=hi_outn}
C {lab_pin.sym} 280 180 0 1 {name=l36 lab=hi_a}
C {lab_pin.sym} 280 150 0 1 {name=l37 lab=vss}
T {latch pull-down, fast regeneration} 295 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 150 0 0 {name=MH6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 120 0 1 {name=l38 lab=hi_outn}
C {lab_pin.sym} 400 150 0 0 {name=l39 lab=hi_outp}
C {lab_pin.sym} 440 180 0 1 {name=l40 lab=hi_b}
C {lab_pin.sym} 440 150 0 1 {name=l41 lab=vss}
T {matches mh5} 455 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 150 0 0 {name=MH12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 600 180 0 1 {name=l43 lab=hi_b}
C {lab_pin.sym} 560 150 0 0 {name=l44 lab=strb}
C {lab_pin.sym} 600 150 0 1 {name=l45 lab=vdd}
T {precharge, small} 615 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l46 lab=hi_a}
C {lab_pin.sym} 80 300 0 0 {name=l47 lab=x2p}
C {lab_pin.sym} 120 330 0 1 {name=l48 lab=hi_tail}
C {lab_pin.sym} 120 300 0 1 {name=l49 lab=vss}
T {input, lvt for overdrive, small for kickback} 135 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 300 0 0 {name=MH2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l50 lab=hi_a}
C {lab_pin.sym} 240 300 0 0 {name=l51 lab=ref_lo}
C {lab_pin.sym} 280 330 0 1 {name=l52 lab=hi_tail_ref}
C {lab_pin.sym} 280 300 0 1 {name=l53 lab=vss}
T {reference, same as input} 295 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 300 0 0 {name=MH3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l54 lab=hi_b}
C {lab_pin.sym} 400 300 0 0 {name=l55 lab=x2n}
C {lab_pin.sym} 440 330 0 1 {name=l56 lab=hi_tail}
C {lab_pin.sym} 440 300 0 1 {name=l57 lab=vss}
T {input, lvt for overdrive, small for kickback} 455 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 300 0 0 {name=MH4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l58 lab=hi_b}
C {lab_pin.sym} 560 300 0 0 {name=l59 lab=ref_hi}
C {lab_pin.sym} 600 330 0 1 {name=l60 lab=hi_tail_ref}
C {lab_pin.sym} 600 300 0 1 {name=l61 lab=vss}
T {reference, same as input} 615 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 450 0 0 {name=MH0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 420 0 1 {name=l62 lab=hi_tail}
C {lab_pin.sym} 240 450 0 0 {name=l63 lab=strb}
C {lab_pin.sym} 280 480 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 280 450 0 1 {name=l65 lab=vss}
T {input pair tail} 295 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MH13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l179 lab=hi_tail_ref}
C {lab_pin.sym} 480 450 0 0 {name=l180 lab=strb}
C {lab_pin.sym} 520 480 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l182 lab=vss}
T {reference pair tail, matches mh0} 535 470 0 0 0.15 0.15 {}
T {each pair has its own tail. with a shared tail, an input common mode away from 0.9 v steals current from the reference pair and shifts the threshold by about 0.2 mv per mv.} 0 530 0 0 0.15 0.15 {}

T {low comparator, trips at x2 = -25 mv} 1000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=ML9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l67 lab=lo_outp}
C {lab_pin.sym} 1080 0 0 0 {name=l68 lab=strb}
C {lab_pin.sym} 1120 0 0 1 {name=l69 lab=vdd}
T {precharge, small} 1135 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=ML7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l71 lab=lo_outp}
C {lab_pin.sym} 1240 0 0 0 {name=l72 lab=lo_outn}
C {lab_pin.sym} 1280 0 0 1 {name=l73 lab=vdd}
T {latch pull-up, fast regeneration} 1295 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=ML8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1440 30 0 1 {name=l75 lab=lo_outn}
C {lab_pin.sym} 1400 0 0 0 {name=l76 lab=lo_outp}
C {lab_pin.sym} 1440 0 0 1 {name=l77 lab=vdd}
T {matches ml7} 1455 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 0 {name=ML10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1600 30 0 1 {name=l79 lab=lo_outn}
C {lab_pin.sym} 1560 0 0 0 {name=l80 lab=strb}
C {lab_pin.sym} 1600 0 0 1 {name=l81 lab=vdd}
T {precharge, small} 1615 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=ML11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1120 180 0 1 {name=l83 lab=lo_a}
C {lab_pin.sym} 1080 150 0 0 {name=l84 lab=strb}
C {lab_pin.sym} 1120 150 0 1 {name=l85 lab=vdd}
T {precharge, small} 1135 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 150 0 0 {name=ML5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 120 0 1 {name=l86 lab=lo_outp}
C {lab_pin.sym} 1240 150 0 0 {name=l87 lab=lo_outn}
C {lab_pin.sym} 1280 180 0 1 {name=l88 lab=lo_a}
C {lab_pin.sym} 1280 150 0 1 {name=l89 lab=vss}
T {latch pull-down, fast regeneration} 1295 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 150 0 0 {name=ML6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 120 0 1 {name=l90 lab=lo_outn}
C {lab_pin.sym} 1400 150 0 0 {name=l91 lab=lo_outp}
C {lab_pin.sym} 1440 180 0 1 {name=l92 lab=lo_b}
C {lab_pin.sym} 1440 150 0 1 {name=l93 lab=vss}
T {matches ml5} 1455 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 150 0 0 {name=ML12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1600 180 0 1 {name=l95 lab=lo_b}
C {lab_pin.sym} 1560 150 0 0 {name=l96 lab=strb}
C {lab_pin.sym} 1600 150 0 1 {name=l97 lab=vdd}
T {precharge, small} 1615 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=ML1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l98 lab=lo_a}
C {lab_pin.sym} 1080 300 0 0 {name=l99 lab=x2p}
C {lab_pin.sym} 1120 330 0 1 {name=l100 lab=lo_tail}
C {lab_pin.sym} 1120 300 0 1 {name=l101 lab=vss}
T {input, lvt for overdrive, small for kickback} 1135 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 300 0 0 {name=ML2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l102 lab=lo_a}
C {lab_pin.sym} 1240 300 0 0 {name=l103 lab=ref_hi}
C {lab_pin.sym} 1280 330 0 1 {name=l104 lab=lo_tail_ref}
C {lab_pin.sym} 1280 300 0 1 {name=l105 lab=vss}
T {reference, same as input} 1295 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 300 0 0 {name=ML3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 270 0 1 {name=l106 lab=lo_b}
C {lab_pin.sym} 1400 300 0 0 {name=l107 lab=x2n}
C {lab_pin.sym} 1440 330 0 1 {name=l108 lab=lo_tail}
C {lab_pin.sym} 1440 300 0 1 {name=l109 lab=vss}
T {input, lvt for overdrive, small for kickback} 1455 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 300 0 0 {name=ML4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l110 lab=lo_b}
C {lab_pin.sym} 1560 300 0 0 {name=l111 lab=ref_lo}
C {lab_pin.sym} 1600 330 0 1 {name=l112 lab=lo_tail_ref}
C {lab_pin.sym} 1600 300 0 1 {name=l113 lab=vss}
T {reference, same as input} 1615 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 450 0 0 {name=ML0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 420 0 1 {name=l114 lab=lo_tail}
C {lab_pin.sym} 1240 450 0 0 {name=l115 lab=strb}
C {lab_pin.sym} 1280 480 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1280 450 0 1 {name=l117 lab=vss}
T {input pair tail} 1295 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=ML13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l183 lab=lo_tail_ref}
C {lab_pin.sym} 1480 450 0 0 {name=l184 lab=strb}
C {lab_pin.sym} 1520 480 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1520 450 0 1 {name=l186 lab=vss}
T {reference pair tail, matches ml0} 1535 470 0 0 0.15 0.15 {}

T {output latches} 1960 -100 0 0 0.2 0.2 {}
T {each comparator output drives one identical inverter. the latch gates load the two sides unequally and by state, and on the outputs directly that shifts the threshold by tens of mv.} 1960 -180 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 0 0 0 {name=xis1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 0 0 0 {name=l118 lab=hi_outp}
C {lab_pin.sym} 2040 0 0 1 {name=l119 lab=hi_set}
T {equal load on both outputs} 1970 20 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 100 0 0 {name=xic1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 100 0 0 {name=l120 lab=hi_outn}
C {lab_pin.sym} 2040 100 0 1 {name=l121 lab=hi_clr}
T {equal load on both outputs} 1970 120 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 300 0 0 {name=xis2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 300 0 0 {name=l122 lab=lo_outp}
C {lab_pin.sym} 2040 300 0 1 {name=l123 lab=lo_set}
T {equal load on both outputs} 1970 320 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 400 0 0 {name=xic2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 400 0 0 {name=l124 lab=lo_outn}
C {lab_pin.sym} 2040 400 0 1 {name=l125 lab=lo_clr}
T {equal load on both outputs} 1970 420 0 0 0.15 0.15 {}
C {sky130_stdcells/nor3b_1.sym} 2300 0 0 0 {name=xqh VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 -40 0 0 {name=l126 lab=hi_clr}
C {lab_pin.sym} 2240 0 0 0 {name=l127 lab=qhb}
C {lab_pin.sym} 2240 40 0 0 {name=l128 lab=rst_n}
C {lab_pin.sym} 2360 0 0 1 {name=l129 lab=qh}
T {reset forces qh low, minimum drive} 2270 50 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2300 150 0 0 {name=xqhb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 130 0 0 {name=l130 lab=hi_set}
C {lab_pin.sym} 2240 170 0 0 {name=l131 lab=qh}
C {lab_pin.sym} 2360 150 0 1 {name=l132 lab=qhb}
T {latch feedback, minimum drive} 2270 180 0 0 0.15 0.15 {}
C {sky130_stdcells/o21ai_0.sym} 2300 300 0 0 {name=xql VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2220 260 0 0 {name=l133 lab=lo_clr}
C {lab_pin.sym} 2220 300 0 0 {name=l134 lab=qlb}
C {lab_pin.sym} 2220 340 0 0 {name=l135 lab=rst_n}
C {lab_pin.sym} 2380 300 0 1 {name=l136 lab=ql}
T {reset forces ql high, minimum drive} 2270 350 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2300 450 0 0 {name=xqlb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 430 0 0 {name=l137 lab=lo_set}
C {lab_pin.sym} 2240 470 0 0 {name=l138 lab=ql}
C {lab_pin.sym} 2360 450 0 1 {name=l139 lab=qlb}
T {latch feedback, minimum drive} 2270 480 0 0 0.15 0.15 {}

T {dac decode, code 10 reads as zero} 2640 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2700 0 0 0 {name=xcp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2640 -20 0 0 {name=l140 lab=qh}
C {lab_pin.sym} 2640 20 0 0 {name=l141 lab=ql}
C {lab_pin.sym} 2760 0 0 1 {name=l142 lab=code_p}
T {v = +1, three gate loads} 2670 30 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2700 150 0 0 {name=xcm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2640 130 0 0 {name=l143 lab=qh}
C {lab_pin.sym} 2640 170 0 0 {name=l144 lab=ql}
C {lab_pin.sym} 2760 150 0 1 {name=l145 lab=code_m}
T {v = -1, three gate loads} 2670 180 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2700 300 0 0 {name=xcz VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2640 280 0 0 {name=l146 lab=code_p}
C {lab_pin.sym} 2640 320 0 0 {name=l147 lab=code_m}
C {lab_pin.sym} 2760 300 0 1 {name=l148 lab=code_z}
T {v = 0, two gate loads} 2670 330 0 0 0.15 0.15 {}

T {integrator 1 selects, gated by p2} 2940 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3000 0 0 0 {name=x1pb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2940 -20 0 0 {name=l149 lab=code_p}
C {lab_pin.sym} 2940 20 0 0 {name=l150 lab=p2}
C {lab_pin.sym} 3060 0 0 1 {name=l151 lab=d1pb}
T {60 ff of switch gates} 2970 30 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 3200 0 0 0 {name=x1p VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 0 0 0 {name=l152 lab=d1pb}
C {lab_pin.sym} 3240 0 0 1 {name=l153 lab=d1p}
T {double drive, second stage of the path} 3170 20 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 3000 150 0 0 {name=x1zb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2940 130 0 0 {name=l154 lab=code_z}
C {lab_pin.sym} 2940 170 0 0 {name=l155 lab=p2}
C {lab_pin.sym} 3060 150 0 1 {name=l156 lab=d1zb}
T {60 ff of switch gates} 2970 180 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 3200 150 0 0 {name=x1z VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 150 0 0 {name=l157 lab=d1zb}
C {lab_pin.sym} 3240 150 0 1 {name=l158 lab=d1z}
T {double drive, second stage of the path} 3170 170 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 3000 300 0 0 {name=x1mb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2940 280 0 0 {name=l159 lab=code_m}
C {lab_pin.sym} 2940 320 0 0 {name=l160 lab=p2}
C {lab_pin.sym} 3060 300 0 1 {name=l161 lab=d1mb}
T {60 ff of switch gates} 2970 330 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 3200 300 0 0 {name=x1m VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 300 0 0 {name=l162 lab=d1mb}
C {lab_pin.sym} 3240 300 0 1 {name=l163 lab=d1m}
T {double drive, second stage of the path} 3170 320 0 0 0.15 0.15 {}

T {integrator 2 selects, gated by p1} 2940 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3000 500 0 0 {name=x2pb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2940 480 0 0 {name=l164 lab=code_p}
C {lab_pin.sym} 2940 520 0 0 {name=l165 lab=p1}
C {lab_pin.sym} 3060 500 0 1 {name=l166 lab=d2pb}
T {60 ff of switch gates} 2970 530 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 3200 500 0 0 {name=x2p VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 500 0 0 {name=l167 lab=d2pb}
C {lab_pin.sym} 3240 500 0 1 {name=l168 lab=d2p}
T {double drive, second stage of the path} 3170 520 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 3000 650 0 0 {name=x2zb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2940 630 0 0 {name=l169 lab=code_z}
C {lab_pin.sym} 2940 670 0 0 {name=l170 lab=p1}
C {lab_pin.sym} 3060 650 0 1 {name=l171 lab=d2zb}
T {60 ff of switch gates} 2970 680 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 3200 650 0 0 {name=x2z VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 650 0 0 {name=l172 lab=d2zb}
C {lab_pin.sym} 3240 650 0 1 {name=l173 lab=d2z}
T {double drive, second stage of the path} 3170 670 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 3000 800 0 0 {name=x2mb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2940 780 0 0 {name=l174 lab=code_m}
C {lab_pin.sym} 2940 820 0 0 {name=l175 lab=p1}
C {lab_pin.sym} 3060 800 0 1 {name=l176 lab=d2mb}
T {60 ff of switch gates} 2970 830 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 3200 800 0 0 {name=x2m VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3160 800 0 0 {name=l177 lab=d2mb}
C {lab_pin.sym} 3240 800 0 1 {name=l178 lab=d2m}
T {double drive, second stage of the path} 3170 820 0 0 0.15 0.15 {}
