offset measure, known answer
* outp 10 mV above outn, both switching in phase at 400 kHz, and the first
* integrator's capacitors 10 mV apart more at the end of the window than at its start,
* which Rfb C1 of 8 us turns into 8 mV of pulses that the window holds beyond the offset
vsq sq 0 pulse(0 5 0 5n 5n 1.245u 2.5u)
boutp outp 0 v = v(sq) + 10m
boutn outn 0 v = v(sq)
vsuma xamp.xint1.suma 0 2.5
vsumb xamp.xint1.sumb 0 2.5
vint1p xamp.int1p 0 pwl(0 2.5 45u 2.5 55u 2.49 60u 2.49)
vint1n xamp.int1n 0 2.5
