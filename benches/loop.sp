clusterd loop gain and switching frequency
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* +50 mV from power-up, -50 mV from 80 us
vsrcp srcp vcm pwl(0 25m 80u 25m 80.005u -25m)
vsrcn srcn vcm pwl(0 -25m 80u -25m 80.005u 25m)

.control
set num_threads=1
save inp inn outp outn vcm vdd
tran 5n 127.5u 0 20n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)

* settle at least 25 us after each step, average whole periods
meas tran out_high avg vout from=60u to=80u
meas tran out_low avg vout from=105u to=125u
meas tran in_high avg vin from=60u to=80u
meas tran in_low avg vin from=105u to=125u
let gain = (out_high - out_low) / (in_high - in_low)

* ten periods of the bridge from 100 us
let mid = mean(v(vdd)) / 2
meas tran tfirst when v(outp)=$&mid rise=1 from=100u
meas tran tlast when v(outp)=$&mid rise=11 from=100u
let fsw = 10 / (tlast - tfirst) / 1e3

* vcm ripple while switching
meas tran vcm_pp pp v(vcm) from=60u to=80u
let vcm_ripple = vcm_pp * 1e3

* print only from a run that reached the end of its last window
let run_end = time[length(time) - 1]
if run_end < 125e-6 - 1e-9
  echo "loop: the run stopped at $&run_end s, before its last window ended"
else
  echo "gain_vv = $&gain"
  echo "fsw_khz = $&fsw"
  echo "vcm_ripple_mvpp = $&vcm_ripple"
end
.endc
.end
