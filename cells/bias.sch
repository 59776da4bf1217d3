v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 30 0 0 {name=p2 lab=en}
C {opin.sym} -300 60 0 0 {name=p3 lab=vcm_ref}
C {opin.sym} -300 90 0 0 {name=p4 lab=ib_ota1}
C {opin.sym} -300 120 0 0 {name=p5 lab=ib_ota2}
C {opin.sym} -300 150 0 0 {name=p6 lab=ib_cmpa}
C {opin.sym} -300 180 0 0 {name=p7 lab=ib_cmpb}
C {opin.sym} -300 210 0 0 {name=p8 lab=ib_car}
C {opin.sym} -300 240 0 0 {name=p9 lab=ib_vcmb}
C {opin.sym} -300 270 0 0 {name=p10 lab=ib_zc}
C {opin.sym} -300 285 0 0 {name=p13 lab=ib_clamp}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 10 uA at about 0.4 V overdrive, long for matching} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=sen}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copy of iref for the PMOS side} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=sen}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {enable switch, small drop against M2} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS diode, same size as each output} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {pulls pb to vdd and every output off when en is low} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M6 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=ib_ota1}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA to ota1, 1:1 with M4} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M7 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=ib_ota2}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA to ota2, 1:1 with M4} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M8 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=ib_cmpa}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA to cmpa, 1:1 with M4} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M9 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=ib_cmpb}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {10 uA to cmpb, 1:1 with M4} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=M10 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=ib_car}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {10 uA to car, 1:1 with M4} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=M11 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 430 0 1 {name=l43 sig_type=std_logic lab=ib_vcmb}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA to vcmb, 1:1 with M4} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=M12 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=ib_zc}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {10 uA to zc, 1:1 with M4} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=M13 L=4 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l60 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 430 0 1 {name=l61 sig_type=std_logic lab=ib_clamp}
C {lab_pin.sym} 1620 400 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {2.5 uA to the clamp reference, a quarter of M4} 1660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=0.69 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {upper half of vdd/2, about 290 kOhm, under 10 uA for the pair} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R2 W=0.69 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l52 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 400 630 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {lower half, equal to R1} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l56 sig_type=std_logic lab=vcm_ref}
T {about 10 pF, equal to C2 so a supply step moves vcm_ref by half} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l57 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1200 630 0 0 {name=l58 sig_type=std_logic lab=vss}
T {about 10 pF, pole near 50 kHz with 145 kOhm} 1260 640 0 0 0.2 0.2 {}
