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
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l188 lab=hi_outp}
C {lab_pin.sym} 2020 30 0 1 {name=l189 lab=hi_set}
C {lab_pin.sym} 2020 0 0 1 {name=l190 lab=vdd}
T {same on all four outputs, sets the comparator load} 2035 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MU2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l191 lab=hi_set}
C {lab_pin.sym} 1980 150 0 0 {name=l192 lab=hi_outp}
C {lab_pin.sym} 2020 180 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l194 lab=vss}
T {same on all four outputs, sets the comparator load} 2035 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MU3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l196 lab=hi_outn}
C {lab_pin.sym} 2180 30 0 1 {name=l197 lab=hi_clr}
C {lab_pin.sym} 2180 0 0 1 {name=l198 lab=vdd}
T {same on all four outputs, sets the comparator load} 2195 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 150 0 0 {name=MU4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 120 0 1 {name=l199 lab=hi_clr}
C {lab_pin.sym} 2140 150 0 0 {name=l200 lab=hi_outn}
C {lab_pin.sym} 2180 180 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2180 150 0 1 {name=l202 lab=vss}
T {same on all four outputs, sets the comparator load} 2195 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 0 0 0 {name=MU5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2300 0 0 0 {name=l204 lab=lo_outp}
C {lab_pin.sym} 2340 30 0 1 {name=l205 lab=lo_set}
C {lab_pin.sym} 2340 0 0 1 {name=l206 lab=vdd}
T {same on all four outputs, sets the comparator load} 2355 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 150 0 0 {name=MU6 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 120 0 1 {name=l207 lab=lo_set}
C {lab_pin.sym} 2300 150 0 0 {name=l208 lab=lo_outp}
C {lab_pin.sym} 2340 180 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2340 150 0 1 {name=l210 lab=vss}
T {same on all four outputs, sets the comparator load} 2355 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 0 0 0 {name=MU7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 2460 0 0 0 {name=l212 lab=lo_outn}
C {lab_pin.sym} 2500 30 0 1 {name=l213 lab=lo_clr}
C {lab_pin.sym} 2500 0 0 1 {name=l214 lab=vdd}
T {same on all four outputs, sets the comparator load} 2515 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 150 0 0 {name=MU8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 1 {name=l215 lab=lo_clr}
C {lab_pin.sym} 2460 150 0 0 {name=l216 lab=lo_outn}
C {lab_pin.sym} 2500 180 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2500 150 0 1 {name=l218 lab=vss}
T {same on all four outputs, sets the comparator load} 2515 170 0 0 0.15 0.15 {}

T {qh latch, reset clears it} 1960 280 0 0 0.2 0.2 {}
T {set and clear overpower the minimum keepers. rst_n low opens the qhb pull-down and pulls qhb high, which holds qh at 0 even when the comparator fires during reset.} 1960 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 380 0 0 {name=MQH1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 350 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1980 380 0 0 {name=l220 lab=qhb}
C {lab_pin.sym} 2020 410 0 1 {name=l221 lab=qh}
C {lab_pin.sym} 2020 380 0 1 {name=l222 lab=vdd}
T {minimum, keeper} 2035 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 530 0 0 {name=MQH2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 500 0 1 {name=l223 lab=qh}
C {lab_pin.sym} 1980 530 0 0 {name=l224 lab=qhb}
C {lab_pin.sym} 2020 560 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2020 530 0 1 {name=l226 lab=vss}
T {minimum, keeper} 2035 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 530 0 0 {name=MQH3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 500 0 1 {name=l227 lab=qh}
C {lab_pin.sym} 2140 530 0 0 {name=l228 lab=hi_clr}
C {lab_pin.sym} 2180 560 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2180 530 0 1 {name=l230 lab=vss}
T {2x keeper, wins the write} 2195 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 380 0 0 {name=MQH4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 350 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2300 380 0 0 {name=l232 lab=qh}
C {lab_pin.sym} 2340 410 0 1 {name=l233 lab=qhb}
C {lab_pin.sym} 2340 380 0 1 {name=l234 lab=vdd}
T {minimum, keeper} 2355 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 380 0 0 {name=MQH5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 350 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2460 380 0 0 {name=l236 lab=rst_n}
C {lab_pin.sym} 2500 410 0 1 {name=l237 lab=qhb}
C {lab_pin.sym} 2500 380 0 1 {name=l238 lab=vdd}
T {minimum, no fight in reset} 2515 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 530 0 0 {name=MQH6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 500 0 1 {name=l239 lab=qhb}
C {lab_pin.sym} 2300 530 0 0 {name=l240 lab=qh}
C {lab_pin.sym} 2340 560 0 1 {name=l241 lab=qhb_stack}
C {lab_pin.sym} 2340 530 0 1 {name=l242 lab=vss}
T {minimum, keeper} 2355 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 530 0 0 {name=MQH7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 500 0 1 {name=l243 lab=qhb}
C {lab_pin.sym} 2460 530 0 0 {name=l244 lab=hi_set}
C {lab_pin.sym} 2500 560 0 1 {name=l245 lab=qhb_stack}
C {lab_pin.sym} 2500 530 0 1 {name=l246 lab=vss}
T {2x keeper, wins the write} 2515 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 680 0 0 {name=MQH8 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 650 0 1 {name=l247 lab=qhb_stack}
C {lab_pin.sym} 2380 680 0 0 {name=l248 lab=rst_n}
C {lab_pin.sym} 2420 710 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2420 680 0 1 {name=l250 lab=vss}
T {3x, in series with set} 2435 700 0 0 0.15 0.15 {}

T {ql latch, reset sets it} 1960 840 0 0 0.2 0.2 {}
T {built as the qh latch, with the reset on the ql side, which holds ql at 1.} 1960 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 940 0 0 {name=MQL1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 910 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1980 940 0 0 {name=l252 lab=qlb}
C {lab_pin.sym} 2020 970 0 1 {name=l253 lab=ql}
C {lab_pin.sym} 2020 940 0 1 {name=l254 lab=vdd}
T {minimum, keeper} 2035 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 940 0 0 {name=MQL2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 910 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2140 940 0 0 {name=l256 lab=rst_n}
C {lab_pin.sym} 2180 970 0 1 {name=l257 lab=ql}
C {lab_pin.sym} 2180 940 0 1 {name=l258 lab=vdd}
T {minimum, no fight in reset} 2195 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1090 0 0 {name=MQL3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1060 0 1 {name=l259 lab=ql}
C {lab_pin.sym} 1980 1090 0 0 {name=l260 lab=qlb}
C {lab_pin.sym} 2020 1120 0 1 {name=l261 lab=ql_stack}
C {lab_pin.sym} 2020 1090 0 1 {name=l262 lab=vss}
T {minimum, keeper} 2035 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1090 0 0 {name=MQL4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1060 0 1 {name=l263 lab=ql}
C {lab_pin.sym} 2140 1090 0 0 {name=l264 lab=lo_clr}
C {lab_pin.sym} 2180 1120 0 1 {name=l265 lab=ql_stack}
C {lab_pin.sym} 2180 1090 0 1 {name=l266 lab=vss}
T {2x keeper, wins the write} 2195 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1240 0 0 {name=MQL5 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1210 0 1 {name=l267 lab=ql_stack}
C {lab_pin.sym} 2060 1240 0 0 {name=l268 lab=rst_n}
C {lab_pin.sym} 2100 1270 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2100 1240 0 1 {name=l270 lab=vss}
T {3x, in series with clear} 2115 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 940 0 0 {name=MQL6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 910 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2300 940 0 0 {name=l272 lab=ql}
C {lab_pin.sym} 2340 970 0 1 {name=l273 lab=qlb}
C {lab_pin.sym} 2340 940 0 1 {name=l274 lab=vdd}
T {minimum, keeper} 2355 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 1090 0 0 {name=MQL7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 1060 0 1 {name=l275 lab=qlb}
C {lab_pin.sym} 2300 1090 0 0 {name=l276 lab=ql}
C {lab_pin.sym} 2340 1120 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 2340 1090 0 1 {name=l278 lab=vss}
T {minimum, keeper} 2355 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1090 0 0 {name=MQL8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1060 0 1 {name=l279 lab=qlb}
C {lab_pin.sym} 2460 1090 0 0 {name=l280 lab=lo_set}
C {lab_pin.sym} 2500 1120 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 2500 1090 0 1 {name=l282 lab=vss}
T {2x keeper, wins the write} 2515 1110 0 0 0.15 0.15 {}

T {dac decode, code 10 reads as zero} 2800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 0 0 0 {name=MC1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 -30 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l284 lab=qhb}
C {lab_pin.sym} 2860 30 0 1 {name=l285 lab=code_p_stack}
C {lab_pin.sym} 2860 0 0 1 {name=l286 lab=vdd}
T {2x, series pair} 2875 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 150 0 0 {name=MC2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 120 0 1 {name=l287 lab=code_p_stack}
C {lab_pin.sym} 2820 150 0 0 {name=l288 lab=qlb}
C {lab_pin.sym} 2860 180 0 1 {name=l289 lab=code_p}
C {lab_pin.sym} 2860 150 0 1 {name=l290 lab=vdd}
T {2x, series pair} 2875 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 300 0 0 {name=MC3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 270 0 1 {name=l291 lab=code_p}
C {lab_pin.sym} 2820 300 0 0 {name=l292 lab=qhb}
C {lab_pin.sym} 2860 330 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 2860 300 0 1 {name=l294 lab=vss}
T {minimum, three gate loads} 2875 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MC4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l295 lab=code_p}
C {lab_pin.sym} 2980 300 0 0 {name=l296 lab=qlb}
C {lab_pin.sym} 3020 330 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l298 lab=vss}
T {minimum, three gate loads} 3035 320 0 0 0.15 0.15 {}
T {code_p = nor(qhb, qlb), v = +1} 2840 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MC5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l300 lab=qh}
C {lab_pin.sym} 3260 30 0 1 {name=l301 lab=code_m_stack}
C {lab_pin.sym} 3260 0 0 1 {name=l302 lab=vdd}
T {2x, series pair} 3275 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 150 0 0 {name=MC6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 120 0 1 {name=l303 lab=code_m_stack}
C {lab_pin.sym} 3220 150 0 0 {name=l304 lab=ql}
C {lab_pin.sym} 3260 180 0 1 {name=l305 lab=code_m}
C {lab_pin.sym} 3260 150 0 1 {name=l306 lab=vdd}
T {2x, series pair} 3275 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 300 0 0 {name=MC7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 270 0 1 {name=l307 lab=code_m}
C {lab_pin.sym} 3220 300 0 0 {name=l308 lab=qh}
C {lab_pin.sym} 3260 330 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 3260 300 0 1 {name=l310 lab=vss}
T {minimum, three gate loads} 3275 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MC8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l311 lab=code_m}
C {lab_pin.sym} 3380 300 0 0 {name=l312 lab=ql}
C {lab_pin.sym} 3420 330 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 3420 300 0 1 {name=l314 lab=vss}
T {minimum, three gate loads} 3435 320 0 0 0.15 0.15 {}
T {code_m = nor(qh, ql), v = -1} 3240 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=MC9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l316 lab=code_p}
C {lab_pin.sym} 3660 30 0 1 {name=l317 lab=code_z_stack}
C {lab_pin.sym} 3660 0 0 1 {name=l318 lab=vdd}
T {2x, series pair} 3675 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 150 0 0 {name=MC10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 120 0 1 {name=l319 lab=code_z_stack}
C {lab_pin.sym} 3620 150 0 0 {name=l320 lab=code_m}
C {lab_pin.sym} 3660 180 0 1 {name=l321 lab=code_z}
C {lab_pin.sym} 3660 150 0 1 {name=l322 lab=vdd}
T {2x, series pair} 3675 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 300 0 0 {name=MC11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 270 0 1 {name=l323 lab=code_z}
C {lab_pin.sym} 3620 300 0 0 {name=l324 lab=code_p}
C {lab_pin.sym} 3660 330 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 3660 300 0 1 {name=l326 lab=vss}
T {minimum, two gate loads} 3675 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 300 0 0 {name=MC12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 270 0 1 {name=l327 lab=code_z}
C {lab_pin.sym} 3780 300 0 0 {name=l328 lab=code_m}
C {lab_pin.sym} 3820 330 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 3820 300 0 1 {name=l330 lab=vss}
T {minimum, two gate loads} 3835 320 0 0 0.15 0.15 {}
T {code_z = nor(code_p, code_m), v = 0} 3640 -40 0 0 0.15 0.15 {}

T {integrator 1 selects, gated by p2} 4200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 0 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 -30 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=l332 lab=code_p}
C {lab_pin.sym} 4260 30 0 1 {name=l333 lab=d1pb}
C {lab_pin.sym} 4260 0 0 1 {name=l334 lab=vdd}
T {drives 60 ff of switch gates} 4275 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 4380 0 0 0 {name=l336 lab=p2}
C {lab_pin.sym} 4420 30 0 1 {name=l337 lab=d1pb}
C {lab_pin.sym} 4420 0 0 1 {name=l338 lab=vdd}
T {drives 60 ff of switch gates} 4435 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 150 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 120 0 1 {name=l339 lab=d1pb}
C {lab_pin.sym} 4220 150 0 0 {name=l340 lab=code_p}
C {lab_pin.sym} 4260 180 0 1 {name=l341 lab=d1pb_stack}
C {lab_pin.sym} 4260 150 0 1 {name=l342 lab=vss}
T {series pair, drives 60 ff} 4275 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 300 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 270 0 1 {name=l343 lab=d1pb_stack}
C {lab_pin.sym} 4220 300 0 0 {name=l344 lab=p2}
C {lab_pin.sym} 4260 330 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 4260 300 0 1 {name=l346 lab=vss}
T {series pair, drives 60 ff} 4275 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 0 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -30 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 4540 0 0 0 {name=l348 lab=d1pb}
C {lab_pin.sym} 4580 30 0 1 {name=l349 lab=d1p}
C {lab_pin.sym} 4580 0 0 1 {name=l350 lab=vdd}
T {2x, drives 60 ff of switch gates} 4595 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 150 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 120 0 1 {name=l351 lab=d1p}
C {lab_pin.sym} 4540 150 0 0 {name=l352 lab=d1pb}
C {lab_pin.sym} 4580 180 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 4580 150 0 1 {name=l354 lab=vss}
T {drives 60 ff of switch gates} 4595 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l356 lab=code_z}
C {lab_pin.sym} 4820 30 0 1 {name=l357 lab=d1zb}
C {lab_pin.sym} 4820 0 0 1 {name=l358 lab=vdd}
T {drives 60 ff of switch gates} 4835 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 0 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -30 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 4940 0 0 0 {name=l360 lab=p2}
C {lab_pin.sym} 4980 30 0 1 {name=l361 lab=d1zb}
C {lab_pin.sym} 4980 0 0 1 {name=l362 lab=vdd}
T {drives 60 ff of switch gates} 4995 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 150 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 120 0 1 {name=l363 lab=d1zb}
C {lab_pin.sym} 4780 150 0 0 {name=l364 lab=code_z}
C {lab_pin.sym} 4820 180 0 1 {name=l365 lab=d1zb_stack}
C {lab_pin.sym} 4820 150 0 1 {name=l366 lab=vss}
T {series pair, drives 60 ff} 4835 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MS10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l367 lab=d1zb_stack}
C {lab_pin.sym} 4780 300 0 0 {name=l368 lab=p2}
C {lab_pin.sym} 4820 330 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l370 lab=vss}
T {series pair, drives 60 ff} 4835 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 0 0 0 {name=MS11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 -30 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 5100 0 0 0 {name=l372 lab=d1zb}
C {lab_pin.sym} 5140 30 0 1 {name=l373 lab=d1z}
C {lab_pin.sym} 5140 0 0 1 {name=l374 lab=vdd}
T {2x, drives 60 ff of switch gates} 5155 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5120 150 0 0 {name=MS12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 120 0 1 {name=l375 lab=d1z}
C {lab_pin.sym} 5100 150 0 0 {name=l376 lab=d1zb}
C {lab_pin.sym} 5140 180 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 5140 150 0 1 {name=l378 lab=vss}
T {drives 60 ff of switch gates} 5155 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5360 0 0 0 {name=MS13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -30 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 5340 0 0 0 {name=l380 lab=code_m}
C {lab_pin.sym} 5380 30 0 1 {name=l381 lab=d1mb}
C {lab_pin.sym} 5380 0 0 1 {name=l382 lab=vdd}
T {drives 60 ff of switch gates} 5395 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5520 0 0 0 {name=MS14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5540 -30 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 5500 0 0 0 {name=l384 lab=p2}
C {lab_pin.sym} 5540 30 0 1 {name=l385 lab=d1mb}
C {lab_pin.sym} 5540 0 0 1 {name=l386 lab=vdd}
T {drives 60 ff of switch gates} 5555 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 150 0 0 {name=MS15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 120 0 1 {name=l387 lab=d1mb}
C {lab_pin.sym} 5340 150 0 0 {name=l388 lab=code_m}
C {lab_pin.sym} 5380 180 0 1 {name=l389 lab=d1mb_stack}
C {lab_pin.sym} 5380 150 0 1 {name=l390 lab=vss}
T {series pair, drives 60 ff} 5395 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 300 0 0 {name=MS16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 270 0 1 {name=l391 lab=d1mb_stack}
C {lab_pin.sym} 5340 300 0 0 {name=l392 lab=p2}
C {lab_pin.sym} 5380 330 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 5380 300 0 1 {name=l394 lab=vss}
T {series pair, drives 60 ff} 5395 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5680 0 0 0 {name=MS17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 5660 0 0 0 {name=l396 lab=d1mb}
C {lab_pin.sym} 5700 30 0 1 {name=l397 lab=d1m}
C {lab_pin.sym} 5700 0 0 1 {name=l398 lab=vdd}
T {2x, drives 60 ff of switch gates} 5715 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5680 150 0 0 {name=MS18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 120 0 1 {name=l399 lab=d1m}
C {lab_pin.sym} 5660 150 0 0 {name=l400 lab=d1mb}
C {lab_pin.sym} 5700 180 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 5700 150 0 1 {name=l402 lab=vss}
T {drives 60 ff of switch gates} 5715 170 0 0 0.15 0.15 {}

T {integrator 2 selects, gated by p1} 4200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 600 0 0 {name=MT1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 570 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 4220 600 0 0 {name=l404 lab=code_p}
C {lab_pin.sym} 4260 630 0 1 {name=l405 lab=d2pb}
C {lab_pin.sym} 4260 600 0 1 {name=l406 lab=vdd}
T {drives 60 ff of switch gates} 4275 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=MT2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 570 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 4380 600 0 0 {name=l408 lab=p1}
C {lab_pin.sym} 4420 630 0 1 {name=l409 lab=d2pb}
C {lab_pin.sym} 4420 600 0 1 {name=l410 lab=vdd}
T {drives 60 ff of switch gates} 4435 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 750 0 0 {name=MT3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 720 0 1 {name=l411 lab=d2pb}
C {lab_pin.sym} 4220 750 0 0 {name=l412 lab=code_p}
C {lab_pin.sym} 4260 780 0 1 {name=l413 lab=d2pb_stack}
C {lab_pin.sym} 4260 750 0 1 {name=l414 lab=vss}
T {series pair, drives 60 ff} 4275 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 900 0 0 {name=MT4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4260 870 0 1 {name=l415 lab=d2pb_stack}
C {lab_pin.sym} 4220 900 0 0 {name=l416 lab=p1}
C {lab_pin.sym} 4260 930 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 4260 900 0 1 {name=l418 lab=vss}
T {series pair, drives 60 ff} 4275 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 600 0 0 {name=MT5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 570 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 4540 600 0 0 {name=l420 lab=d2pb}
C {lab_pin.sym} 4580 630 0 1 {name=l421 lab=d2p}
C {lab_pin.sym} 4580 600 0 1 {name=l422 lab=vdd}
T {2x, drives 60 ff of switch gates} 4595 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 750 0 0 {name=MT6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 720 0 1 {name=l423 lab=d2p}
C {lab_pin.sym} 4540 750 0 0 {name=l424 lab=d2pb}
C {lab_pin.sym} 4580 780 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 4580 750 0 1 {name=l426 lab=vss}
T {drives 60 ff of switch gates} 4595 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=MT7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 4780 600 0 0 {name=l428 lab=code_z}
C {lab_pin.sym} 4820 630 0 1 {name=l429 lab=d2zb}
C {lab_pin.sym} 4820 600 0 1 {name=l430 lab=vdd}
T {drives 60 ff of switch gates} 4835 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4960 600 0 0 {name=MT8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 570 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 4940 600 0 0 {name=l432 lab=p1}
C {lab_pin.sym} 4980 630 0 1 {name=l433 lab=d2zb}
C {lab_pin.sym} 4980 600 0 1 {name=l434 lab=vdd}
T {drives 60 ff of switch gates} 4995 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 750 0 0 {name=MT9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 720 0 1 {name=l435 lab=d2zb}
C {lab_pin.sym} 4780 750 0 0 {name=l436 lab=code_z}
C {lab_pin.sym} 4820 780 0 1 {name=l437 lab=d2zb_stack}
C {lab_pin.sym} 4820 750 0 1 {name=l438 lab=vss}
T {series pair, drives 60 ff} 4835 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 900 0 0 {name=MT10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 870 0 1 {name=l439 lab=d2zb_stack}
C {lab_pin.sym} 4780 900 0 0 {name=l440 lab=p1}
C {lab_pin.sym} 4820 930 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 4820 900 0 1 {name=l442 lab=vss}
T {series pair, drives 60 ff} 4835 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 600 0 0 {name=MT11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 570 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 5100 600 0 0 {name=l444 lab=d2zb}
C {lab_pin.sym} 5140 630 0 1 {name=l445 lab=d2z}
C {lab_pin.sym} 5140 600 0 1 {name=l446 lab=vdd}
T {2x, drives 60 ff of switch gates} 5155 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5120 750 0 0 {name=MT12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 720 0 1 {name=l447 lab=d2z}
C {lab_pin.sym} 5100 750 0 0 {name=l448 lab=d2zb}
C {lab_pin.sym} 5140 780 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 5140 750 0 1 {name=l450 lab=vss}
T {drives 60 ff of switch gates} 5155 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5360 600 0 0 {name=MT13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 570 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 5340 600 0 0 {name=l452 lab=code_m}
C {lab_pin.sym} 5380 630 0 1 {name=l453 lab=d2mb}
C {lab_pin.sym} 5380 600 0 1 {name=l454 lab=vdd}
T {drives 60 ff of switch gates} 5395 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5520 600 0 0 {name=MT14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5540 570 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 5500 600 0 0 {name=l456 lab=p1}
C {lab_pin.sym} 5540 630 0 1 {name=l457 lab=d2mb}
C {lab_pin.sym} 5540 600 0 1 {name=l458 lab=vdd}
T {drives 60 ff of switch gates} 5555 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 750 0 0 {name=MT15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 720 0 1 {name=l459 lab=d2mb}
C {lab_pin.sym} 5340 750 0 0 {name=l460 lab=code_m}
C {lab_pin.sym} 5380 780 0 1 {name=l461 lab=d2mb_stack}
C {lab_pin.sym} 5380 750 0 1 {name=l462 lab=vss}
T {series pair, drives 60 ff} 5395 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5360 900 0 0 {name=MT16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 870 0 1 {name=l463 lab=d2mb_stack}
C {lab_pin.sym} 5340 900 0 0 {name=l464 lab=p1}
C {lab_pin.sym} 5380 930 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 5380 900 0 1 {name=l466 lab=vss}
T {series pair, drives 60 ff} 5395 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5680 600 0 0 {name=MT17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 570 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 5660 600 0 0 {name=l468 lab=d2mb}
C {lab_pin.sym} 5700 630 0 1 {name=l469 lab=d2m}
C {lab_pin.sym} 5700 600 0 1 {name=l470 lab=vdd}
T {2x, drives 60 ff of switch gates} 5715 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5680 750 0 0 {name=MT18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5700 720 0 1 {name=l471 lab=d2m}
C {lab_pin.sym} 5660 750 0 0 {name=l472 lab=d2mb}
C {lab_pin.sym} 5700 780 0 1 {name=l473 lab=vss}
C {lab_pin.sym} 5700 750 0 1 {name=l474 lab=vss}
T {drives 60 ff of switch gates} 5715 770 0 0 0.15 0.15 {}
