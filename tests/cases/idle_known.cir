idle measure, known answer
* 1.2 mA average from the rail, drawn as 2.4 mA half of each 2.5 us period
vbat bat 0 5
rbat bat vdd 20m
idraw vdd 0 pulse(0 2.4m 0 5n 5n 1.245u 2.5u)
vout outp 0 0
vout2 outn 0 0
