* bridge half output edges against load current

* supply through 20 mOhm, 1 uF of 10 mOhm ESR at the pins
vsupply supply 0 {vdd}
rsupply supply vdd 20m
cdecouple vdd decouple 1u
rdecouple decouple 0 10m

* driver input from the comparator's level through 1 kOhm with 3 ns edges
vin in_drive 0 pulse(0 {vdd} 0.5u 3n 3n 1.247u 2.5u)
rin in_drive in 1k
ven en 0 {vdd}

* The inductor holds the load current through an edge, so a current source
* stands in for the speaker. Positive current leaves the output.
xdrive in en gp gn vdd 0 gate_driver
xhalf gp gn out vdd 0 bridge_half
iload out 0 dc 0

.control
set num_threads=1
save in out vdd

* load currents, amperes
* Seven points hold the model's THD+N at ss_hot within 0.0001 points of thirteen.
let currents = vector(7)
let currents[0] = -0.6
let currents[1] = -0.2
let currents[2] = -0.03
let currents[3] = 0
let currents[4] = 0.03
let currents[5] = 0.2
let currents[6] = 0.6
let count = 7
let index = 0
let failed = 0
while index < count
  let current = currents[index]
  alter iload dc = $&current
  tran 0.1n 2.5u 0 100p
  let run_end = time[length(time) - 1]
  if run_end < 2.5e-6 - 1e-12
    echo "bridge_edges: the run at $&current A stopped at $&run_end s"
    let failed = 1
    break
  end

  * input edges at half the rail
  let mid = v(vdd)[0] / 2
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(in)=$&mid rise=1
  meas tran t_fall when v(in)=$&mid fall=1
  if t_rise < 0 | t_fall < 0
    echo "bridge_edges: an input edge was not found at $&current A"
    let failed = 1
    break
  end

  * Settled levels either side of each edge, and the output's area across it.
  * The edge that has the same area, between the settled levels, gives the
  * effective delay that the loop sees.
  let r0 = t_rise - 150n
  let r1 = t_rise - 20n
  let r2 = t_rise + 80n
  let r3 = t_rise + 400n
  meas tran low_r avg v(out) from=$&r0 to=$&r1
  meas tran high_r avg v(out) from=$&r2 to=$&r3
  meas tran area_r integ v(out) from=$&r1 to=$&r2
  let edge_r = (high_r * r2 - low_r * r1 - area_r) / (high_r - low_r) - t_rise
  let f0 = t_fall - 150n
  let f1 = t_fall - 20n
  let f2 = t_fall + 80n
  let f3 = t_fall + 400n
  meas tran high_f avg v(out) from=$&f0 to=$&f1
  meas tran low_f avg v(out) from=$&f2 to=$&f3
  meas tran area_f integ v(out) from=$&f1 to=$&f2
  let edge_f = (low_f * f2 - high_f * f1 - area_f) / (low_f - high_f) - t_fall
  let edge_r_ns = edge_r * 1e9
  let edge_f_ns = edge_f * 1e9
  let current_ma = current * 1e3
  echo "edge at $&current_ma mA: rise $&edge_r_ns ns fall $&edge_f_ns ns, high $&high_r V, low $&low_f V"
  echo "edge_rise_ns_$&index = $&edge_r_ns"
  echo "edge_fall_ns_$&index = $&edge_f_ns"
  echo "edge_current_a_$&index = $&current"
  echo "level_high_v_$&index = $&high_r"
  echo "level_low_v_$&index = $&low_f"
  let index = index + 1
end
if failed > 0
  quit 1
end
echo "edge_points = $&count"
.endc
.end
