v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=nref}
C {opin.sym} -300 30 0 0 {name=p2 lab=good}
C {opin.sym} -300 150 0 0 {name=p6 lab=supply_ready}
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=y2}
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
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R1 W=0.35 L=840 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l101 sig_type=std_logic lab=tap_fall}
C {lab_pin.sym} -20 800 0 0 {name=l102 sig_type=std_logic lab=vss}
T {upper divider, 16.8 of 22 units of 50 um, about 1 MOhm in all so under 6 uA} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l103 sig_type=std_logic lab=tap_fall}
C {lab_pin.sym} 400 830 0 0 {name=l104 sig_type=std_logic lab=tap_rise}
C {lab_pin.sym} 380 800 0 0 {name=l105 sig_type=std_logic lab=vss}
T {a fifth of a unit between the taps, hysteresis with M12 near 0.4 V} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l106 sig_type=std_logic lab=tap_rise}
C {lab_pin.sym} 800 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {five units, rising threshold near Vth times 22/5} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M11 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l109 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 800 0 0 {name=l110 sig_type=std_logic lab=tap_rise}
C {lab_pin.sym} 1220 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l112 sig_type=std_logic lab=vss}
T {rising sense, wide so that it trips close to Vth} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M12 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 1000 0 0 {name=l114 sig_type=std_logic lab=tap_fall}
C {lab_pin.sym} 20 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {falling sense, same size as M11} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=M13 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l117 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 1000 0 0 {name=l118 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 420 1030 0 1 {name=l119 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {adds M12 once vdd is up} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l121 sig_type=std_logic lab=senseu}
C {lab_pin.sym} 780 1000 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1030 0 1 {name=l123 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {weak pull-up, two in series for about 1 uA, so the sense pair trips close to Vth} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l126 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 1030 0 1 {name=l127 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 1220 1000 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {sense inverter, slow input so minimum size} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {sense inverter pull-down} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l133 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 380 1200 0 0 {name=l134 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 420 1230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {pulls ready_b down from the vdd side} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M18 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l137 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 780 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1230 0 1 {name=l139 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 820 1200 0 1 {name=l140 sig_type=std_logic lab=dvdd}
T {weak pull-up to dvdd, so ready is low while vdd is absent} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M19 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l141 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l143 sig_type=std_logic lab=supply_ready}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 sig_type=std_logic lab=dvdd}
T {output inverter on dvdd, 2:1 for 1.62 V} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l145 sig_type=std_logic lab=supply_ready}
C {lab_pin.sym} -20 1400 0 0 {name=l146 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 20 1430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {output pull-down, drives the sequencer's input} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1430 0 0 {name=l150 sig_type=std_logic lab=sense}
T {about 50 fF, sense follows a fast vdd ramp} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1400 0 0 {name=M21 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l160 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 1400 0 0 {name=l161 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 820 1430 0 1 {name=l162 sig_type=std_logic lab=y2}
C {lab_pin.sym} 820 1400 0 1 {name=l163 sig_type=std_logic lab=vss}
T {third condition, vdd above its threshold, same size as M2} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=M22 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1430 0 1 {name=l172 sig_type=std_logic lab=senseu}
C {lab_pin.sym} 1220 1400 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {upper half of the sense pull-up, as M14} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l181 sig_type=std_logic lab=vdd_ok}
C {lab_pin.sym} 20 1630 0 1 {name=l182 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1600 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {lifts x at once when vdd falls below its threshold, faster than the 1 uA pull-up} 60 1640 0 0 0.2 0.2 {}
