level shifter delay and duty
* clock from the dvdd domain through 100 ohm with 5 ns edges
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vclk clk_src 0 pulse(0 {dvdd} 100n 5n 5n 1245n 2500n)
rclk clk_src clk 100
xshift clk vdd out dvdd vdd 0 level_shifter
* carrier clock input and wiring
cload out 0 0.5p

.control
set num_threads=1
save clk out dvdd vdd vdd#branch
tran 0.5n 5.2u
let in_mid = mean(v(dvdd)) / 2
let out_mid = mean(v(vdd)) / 2
meas tran t_in_rise when v(clk)=$&in_mid rise=2
meas tran t_out_rise when v(out)=$&out_mid rise=2
meas tran t_in_fall when v(clk)=$&in_mid fall=2
meas tran t_out_fall when v(out)=$&out_mid fall=2
meas tran idd avg vdd#branch from=2.6u to=5.1u
if t_out_rise > 0 and t_out_fall > 0
  let rise_ns = (t_out_rise - t_in_rise) * 1e9
  let fall_ns = (t_out_fall - t_in_fall) * 1e9
  let duty_err = (rise_ns - fall_ns) * 1e-9 / 2.5e-6 * 100
  let idd_ua = -idd * 1e6
  echo "ls_delay_rise_ns = $&rise_ns"
  echo "ls_delay_fall_ns = $&fall_ns"
  echo "ls_duty_err_pct = $&duty_err"
  echo "ls_idd_ua = $&idd_ua"
end
.endc
.end
