v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Carrier triangle generator} -400 -700 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=vcm_ref}
C {opin.sym} -400 -480 0 0 {name=p3 lab=car}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNBA L=20 W=29 nf=5 mult=1 ad=5.046 as=5.046 pd=36.54 ps=36.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mnb_m}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 5 units of 5.8/40, Vov near 0.5 V} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MNBB L=20 W=29 nf=5 mult=1 ad=5.046 as=5.046 pd=36.54 ps=36.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=mnb_m}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lower half of MNB} 50 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MNPA L=20 W=23.2 nf=4 mult=1 ad=3.364 as=5.046 pd=24.36 ps=36.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=mnp_m}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 uA to the PMOS reference, 4 units} 50 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MNPB L=20 W=23.2 nf=4 mult=1 ad=3.364 as=5.046 pd=24.36 ps=36.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l13 sig_type=std_logic lab=mnp_m}
C {lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lower half of MNP} 50 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNC L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=pref}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {cascode, holds the MNP drain at the ns level} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MNSA L=20 W=23.2 nf=4 mult=1 ad=3.364 as=5.046 pd=24.36 ps=36.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l21 sig_type=std_logic lab=ns}
C {lab_pin.sym} -20 900 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 930 0 0 {name=l23 sig_type=std_logic lab=mns_m}
C {lab_pin.sym} 20 900 0 0 {name=l24 sig_type=std_logic lab=vss}
T {8 uA discharge, 4 units, L=40 for up/down matching} 50 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1020 0 0 {name=MNSB L=20 W=23.2 nf=4 mult=1 ad=3.364 as=5.046 pd=24.36 ps=36.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l25 sig_type=std_logic lab=mns_m}
C {lab_pin.sym} -20 1020 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1050 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1020 0 0 {name=l28 sig_type=std_logic lab=vss}
T {lower half of MNS} 50 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MNR L=20 W=2.9 nf=1 mult=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l29 sig_type=std_logic lab=von_p}
C {lab_pin.sym} -20 1200 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2 uA for the PMOS switch level} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 0 0 0 {name=MPRA L=20 W=73 nf=8 mult=1 ad=10.585 as=13.2312 pd=75.32 ps=94.15 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l34 sig_type=std_logic lab=pref}
C {lab_pin.sym} 470 30 0 0 {name=l35 sig_type=std_logic lab=mpr_m}
C {lab_pin.sym} 470 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {PMOS reference, L=40 for up/down matching} 500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 120 0 0 {name=MPRB L=20 W=73 nf=8 mult=1 ad=10.585 as=13.2312 pd=75.32 ps=94.15 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 90 0 0 {name=l37 sig_type=std_logic lab=mpr_m}
C {lab_pin.sym} 430 120 0 0 {name=l38 sig_type=std_logic lab=pref}
C {lab_pin.sym} 470 150 0 0 {name=l39 sig_type=std_logic lab=pr}
C {lab_pin.sym} 470 120 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {lower half of MPR} 500 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 900 0 0 {name=MPC L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 870 0 0 {name=l41 sig_type=std_logic lab=pr}
C {lab_pin.sym} 430 900 0 0 {name=l42 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 470 930 0 0 {name=l43 sig_type=std_logic lab=pref}
C {lab_pin.sym} 470 900 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {copy of SP1, holds the MPR drain at the ps level} 500 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 300 0 0 {name=MPSA L=20 W=73 nf=8 mult=1 ad=10.585 as=13.2312 pd=75.32 ps=94.15 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 300 0 0 {name=l46 sig_type=std_logic lab=pref}
C {lab_pin.sym} 470 330 0 0 {name=l47 sig_type=std_logic lab=mps_m}
C {lab_pin.sym} 470 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {8 uA charge, same as MPR} 500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 420 0 0 {name=MPSB L=20 W=73 nf=8 mult=1 ad=10.585 as=13.2312 pd=75.32 ps=94.15 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 390 0 0 {name=l49 sig_type=std_logic lab=mps_m}
C {lab_pin.sym} 430 420 0 0 {name=l50 sig_type=std_logic lab=pref}
C {lab_pin.sym} 470 450 0 0 {name=l51 sig_type=std_logic lab=ps}
C {lab_pin.sym} 470 420 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {lower half of MPS} 500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 600 0 0 {name=MPQ L=20 W=9.125 nf=1 mult=1 ad=2.6462 as=2.6462 pd=18.83 ps=18.83 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 600 0 0 {name=l54 sig_type=std_logic lab=pref}
C {lab_pin.sym} 470 630 0 0 {name=l55 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 470 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2 uA for the NMOS switch level} 500 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MPR1 L=4 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l58 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 920 30 0 0 {name=l59 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 920 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {wide, puts ps about a threshold below vdd} 950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=MPR2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l61 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 880 300 0 0 {name=l62 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 920 330 0 0 {name=l63 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 920 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {SP1 at a quarter current, sets von_p} 950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MNR2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l65 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 880 600 0 0 {name=l66 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 920 630 0 0 {name=l67 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 920 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {SN1 at a quarter current, sets von_n} 950 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 900 0 0 {name=MNR1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l69 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 880 900 0 0 {name=l70 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 920 930 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wide, puts ns about a threshold above vss} 950 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CVP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l73 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 1350 30 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {holds von_p through the driver edges} 1400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 300 0 0 {name=CVN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 270 0 0 {name=l75 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 1350 330 0 0 {name=l76 sig_type=std_logic lab=vss}
T {holds von_n through the driver edges} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=SP1 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l77 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1780 0 0 0 {name=l78 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1820 30 0 0 {name=l79 sig_type=std_logic lab=car}
C {lab_pin.sym} 1820 0 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {saturated, steers 8 uA into car} 1850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=SP2 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l81 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1780 300 0 0 {name=l82 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1820 330 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {dumps 8 uA to vss, same as SP1} 1850 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=SN1 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l85 sig_type=std_logic lab=car}
C {lab_pin.sym} 1780 600 0 0 {name=l86 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1820 630 0 0 {name=l87 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1820 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {saturated, steers 8 uA out of car} 1850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 900 0 0 {name=SN2 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l90 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1820 930 0 0 {name=l91 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1820 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {dumps 8 uA from vdd, same as SN1} 1850 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 0 0 0 {name=MP0 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 0 0 0 {name=l94 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2270 30 0 0 {name=l95 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2270 0 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {minimum inverter for clkb} 2300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2250 300 0 0 {name=MN0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l97 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2230 300 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2270 330 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 300 0 0 {name=l100 sig_type=std_logic lab=vss}
T {minimum inverter for clkb} 2300 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 0 {name=MPD1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l102 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2720 30 0 0 {name=l103 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2720 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {gp1 high, SP1 off} 2750 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 300 0 0 {name=MND1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l105 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2680 300 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2720 330 0 0 {name=l107 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 2720 300 0 0 {name=l108 sig_type=std_logic lab=vss}
T {gp1 to von_p, SP1 on} 2750 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3150 0 0 0 {name=MPD2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3170 -30 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3130 0 0 0 {name=l110 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3170 30 0 0 {name=l111 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3170 0 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {as MPD1} 3200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3150 300 0 0 {name=MND2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3170 270 0 0 {name=l113 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3130 300 0 0 {name=l114 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3170 330 0 0 {name=l115 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 3170 300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {as MND1} 3200 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 600 0 0 {name=MPD3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l117 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 2680 600 0 0 {name=l118 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2720 630 0 0 {name=l119 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2720 600 0 0 {name=l120 sig_type=std_logic lab=von_n}
T {gn1 to von_n, SN1 on} 2750 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 900 0 0 {name=MND3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l121 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2680 900 0 0 {name=l122 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2720 930 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 900 0 0 {name=l124 sig_type=std_logic lab=vss}
T {gn1 low, SN1 off} 2750 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3150 600 0 0 {name=MPD4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3170 570 0 0 {name=l125 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 3130 600 0 0 {name=l126 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3170 630 0 0 {name=l127 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 3170 600 0 0 {name=l128 sig_type=std_logic lab=von_n}
T {as MPD3} 3200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3150 900 0 0 {name=MND4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3170 870 0 0 {name=l129 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 3130 900 0 0 {name=l130 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 3170 930 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3170 900 0 0 {name=l132 sig_type=std_logic lab=vss}
T {as MND3} 3200 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MFA L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l134 sig_type=std_logic lab=car}
C {lab_pin.sym} 3620 30 0 0 {name=l135 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3620 0 0 0 {name=l136 sig_type=std_logic lab=vss}
T {follower, keeps RF off car} 3650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4050 0 0 0 {name=MFB L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4070 -30 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4030 0 0 0 {name=l138 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 4070 30 0 0 {name=l139 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4070 0 0 0 {name=l140 sig_type=std_logic lab=vss}
T {same as MFA, cancels its Vgs} 4100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 300 0 0 {name=MFAS L=20 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l141 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3580 300 0 0 {name=l142 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3620 330 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {1 uA, above the ripple current of RF} 3650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4050 300 0 0 {name=MFBS L=20 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4070 270 0 0 {name=l145 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4030 300 0 0 {name=l146 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4070 330 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4070 300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {same as MFAS} 4100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 0 0 0 {name=RF0 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 -30 0 0 {name=l149 sig_type=std_logic lab=sa}
C {lab_pin.sym} 4500 30 0 0 {name=l150 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 4480 0 0 0 {name=l151 sig_type=std_logic lab=vss}
T {200 kOhm unit, 0.8 MOhm in all} 4550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 300 0 0 {name=RF1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 270 0 0 {name=l152 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 4500 330 0 0 {name=l153 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 4480 300 0 0 {name=l154 sig_type=std_logic lab=vss}
T {200 kOhm unit, 0.8 MOhm in all} 4550 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 600 0 0 {name=RF2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 570 0 0 {name=l155 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 4500 630 0 0 {name=l156 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 4480 600 0 0 {name=l157 sig_type=std_logic lab=vss}
T {200 kOhm unit, 0.8 MOhm in all} 4550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 900 0 0 {name=RF3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 870 0 0 {name=l158 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 4500 930 0 0 {name=l159 sig_type=std_logic lab=fa}
C {lab_pin.sym} 4480 900 0 0 {name=l160 sig_type=std_logic lab=vss}
T {200 kOhm unit, 0.8 MOhm in all} 4550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4950 0 0 0 {name=CF model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4950 -30 0 0 {name=l161 sig_type=std_logic lab=fa}
C {lab_pin.sym} 4950 30 0 0 {name=l162 sig_type=std_logic lab=vss}
T {2.5 pF, ripple pole near 80 kHz with RF} 5000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 0 0 0 {name=MPT L=8 W=1.825 nf=1 mult=1 ad=0.5293 as=0.5293 pd=4.23 ps=4.23 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l164 sig_type=std_logic lab=pref}
C {lab_pin.sym} 5420 30 0 0 {name=l165 sig_type=std_logic lab=tail}
C {lab_pin.sym} 5420 0 0 0 {name=l166 sig_type=std_logic lab=vdd}
T {1 uA tail, slews car at 0.1 V/us from power-up} 5450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 300 0 0 {name=MGA L=8 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 270 0 0 {name=l167 sig_type=std_logic lab=tail}
C {lab_pin.sym} 5380 300 0 0 {name=l168 sig_type=std_logic lab=fa}
C {lab_pin.sym} 5420 330 0 0 {name=l169 sig_type=std_logic lab=da}
C {lab_pin.sym} 5420 300 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {gm near 2 uS, loop crossover near 30 kHz. L is 8 um because at 20 um this pair and its tail stalled the transient from a cold supply ramp at ss_hot} 5450 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5850 300 0 0 {name=MGB L=8 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5870 270 0 0 {name=l171 sig_type=std_logic lab=tail}
C {lab_pin.sym} 5830 300 0 0 {name=l172 sig_type=std_logic lab=sb}
C {lab_pin.sym} 5870 330 0 0 {name=l173 sig_type=std_logic lab=db}
C {lab_pin.sym} 5870 300 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {same as MGA} 5900 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 600 0 0 {name=MLA L=20 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 570 0 0 {name=l175 sig_type=std_logic lab=da}
C {lab_pin.sym} 5380 600 0 0 {name=l176 sig_type=std_logic lab=da}
C {lab_pin.sym} 5420 630 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 600 0 0 {name=l178 sig_type=std_logic lab=vss}
T {load diode, long for matching} 5450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5850 600 0 0 {name=MLB L=20 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5870 570 0 0 {name=l179 sig_type=std_logic lab=db}
C {lab_pin.sym} 5830 600 0 0 {name=l180 sig_type=std_logic lab=db}
C {lab_pin.sym} 5870 630 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5870 600 0 0 {name=l182 sig_type=std_logic lab=vss}
T {same as MLA} 5900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 900 0 0 {name=MOA L=20 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6320 870 0 0 {name=l183 sig_type=std_logic lab=oa}
C {lab_pin.sym} 6280 900 0 0 {name=l184 sig_type=std_logic lab=da}
C {lab_pin.sym} 6320 930 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6320 900 0 0 {name=l186 sig_type=std_logic lab=vss}
T {copies the MGA current} 6350 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6750 900 0 0 {name=MOB L=20 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6770 870 0 0 {name=l187 sig_type=std_logic lab=ob}
C {lab_pin.sym} 6730 900 0 0 {name=l188 sig_type=std_logic lab=db}
C {lab_pin.sym} 6770 930 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6770 900 0 0 {name=l190 sig_type=std_logic lab=vss}
T {sinks the MGB current from car} 6800 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 600 0 0 {name=MCA L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6320 570 0 0 {name=l191 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6280 600 0 0 {name=l192 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 6320 630 0 0 {name=l193 sig_type=std_logic lab=oa}
C {lab_pin.sym} 6320 600 0 0 {name=l194 sig_type=std_logic lab=vss}
T {cascode, MOA drain near the MLA level} 6350 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6750 600 0 0 {name=MCB L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6770 570 0 0 {name=l195 sig_type=std_logic lab=car}
C {lab_pin.sym} 6730 600 0 0 {name=l196 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 6770 630 0 0 {name=l197 sig_type=std_logic lab=ob}
C {lab_pin.sym} 6770 600 0 0 {name=l198 sig_type=std_logic lab=vss}
T {same as MCA} 6800 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6300 0 0 0 {name=MQA L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6280 0 0 0 {name=l200 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6320 30 0 0 {name=l201 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6320 0 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {diode of the source side, long for matching} 6350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6750 0 0 0 {name=MQB L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6770 -30 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6730 0 0 0 {name=l204 sig_type=std_logic lab=pa}
C {lab_pin.sym} 6770 30 0 0 {name=l205 sig_type=std_logic lab=qb}
C {lab_pin.sym} 6770 0 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {sources the MGA current into car} 6800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6750 300 0 0 {name=MCQ L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6770 270 0 0 {name=l207 sig_type=std_logic lab=qb}
C {lab_pin.sym} 6730 300 0 0 {name=l208 sig_type=std_logic lab=von_p}
C {lab_pin.sym} 6770 330 0 0 {name=l209 sig_type=std_logic lab=car}
C {lab_pin.sym} 6770 300 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {cascode, MQB drain near the MQA level} 6800 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 300 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 270 0 0 {name=l211 sig_type=std_logic lab=car}
C {lab_pin.sym} 7200 330 0 0 {name=l212 sig_type=std_logic lab=vss}
T {4 x 2.5 pF, 10 pF with the comparator load} 7250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 500 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 470 0 0 {name=l221 sig_type=std_logic lab=car}
C {lab_pin.sym} 7200 530 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {half of the 10 pF goes to vdd, so car follows vdd/2 through the supply ramp and starts near its centre} 7250 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7600 300 0 0 {name=MST1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7620 270 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7580 300 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7620 330 0 1 {name=l215 sig_type=std_logic lab=st}
C {lab_pin.sym} 7620 300 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {start-up leak, about 1 uA into von_n} 7660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7600 500 0 0 {name=MST2 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7620 470 0 1 {name=l217 sig_type=std_logic lab=st}
C {lab_pin.sym} 7580 500 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7620 530 0 1 {name=l219 sig_type=std_logic lab=von_n}
C {lab_pin.sym} 7620 500 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {MNC's gate comes from pref through MPQ, so without this leak von_n and pref hold each other off from a cold start} 7660 480 0 0 0.2 0.2 {}
