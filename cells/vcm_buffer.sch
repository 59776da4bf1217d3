v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vcm_ref}
C {opin.sym} -300 30 0 0 {name=p2 lab=vcm}
C {ipin.sym} -300 60 0 0 {name=p3 lab=ib}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA, same unit as the bias block} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 10 uA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair near weak inversion for gm, long for offset} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 L=2 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {feedback side of the pair} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror load, wide for a small Vsg so o1 can reach the follower gate at ss_cold} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=o1}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {mirror output} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M7 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {source follower, wide for gm and a small Vgs} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M8 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {follower bias, 20 uA, sinks the Rin return current} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {dominant pole, about 3.3 pF for a GBW near 4 MHz} 60 440 0 0 0.2 0.2 {}
