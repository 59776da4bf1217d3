comparator delay on a 0.8 V/us ramp
.include $ROOT/build/netlist/comparator.spice

.param vcm={vdd/2}
vsup vdd 0 {vdd}

* mid-rail, inp ramps 0.5 V either side of inn as the carrier does, both through 1 kOhm
vidd_m vdd vdd_m 0
ib_m vdd ib_m 10u
vinn_m inn_src_m 0 {vcm}
vinp_m inp_src_m 0 pulse({vcm-0.5} {vcm+0.5} 0.25u 1.25u 1.25u 1p 2.5u)
rinn_m inn_src_m inn_m 1k
rinp_m inp_src_m inp_m 1k
xm inp_m inn_m out_m ib_m vdd_m 0 comparator
cout_m out_m 0 100f

* top of the input range, 0.2 V ramps
vidd_h vdd vdd_h 0
ib_h vdd ib_h 10u
vinn_h inn_src_h 0 {vcm+0.8}
vinp_h inp_src_h 0 pulse({vcm+0.6} {vcm+1.0} 0.25u 0.5u 0.5u 1p 1u)
rinn_h inn_src_h inn_h 1k
rinp_h inp_src_h inp_h 1k
xh inp_h inn_h out_h ib_h vdd_h 0 comparator
cout_h out_h 0 100f

* bottom of the input range
vidd_l vdd vdd_l 0
ib_l vdd ib_l 10u
vinn_l inn_src_l 0 {vcm-0.8}
vinp_l inp_src_l 0 pulse({vcm-1.0} {vcm-0.6} 0.25u 0.5u 0.5u 1p 1u)
rinn_l inn_src_l inn_l 1k
rinp_l inp_src_l inp_l 1k
xl inp_l inn_l out_l ib_l vdd_l 0 comparator
cout_l out_l 0 100f

* slow ramp of 20 mV/us for the static hysteresis
vidd_s vdd vdd_s 0
ib_s vdd ib_s 10u
vinn_s inn_src_s 0 {vcm}
vinp_s inp_src_s 0 pulse({vcm-0.02} {vcm+0.02} 0.25u 2u 2u 1p 4u)
rinn_s inn_src_s inn_s 1k
rinp_s inp_src_s inp_s 1k
xs inp_s inn_s out_s ib_s vdd_s 0 comparator
cout_s out_s 0 100f

.save v(inp_m) v(inn_m) v(out_m) v(inp_h) v(inn_h) v(out_h) v(inp_l) v(inn_l) v(out_l)
.save v(inp_s) v(inn_s) v(out_s) i(vidd_m) i(vidd_h) i(vidd_l) v(vdd)

.control
set num_threads=1
echo "comparator_delay: 5.3 us transient"
tran 0.1n 5.3u 0 0.5n
echo "comparator_delay: measuring"
meas tran vsupply avg v(vdd) from=0 to=1u
let half = vsupply / 2
let failed = 0

* mid-rail, second rising and falling crossings
let tin_r = -1
let tout_r = -1
let tin_f = -1
let tout_f = -1
meas tran tin_r when v(inp_m)=v(inn_m) rise=2
meas tran tout_r when v(out_m)=$&half rise=2
meas tran tin_f when v(inp_m)=v(inn_m) fall=2
meas tran tout_f when v(out_m)=$&half fall=2
if tin_r < 0 | tout_r < 0 | tin_f < 0 | tout_f < 0
  let failed = 1
end
let rise_m = 1e9 * (tout_r - tin_r)
let fall_m = 1e9 * (tout_f - tin_f)
meas tran iavg_m avg i(vidd_m) from=2.75u to=5.25u

* top of the range
let tin_r = -1
let tout_r = -1
let tin_f = -1
let tout_f = -1
meas tran tin_r when v(inp_h)=v(inn_h) rise=3
meas tran tout_r when v(out_h)=$&half rise=3
meas tran tin_f when v(inp_h)=v(inn_h) fall=3
meas tran tout_f when v(out_h)=$&half fall=3
if tin_r < 0 | tout_r < 0 | tin_f < 0 | tout_f < 0
  let failed = 1
end
let rise_h = 1e9 * (tout_r - tin_r)
let fall_h = 1e9 * (tout_f - tin_f)
meas tran iavg_h avg i(vidd_h) from=2.25u to=5.25u

* bottom of the range
let tin_r = -1
let tout_r = -1
let tin_f = -1
let tout_f = -1
meas tran tin_r when v(inp_l)=v(inn_l) rise=3
meas tran tout_r when v(out_l)=$&half rise=3
meas tran tin_f when v(inp_l)=v(inn_l) fall=3
meas tran tout_f when v(out_l)=$&half fall=3
if tin_r < 0 | tout_r < 0 | tin_f < 0 | tout_f < 0
  let failed = 1
end
let rise_l = 1e9 * (tout_r - tin_r)
let fall_l = 1e9 * (tout_f - tin_f)
meas tran iavg_l avg i(vidd_l) from=2.25u to=5.25u

* slow ramp, input difference at each output edge
let ts_r = -1
let ts_f = -1
meas tran ts_r when v(out_s)=$&half rise=1
meas tran ts_f when v(out_s)=$&half fall=1
if ts_r < 0 | ts_f < 0
  let failed = 1
end

if failed > 0
  echo "error: a comparator measure found no crossing"
else
  meas tran vp_r find v(inp_s) at=$&ts_r
  meas tran vn_r find v(inn_s) at=$&ts_r
  meas tran vp_f find v(inp_s) at=$&ts_f
  meas tran vn_f find v(inn_s) at=$&ts_f
  let trip_r = vp_r - vn_r
  let trip_f = vp_f - vn_f
  let cmp_hyst_mv = 1e3 * (trip_r - trip_f)
  let cmp_offset_mv = 500 * (trip_r + trip_f)
  let cmp_delay_rise_ns = max(rise_m, max(rise_h, rise_l))
  let cmp_delay_fall_ns = max(fall_m, max(fall_h, fall_l))
  let skew_m = abs(rise_m - fall_m)
  let skew_h = abs(rise_h - fall_h)
  let skew_l = abs(rise_l - fall_l)
  let cmp_delay_skew_ns = max(skew_m, max(skew_h, skew_l))
  let cmp_idd_ua = 1e6 * max(iavg_m, max(iavg_h, iavg_l))
  echo "cmp_delay_rise_mid_ns = $&rise_m"
  echo "cmp_delay_fall_mid_ns = $&fall_m"
  echo "cmp_delay_rise_top_ns = $&rise_h"
  echo "cmp_delay_fall_top_ns = $&fall_h"
  echo "cmp_delay_rise_bottom_ns = $&rise_l"
  echo "cmp_delay_fall_bottom_ns = $&fall_l"
  echo "cmp_delay_rise_ns = $&cmp_delay_rise_ns"
  echo "cmp_delay_fall_ns = $&cmp_delay_fall_ns"
  echo "cmp_delay_skew_ns = $&cmp_delay_skew_ns"
  echo "cmp_idd_ua = $&cmp_idd_ua"
  echo "cmp_hyst_mv = $&cmp_hyst_mv"
  echo "cmp_offset_mv = $&cmp_offset_mv"
end
.endc
.end
