* First integrator

.subckt integrator1_network inp inn fba fbb outp outn suma sumb vcm unmute vdd vss

* input mute
xmute inp inn rinp rinn vcm unmute vdd vss mute_switch

* input resistors, one 50 kOhm unit a side
xrinp0 rinp suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn0 rinn sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1

* feedback resistors, four units a side
xrfba0 fba fba1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1 fba1 fba2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba2 fba2 fba3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba3 fba3 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0 fbb fbb1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1 fbb1 fbb2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb2 fbb2 fbb3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb3 fbb3 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1

* integrating capacitors, 22 units of 1.82 pF a side, bottom plate on the output
xc1a0 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a1 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a2 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a3 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a4 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a5 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a6 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a7 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a8 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a9 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a10 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a11 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a12 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a13 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a14 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a15 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a16 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a17 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a18 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a19 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a20 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1a21 suma outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b0 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b1 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b2 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b3 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b4 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b5 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b6 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b7 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b8 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b9 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b10 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b11 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b12 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b13 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b14 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b15 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b16 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b17 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b18 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b19 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b20 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc1b21 sumb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* wire loads, estimated
* A summing node has about 100 um of wire to the OTA gates and switches (0.1 pF). An output carries
* the bottom plate of its 40 pF array (20000 um2 of met3 at 12 aF/um2, 0.25 pF) and the wire to integrator2.
cwire_suma suma vss 0.1p
cwire_sumb sumb vss 0.1p
cwire_outp outp vss 0.35p
cwire_outn outn vss 0.35p

.ends

.subckt integrator1 inp inn fba fbb outp outn vcm vcm_ref unmute en ib vdd vss
xnetwork inp inn fba fbb outp outn suma sumb vcm unmute vdd vss integrator1_network
xota suma sumb outp outn vcm_ref en ib vdd vss ota1
.ends
