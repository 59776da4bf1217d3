v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ib}
C {ipin.sym} -300 30 0 0 {name=p2 lab=en}
C {opin.sym} -300 60 0 0 {name=p3 lab=gate_high1}
C {opin.sym} -300 90 0 0 {name=p4 lab=gate_low1}
C {opin.sym} -300 120 0 0 {name=p5 lab=gate_high2}
C {opin.sym} -300 150 0 0 {name=p6 lab=gate_low2}
C {opin.sym} -300 180 0 0 {name=p7 lab=block_high}
C {opin.sym} -300 210 0 0 {name=p8 lab=block_low}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M18 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {string switch, twice the width of M19 for a like on-resistance} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RT1 W=0.69 L=155 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=block_high}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {75 kOhm, 0.15 of the string; blocker gates at vdd/2 +/- 0.35 vdd} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RT3 W=0.69 L=202 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l8 sig_type=std_logic lab=block_high}
C {lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=high2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {97.5 kOhm, 0.195 of the string; int2 level at vdd/2 + 0.155 vdd} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB1 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=high2}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=high1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {7.5 kOhm, 0.015 of the string; int1 level at vdd/2 + 0.14 vdd} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RM W=0.69 L=290 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=high1}
C {lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=low1}
C {lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {140 kOhm, 0.28 of the string, centred on vdd/2 like vcm_ref} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RB2 W=0.69 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l17 sig_type=std_logic lab=low1}
C {lab_pin.sym} 400 230 0 0 {name=l18 sig_type=std_logic lab=low2}
C {lab_pin.sym} 380 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {matches RB1} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RT4 W=0.69 L=202 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l20 sig_type=std_logic lab=low2}
C {lab_pin.sym} 800 230 0 0 {name=l21 sig_type=std_logic lab=block_low}
C {lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches RT3} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RT2 W=0.69 L=155 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l23 sig_type=std_logic lab=block_low}
C {lab_pin.sym} 1200 230 0 0 {name=l24 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=vss}
T {matches RT1} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M19 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l26 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 400 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l29 sig_type=std_logic lab=vss}
T {string switch, 10 uA at 5 V with en high and none with en low} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 400 0 0 {name=l31 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 430 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l33 sig_type=std_logic lab=vss}
T {bias diode, 2.5 uA from the bias block; L = 4 for the mirrors' drain-voltage error} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 780 400 0 0 {name=l35 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 430 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l37 sig_type=std_logic lab=vss}
T {2.5 uA into the PMOS diode, 1:1 with M1} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M7 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 430 0 1 {name=l40 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 400 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {PMOS diode, same density as ota1's MB3} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M8 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l44 sig_type=std_logic lab=high1}
C {lab_pin.sym} 20 600 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {feeds the int1 high replica, so its tap carries only the difference from M3} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l46 sig_type=std_logic lab=gate_high1}
C {lab_pin.sym} 380 600 0 0 {name=l47 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 630 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l49 sig_type=std_logic lab=vss}
T {2.5 uA out of the int1 high replica, 1:1 with M1} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=M11 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 630 0 1 {name=l52 sig_type=std_logic lab=high2}
C {lab_pin.sym} 820 600 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {as M8, int2} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l54 sig_type=std_logic lab=gate_high2}
C {lab_pin.sym} 1180 600 0 0 {name=l55 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 630 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l57 sig_type=std_logic lab=vss}
T {as M3, int2} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M9 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l59 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l60 sig_type=std_logic lab=gate_low1}
C {lab_pin.sym} 20 800 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {2.5 uA into the int1 low replica, 1:1 with M7} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l62 sig_type=std_logic lab=low1}
C {lab_pin.sym} 380 800 0 0 {name=l63 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 830 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l65 sig_type=std_logic lab=vss}
T {takes back the current of M9 at its tap} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=M10 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 830 0 1 {name=l68 sig_type=std_logic lab=gate_low2}
C {lab_pin.sym} 820 800 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {as M9, int2} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l70 sig_type=std_logic lab=low2}
C {lab_pin.sym} 1180 800 0 0 {name=l71 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 830 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l73 sig_type=std_logic lab=vss}
T {as M5, for M10} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l74 sig_type=std_logic lab=high1}
C {lab_pin.sym} -20 1000 0 0 {name=l75 sig_type=std_logic lab=gate_high1}
C {lab_pin.sym} 20 1030 0 1 {name=l76 sig_type=std_logic lab=gate_high1}
C {lab_pin.sym} 20 1000 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {int1 high replica, one finger of the int1 PMOS clamp} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l78 sig_type=std_logic lab=high2}
C {lab_pin.sym} 380 1000 0 0 {name=l79 sig_type=std_logic lab=gate_high2}
C {lab_pin.sym} 420 1030 0 1 {name=l80 sig_type=std_logic lab=gate_high2}
C {lab_pin.sym} 420 1000 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {int2 high replica; the int2 clamps are this device at twice the length} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=MR3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l82 sig_type=std_logic lab=gate_low1}
C {lab_pin.sym} 780 1000 0 0 {name=l83 sig_type=std_logic lab=gate_low1}
C {lab_pin.sym} 820 1030 0 1 {name=l84 sig_type=std_logic lab=low1}
C {lab_pin.sym} 820 1000 0 1 {name=l85 sig_type=std_logic lab=vss}
T {int1 low replica, one finger of the int1 NMOS clamp} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MR4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l86 sig_type=std_logic lab=gate_low2}
C {lab_pin.sym} 1180 1000 0 0 {name=l87 sig_type=std_logic lab=gate_low2}
C {lab_pin.sym} 1220 1030 0 1 {name=l88 sig_type=std_logic lab=low2}
C {lab_pin.sym} 1220 1000 0 1 {name=l89 sig_type=std_logic lab=vss}
T {int2 low replica; the int2 clamps are this device at twice the length} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1230 0 1 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1200 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {inverter for the complement} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l94 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 1200 0 0 {name=l95 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 1230 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l97 sig_type=std_logic lab=vss}
T {inverter for the complement} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l99 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 1230 0 1 {name=l100 sig_type=std_logic lab=gate_high1}
C {lab_pin.sym} 820 1200 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {holds the int1 PMOS clamps off while en is low} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1230 0 1 {name=l104 sig_type=std_logic lab=gate_high2}
C {lab_pin.sym} 1220 1200 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {holds the int2 PMOS clamps off while en is low} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l106 sig_type=std_logic lab=gate_low1}
C {lab_pin.sym} -20 1400 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1430 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l109 sig_type=std_logic lab=vss}
T {holds the int1 NMOS clamps off while en is low} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l110 sig_type=std_logic lab=gate_low2}
C {lab_pin.sym} 380 1400 0 0 {name=l111 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1430 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l113 sig_type=std_logic lab=vss}
T {holds the int2 NMOS clamps off while en is low} 460 1440 0 0 0.2 0.2 {}
