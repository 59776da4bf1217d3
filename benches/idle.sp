clusterd idle supply current
.param t_dvdd=0 t_bias=12u t_loop=20u t_unmute=25u
.include $ROOT/spice/clusterd_amp.spice
.include $ROOT/benches/amp_harness.spice

* input at vcm
vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn vdd vbat#branch
tran 2n 80u 0 2n

* supply current switching with no input, whole periods
meas tran ibat avg vbat#branch from=50u to=77.5u
let idle = -ibat * 1e3
echo "idle_ma = $&idle"
.endc
.end
