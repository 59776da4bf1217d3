loop gain measure, known answer
* out is 2 V peak at +30 deg against fb's 0.5 V peak at 160 kHz, so T = -4 at +30 deg.
* Both carry a 400 kHz carrier, and out a 2 V DC level from a 0.5 V DC input.
.param inj_hz=160k
vsrcp srcp 0 2.75
vsrcn srcn 0 2.25
boutp outp 0 v = 3.5 + sin(2 * pi * 160k * time + pi / 6) + 0.3 * sin(2 * pi * 400k * time)
boutn outn 0 v = 1.5 - sin(2 * pi * 160k * time + pi / 6) - 0.3 * sin(2 * pi * 400k * time)
bfbp fbp 0 v = 2.5 + 0.25 * sin(2 * pi * 160k * time) + 0.1 * sin(2 * pi * 400k * time + 1)
bfbn fbn 0 v = 2.5 - 0.25 * sin(2 * pi * 160k * time) - 0.1 * sin(2 * pi * 400k * time + 1)

* window of 16 and 40 periods, as the bench sets it
vwindow_start window_start 0 100u
rwindow_start window_start 0 1k
vwindow_end window_end 0 200u
rwindow_end window_end 0 1k
vfrequency frequency 0 {inj_hz}
rfrequency frequency 0 1k
.tran 5n 200u 99u 5n
