* tone, transition windows and measures of the enable and mute runs

* 0.5 V peak differential at 1 kHz, rising through zero at 150 us
vsrcp srcp vcm sin(0 0.25 1k 0 0 -54)
vsrcn srcn vcm sin(0 -0.25 1k 0 0 -54)

* transition windows for the post script, each from its request to 100 us
* after the crossing that ends it: 1 enable, 2 mute, 3 release, 4 disable
vwindow window 0 pwl(0 0 10u 0 10.001u 1 250u 1 250.001u 0 400u 0 400.001u 2 750u 2 750.001u 0
+ 900u 0 900.001u 3 1250u 3 1250.001u 0 1400u 0 1400.001u 4 1750u 4 1750.001u 0)
rwindow window 0 1k

.control
set num_threads=1
* Keep the default trtol of 7, which ngspice lowers to 1 for any XSPICE device,
* so that the analog part runs at the step control of the other benches.
set xtrtol=7
save outp outn inp inn dvdd window xtop.en_bias xtop.en_switch xtop.unmute
echo "progress: 1.755 ms of the whole amplifier with the tone"
tran 5n 1.755m 0 20n

* control edges, each preset so that a missing edge reads as -1
let half = mean(v(dvdd)) / 2
let t_bias = -1
let t_switch = -1
let t_unmute = -1
let t_mute = -1
let t_unmute_again = -1
let t_stop = -1
let t_switch_off = -1
let t_bias_off = -1
meas tran t_bias when v(xtop.en_bias)=$&half rise=1
meas tran t_switch when v(xtop.en_switch)=$&half rise=1
meas tran t_unmute when v(xtop.unmute)=$&half rise=1
meas tran t_mute when v(xtop.unmute)=$&half fall=1
meas tran t_unmute_again when v(xtop.unmute)=$&half rise=2
meas tran t_stop when v(xtop.unmute)=$&half fall=2
meas tran t_switch_off when v(xtop.en_switch)=$&half fall=1
meas tran t_bias_off when v(xtop.en_bias)=$&half fall=1

* write the differential output, four times the differential input and the
* windows for the post script, which filters them and finds the steps
let output = v(outp) - v(outn)
let tone = 4 * (v(inp) - v(inn))
let windows = v(window)
wrdata enable_mute_wave.txt output tone windows

let run_end = time[length(time) - 1]
if run_end < 1.755e-3 - 1e-9
  echo "enable_mute: the run stopped at $&run_end s, before its last window ended"
else
  if t_bias < 0 | t_switch < 0 | t_unmute < 0 | t_mute < 0
    echo "enable_mute: a control edge of the start or the mute is missing"
  else
    let t_bias_us = t_bias * 1e6
    let t_switch_us = t_switch * 1e6
    let t_unmute_us = t_unmute * 1e6
    let t_mute_us = t_mute * 1e6
    echo "t_bias_us = $&t_bias_us"
    echo "t_switch_us = $&t_switch_us"
    echo "t_unmute_us = $&t_unmute_us"
    echo "t_mute_us = $&t_mute_us"
  end
  if t_unmute_again < 0 | t_stop < 0 | t_switch_off < 0 | t_bias_off < 0
    echo "enable_mute: a control edge of the release or the disable is missing"
  else
    let t_unmute_again_us = t_unmute_again * 1e6
    let t_stop_us = t_stop * 1e6
    let t_switch_off_us = t_switch_off * 1e6
    let t_bias_off_us = t_bias_off * 1e6
    echo "t_unmute_again_us = $&t_unmute_again_us"
    echo "t_stop_us = $&t_stop_us"
    echo "t_switch_off_us = $&t_switch_off_us"
    echo "t_bias_off_us = $&t_bias_off_us"
  end
end
.endc
