clusterd output offset, one mismatch sample
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.include $ROOT/benches/amp_harness.spice

* input at vcm
vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn
tran 5n 80u 0 20n

* differential output averaged over whole periods after the loop has settled
let vdiff = v(outp) - v(outn)
meas tran vout avg vdiff from=57.5u to=77.5u
let offset = vout * 1e3
echo "offset_mv = $&offset"
.endc
.end
