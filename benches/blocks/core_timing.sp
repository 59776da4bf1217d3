* carrier and comparator timing of the modulator core
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/gate_driver.spice
.include $ROOT/build/netlist/bridge_half.spice

.option klu

* rail ramped from zero so that the carrier starts as in the amplifier
vsup vdd 0 pwl(0 0 10u {vdd})
vlogic dvdd 0 {dvdd}

* bias from the bias block, 10 uA through 1 kOhm
iiref vdd iref_src 10u
riref iref_src iref 1k
xbias iref vdd vcm_ref ib_ota1 ib_ota2 ib_cmpa ib_cmpb ib_car ib_vcmb ib_zc ib_clamp vdd 0 bias

* 400 kHz clock through a level shifter
vclk clk_src 0 pulse(0 {dvdd} 100n 5n 5n 1245n 2500n)
rclk clk_src clk 100
xshift clk vdd clk_hv dvdd vdd 0 level_shifter

* comparator levels 150 mV either side of vcm_ref through ota2's output impedance
eint2p int2p_src 0 vol='v(vcm_ref) + 0.15'
eint2n int2n_src 0 vol='v(vcm_ref) - 0.15'
xrp int2p_src int2p 0 sky130_fd_pr__res_high_po W=1.41 L=1.63 mult=1 m=1
xrn int2n_src int2n 0 sky130_fd_pr__res_high_po W=1.41 L=1.63 mult=1 m=1

xmod clk_hv int2p int2n outa outb vcm_ref ib_car ib_cmpa ib_cmpb vdd 0 modulator

* each output loaded by its gate driver and bridge half
xdrive_a outa vdd gpa gna vdd 0 gate_driver
xbridge_a gpa gna out_a vdd 0 bridge_half
xdrive_b outb vdd gpb gnb vdd 0 gate_driver
xbridge_b gpb gnb out_b vdd 0 bridge_half
rload out_a out_b 8

.save v(outa) v(outb) v(xmod.car) v(vcm_ref) v(int2p_src) v(int2n_src) v(vdd) v(clk_src)

.control
set num_threads=1
echo "core_timing: 50 us transient from the supply ramp"
tran 2n 50u 0 5n

let run_end = time[length(time) - 1]
if run_end < 50e-6 - 1e-9
  echo "core_timing: the run stopped at $&run_end s, before its window ended"
  quit 1
end

* carrier over four whole periods from 40 us
let mid = v(vdd)[length(time) - 1] / 2
meas tran car_max max v(xmod.car) from=40u to=50u
meas tran car_min min v(xmod.car) from=40u to=50u
meas tran ref_avg avg v(vcm_ref) from=40u to=50u
meas tran car_avg avg v(xmod.car) from=40u to=50u
let car_vpp = car_max - car_min
let car_centre_mv = ((car_max + car_min) / 2 - ref_avg) * 1e3
let car_mean_mv = (car_avg - ref_avg) * 1e3

* carrier peak against the clock's rising edge
let t_clk = -1
let clk_mid = maximum(v(clk_src)) / 2
meas tran t_clk when v(clk_src)=$&clk_mid rise=1 from=42.5u
* The carrier crosses its centre rising and then falling; the peak lies midway.
let car_mid = (car_max + car_min) / 2
let t_up = -1
let t_down = -1
meas tran t_up when v(xmod.car)=$&car_mid rise=1 from=$&t_clk
meas tran t_down when v(xmod.car)=$&car_mid fall=1 from=$&t_up

* comparator a sees the carrier against int2p, b against int2n
* The levels are taken at their sources, because each comparator's kickback
* moves its input and would cross the carrier again at the output edge.
let car_a = v(xmod.car) - v(int2p_src)
let car_b = v(xmod.car) - v(int2n_src)
let sa_r = -1
let oa_r = -1
let sa_f = -1
let oa_f = -1
let sb_r = -1
let ob_r = -1
let sb_f = -1
let ob_f = -1
meas tran sa_r when car_a=0 rise=1 from=40u
meas tran oa_r when v(outa)=$&mid rise=1 from=$&sa_r
meas tran sa_f when car_a=0 fall=1 from=$&sa_r
meas tran oa_f when v(outa)=$&mid fall=1 from=$&sa_f
meas tran sb_r when car_b=0 rise=1 from=40u
meas tran ob_r when v(outb)=$&mid rise=1 from=$&sb_r
meas tran sb_f when car_b=0 fall=1 from=$&sb_r
meas tran ob_f when v(outb)=$&mid fall=1 from=$&sb_f

if t_up < 0 | t_down < 0 | oa_r < 0 | oa_f < 0 | ob_r < 0 | ob_f < 0
  echo "core_timing: a carrier or comparator crossing was not found"
  quit 1
end
let peak_phase = ((t_up + t_down) / 2 - t_clk) * 1e9
let rise_a = (oa_r - sa_r) * 1e9
let fall_a = (oa_f - sa_f) * 1e9
let rise_b = (ob_r - sb_r) * 1e9
let fall_b = (ob_f - sb_f) * 1e9
let cmp_rise = (rise_a + rise_b) / 2
let cmp_fall = (fall_a + fall_b) / 2

echo "car_vpp_v = $&car_vpp"
echo "car_centre_mv = $&car_centre_mv"
echo "car_mean_mv = $&car_mean_mv"
echo "car_peak_after_clk_rise_ns = $&peak_phase"
echo "cmp_delay_rise_a_ns = $&rise_a"
echo "cmp_delay_fall_a_ns = $&fall_a"
echo "cmp_delay_rise_b_ns = $&rise_b"
echo "cmp_delay_fall_b_ns = $&fall_b"
echo "cmp_delay_rise_ns = $&cmp_rise"
echo "cmp_delay_fall_ns = $&cmp_fall"
.endc
.end
