v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 -180 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 360 -180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 480 -180 0 0 {name=p5 lab=vcm_ref}
C {devices/ipin.sym} 600 -180 0 0 {name=p6 lab=en}
C {devices/ipin.sym} 720 -180 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} 840 -180 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 960 -180 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 10 uA at 1.25 uA/sq; L 2
for mirror accuracy} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MB2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA into the pmos reference} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MB3 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos reference; every pmos source
is this 10 uA unit} 980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MB4 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l14 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA into the cascode bias diode} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 0 0 0 {name=MB5 L=3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l19 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {vcasc about 1.4 V, one Vgs plus 0.4
V across the loads} 2020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 0 0 0 {name=MB6 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l21 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l23 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {10 uA into the tail cascode bias} 2540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MB7 L=3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l26 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} -20 320 0 0 {name=l27 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pcasc about vdd - 2 V, 0.5 V across
the tail units} -60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 320 0 0 {name=MT[3:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 350 0 1 {name=l30 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 500 320 0 0 {name=l31 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {tail 40 uA, four units} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 320 0 0 {name=MT4 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l35 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {tail cascode, so the 0.4 Vpp input
common mode leaves the tail current
alone and the integrator capacitors
close no positive CM loop} 980 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 320 0 0 {name=M1 L=1 W=400 nf=20 mult=1 ad=58 as=63.8 pd=405.8 ps=446.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l38 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l40 sig_type=std_logic lab=tail}
T {400 um2 for offset and flicker,
weak inversion for gm 0.36 mS; body
on the tail} 1500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 320 0 0 {name=M2 L=1 W=400 nf=20 mult=1 ad=58 as=63.8 pd=405.8 ps=446.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l42 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l43 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l44 sig_type=std_logic lab=tail}
T {400 um2 for offset and flicker,
weak inversion for gm 0.36 mS; body
on the tail} 2020 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 320 0 0 {name=M3 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l45 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l46 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l47 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l48 sig_type=std_logic lab=ap}
T {pmos cascode in its own well; low
Vsg keeps the pair saturated at
ss_cold} 2540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=M4 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 670 0 1 {name=l50 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 640 0 0 {name=l51 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 sig_type=std_logic lab=an}
T {pmos cascode in its own well; low
Vsg keeps the pair saturated at
ss_cold} -60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 640 0 0 {name=M5 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l53 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 540 670 0 1 {name=l54 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 500 640 0 0 {name=l55 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {nmos cascode, sets the gain of the
first stage} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 640 0 0 {name=M6 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l57 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l58 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l59 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l60 sig_type=std_logic lab=vss}
T {nmos cascode, sets the gain of the
first stage} 980 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 640 0 0 {name=M7 L=10 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l61 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l63 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {load 400 um2 at L 10, which halves
its flicker against L 5} 1500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 640 0 0 {name=M8 L=10 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l65 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l67 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 2100 640 0 1 {name=l68 sig_type=std_logic lab=vss}
T {load 400 um2 at L 10, which halves
its flicker against L 5} 2020 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 640 0 0 {name=M9 L=1 W=50 nf=5 mult=1 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l71 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2620 640 0 1 {name=l72 sig_type=std_logic lab=vss}
T {80 uA at gm 0.9 mS puts the output
pole above twice the GBW} 2540 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=M10 L=1 W=50 nf=5 mult=1 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 990 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 960 0 0 {name=l75 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 960 0 1 {name=l76 sig_type=std_logic lab=vss}
T {80 uA at gm 0.9 mS puts the output
pole above twice the GBW} -60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 960 0 0 {name=M11[7:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 990 0 1 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 960 0 0 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {80 uA source, eight units} 460 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 960 0 0 {name=M12[7:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l83 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {80 uA source, eight units} 980 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 960 0 0 {name=R1 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l85 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1560 990 0 1 {name=l86 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l87 sig_type=std_logic lab=vss}
T {Rz 2 kOhm, above 1/gm9, moves the
Miller zero into the left half
plane} 1500 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 960 0 0 {name=R2 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 930 0 1 {name=l88 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2080 990 0 1 {name=l89 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2060 960 0 0 {name=l90 sig_type=std_logic lab=vss}
T {Rz 2 kOhm, above 1/gm9, moves the
Miller zero into the left half
plane} 2020 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 960 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 930 0 1 {name=l91 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 2600 990 0 1 {name=l92 sig_type=std_logic lab=outp}
T {Cc 3.2 pF in two units, GBW =
gm1/(2 pi Cc) near 19 MHz; bottom
plate on the output} 2540 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l93 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 0 1310 0 1 {name=l94 sig_type=std_logic lab=outn}
T {Cc 3.2 pF in two units, GBW =
gm1/(2 pi Cc) near 19 MHz; bottom
plate on the output} -60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1280 0 0 {name=R3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l95 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l96 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l97 sig_type=std_logic lab=vss}
T {sense 400 kOhm, light against the
150 kOhm load} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1280 0 0 {name=R4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1250 0 1 {name=l98 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1040 1310 0 1 {name=l99 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l100 sig_type=std_logic lab=vss}
T {sense 400 kOhm, light against the
150 kOhm load} 980 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1280 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l101 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1560 1310 0 1 {name=l102 sig_type=std_logic lab=outp}
T {0.46 pF across the sense resistor:
no pole at cms, and cms holds
against the Cgs of M13} 1500 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1280 0 0 {name=C4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1250 0 1 {name=l103 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2080 1310 0 1 {name=l104 sig_type=std_logic lab=outn}
T {0.46 pF across the sense resistor:
no pole at cms, and cms holds
against the Cgs of M13} 2020 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1280 0 0 {name=MT2[1:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1250 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 1310 0 1 {name=l106 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2580 1280 0 0 {name=l107 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2620 1280 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {CMFB tail 20 uA} 2540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=M13 L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l109 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l110 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l111 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l112 sig_type=std_logic lab=ctail}
T {CMFB pair, strong inversion; its
low gm puts the CM crossover near
1.5 MHz} -60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1600 0 0 {name=M14 L=3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l113 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l114 sig_type=std_logic lab=nmir}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l115 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l116 sig_type=std_logic lab=ctail}
T {CMFB pair, strong inversion; its
low gm puts the CM crossover near
1.5 MHz} 460 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1600 0 0 {name=M15 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l117 sig_type=std_logic lab=nmir}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l119 sig_type=std_logic lab=nmir}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l120 sig_type=std_logic lab=vss}
T {mirror of the reference side} 980 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1600 0 0 {name=M16 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l121 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l123 sig_type=std_logic lab=nmir}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {subtracts the reference side, which
cancels the CM current of the pair} 1500 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1600 0 0 {name=MT3[1:0] L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1630 0 1 {name=l126 sig_type=std_logic lab=tm3}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l127 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2100 1600 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {20 uA standing current, the share
of one load} 2020 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1600 0 0 {name=MT5 L=1 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l129 sig_type=std_logic lab=tm3}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l130 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l131 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {cascoded like the tail, so that it
tracks the tail} 2540 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1920 0 0 {name=M17 L=10 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l133 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l135 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l136 sig_type=std_logic lab=vss}
T {CMFB diode, same as one load (1:1)} -60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1920 0 0 {name=MU1 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1890 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1950 0 1 {name=l138 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l139 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 540 1920 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {2.5 uA pull-up while en is low} 460 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1920 0 0 {name=MU2 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1890 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l142 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l143 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 1920 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {2.5 uA pull-up while en is low} 980 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1920 0 0 {name=MU3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1890 0 1 {name=l145 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1580 1950 0 1 {name=l146 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1540 1920 0 0 {name=l147 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 1920 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {on while en is low; with the inputs
tied to the outputs the OTA
otherwise latches with both outputs
high} 1500 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1920 0 0 {name=MU4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1890 0 1 {name=l149 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 2100 1950 0 1 {name=l150 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2060 1920 0 0 {name=l151 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2100 1920 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {on while en is low; with the inputs
tied to the outputs the OTA
otherwise latches with both outputs
high} 2020 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1920 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1890 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 1950 0 1 {name=l154 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2580 1920 0 0 {name=l155 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2620 1920 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {inverter for the switch complement} 2540 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2240 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l157 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l159 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l160 sig_type=std_logic lab=vss}
T {inverter for the switch complement} -60 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2240 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 1 {name=l161 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 2270 0 1 {name=l162 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l163 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 540 2240 0 1 {name=l164 sig_type=std_logic lab=vss}
T {reset switch across the integrating
capacitor, small to keep the
summing node light} 460 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2240 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2210 0 1 {name=l165 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1060 2270 0 1 {name=l166 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l167 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 2240 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {reset switch across the integrating
capacitor, small to keep the
summing node light} 980 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2240 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2210 0 1 {name=l169 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l170 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1540 2240 0 0 {name=l171 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1580 2240 0 1 {name=l172 sig_type=std_logic lab=vss}
T {reset switch across the integrating
capacitor, small to keep the
summing node light} 1500 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 2240 0 0 {name=M23 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2210 0 1 {name=l173 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2100 2270 0 1 {name=l174 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2060 2240 0 0 {name=l175 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2100 2240 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {reset switch across the integrating
capacitor, small to keep the
summing node light} 2020 2300 0 0 0.2 0.2 {}
