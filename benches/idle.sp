clusterd idle supply current
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.include $ROOT/benches/amp_harness.spice

* input at vcm
vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn vdd vbat#branch
tran 5n 82.5u 0 20n

* supply current switching with no input, whole periods
meas tran ibat avg vbat#branch from=60u to=80u
let idle = -ibat * 1e3
echo "idle_ma = $&idle"
.endc
.end
