clusterd modulator waveforms
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* 0.25 V differential DC input, 1 V across the load
vsrcp srcp vcm 0.125
vsrcn srcn vcm -0.125

.control
set num_threads=1
save outp outn xamp.xmod.car xamp.int2p xamp.int2n
tran 2n 80u 75u 2n
wrdata waves.txt v(xamp.xmod.car) v(xamp.int2p) v(xamp.int2n) v(outp) v(outn)
let vdiff = v(outp) - v(outn)
meas tran vout avg vdiff from=75u to=80u
echo "waves_vout_v = $&vout"
.endc
.end
