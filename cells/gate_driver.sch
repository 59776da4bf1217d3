v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gate driver, gate-sensing dead time} -300 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {opin.sym} -300 80 0 0 {name=p3 lab=gp}
C {opin.sym} -300 120 0 0 {name=p4 lab=gn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=stack1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2/0.5, light load on the comparator} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2/0.5, en gates the request} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l10 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2/0.5, light load on the comparator} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MP2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l14 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 2080 0 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2/0.5, en gates the request} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=request}
C {lab_pin.sym} 20 330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2/0.5, drives the NAND and the NOR} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 300 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l22 sig_type=std_logic lab=request}
C {lab_pin.sym} 680 300 0 0 {name=l23 sig_type=std_logic lab=request_b}
C {lab_pin.sym} 720 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {4/0.5, drives the NAND and the NOR} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MN4 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l25 sig_type=std_logic lab=n_off}
C {lab_pin.sym} 1420 330 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {20/0.5, about 100 times MP4, n_off rises only once gn is near the NMOS threshold} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 300 0 0 {name=MP4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l30 sig_type=std_logic lab=n_off}
C {lab_pin.sym} 2080 300 0 0 {name=l31 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2120 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2/2, weak and long so that n_off rises only once gn is near the NMOS threshold} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 600 0 0 {name=MN5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l38 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 1420 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l40 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1420 600 0 1 {name=l41 sig_type=std_logic lab=vss}
T {2/2, weak and long so that p_on falls only once gp is near vdd less the PMOS threshold} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=MP5 L=0.5 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 630 0 1 {name=l43 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 2080 600 0 0 {name=l44 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2120 600 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {24/0.5, about 16 times MN5, p_on falls only once gp is near vdd less the PMOS threshold} 2040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 900 0 0 {name=MN6 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l51 sig_type=std_logic lab=p_start_b}
C {lab_pin.sym} 1420 930 0 1 {name=l52 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 1380 900 0 0 {name=l53 sig_type=std_logic lab=request}
C {lab_pin.sym} 1420 900 0 1 {name=l54 sig_type=std_logic lab=vss}
T {4/0.5, NAND drives the gp chain} 1340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 900 0 0 {name=MN7 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l55 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 2120 930 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l57 sig_type=std_logic lab=n_off}
C {lab_pin.sym} 2120 900 0 1 {name=l58 sig_type=std_logic lab=vss}
T {4/0.5, NAND drives the gp chain} 2040 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MP6 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l60 sig_type=std_logic lab=p_start_b}
C {lab_pin.sym} -20 1200 0 0 {name=l61 sig_type=std_logic lab=request}
C {lab_pin.sym} 20 1200 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {4/0.5, NAND drives the gp chain} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1200 0 0 {name=MP7 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1230 0 1 {name=l64 sig_type=std_logic lab=p_start_b}
C {lab_pin.sym} 680 1200 0 0 {name=l65 sig_type=std_logic lab=n_off}
C {lab_pin.sym} 720 1200 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {4/0.5, NAND drives the gp chain} 640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=MN8 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l67 sig_type=std_logic lab=n_start}
C {lab_pin.sym} 1420 1230 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1200 0 0 {name=l69 sig_type=std_logic lab=request}
C {lab_pin.sym} 1420 1200 0 1 {name=l70 sig_type=std_logic lab=vss}
T {8/0.5, NOR drives the gn chain} 1340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1200 0 0 {name=MN9 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l71 sig_type=std_logic lab=n_start}
C {lab_pin.sym} 2120 1230 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l73 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 2120 1200 0 1 {name=l74 sig_type=std_logic lab=vss}
T {8/0.5, NOR drives the gn chain} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MP8 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l76 sig_type=std_logic lab=stack8}
C {lab_pin.sym} -20 1500 0 0 {name=l77 sig_type=std_logic lab=request}
C {lab_pin.sym} 20 1500 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {8/0.5, stacked, NOR drives the gn chain} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1500 0 0 {name=MP9 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l79 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 720 1530 0 1 {name=l80 sig_type=std_logic lab=n_start}
C {lab_pin.sym} 680 1500 0 0 {name=l81 sig_type=std_logic lab=p_on}
C {lab_pin.sym} 720 1500 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {8/0.5, stacked, NOR drives the gn chain} 640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1500 0 0 {name=MN10 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l83 sig_type=std_logic lab=p_stage1}
C {lab_pin.sym} 1420 1530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=l85 sig_type=std_logic lab=p_start_b}
C {lab_pin.sym} 1420 1500 0 1 {name=l86 sig_type=std_logic lab=vss}
T {6/0.5, gp chain, taper about 4} 1340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1500 0 0 {name=MP10 L=0.5 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1530 0 1 {name=l88 sig_type=std_logic lab=p_stage1}
C {lab_pin.sym} 2080 1500 0 0 {name=l89 sig_type=std_logic lab=p_start_b}
C {lab_pin.sym} 2120 1500 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {12/0.5, gp chain, taper about 4} 2040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MN11 L=0.5 W=24 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l91 sig_type=std_logic lab=p_stage2}
C {lab_pin.sym} 20 1830 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l93 sig_type=std_logic lab=p_stage1}
C {lab_pin.sym} 20 1800 0 1 {name=l94 sig_type=std_logic lab=vss}
T {24/0.5, gp chain, taper about 4} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1800 0 0 {name=MP11 L=0.5 W=48 nf=5 mult=1 ad=8.352 as=8.352 pd=59.34 ps=59.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1830 0 1 {name=l96 sig_type=std_logic lab=p_stage2}
C {lab_pin.sym} 680 1800 0 0 {name=l97 sig_type=std_logic lab=p_stage1}
C {lab_pin.sym} 720 1800 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {48/0.5, gp chain, taper about 4} 640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1800 0 0 {name=MN12 L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l99 sig_type=std_logic lab=p_stage3}
C {lab_pin.sym} 1420 1830 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1800 0 0 {name=l101 sig_type=std_logic lab=p_stage2}
C {lab_pin.sym} 1420 1800 0 1 {name=l102 sig_type=std_logic lab=vss}
T {100/0.5, gp chain, taper about 4} 1340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1800 0 0 {name=MP12 L=0.5 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1830 0 1 {name=l104 sig_type=std_logic lab=p_stage3}
C {lab_pin.sym} 2080 1800 0 0 {name=l105 sig_type=std_logic lab=p_stage2}
C {lab_pin.sym} 2120 1800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {200/0.5, gp chain, taper about 4} 2040 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MN13 L=0.5 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l107 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2130 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2100 0 0 {name=l109 sig_type=std_logic lab=p_stage3}
C {lab_pin.sym} 20 2100 0 1 {name=l110 sig_type=std_logic lab=vss}
T {200/0.5, turns the PMOS on} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 2100 0 0 {name=MP13 L=0.5 W=800 nf=80 mult=1 ad=116 as=118.9 pd=823.2 ps=843.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2070 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2130 0 1 {name=l112 sig_type=std_logic lab=gp}
C {lab_pin.sym} 680 2100 0 0 {name=l113 sig_type=std_logic lab=p_stage3}
C {lab_pin.sym} 720 2100 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {800/0.5, holds gp near vdd when out falls} 640 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2100 0 0 {name=MN20 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l115 sig_type=std_logic lab=n_stage1}
C {lab_pin.sym} 1420 2130 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 2100 0 0 {name=l117 sig_type=std_logic lab=n_start}
C {lab_pin.sym} 1420 2100 0 1 {name=l118 sig_type=std_logic lab=vss}
T {5/0.5, gn chain, taper about 4} 1340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2100 0 0 {name=MP20 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2130 0 1 {name=l120 sig_type=std_logic lab=n_stage1}
C {lab_pin.sym} 2080 2100 0 0 {name=l121 sig_type=std_logic lab=n_start}
C {lab_pin.sym} 2120 2100 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {10/0.5, gn chain, taper about 4} 2040 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MN21 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l123 sig_type=std_logic lab=n_stage2}
C {lab_pin.sym} 20 2430 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l125 sig_type=std_logic lab=n_stage1}
C {lab_pin.sym} 20 2400 0 1 {name=l126 sig_type=std_logic lab=vss}
T {20/0.5, gn chain, taper about 4} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 2400 0 0 {name=MP21 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2430 0 1 {name=l128 sig_type=std_logic lab=n_stage2}
C {lab_pin.sym} 680 2400 0 0 {name=l129 sig_type=std_logic lab=n_stage1}
C {lab_pin.sym} 720 2400 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {40/0.5, gn chain, taper about 4} 640 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2400 0 0 {name=MN22 L=0.5 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l131 sig_type=std_logic lab=n_stage3}
C {lab_pin.sym} 1420 2430 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 2400 0 0 {name=l133 sig_type=std_logic lab=n_stage2}
C {lab_pin.sym} 1420 2400 0 1 {name=l134 sig_type=std_logic lab=vss}
T {80/0.5, gn chain, taper about 4} 1340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 2400 0 0 {name=MP22 L=0.5 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2430 0 1 {name=l136 sig_type=std_logic lab=n_stage3}
C {lab_pin.sym} 2080 2400 0 0 {name=l137 sig_type=std_logic lab=n_stage2}
C {lab_pin.sym} 2120 2400 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {160/0.5, gn chain, taper about 4} 2040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2700 0 0 {name=MN23 L=0.5 W=400 nf=40 mult=1 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l139 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 2730 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l141 sig_type=std_logic lab=n_stage3}
C {lab_pin.sym} 20 2700 0 1 {name=l142 sig_type=std_logic lab=vss}
T {400/0.5, holds gn near vss when out rises} -60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 2700 0 0 {name=MP23 L=0.5 W=400 nf=40 mult=1 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2730 0 1 {name=l144 sig_type=std_logic lab=gn}
C {lab_pin.sym} 680 2700 0 0 {name=l145 sig_type=std_logic lab=n_stage3}
C {lab_pin.sym} 720 2700 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {400/0.5, turns the NMOS on} 640 2750 0 0 0.2 0.2 {}
