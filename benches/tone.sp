clusterd 1 kHz output power
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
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

* print only from a run that reached the end of its last window
let run_end = time[length(time) - 1]
if run_end < 1.1e-3 - 1e-9
  echo "tone: the run stopped at $&run_end s, before its last window ended"
else
  echo "pout_mw = $&pout"
end
.endc
.end
