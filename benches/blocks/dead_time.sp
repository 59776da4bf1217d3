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
save xdrv_src.p_stage3 xdrv_src.n_stage3 xdrv_snk.p_stage3 xdrv_snk.n_stage3
save "m.xhalf_src.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#dbody" "m.xhalf_src.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#body" "m.xhalf_src.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#dbody" "m.xhalf_src.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#body"
save "m.xhalf_snk.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#dbody" "m.xhalf_snk.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#body" "m.xhalf_snk.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#dbody" "m.xhalf_snk.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#body"
save @m.xdrv_src.xmp13.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xdrv_snk.xmp13.msky130_fd_pr__pfet_g5v0d10v5[ibd]
save @m.xdrv_src.xmn23.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xdrv_snk.xmn23.msky130_fd_pr__nfet_g5v0d10v5[ibd]
* run with steps of at most 100 ps
* A 1 ns step hides most of the gate lift and the overshoot, so its figures read low.
echo "progress: transient of 12.6 us with steps up to 100 ps"
tran 1n 12.6u 0 100p
echo "max_step_ps = 100"

* give no figure from a run that stopped early
let run_end = time[length(time) - 1]
if run_end < 12.6e-6 - 1e-12
  echo "dead_time: the run stopped at $&run_end s, before its last edge"
  quit
end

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

* take the through current as the PMOS supply current while the NMOS gate is past its threshold
* This covers both edges, since either overlap leaves the PMOS conducting with the NMOS on. The
* output snubber returns its charging current through the half's vss pin, so the NMOS supply
* current cannot tell cross-conduction apart. The figure still includes the displacement current
* of the PMOS drain junction while the NMOS pulls the output down.
let through_src = i(vp_src) * (v(gn_src) gt vth_n)
let through_snk = i(vp_snk) * (v(gn_snk) gt vth_n)
meas tran through_src_max max through_src from=9.3u to=12.6u
meas tran through_snk_max max through_snk from=9.3u to=12.6u
let through = vector(2)
let through[0] = through_src_max
let through[1] = through_snk_max
let shoot_through_ma = vecmax(through) * 1e3
echo "shoot_through_ma = $&shoot_through_ma"

* take the largest device voltages over three edges of each half
* Both halves together cover both edge directions with either sign of load current.
* The gate is taken to whichever channel end acts as source, because the drain
* takes that role once the output passes a rail.
let out_top_src = (v(vdd) + v(out_src) + abs(v(vdd) - v(out_src))) / 2
let out_bottom_src = (v(out_src) - abs(v(out_src))) / 2
let gp_top_src = (v(vdd) + v(gp_src) + abs(v(vdd) - v(gp_src))) / 2
let gp_bottom_src = (v(gp_src) - abs(v(gp_src))) / 2
let gn_top_src = (v(vdd) + v(gn_src) + abs(v(vdd) - v(gn_src))) / 2
let gn_bottom_src = (v(gn_src) - abs(v(gn_src))) / 2
let out_top_snk = (v(vdd) + v(out_snk) + abs(v(vdd) - v(out_snk))) / 2
let out_bottom_snk = (v(out_snk) - abs(v(out_snk))) / 2
let gp_top_snk = (v(vdd) + v(gp_snk) + abs(v(vdd) - v(gp_snk))) / 2
let gp_bottom_snk = (v(gp_snk) - abs(v(gp_snk))) / 2
let gn_top_snk = (v(vdd) + v(gn_snk) + abs(v(vdd) - v(gn_snk))) / 2
let gn_bottom_snk = (v(gn_snk) - abs(v(gn_snk))) / 2
let bridge_vgs = 0
foreach term out_top_src-v(gp_src) v(gn_src)-out_bottom_src out_top_snk-v(gp_snk) v(gn_snk)-out_bottom_snk
  let stress = abs($term)
  meas tran peak max stress from=9.3u to=12.6u
  let bridge_vgs = (bridge_vgs + peak + abs(bridge_vgs - peak)) / 2
end
let bridge_vds = 0
foreach term v(vdd)-v(out_src) v(out_src) v(vdd)-v(out_snk) v(out_snk)
  let stress = abs($term)
  meas tran peak max stress from=9.3u to=12.6u
  let bridge_vds = (bridge_vds + peak + abs(bridge_vds - peak)) / 2
end
let driver_vgs = 0
foreach term gp_top_src-v(xdrv_src.p_stage3) v(xdrv_src.p_stage3)-gp_bottom_src gn_top_src-v(xdrv_src.n_stage3) v(xdrv_src.n_stage3)-gn_bottom_src gp_top_snk-v(xdrv_snk.p_stage3) v(xdrv_snk.p_stage3)-gp_bottom_snk gn_top_snk-v(xdrv_snk.n_stage3) v(xdrv_snk.n_stage3)-gn_bottom_snk
  let stress = abs($term)
  meas tran peak max stress from=9.3u to=12.6u
  let driver_vgs = (driver_vgs + peak + abs(driver_vgs - peak)) / 2
end
let driver_vds = 0
foreach term v(vdd)-v(gp_src) v(gp_src) v(vdd)-v(gn_src) v(gn_src) v(vdd)-v(gp_snk) v(gp_snk) v(vdd)-v(gn_snk) v(gn_snk)
  let stress = abs($term)
  meas tran peak max stress from=9.3u to=12.6u
  let driver_vds = (driver_vds + peak + abs(driver_vds - peak)) / 2
end
echo "bridge_vgs_max_v = $&bridge_vgs"
echo "bridge_vds_max_v = $&bridge_vds"
echo "driver_vgs_max_v = $&driver_vgs"
echo "driver_vds_max_v = $&driver_vds"

* find how far the outputs and gates pass the rails
let out_above = 0
foreach term v(out_src)-v(vdd) v(out_snk)-v(vdd)
  let stress = $term
  meas tran peak max stress from=9.3u to=12.6u
  let out_above = (out_above + peak + abs(out_above - peak)) / 2
end
let out_below = 0
foreach term -v(out_src) -v(out_snk)
  let stress = $term
  meas tran peak max stress from=9.3u to=12.6u
  let out_below = (out_below + peak + abs(out_below - peak)) / 2
end
let gp_above = 0
foreach term v(gp_src)-v(vdd) v(gp_snk)-v(vdd)
  let stress = $term
  meas tran peak max stress from=9.3u to=12.6u
  let gp_above = (gp_above + peak + abs(gp_above - peak)) / 2
end
let gn_below = 0
foreach term -v(gn_src) -v(gn_snk)
  let stress = $term
  meas tran peak max stress from=9.3u to=12.6u
  let gn_below = (gn_below + peak + abs(gn_below - peak)) / 2
end
echo "out_above_vdd_v = $&out_above"
echo "out_below_vss_v = $&out_below"
echo "gp_above_vdd_v = $&gp_above"
echo "gn_below_vss_v = $&gn_below"

* sum the drain junction current of each bridge while its output is past a rail
* The bridge's units are named with brackets, which the save command cannot take for a
* device quantity, so the current is read from the kit's body resistor network (rbdb and
* rbpd, 50 ohm each) around one unit, times 6 NMOS or 10 PMOS units. The NMOS junctions
* inject into the substrate below vss, the PMOS junctions into their n-well above vdd.
let drain_body = "m.xhalf_src.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#dbody"
let inner_body = "m.xhalf_src.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#body"
let inject_n_src = 6 * (0 - 2 * drain_body + inner_body) / 50 * (v(out_src) lt 0)
let drain_body = "m.xhalf_src.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#dbody"
let inner_body = "m.xhalf_src.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#body"
let inject_p_src = 10 * (2 * drain_body - v(vdd) - inner_body) / 50 * (v(out_src) gt v(vdd))
let drain_body = "m.xhalf_snk.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#dbody"
let inner_body = "m.xhalf_snk.xmn[0].msky130_fd_pr__nfet_g5v0d10v5#body"
let inject_n_snk = 6 * (0 - 2 * drain_body + inner_body) / 50 * (v(out_snk) lt 0)
let drain_body = "m.xhalf_snk.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#dbody"
let inner_body = "m.xhalf_snk.xmp[0].msky130_fd_pr__pfet_g5v0d10v5#body"
let inject_p_snk = 10 * (2 * drain_body - v(vdd) - inner_body) / 50 * (v(out_snk) gt v(vdd))
meas tran gate_p_src_peak max @m.xdrv_src.xmp13.msky130_fd_pr__pfet_g5v0d10v5[ibd] from=9.3u to=12.6u
meas tran gate_p_snk_peak max @m.xdrv_snk.xmp13.msky130_fd_pr__pfet_g5v0d10v5[ibd] from=9.3u to=12.6u
meas tran gate_n_src_peak max @m.xdrv_src.xmn23.msky130_fd_pr__nfet_g5v0d10v5[ibd] from=9.3u to=12.6u
meas tran gate_n_snk_peak max @m.xdrv_snk.xmn23.msky130_fd_pr__nfet_g5v0d10v5[ibd] from=9.3u to=12.6u
meas tran inject_n_src_peak max inject_n_src from=9.3u to=12.6u
meas tran inject_n_snk_peak max inject_n_snk from=9.3u to=12.6u
meas tran inject_p_src_peak max inject_p_src from=9.3u to=12.6u
meas tran inject_p_snk_peak max inject_p_snk from=9.3u to=12.6u
let peaks = vector(2)
let peaks[0] = inject_n_src_peak
let peaks[1] = inject_n_snk_peak
let substrate_peak_ma = vecmax(peaks) * 1e3
let peaks[0] = inject_p_src_peak
let peaks[1] = inject_p_snk_peak
let nwell_peak_ma = vecmax(peaks) * 1e3
let peaks = vector(5)
let peaks[0] = 0
let peaks[1] = gate_p_src_peak
let peaks[2] = gate_p_snk_peak
let peaks[3] = gate_n_src_peak
let peaks[4] = gate_n_snk_peak
let driver_junction_peak_ma = vecmax(peaks) * 1e3
echo "substrate_inject_peak_ma = $&substrate_peak_ma"
echo "nwell_inject_peak_ma = $&nwell_peak_ma"
echo "driver_junction_peak_ma = $&driver_junction_peak_ma"

* integrate the injected charge over each edge, 200 ns from its input step
meas tran charge_n_src_rise integ inject_n_src from=10.5u to=10.7u
meas tran charge_n_src_fall integ inject_n_src from=11.75u to=11.95u
meas tran charge_n_snk_rise integ inject_n_snk from=11.75u to=11.95u
meas tran charge_n_snk_fall integ inject_n_snk from=10.5u to=10.7u
meas tran charge_p_src_rise integ inject_p_src from=10.5u to=10.7u
meas tran charge_p_src_fall integ inject_p_src from=11.75u to=11.95u
meas tran charge_p_snk_rise integ inject_p_snk from=11.75u to=11.95u
meas tran charge_p_snk_fall integ inject_p_snk from=10.5u to=10.7u
let charges = vector(4)
let charges[0] = charge_n_src_rise
let charges[1] = charge_n_src_fall
let charges[2] = charge_n_snk_rise
let charges[3] = charge_n_snk_fall
let substrate_charge = vecmax(charges)
let charges[0] = charge_p_src_rise
let charges[1] = charge_p_src_fall
let charges[2] = charge_p_snk_rise
let charges[3] = charge_p_snk_fall
let nwell_charge = vecmax(charges)
let substrate_charge_pc = substrate_charge * 1e12
let nwell_charge_pc = nwell_charge * 1e12
echo "substrate_inject_charge_pc = $&substrate_charge_pc"
echo "nwell_inject_charge_pc = $&nwell_charge_pc"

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
