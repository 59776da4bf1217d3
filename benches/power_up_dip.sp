clusterd vdd dip to 3 V and back while switching
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=60u v_dip=3
.include $ROOT/benches/amp_harness.spice

* small DC input, so that the bridge is modulated through the dip
vsrcp srcp vcm 0.05
vsrcn srcn vcm -0.05

.control
set num_threads=1
save outp outn vdd dvdd supply_ready
tran 5n 170u 0 20n
let run_end = time[length(time) - 1]
let half = mean(v(dvdd)) / 2
let vhigh = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2

* supply_ready through the dip
let t_fall = -1
let t_rise = -1
meas tran t_fall when v(supply_ready)=$&half fall=1 from=55u
meas tran t_rise when v(supply_ready)=$&half rise=1 from=70u
meas tran vdd_min min v(vdd) from=60u to=110u

* switching before the dip and after the recovery, differential output average
meas tran before_pp pp v(outp) from=45u to=60u
meas tran after_pp pp v(outp) from=150u to=170u
let vdiff = v(outp) - v(outn)
meas tran before_avg avg vdiff from=45u to=60u
meas tran after_avg avg vdiff from=150u to=170u

if run_end < 170e-6 - 1e-9
  echo "power_up_dip: the run stopped at $&run_end s, before its last window ended"
else
  echo "dip_vdd_min_v = $&vdd_min"
  echo "before_outp_pp_v = $&before_pp"
  echo "after_outp_pp_v = $&after_pp"
  echo "before_out_avg_v = $&before_avg"
  echo "after_out_avg_v = $&after_avg"
  if t_fall < 0
    echo "power_up_dip: supply_ready stayed high through the dip"
  else
    meas tran ready_fall_v find v(vdd) at=$&t_fall
    echo "ready_fall_v = $&ready_fall_v"
    if t_rise > t_fall
      meas tran ready_rise_v find v(vdd) at=$&t_rise
      meas tran held_max max vhigh from=$&t_fall to=$&t_rise
      let held_mv = held_max * 1e3
      let hyst_mv = (ready_rise_v - ready_fall_v) * 1e3
      echo "ready_rise_v = $&ready_rise_v"
      echo "hysteresis_mv = $&hyst_mv"
      echo "held_out_max_mv = $&held_mv"
    else
      echo "power_up_dip: supply_ready did not rise again"
    end
  end
end
.endc
.end
