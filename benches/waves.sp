clusterd modulator waveforms
.param t_dvdd=0 t_bias=12u t_loop=20u t_unmute=25u
.include $ROOT/spice/clusterd_amp.spice
.include $ROOT/benches/amp_harness.spice

* 0.25 V differential DC input, 1 V across the load
vsrcp srcp vcm 0.125
vsrcn srcn vcm -0.125

.control
set num_threads=1
save outp outn xamp.car xamp.int2p xamp.int2n
tran 2n 60u 55u 2n
wrdata waves.txt v(xamp.car) v(xamp.int2p) v(xamp.int2n) v(outp) v(outn)
meas tran vout avg v(outp,outn) from=55u to=60u
echo "waves_vout_v = $&vout"
.endc
.end
