clusterd power-up with vdd late and every enable already high
* dvdd and every enable are up from the start, vdd ramps up from 20 us to 30 us,
* falls to zero from 80 us to 100 us while switching, and comes back from 110 us to 130 us
.param t_dvdd=0 t_bias=0 t_loop=0 t_unmute=0
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=20u t_dip=80u v_dip=0
.include $ROOT/benches/amp_harness.spice

vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn vdd dvdd supply_ready
tran 5n 170u 0 20n
let run_end = time[length(time) - 1]

* vdd at which supply_ready rises
let half = mean(v(dvdd)) / 2
let t_ready = -1
let t_fall = -1
let t_back = -1
meas tran t_ready when v(supply_ready)=$&half rise=1 from=20u
meas tran t_fall when v(supply_ready)=$&half fall=1 from=80u
meas tran t_back when v(supply_ready)=$&half rise=1 from=100u

* both outputs at vss while supply_ready is low (from 200 ns after it falls), above the
* 2 V below which nothing can turn on
let vhigh = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
meas tran t_2v when v(vdd)=2 rise=1
meas tran ramp_max max vhigh from=0 to=$&t_2v
let vdiff = abs(v(outp) - v(outn))
meas tran diff_max max vdiff from=0 to=$&t_2v

* switching must start once vdd is up, and again after it returns
meas tran first_pp pp v(outp) from=60u to=80u
meas tran late_pp pp v(outp) from=150u to=170u

if run_end < 170e-6 - 1e-9
  echo "power_up_vdd: the run stopped at $&run_end s, before its last window ended"
else
  if t_ready < 0 | t_fall < 0 | t_back < 0
    echo "power_up_vdd: supply_ready missed an edge"
  else
    meas tran ready_rise_v find v(vdd) at=$&t_ready
    meas tran ready_fall_v find v(vdd) at=$&t_fall
    meas tran held_max max vhigh from=$&t_2v to=$&t_ready
    meas tran t_low when v(vdd)=2 fall=1 from=80u
    let t_off = t_fall + 200n
    let off_max = 0
    if t_low > t_off + 100n
      meas tran off_max max vhigh from=$&t_off to=$&t_low
    else
      echo "power_up_vdd: supply_ready fell below 2 V of vdd, so there is no held window on the way down"
    end
    meas tran t_2v_back when v(vdd)=2 rise=1 from=100u
    meas tran back_max max vhigh from=$&t_2v_back to=$&t_back
    let held_mv = max(held_max, max(off_max, back_max)) * 1e3
    let hyst_mv = (ready_rise_v - ready_fall_v) * 1e3
    let ramp_mv = ramp_max * 1e3
    let diff_mv = diff_max * 1e3
    echo "ready_rise_v = $&ready_rise_v"
    echo "ready_fall_v = $&ready_fall_v"
    echo "hysteresis_mv = $&hyst_mv"
    echo "held_out_max_mv = $&held_mv"
    echo "ramp_out_max_mv = $&ramp_mv"
    echo "ramp_diff_max_mv = $&diff_mv"
    echo "first_outp_pp_v = $&first_pp"
    echo "late_outp_pp_v = $&late_pp"
  end
end
.endc
.end
