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
