clusterd enable, mute, release and disable with hard switching

* requests as in the enable_mute bench
.param t_en=0 t_mute=400u t_release=900u t_off=1.4m
.param t_bias_on=17.6u t_switch_on=42.6u t_unmute_on=62.6u
.include $ROOT/benches/top_harness.spice
xtop inp inn outp outn vcm iref clk en mute_req rst_n dvdd vdd 0 clusterd_hard

* clusterd_amp with its controls from the bench
* Each control changes at its request, in the sequencer's order but with no wait
* for a zero crossing. The power-up instants are the sequencer's own at tt, and
* unmute rises when the sequencer would start to wait for a crossing.
.subckt clusterd_hard inp inn outp outn vcm iref clk en mute_req rst_n dvdd vdd vss
xamp inp inn outp outn vcm iref clk en_bias en_switch en_loop unmute zc supply_ready dvdd vdd vss
+ clusterd_amp
ebias bias_src vss vol='v(dvdd, vss) * min(max((time - t_bias_on) / 5n, 0), 1)
+ * min(max((t_off + 5u - time) / 5n, 0), 1)'
eswitch switch_src vss vol='v(dvdd, vss) * min(max((time - t_switch_on) / 5n, 0), 1)
+ * min(max((t_off + 2.5u - time) / 5n, 0), 1)'
emute unmute_src vss vol='v(dvdd, vss) * min(max((time - t_unmute_on) / 5n, 0), 1)
+ * (1 - min(max((time - t_mute) / 5n, 0), 1) + min(max((time - t_release) / 5n, 0), 1))
+ * min(max((t_off - time) / 5n, 0), 1)'
rbias bias_src en_bias 1k
rswitch switch_src en_switch 1k
rloop switch_src en_loop 1k
rmute unmute_src unmute 1k
cw_zc zc vss 30f
cw_ready supply_ready vss 30f
.ends

.include $ROOT/benches/enable_mute.spice
.end
