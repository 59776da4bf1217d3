v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bridge half} -300 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=gp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=gn}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP[9:0] L=0.5 W=1000 nf=100 mult=1 ad=145 as=147.9 pd=1029 ps=1049.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {10 units of 1000/0.5 (nf 100), 0.69 ohm at ss_hot 4.5 V} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MN[5:0] L=0.5 W=1000 nf=100 mult=1 ad=145 as=147.9 pd=1029 ps=1049.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {6 units of 1000/0.5 (nf 100), 0.40 ohm at ss_hot 4.5 V} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CS[3:0] model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {4 units of 70x70 (about 40 pF), bottom plate on vss: slows the output's} 1240 50 0 0 0.2 0.2 {}
T {current-driven edge, so that the bridge's gate-drain capacitance lifts gp past vdd} 1240 70 0 0 0.2 0.2 {}
T {by 0.13 V at ff_cold and 0.29 V at tt, against 0.8 V without it (dead_time bench)} 1240 90 0 0 0.2 0.2 {}
