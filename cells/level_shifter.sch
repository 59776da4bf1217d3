v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 30 0 0 {name=p2 lab=good}
C {opin.sym} -300 60 0 0 {name=p3 lab=out}
C {iopin.sym} -300 90 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {input inverter on dvdd, 2:1 for a balanced trip at 1.62 V} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum width, drives only M4} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wide, must overpower M5 with only 1.62 V of gate drive at ss_cold} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M3 for equal rise and fall delay} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long and narrow so M3 wins the fight} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches M5} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {NAND with good, small load on the latch} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=good}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {pulls nb high while good is low} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {series pair of the NAND} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=good}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {series pair of the NAND} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=M11 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 430 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {output buffer for up to 1 pF of fanout and wire} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {half the PMOS width for a centred trip} 1260 440 0 0 0.2 0.2 {}
