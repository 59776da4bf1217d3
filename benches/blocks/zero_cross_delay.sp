zero-cross detector delay on a full-scale 1 kHz input
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref vdd ib 10u

* 0.5 V peak differential at 1 kHz about vdd/2, 100 ohm each side
vcm cm 0 {vdd/2}
vsp srcp cm sin(0 0.25 1k)
vsn srcn cm sin(0 -0.25 1k)
rsp srcp inp 100
rsn srcn inn 100
xzc inp inn zc ib dvdd vdd 0 zero_cross
* sequencer input and wiring
czc zc 0 50f

.control
set num_threads=1
save inp inn zc dvdd vdd#branch
tran 20n 1.2m 0 100n
let zc_mid = mean(v(dvdd)) / 2
let vin = v(inp) - v(inn)
meas tran t_in_fall when vin=0 fall=1 from=0.4m
meas tran t_zc_fall when v(zc)=$&zc_mid fall=1 from=0.4m
meas tran t_in_rise when vin=0 rise=1 from=0.9m
meas tran t_zc_rise when v(zc)=$&zc_mid rise=1 from=0.9m
meas tran idd avg vdd#branch from=0.1m to=1.1m
let run_end = time[length(time) - 1]
if run_end < 1.2e-3 - 1e-9
  echo "zero_cross_delay: the run stopped at $&run_end s, before its last window ended"
else
  let fall_us = (t_zc_fall - t_in_fall) * 1e6
  let rise_us = (t_zc_rise - t_in_rise) * 1e6
  let idd_ua = -idd * 1e6
  echo "zc_delay_rise_us = $&rise_us"
  echo "zc_delay_fall_us = $&fall_us"
  echo "zc_idd_ua = $&idd_ua"
end
.endc
.end
