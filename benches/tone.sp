clusterd 1 kHz output power
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.include $ROOT/benches/amp_harness.spice

* 0.5 V peak differential at 1 kHz
vsrcp srcp vcm sin(0 0.25 1k)
vsrcn srcn vcm sin(0 -0.25 1k)

.control
set num_threads=1
save outp spk outn
tran 5n 1.1m 0 20n

* 1 kHz component of the speaker current over one whole period
let iload = (v(outp) - v(spk)) / 8
let phase = 2 * 3.141592653589793 * 1e3 * time
let ic = iload * cos(phase)
let is = iload * sin(phase)
meas tran ic_avg avg ic from=0.1m to=1.1m
meas tran is_avg avg is from=0.1m to=1.1m
let amplitude = 2 * sqrt(ic_avg^2 + is_avg^2)
let pout = amplitude^2 * 8 / 2 * 1e3
echo "pout_mw = $&pout"
.endc
.end
