v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mute_switch} 0 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 -180 0 0 {name=p3 lab=rinp}
C {devices/opin.sym} 360 -180 0 0 {name=p4 lab=rinn}
C {devices/ipin.sym} 480 -180 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 600 -180 0 0 {name=p6 lab=unmute}
C {devices/iopin.sym} 720 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 840 -180 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=mute}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=unmute}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {inverter for the complement} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=mute}
C {devices/lab_pin.sym} 540 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=unmute}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {inverter for the complement} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M3 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=rinp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 sig_type=std_logic lab=unmute}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pass nmos; with the pmos, Ron 52 to
61 ohm at tt and under 110 ohm at
ss_hot over vcm +/- 0.6 V} 980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=M5 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l14 sig_type=std_logic lab=rinn}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l15 sig_type=std_logic lab=unmute}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pass nmos; with the pmos, Ron 52 to
61 ohm at tt and under 110 ohm at
ss_hot over vcm +/- 0.6 V} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 0 0 0 {name=M4 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l17 sig_type=std_logic lab=rinp}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l19 sig_type=std_logic lab=mute}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {pass pmos, twice the nmos width for
equal strength} 2020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=M6 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=rinn}
C {devices/lab_pin.sym} 20 350 0 1 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -20 320 0 0 {name=l23 sig_type=std_logic lab=mute}
C {devices/lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pass pmos, twice the nmos width for
equal strength} -60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 320 0 0 {name=M7 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 350 0 1 {name=l26 sig_type=std_logic lab=rinp}
C {devices/lab_pin.sym} 500 320 0 0 {name=l27 sig_type=std_logic lab=mute}
C {devices/lab_pin.sym} 540 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {ties the input resistor to vcm
while muted; 50 kOhm follows, so a
few hundred ohm is enough} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 320 0 0 {name=M9 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l30 sig_type=std_logic lab=rinn}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l31 sig_type=std_logic lab=mute}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {ties the input resistor to vcm
while muted; 50 kOhm follows, so a
few hundred ohm is enough} 980 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 320 0 0 {name=M8 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l33 sig_type=std_logic lab=rinp}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l35 sig_type=std_logic lab=unmute}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {ties the input resistor to vcm
while muted; 50 kOhm follows, so a
few hundred ohm is enough} 1500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 320 0 0 {name=M10 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l37 sig_type=std_logic lab=rinn}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l39 sig_type=std_logic lab=unmute}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {ties the input resistor to vcm
while muted; 50 kOhm follows, so a
few hundred ohm is enough} 2020 380 0 0 0.2 0.2 {}
