clusterd output offset, one mismatch sample
.param t_dvdd=0 t_bias=12u t_loop=20u t_unmute=25u
.include $ROOT/spice/clusterd_amp.spice
.include $ROOT/benches/amp_harness.spice

* input at vcm
vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn
tran 2n 75u 0 2n

* differential output averaged over whole periods after the loop has settled
meas tran vout avg v(outp,outn) from=50u to=72.5u
let offset = vout * 1e3
echo "offset_mv = $&offset"
.endc
.end
