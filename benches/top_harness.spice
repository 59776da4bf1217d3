* top-level harness with the sequencer

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/clusterd_amp.spice
.include $ROOT/spice/clusterd.spice

* sparse solver for the transient runs
.option klu

* battery-derived rail through 20 mOhm, ramped from zero, 1 uF at the pins
vbat bat 0 pwl(0 0 1n 0 10u {vdd})
rbat bat vdd 20m
cdecouple vdd decouple 1u
rdecouple decouple 0 10m
vlogic logic 0 pwl(0 0 10n 0 5u {dvdd})
rlogic logic dvdd 1

* reference current and clock through real source impedances
iiref bat iref_src 10u
riref iref_src iref 1k
vclk clk_src 0 pulse(0 {dvdd} 100n 5n 5n 1245n 2500n)
rclk clk_src clk 100

* requests from the dvdd domain, 5 ns edges, through 1 kOhm
* en is high from t_en to t_off, mute_req from t_mute to t_release, and rst_n
* follows dvdd.
een en_src 0 vol='v(dvdd) * min(max((time - t_en) / 5n, 0), 1) * min(max((t_off - time) / 5n, 0), 1)'
emute mute_src 0 vol='v(dvdd) * min(max((time - t_mute) / 5n, 0), 1) * min(max((t_release - time) / 5n, 0), 1)'
ereset reset_src 0 vol='v(dvdd)'
ren en_src en 1k
rmute mute_src mute_req 1k
rreset reset_src rst_n 1k

* input source referenced to vcm, 100 ohm each side
rsrcp srcp inp 100
rsrcn srcn inn 100

* speaker
rspeaker outp spk 8
lspeaker spk outn 40u
