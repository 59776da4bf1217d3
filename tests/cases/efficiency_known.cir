efficiency measure, known answer
* 2 V DC across the speaker (0.5 W), 0.1 A from vdd and 1 mA from dvdd
vbat bat 0 5
rbat bat vdd 20m
vlogic logic 0 1.8
rlogic logic dvdd 1
idraw vdd 0 0.1
ilogic dvdd 0 1m
voutp outp 0 3.5
voutn outn 0 1.5
rspeaker outp spk 8
lspeaker spk outn 40u
