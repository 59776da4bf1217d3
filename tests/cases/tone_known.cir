tone measure, known answer
* 2 V peak at 1 kHz across the speaker, with a common-mode 400 kHz square wave
* and a 0.2 V third harmonic that the measure must leave out
vcommon common 0 pulse(0 5 0 5n 5n 1.245u 2.5u)
vfund fund 0 sin(0 1 1k)
vthird third 0 sin(0 0.1 3k)
boutp outp 0 v = v(common) + v(fund) + v(third)
boutn outn 0 v = v(common) - v(fund) - v(third)
rspeaker outp spk 8
lspeaker spk outn 40u
* logic rail and the sequencer's steps, each 1.8 V in 5 ns
vdvdd dvdd 0 1.8
vready xtop.supply_ready 0 pwl(0 0 7u 0 7.005u 1.8)
vbias xtop.en_bias 0 pwl(0 0 17.5u 0 17.505u 1.8)
vswitch xtop.en_switch 0 pwl(0 0 42.5u 0 42.505u 1.8)
vunmute xtop.unmute 0 pwl(0 0 72.5u 0 72.505u 1.8)
