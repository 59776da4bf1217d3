v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=nref}
C {opin.sym} -300 30 0 0 {name=p2 lab=good}
C {iopin.sym} -300 60 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xu}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {weak pull-up, two in series for about 1 uA, needs neither dvdd nor iref} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M10 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=xu}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second half of the pull-up, 20 um is the longest modelled} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {on only when dvdd is above its threshold} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 L=4 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of the iref diode, sinks up to 10 uA, five times the pull-up} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=gi}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {first inverter, weak pull-up so a lagging x still reads high} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=gi}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {first inverter, strong so its trip sits low} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=gi}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=gb}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {second inverter} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second inverter} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=good}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {drives the five level-shifter NAND inputs} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=good}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=gb}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {output inverter} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l42 sig_type=std_logic lab=x}
T {about 0.5 pF, x follows a fast vdd ramp that the 1 uA pull-up cannot} 860 440 0 0 0.2 0.2 {}
