clusterd 1 kHz output power
.param t_en=0 t_off=1 t_mute=1 t_release=1
.include $ROOT/benches/top_harness.spice
xtop inp inn outp outn vcm iref clk en mute_req rst_n dvdd vdd 0 clusterd

* 0.5 V peak differential at 1 kHz, delayed by 25.2 deg so that it rises
* through zero at 70 us, once the sequencer waits for a crossing
vsrcp srcp vcm sin(0 0.25 1k 0 0 -25.2)
vsrcn srcn vcm sin(0 -0.25 1k 0 0 -25.2)

.control
set num_threads=1
* Keep the default trtol of 7, which ngspice lowers to 1 for any XSPICE device,
* so that the analog part runs at the step control of the other benches.
set xtrtol=7
save outp spk outn dvdd xtop.supply_ready xtop.en_bias xtop.en_switch xtop.unmute
tran 5n 0.6m 0 20n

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

* 1 kHz component of the speaker current over half a period
* Over half a period the products with the sine and cosine of 1 kHz hold the fundamental
* exactly and cancel every odd harmonic; an even harmonic or an offset leaves a term of its
* own size, under 0.1 % of the power here. On the circuit before its last loop change, one
* period from 0.125 ms read 248.3 mW and the half period from 0.125 ms 248.34 mW.
let iload = (v(outp) - v(spk)) / 8
let phase = 2 * 3.141592653589793 * 1e3 * time
let ic = iload * cos(phase)
let is = iload * sin(phase)
meas tran ic_avg avg ic from=0.1m to=0.6m
meas tran is_avg avg is from=0.1m to=0.6m
let amplitude = 2 * sqrt(ic_avg^2 + is_avg^2)
let pout = amplitude^2 * 8 / 2 * 1e3

* print only from a run that reached the end of its last window, unmuted in time
let run_end = time[length(time) - 1]
if run_end < 0.6e-3 - 1e-9
  echo "tone: the run stopped at $&run_end s, before its last window ended"
else
  if t_ready < 0 | t_bias < 0 | t_switch < 0 | t_unmute < 0
    echo "tone: the start did not finish (supply_ready, en_bias, en_switch, unmute at $&t_ready, $&t_bias, $&t_switch, $&t_unmute s)"
  else
    echo "t_ready_us = $&t_ready_us"
    echo "t_bias_us = $&t_bias_us"
    echo "t_switch_us = $&t_switch_us"
    echo "t_unmute_us = $&t_unmute_us"
    if t_unmute > 80e-6
      echo "tone: unmute rose less than 20 us before the window"
    else
      echo "pout_mw = $&pout"
    end
  end
end
.endc
.end
