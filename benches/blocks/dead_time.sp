* dead time of the gate driver and bridge half

* feed the supply through 20 mOhm, with 1 uF of 10 mOhm ESR at the pins
vsupply supply 0 {vdd}
rsupply supply vdd 20m
cdecouple vdd decouple 1u
rdecouple decouple 0 10m

* bias the threshold references at 100 nA times W/L
xnref vtn vtn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
inref vdd vtn 2u
xpref vtp vtp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
ipref vtp 0 2u

* drive the inputs at 400 kHz through 1 kOhm with 3 ns edges
* The first phase is stretched to 4.1 us, so that the load current starts near its steady level.
vin_src in_src_drive 0 PWL(0 0 0.2u 0 0.203u {vdd} 4.3u {vdd} 4.303u 0 5.55u 0 5.553u {vdd} 6.8u {vdd} 6.803u 0 8.05u 0) r=5.55u
rin_src in_src_drive in_src 1k
vin_snk in_snk_drive 0 PWL(0 {vdd} 0.2u {vdd} 0.203u 0 4.3u 0 4.303u {vdd} 5.55u {vdd} 5.553u 0 6.8u 0 6.803u {vdd} 8.05u {vdd}) r=5.55u
rin_snk in_snk_drive in_snk 1k

* hold the enable and the far halves
ven en_drive 0 {vdd}
ren en_drive en 1k
rfar_src far_in_src 0 1k
rfar_snk vdd far_in_snk 1k

* source the load current, far end held at vss
vdrv_src vdd vdd_drv_src 0
vp_src vdd vdd_half_src 0
vn_src vss_half_src 0 0
xdrv_src in_src en gp_src gn_src vdd_drv_src 0 gate_driver
xhalf_src gp_src gn_src out_src vdd_half_src vss_half_src bridge_half
rload_src out_src mid_src 8
lload_src mid_src far_src 40u
xfar_drv_src far_in_src en far_gp_src far_gn_src vdd 0 gate_driver
xfar_src far_gp_src far_gn_src far_src vdd 0 bridge_half

* sink the load current, far end held at vdd
vp_snk vdd vdd_half_snk 0
vn_snk vss_half_snk 0 0
xdrv_snk in_snk en gp_snk gn_snk vdd 0 gate_driver
xhalf_snk gp_snk gn_snk out_snk vdd_half_snk vss_half_snk bridge_half
rload_snk out_snk mid_snk 8
lload_snk mid_snk far_snk 40u
xfar_drv_snk far_in_snk en far_gp_snk far_gn_snk vdd 0 gate_driver
xfar_snk far_gp_snk far_gn_snk far_snk vdd 0 bridge_half

.control
set num_threads=1
save vdd vtn vtp in_src gp_src gn_src out_src in_snk gp_snk gn_snk out_snk
save i(vdrv_src) i(vp_src) i(vn_src) i(vp_snk) i(vn_snk) i(lload_src)
echo "progress: transient of 12.6 us"
tran 1n 12.6u

* read the thresholds on the quiet supply
meas tran vth_n find v(vtn) at=9u
meas tran vth_p find v(vtp) at=9u
meas tran vdd_v find v(vdd) at=9u
let half = vdd_v / 2
let vth_p_drop = vdd_v - vth_p
echo "vtn_v = $&vth_n"
echo "vtp_v = $&vth_p_drop"

* preset the intervals
* A measure that misses its event keeps the preset 1 s, which the check below catches.
let t_dead_rise = 1
let t_dead_fall = 1
let t_dead_rise_sink = 1
let t_dead_fall_sink = 1
let t_delay_rise = 1
let t_delay_fall = 1
let t_delay_rise_sink = 1
let t_delay_fall_sink = 1

* time the sourcing half, rising at 10.55 us and falling at 11.8 us
echo "progress: measuring the edges"
meas tran t_dead_rise trig v(gn_src) val=$&vth_n fall=1 td=10.5u targ v(gp_src) val=$&vth_p fall=1 td=10.5u
meas tran t_dead_fall trig v(gp_src) val=$&vth_p rise=1 td=11.75u targ v(gn_src) val=$&vth_n rise=1 td=11.75u
meas tran t_delay_rise trig v(in_src) val=$&half rise=1 td=10.5u targ v(out_src) val=$&half rise=1 td=10.5u
meas tran t_delay_fall trig v(in_src) val=$&half fall=1 td=11.75u targ v(out_src) val=$&half fall=1 td=11.75u

* time the sinking half, falling at 10.55 us and rising at 11.8 us
meas tran t_dead_fall_sink trig v(gp_snk) val=$&vth_p rise=1 td=10.5u targ v(gn_snk) val=$&vth_n rise=1 td=10.5u
meas tran t_dead_rise_sink trig v(gn_snk) val=$&vth_n fall=1 td=11.75u targ v(gp_snk) val=$&vth_p fall=1 td=11.75u
meas tran t_delay_fall_sink trig v(in_snk) val=$&half fall=1 td=10.5u targ v(out_snk) val=$&half fall=1 td=10.5u
meas tran t_delay_rise_sink trig v(in_snk) val=$&half rise=1 td=11.75u targ v(out_snk) val=$&half rise=1 td=11.75u

* report dead times and delays
let dead = vector(4)
let dead[0] = t_dead_rise
let dead[1] = t_dead_fall
let dead[2] = t_dead_rise_sink
let dead[3] = t_dead_fall_sink
let delay = vector(4)
let delay[0] = t_delay_rise
let delay[1] = t_delay_fall
let delay[2] = t_delay_rise_sink
let delay[3] = t_delay_fall_sink
if (vecmax(dead) lt 1e-6) & (vecmax(delay) lt 1e-6)
  let dead = dead * 1e9
  let delay = delay * 1e9
  let dead_rise_ns = dead[0]
  let dead_fall_ns = dead[1]
  let dead_rise_sink_ns = dead[2]
  let dead_fall_sink_ns = dead[3]
  let dead_min_ns = vecmin(dead)
  let dead_max_ns = vecmax(dead)
  let delay_rise_ns = delay[0]
  let delay_fall_ns = delay[1]
  let delay_rise_sink_ns = delay[2]
  let delay_fall_sink_ns = delay[3]
  let delay_max_ns = vecmax(delay)
  echo "dead_rise_ns = $&dead_rise_ns"
  echo "dead_fall_ns = $&dead_fall_ns"
  echo "dead_rise_sink_ns = $&dead_rise_sink_ns"
  echo "dead_fall_sink_ns = $&dead_fall_sink_ns"
  echo "dead_min_ns = $&dead_min_ns"
  echo "dead_max_ns = $&dead_max_ns"
  echo "drv_delay_rise_ns = $&delay_rise_ns"
  echo "drv_delay_fall_ns = $&delay_fall_ns"
  echo "drv_delay_rise_sink_ns = $&delay_rise_sink_ns"
  echo "drv_delay_fall_sink_ns = $&delay_fall_sink_ns"
  echo "drv_delay_ns = $&delay_max_ns"
else
  echo "progress: a gate or output crossing was not found"
  echo "dead_rise_ns = failed"
  echo "dead_fall_ns = failed"
  echo "drv_delay_ns = failed"
end

* sum the time with both gates past their thresholds
let both_src = (v(gn_src) gt vth_n) * (v(gp_src) lt vth_p)
let both_snk = (v(gn_snk) gt vth_n) * (v(gp_snk) lt vth_p)
meas tran both_src_time integ both_src from=9.3u to=12.6u
meas tran both_snk_time integ both_snk from=9.3u to=12.6u
let overlap_ns = (both_src_time + both_snk_time) * 1e9
echo "overlap_ns = $&overlap_ns"

* take the through current as the smaller of the PMOS and NMOS currents
* It includes the charging of the off device's drain junction, which flows while that device's gate is off.
let through_src = (i(vp_src) + i(vn_src) - abs(i(vp_src) - i(vn_src))) / 2
let through_snk = (i(vp_snk) + i(vn_snk) - abs(i(vp_snk) - i(vn_snk))) / 2
meas tran through_src_max max through_src from=9.3u to=12.6u
meas tran through_snk_max max through_snk from=9.3u to=12.6u
let through = vector(2)
let through[0] = through_src_max
let through[1] = through_snk_max
let shoot_through_ma = vecmax(through) * 1e3
echo "shoot_through_ma = $&shoot_through_ma"

* average the driver current over one period
meas tran drv_idd avg i(vdrv_src) from=9.3u to=11.8u
meas tran load_low min i(lload_src) from=9.3u to=11.8u
meas tran load_high max i(lload_src) from=9.3u to=11.8u
let drv_idd_ua = drv_idd * 1e6
let load_low_ma = load_low * 1e3
let load_high_ma = load_high * 1e3
echo "drv_idd_ua = $&drv_idd_ua"
echo "load_low_ma = $&load_low_ma"
echo "load_high_ma = $&load_high_ma"
.endc
.end
