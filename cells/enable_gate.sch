v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en_switch}
C {ipin.sym} -300 30 0 0 {name=p2 lab=en_bias}
C {opin.sym} -300 60 0 0 {name=p3 lab=en_drive}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en_switch}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {NAND pull-up, minimum drive into one inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matches M1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=en_switch}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=stack}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {series pair twice the inverter's NMOS width} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M3} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=en_drive}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the en gates of both drivers and their wire, about 50 fF} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=en_drive}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pull-down holds the drivers off, 2:1 against M5} 460 240 0 0 0.2 0.2 {}
