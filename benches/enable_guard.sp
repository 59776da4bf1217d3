clusterd outputs with en_switch and en_loop high but en_bias low
* en_bias never rises, so every bias line of the comparators is cut
.param t_dvdd=0 t_bias=1 t_loop=5u t_unmute=5u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* a DC input that would drive the bridge if it could switch
vsrcp srcp vcm 0.25
vsrcn srcn vcm -0.25

.control
set num_threads=1
save outp outn vdd
tran 5n 40u 0 20n

* both outputs must stay at vss once vdd is up
let vhigh = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
meas tran out_max max vhigh from=12u to=40u
let out_max_mv = out_max * 1e3

let run_end = time[length(time) - 1]
if run_end < 40e-6 - 1e-9
  echo "enable_guard: the run stopped at $&run_end s, before its last window ended"
else
  echo "out_max_mv = $&out_max_mv"
end
.endc
.end
