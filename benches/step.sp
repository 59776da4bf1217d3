clusterd 100 mV input step
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* 0 V from power-up, +100 mV from the clk rising edge at 55.1 us, 20 us after unmute, 5 ns edge
vsrcp srcp vcm pwl(0 0 55.1u 0 55.105u 50m)
vsrcn srcn vcm pwl(0 0 55.1u 0 55.105u -50m)

* largest step
* The per-period averages carry the solver's edge-timing error. At 20 ns they scatter by
* about 4 % of the step, so the default is 2 ns, checked by a second run at 1 ns.
.param max_step=2n
.tran 1n 115.2u 0 {max_step}

.control
set num_threads=1
save outp outn clk dvdd
echo "step: whole amplifier, 100 mV step at 55.1 us"
run
let vout = v(outp) - v(outn)
let run_end = time[length(time) - 1]

* Find the clk rising edges from 45.1 us at dvdd/2, four periods before the step and 24 after.
* Each window runs from one edge to the next, so that it holds exactly one
* carrier cycle. The crossing is about 2.5 ns after the pulse source starts its edge.
let half = v(dvdd)[length(time) - 1] / 2
let periods = 28
let before = 4
let edge = vector(periods + 1) * 0
let found = 0
let index = 0
while index <= periods
  let nominal = 45e-6 + index * 2.5e-6
  let crossing = -1
  meas tran crossing when v(clk)=$&half rise=1 from=$&nominal
  if crossing > nominal
    let edge[index] = crossing
    let found = found + 1
  end
  let index = index + 1
end

* average the output over each period
let average = vector(periods) * 0
if found = periods + 1
  let index = 0
  while index < periods
    let start = edge[index]
    let stop = edge[index + 1]
    meas tran period_average avg vout from=$&start to=$&stop
    let average[index] = period_average
    let index = index + 1
  end
end

* print only from a run that reached the end of its last window
if run_end < 115.2e-6 - 1e-9
  echo "step: the run stopped at $&run_end s, before its last window ended"
else
  if found < periods + 1
    echo "step: found only $&found of the clk edges"
  else
    * write period start (us) and average output (V)
    echo "* period_start_us average_v" > step.dat
    let index = 0
    while index < periods
      let start_us = edge[index] * 1e6
      let value = average[index]
      echo "$&start_us $&value" >> step.dat
      let index = index + 1
    end

    * settled step, last eight periods against the four before the step
    let level_before = mean(average[0,before - 1])
    let level_after = mean(average[periods - 8,periods - 1])
    let step_out = (level_after - level_before) * 1e3
    let edge_delay = (edge[before] - 55.1e-6) * 1e9
    let step_us = 55.1
    echo "step_out_mv = $&step_out"
    echo "step_periods = $&periods"
    echo "step_before = $&before"
    echo "step_time_us = $&step_us"
    echo "step_edge_delay_ns = $&edge_delay"
  end
end
.endc
.end
