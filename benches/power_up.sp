clusterd power-up with dvdd 50 us late
* every enable follows dvdd, the worst order for the level shifters
.param t_dvdd=50u t_bias=0 t_loop=0 t_unmute=0
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn vdd dvdd
tran 5n 70u 0 20n

* both outputs must stay at vss until dvdd arrives
* Below about 2 V of vdd no device can turn on, and both outputs float together.
let vdiff = abs(v(outp) - v(outn))
let vhigh = (v(outp) + v(outn) + vdiff) / 2
meas tran diff_max max vdiff from=0 to=50u
meas tran ramp_max max vhigh from=0 to=4u
meas tran held_max max vhigh from=4u to=50u
let diff_mv = diff_max * 1e3
let ramp_mv = ramp_max * 1e3
let held_mv = held_max * 1e3
echo "early_diff_max_mv = $&diff_mv"
echo "ramp_out_max_mv = $&ramp_mv"
echo "held_out_max_mv = $&held_mv"

* switching must start once dvdd is there
meas tran late_pp pp v(outp) from=60u to=70u
echo "late_outp_pp_v = $&late_pp"
.endc
.end
