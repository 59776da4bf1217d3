loop measure, known answer
* -50 mV, +50 mV from 70 us, -50 mV from 130 us in, PWM halves at 400 kHz
* whose duties give -0.2 V, +0.2 V, -0.2 V out
vdd vdd 0 5
vcm vcm 0 2.5
vsp inp vcm pwl(0 -25m 70u -25m 70.005u 25m 130u 25m 130.005u -25m)
vsn inn vcm pwl(0 25m 70u 25m 70.005u -25m 130u -25m 130.005u 25m)
* outp duty 0.48, 0.52, 0.48 and outn the opposite, edges 5 ns
vdp dutyp 0 pwl(0 0.48 70u 0.48 70.005u 0.52 130u 0.52 130.005u 0.48)
vdn dutyn 0 pwl(0 0.52 70u 0.52 70.005u 0.48 130u 0.48 130.005u 0.52)
vramp ramp 0 pulse(0 1 0 2.5u 1n 1n 2.5u)
boutp outp 0 v = 5 / (1 + exp(-(v(dutyp) - v(ramp)) / 1m))
boutn outn 0 v = 5 / (1 + exp(-(v(dutyn) - v(ramp)) / 1m))
* logic rail and the sequencer's steps, each 1.8 V in 5 ns
vdvdd dvdd 0 1.8
vready xtop.supply_ready 0 pwl(0 0 7u 0 7.005u 1.8)
vbias xtop.en_bias 0 pwl(0 0 17.5u 0 17.505u 1.8)
vswitch xtop.en_switch 0 pwl(0 0 42.5u 0 42.505u 1.8)
vunmute xtop.unmute 0 pwl(0 0 75u 0 75.005u 1.8)
