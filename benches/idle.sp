clusterd idle supply current
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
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

* print only from a run that reached the end of its last window
let run_end = time[length(time) - 1]
if run_end < 80e-6 - 1e-9
  echo "idle: the run stopped at $&run_end s, before its last window ended"
else
  echo "idle_ma = $&idle"
end
.endc
.end
