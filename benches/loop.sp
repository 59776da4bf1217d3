clusterd loop gain and switching frequency
.param t_en=0 t_off=1 t_mute=1 t_release=1
.include $ROOT/benches/top_harness.spice
xtop inp inn outp outn vcm iref clk en mute_req rst_n dvdd vdd 0 clusterd

* -250 mV while the sequencer starts the loop muted, then +250 mV from 70 us,
* whose zero crossing unmutes it, then -250 mV from 130 us
* The step is large, so that the solver's edge-timing error at trtol 7 counts little
* against the 2 V step of the output (design notes).
vsrcp srcp vcm pwl(0 -125m 70u -125m 70.005u 125m 130u 125m 130.005u -125m)
vsrcn srcn vcm pwl(0 125m 70u 125m 70.005u -125m 130u -125m 130.005u 125m)

.control
set num_threads=1
* Keep trtol at 7, which ngspice lowers to 1 for the sequencer's XSPICE devices; at 1 the
* bench took 25 minutes a corner and needed Gear integration to finish at ff_cold.
set xtrtol=7
save inp inn outp outn vcm vdd dvdd xtop.supply_ready xtop.en_bias xtop.en_switch xtop.unmute
tran 5n 175u 0 20n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)

* sequencer steps, each preset so that a missing edge reads as -1
let half = mean(v(dvdd)) / 2
let t_ready = -1
let t_bias = -1
let t_switch = -1
let t_unmute = -1
meas tran t_ready when v(xtop.supply_ready)=$&half rise=1
meas tran t_bias when v(xtop.en_bias)=$&half rise=1
meas tran t_switch when v(xtop.en_switch)=$&half rise=1
meas tran t_unmute when v(xtop.unmute)=$&half rise=1
let t_ready_us = t_ready * 1e6
let t_bias_us = t_bias * 1e6
let t_switch_us = t_switch * 1e6
let t_unmute_us = t_unmute * 1e6

* settle at least 25 us after each step and after unmute, average whole periods
meas tran out_high avg vout from=102.5u to=122.5u
meas tran out_low avg vout from=155u to=175u
meas tran in_high avg vin from=102.5u to=122.5u
meas tran in_low avg vin from=155u to=175u
let gain = (out_high - out_low) / (in_high - in_low)

* ten periods of the bridge from 102.5 us
let mid = mean(v(vdd)) / 2
meas tran tfirst when v(outp)=$&mid rise=1 from=102.5u
meas tran tlast when v(outp)=$&mid rise=11 from=102.5u
let fsw = 10 / (tlast - tfirst) / 1e3

* vcm ripple while switching
meas tran vcm_pp pp v(vcm) from=102.5u to=122.5u
let vcm_ripple = vcm_pp * 1e3

* print only from a run that reached the end of its last window, unmuted in time
let run_end = time[length(time) - 1]
if run_end < 175e-6 - 1e-9
  echo "loop: the run stopped at $&run_end s, before its last window ended"
else
  if t_ready < 0 | t_bias < 0 | t_switch < 0 | t_unmute < 0
    echo "loop: the start did not finish (supply_ready, en_bias, en_switch, unmute at $&t_ready, $&t_bias, $&t_switch, $&t_unmute s)"
  else
    echo "t_ready_us = $&t_ready_us"
    echo "t_bias_us = $&t_bias_us"
    echo "t_switch_us = $&t_switch_us"
    echo "t_unmute_us = $&t_unmute_us"
    if t_unmute > 77.5e-6
      echo "loop: unmute rose less than 25 us before the first window"
    else
      echo "gain_vv = $&gain"
      echo "fsw_khz = $&fsw"
      echo "vcm_ripple_mvpp = $&vcm_ripple"
    end
  end
end
.endc
.end
