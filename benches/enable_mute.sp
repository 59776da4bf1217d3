clusterd enable, mute, release and disable in the middle of a tone

* requests at tone peaks, so that each wait for a zero crossing shows
.param t_en=0 t_mute=400u t_release=900u t_off=1.4m
.include $ROOT/benches/top_harness.spice
xtop inp inn outp outn vcm iref clk en mute_req rst_n dvdd vdd 0 clusterd

.include $ROOT/benches/enable_mute.spice
.end
