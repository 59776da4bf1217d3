psrr measure, known answer
* 0.1 V of 1 kHz ripple on vdd from 60 us and 10 uV of 1 kHz across the speaker, in quadrature,
* with a 1 uV third harmonic, a common-mode 400 kHz square wave and 3 mV of bridge-to-vcm difference
vdd vdd 0 sin(5 0.1 1k 60u)
vvcm vcm 0 sin(2.5 0.05 1k 60u)
vcommon common 0 pulse(0 5 0 5n 5n 1.245u 2.5u)
vfund fund 0 sin(0 5u 1k 60u 0 90)
vthird third 0 sin(0 0.5u 3k 60u)
vbridge bridge 0 sin(0 0.053 1k 60u)
boutp outp 0 v = v(common) + v(bridge) + v(fund) + v(third)
boutn outn 0 v = v(common) + v(bridge) - v(fund) - v(third)
rspeaker outp spk 8
lspeaker spk outn 40u
