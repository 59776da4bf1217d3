v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Carrier comparator} -400 -700 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNB L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 2 units of 2/1} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 600 0 0 {name=MNT L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 430 600 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 470 630 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {20 uA tail, sets the preamplifier speed} 500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MNQ L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 900 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 930 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA for the gain stage load} 50 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {load reference diode} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 300 0 0 {name=M1 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} 430 300 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 470 330 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {NMOS pair, headroom at vcm - 0.8 V and 4.5 V, 2 um fingers for the common-centroid layout} 500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=M2 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l21 sig_type=std_logic lab=xn}
C {lab_pin.sym} 880 300 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 330 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {same as M1} 950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 0 0 0 {name=M3 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} 470 30 0 0 {name=l27 sig_type=std_logic lab=xp}
C {lab_pin.sym} 470 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {diode load, low gain and a fast node} 500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 30 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {same as M3} 950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 0 0 0 {name=M5 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 0 0 0 {name=l34 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1370 30 0 0 {name=l35 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1370 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {pull-up, twice the M2 current} 1400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {twice the M1 current} 1850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M7 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l41 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1780 300 0 0 {name=l42 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1820 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {diode of the pull-down mirror} 1850 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 300 0 0 {name=M8 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1370 270 0 0 {name=l45 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1330 300 0 0 {name=l46 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1370 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {pull-down, same as M7} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 600 0 0 {name=M15 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1370 570 0 0 {name=l49 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1330 600 0 0 {name=l50 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1370 630 0 0 {name=l51 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1370 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {clamps o2 a Vgs above xm for equal recovery} 1400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 0 0 0 {name=M14 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 0 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2270 30 0 0 {name=l55 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2270 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {20 uA load, the M7 current at balance} 2300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2250 300 0 0 {name=M13 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l57 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2230 300 0 0 {name=l58 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2270 330 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {same as M7, trips o2 at the xm level} 2300 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 0 {name=M9 L=0.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l62 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2720 30 0 0 {name=l63 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2720 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {small, keeps o3 light} 2750 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l65 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2680 300 0 0 {name=l66 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2720 330 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {threshold near mid-rail} 2750 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3150 0 0 0 {name=M11 L=0.5 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3170 -30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3130 0 0 0 {name=l70 sig_type=std_logic lab=o4}
C {lab_pin.sym} 3170 30 0 0 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 3170 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {drives 100 fF plus wiring} 3200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3150 300 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3170 270 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 3130 300 0 0 {name=l74 sig_type=std_logic lab=o4}
C {lab_pin.sym} 3170 330 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3170 300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sized for equal rise and fall} 3200 280 0 0 0.2 0.2 {}
