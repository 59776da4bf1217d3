* Second integrator

.subckt integrator2_network inp inn outp outn suma sumb vss

* input resistors, four 50 kOhm units a side
* Four units instead of three lower the loop's gain above the zero to 0.75 of Rz/R2 = 1, which
* brings the outer crossover at ff_cold from 241 to about 170 kHz, where the modulator's own
* phase lag is smaller (loop_gain bench and the model's outer-loop margin)
xr2a0 inp ina1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2a1 ina1 ina2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2a2 ina2 ina3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2a3 ina3 suma vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2b0 inn inb1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2b1 inb1 inb2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2b2 inb2 inb3 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xr2b3 inb3 sumb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1

* zero resistors, three units a side
xrza0 suma rza1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrza1 rza1 rza2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrza2 rza2 za vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrzb0 sumb rzb1 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrzb1 rzb1 rzb2 vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1
xrzb2 rzb2 zb vss sky130_fd_pr__res_high_po W=1.41 L=216 mult=1 m=1

* Cf across each zero resistor; Rz Cf exceeds R2 times the summing node capacitance, so the
* feedback factor of ota2 stays flat above the zero
xcfa suma za sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xcfb sumb zb sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1

* integrating capacitors, 13 units of 1.82 pF a side (23.7 pF), bottom plate on the output;
* with Rz the zero sits at 45 kHz; 13 units rather than 12 buy 1.5 deg of outer-loop margin
* at ff_cold for 8 % more THD+N at ss_hot (model)
xc2a0 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a1 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a2 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a3 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a4 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a5 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a6 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a7 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a8 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a9 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a10 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a11 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2a12 za outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b0 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b1 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b2 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b3 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b4 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b5 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b6 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b7 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b8 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b9 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b10 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b11 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2b12 zb outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* wire loads, estimated
* A summing node has about 50 um of wire to the OTA gates (0.05 pF). An output carries the bottom plate
* of its 24 pF array (0.15 pF) and the wire to the comparators; the comparator gates are not included.
cwire_suma suma vss 0.05p
cwire_sumb sumb vss 0.05p
cwire_outp outp vss 0.26p
cwire_outn outn vss 0.26p

.ends

.subckt integrator2 inp inn outp outn vcm_ref en ib clamp_high clamp_low block_high block_low vdd vss
xnetwork inp inn outp outn suma sumb vss integrator2_network
xota suma sumb outp outn vcm_ref en ib vdd vss ota2

* output clamps past the carrier's peaks, each returned to its own summing node
xclamp outn suma outp sumb clamp_high clamp_low block_high block_low vdd vss integrator2_clamp
.ends
