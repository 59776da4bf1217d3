v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=out_a}
C {iopin.sym} -300 30 0 0 {name=p2 lab=sum_a}
C {iopin.sym} -300 60 0 0 {name=p3 lab=out_b}
C {iopin.sym} -300 90 0 0 {name=p4 lab=sum_b}
C {ipin.sym} -300 120 0 0 {name=p5 lab=gate_high}
C {ipin.sym} -300 150 0 0 {name=p6 lab=gate_low}
C {ipin.sym} -300 180 0 0 {name=p7 lab=block_high}
C {ipin.sym} -300 210 0 0 {name=p8 lab=block_low}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=1 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate_high}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=high_a}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {four fingers of the replica, 10 uA at the level; carries the 35 to 50 uA of a full-range DC input} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M5 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=sum_a}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=block_high}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=high_a}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {blocker, gate at vdd/2 + 0.35 vdd: passes 50 uA with the summing node at vcm and cuts off about 0.5 V above it, so that the PMOS clamps cannot lift both summing nodes and hold ota1 off} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M2 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=low_a}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {four fingers of the replica, as M1} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M6 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=low_a}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=block_low}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=sum_a}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {blocker for M2, as M5} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 L=1 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=gate_high}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches M1} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M7 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=sum_b}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=block_high}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=high_b}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M5} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M4 L=1 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches M2} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M8 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=block_low}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=sum_b}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matches M6} 1260 240 0 0 0.2 0.2 {}
