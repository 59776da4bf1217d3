* First integrator

.subckt integrator1_network inp inn fba fbb outp outn suma sumb vcm unmute vdd vss

* input mute
xmute inp inn rinp rinn vcm unmute vdd vss mute_switch

* input resistors, four strings of four 50 kOhm units a side
* Each resistor of a side has 16 units, for the ratio matching between the sides. The bridge's
* idle average differs from vcm by up to 7 mV per 100 mV of supply ripple, and the ratio mismatch
* turns that difference into differential output (supply rejection).
xrinp0_0 rinp rinp0_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp0_1 rinp0_1 rinp0_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp0_2 rinp0_2 rinp0_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp0_3 rinp0_3 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp1_0 rinp rinp1_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp1_1 rinp1_1 rinp1_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp1_2 rinp1_2 rinp1_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp1_3 rinp1_3 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp2_0 rinp rinp2_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp2_1 rinp2_1 rinp2_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp2_2 rinp2_2 rinp2_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp2_3 rinp2_3 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp3_0 rinp rinp3_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp3_1 rinp3_1 rinp3_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp3_2 rinp3_2 rinp3_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinp3_3 rinp3_3 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn0_0 rinn rinn0_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn0_1 rinn0_1 rinn0_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn0_2 rinn0_2 rinn0_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn0_3 rinn0_3 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn1_0 rinn rinn1_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn1_1 rinn1_1 rinn1_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn1_2 rinn1_2 rinn1_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn1_3 rinn1_3 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn2_0 rinn rinn2_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn2_1 rinn2_1 rinn2_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn2_2 rinn2_2 rinn2_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn2_3 rinn2_3 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn3_0 rinn rinn3_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn3_1 rinn3_1 rinn3_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn3_2 rinn3_2 rinn3_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrinn3_3 rinn3_3 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1

* feedback resistors, two strings of eight units a side
xrfba0_0 fba rfba0_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_1 rfba0_1 rfba0_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_2 rfba0_2 rfba0_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_3 rfba0_3 rfba0_4 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_4 rfba0_4 rfba0_5 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_5 rfba0_5 rfba0_6 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_6 rfba0_6 rfba0_7 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba0_7 rfba0_7 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_0 fba rfba1_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_1 rfba1_1 rfba1_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_2 rfba1_2 rfba1_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_3 rfba1_3 rfba1_4 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_4 rfba1_4 rfba1_5 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_5 rfba1_5 rfba1_6 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_6 rfba1_6 rfba1_7 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfba1_7 rfba1_7 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_0 fbb rfbb0_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_1 rfbb0_1 rfbb0_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_2 rfbb0_2 rfbb0_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_3 rfbb0_3 rfbb0_4 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_4 rfbb0_4 rfbb0_5 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_5 rfbb0_5 rfbb0_6 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_6 rfbb0_6 rfbb0_7 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb0_7 rfbb0_7 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_0 fbb rfbb1_1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_1 rfbb1_1 rfbb1_2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_2 rfbb1_2 rfbb1_3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_3 rfbb1_3 rfbb1_4 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_4 rfbb1_4 rfbb1_5 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_5 rfbb1_5 rfbb1_6 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_6 rfbb1_6 rfbb1_7 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrfbb1_7 rfbb1_7 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1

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
* A summing node has about 200 um of wire across the resistor arrays to the OTA gates (0.2 pF). An output carries
* the bottom plate of its 40 pF array (20000 um2 of met3 at 12 aF/um2, 0.25 pF) and the wire to integrator2.
cwire_suma suma vss 0.2p
cwire_sumb sumb vss 0.2p
cwire_outp outp vss 0.35p
cwire_outn outn vss 0.35p

.ends

.subckt integrator1 inp inn fba fbb outp outn vcm vcm_ref unmute en ib clamp_high clamp_low block_high block_low vdd vss
xnetwork inp inn fba fbb outp outn suma sumb vcm unmute vdd vss integrator1_network
xota suma sumb outp outn vcm_ref en ib vdd vss ota1

* output clamps, each returned to the summing node of its own capacitor
* The clamp current then stands in for the input's excess, so ota1 stays linear while an
* output is held. A clamp to a fixed level would leave the summing node free: without clamps
* the overload_dc bench at ss_hot moved ota1's summing nodes 1.4 V off vcm_ref.
xclamp outn suma outp sumb clamp_high clamp_low block_high block_low vdd vss integrator1_clamp
.ends
