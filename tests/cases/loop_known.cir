loop measure, known answer
* +50 mV then -50 mV in, PWM halves at 400 kHz whose duties give +0.2 V then -0.2 V out
vdd vdd 0 5
vcm vcm 0 2.5
vsp inp vcm pwl(0 25m 80u 25m 80.005u -25m)
vsn inn vcm pwl(0 -25m 80u -25m 80.005u 25m)
* outp duty 0.52 then 0.48, outn duty 0.48 then 0.52, edges 5 ns
vdp dutyp 0 pwl(0 0.52 80u 0.52 80.005u 0.48)
vdn dutyn 0 pwl(0 0.48 80u 0.48 80.005u 0.52)
vramp ramp 0 pulse(0 1 0 2.5u 1n 1n 2.5u)
boutp outp 0 v = 5 / (1 + exp(-(v(dutyp) - v(ramp)) / 1m))
boutn outn 0 v = 5 / (1 + exp(-(v(dutyn) - v(ramp)) / 1m))
