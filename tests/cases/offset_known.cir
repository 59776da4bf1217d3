offset measure, known answer
* outp 10 mV above outn, both switching in phase at 400 kHz
vsq sq 0 pulse(0 5 0 5n 5n 1.245u 2.5u)
boutp outp 0 v = v(sq) + 10m
boutn outn 0 v = v(sq)
