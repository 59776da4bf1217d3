* whole-amplifier harness

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/clusterd_amp.spice

* sparse solver for the transient runs
.option klu

* battery-derived rail through 20 mOhm, ramped from zero at t_vdd, 1 uF at the pins
* A bench can dip it to v_dip at t_dip, with 20 us edges and 10 us at the bottom.
* The ripple source is in series with the ramp and is zero unless a bench sets ripple_pk.
vbat bat_dc 0 pwl(0 0 {t_vdd + 1n} 0 {t_vdd + 10u} {vdd} {t_dip} {vdd} {t_dip + 20u} {v_dip}
+ {t_dip + 30u} {v_dip} {t_dip + 50u} {vdd})
vripple bat bat_dc sin(0 {ripple_pk} {ripple_hz} {t_ripple})
rbat bat vdd 20m
cdecouple vdd decouple 1u
rdecouple decouple 0 10m
vlogic logic 0 pwl(0 0 {t_dvdd + 10n} 0 {t_dvdd + 5u} {dvdd})
rlogic logic dvdd 1

* reference current and clock through real source impedances
iiref bat iref_src 10u
riref iref_src iref 1k
vclk clk_src 0 pulse(0 {dvdd} 100n 5n 5n 1245n 2500n)
rclk clk_src clk 100

* enables from the dvdd domain, 5 ns edges, through 1 kOhm
ebias en_bias_src 0 vol='v(dvdd) * min(max((time - t_bias) / 5n, 0), 1)'
eswitch en_switch_src 0 vol='v(dvdd) * min(max((time - t_loop) / 5n, 0), 1)'
eloop en_loop_src 0 vol='v(dvdd) * min(max((time - t_loop) / 5n, 0), 1)'
emute unmute_src 0 vol='v(dvdd) * min(max((time - t_unmute) / 5n, 0), 1)'
rbias en_bias_src en_bias 1k
rswitch en_switch_src en_switch 1k
rloop en_loop_src en_loop 1k
rmute unmute_src unmute 1k

* input source referenced to vcm, 100 ohm each side
rsrcp srcp inp 100
rsrcn srcn inn 100

* speaker
rspeaker outp spk 8
lspeaker spk outn 40u

* The feedback taps come out of the amplifier through one source a side, so that
* the loop-gain bench can inject a differential sine; it is zero unless a bench sets inj_pk.
xamp inp inn outp outn fbp fbn vcm iref clk en_bias en_switch en_loop unmute zc supply_ready dvdd vdd 0 clusterd_loop
vinjp fbp outp sin(0 {inj_pk / 2} {inj_hz} {t_inj})
vinjn fbn outn sin(0 {-inj_pk / 2} {inj_hz} {t_inj})
czc zc 0 50f
cready supply_ready 0 50f
