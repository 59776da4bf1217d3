carrier triangle at 400 kHz
.include $ROOT/build/netlist/carrier.spice

* supply and bias, 10 uA into ib
vsup vdd 0 {vdd}
vidd vdd vdd_cell 0
iref vdd ib 10u

* vcm_ref from the bias divider and its decoupling
vref vcm_src 0 {vdd/2}
rref vcm_src vcm_ref 100k
cref vcm_ref 0 20p

* clock from a level shifter, 400 kHz, 5 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
rclk clk_src clk 100

xdut clk vcm_ref car ib vdd_cell 0 carrier

* two comparator inputs, about 15 fF each, and wiring
cload car 0 50f

* start at the top of the first ramp so that the centre loop starts close
.ic v(car)={vdd/2+0.5} v(vcm_ref)={vdd/2}

.save v(car) v(vcm_ref) i(vidd)

.control
set num_threads=1
echo "carrier_wave: 100 us transient"
tran 2n 100u 0 5n
echo "carrier_wave: measuring the last four periods"

* peaks, centre and supply current
let tend = 100u
let tstart = tend - 10u
meas tran vmax max v(car) from=$&tstart to=$&tend
meas tran vmin min v(car) from=$&tstart to=$&tend
meas tran vref avg v(vcm_ref) from=$&tstart to=$&tend
meas tran iavg avg i(vidd) from=$&tstart to=$&tend
let vmid = (vmax + vmin) / 2

* frequency from two rising crossings of the centre
let tper1 = -1
let tper2 = -1
meas tran tper1 when v(car)=$&vmid rise=1 from=$&tstart
meas tran tper2 when v(car)=$&vmid rise=3 from=$&tstart

* slopes of the three thirds of each ramp, between 10% and 90%
let vpp = vmax - vmin
let lev1 = vmin + 0.1 * vpp
let lev2 = vmin + (0.1 + 0.8 / 3) * vpp
let lev3 = vmin + (0.1 + 1.6 / 3) * vpp
let lev4 = vmin + 0.9 * vpp
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tr4 = -1
let tf1 = -1
let tf2 = -1
let tf3 = -1
let tf4 = -1
meas tran tr1 when v(car)=$&lev1 rise=1 from=$&tstart
meas tran tr2 when v(car)=$&lev2 rise=1 from=$&tstart
meas tran tr3 when v(car)=$&lev3 rise=1 from=$&tstart
meas tran tr4 when v(car)=$&lev4 rise=1 from=$&tstart
meas tran tf4 when v(car)=$&lev4 fall=1 from=$&tstart
meas tran tf3 when v(car)=$&lev3 fall=1 from=$&tstart
meas tran tf2 when v(car)=$&lev2 fall=1 from=$&tstart
meas tran tf1 when v(car)=$&lev1 fall=1 from=$&tstart

* report
let failed = 0
if tper1 < 0 | tper2 < 0 | tr1 < 0 | tr2 < 0 | tr3 < 0 | tr4 < 0
  let failed = 1
end
if tf1 < 0 | tf2 < 0 | tf3 < 0 | tf4 < 0
  let failed = 1
end
if failed > 0
  echo "error: a carrier measure found no crossing"
else
  let step = 0.8 * vpp / 3
  let rise_1 = step / (tr2 - tr1)
  let rise_2 = step / (tr3 - tr2)
  let rise_3 = step / (tr4 - tr3)
  let fall_1 = step / (tf3 - tf4)
  let fall_2 = step / (tf2 - tf3)
  let fall_3 = step / (tf1 - tf2)
  let rise = 0.8 * vpp / (tr4 - tr1)
  let fall = 0.8 * vpp / (tf1 - tf4)
  let mean = (rise + fall) / 2
  let err_rf = abs(rise - fall)
  let err_r = max(rise_1, max(rise_2, rise_3)) - min(rise_1, min(rise_2, rise_3))
  let err_f = max(fall_1, max(fall_2, fall_3)) - min(fall_1, min(fall_2, fall_3))
  let err = max(err_rf, max(err_r, err_f)) / mean
  let car_vpp = vpp
  let car_fsw_khz = 2e-3 / (tper2 - tper1)
  let car_centre_mv = 1e3 * (vmid - vref)
  let car_slope_err_pct = 100 * err
  let car_idd_ua = 1e6 * iavg
  echo "car_vpp = $&car_vpp"
  echo "car_fsw_khz = $&car_fsw_khz"
  echo "car_centre_mv = $&car_centre_mv"
  echo "car_slope_err_pct = $&car_slope_err_pct"
  echo "car_idd_ua = $&car_idd_ua"
  let slope_rise_v_us = 1e-6 * rise
  let slope_fall_v_us = 1e-6 * fall
  echo "car_slope_rise_v_us = $&slope_rise_v_us"
  echo "car_slope_fall_v_us = $&slope_fall_v_us"
end
.endc
.end
