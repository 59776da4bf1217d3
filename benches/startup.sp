carrier start from en_bias after a cold supply ramp
.include $ROOT/spice/modulator.spice

* supply and logic rail ramped from zero, reference current present
vsup vdd 0 pwl(0 0 10u {vdd})
vlogic logic 0 pwl(0 0 10n 0 5u {dvdd})
rlogic logic dvdd 1
iiref vdd iref_src 10u
riref iref_src iref 1k

* clock and en_bias from the dvdd domain through real edges
.param t_bias=20u
vclk clk_src 0 pulse(0 {dvdd} 100n 5n 5n 1245n 2500n)
rclk clk_src clk 100
vbias en_src 0 pwl(0 0 {t_bias} 0 {t_bias + 5n} {dvdd})
rbias en_src en_bias 1k

* supply_good, level shifters, bias and the modulator core as in clusterd_amp
xgood iref good supply_ready dvdd vdd 0 supply_good
cready supply_ready 0 50f
xshift_clk clk good clk_hv dvdd vdd 0 level_shifter
xshift_bias en_bias good en_bias_hv dvdd vdd 0 level_shifter
xbias iref en_bias_hv vcm_ref ib_ota1 ib_ota2 ib_cmpa ib_cmpb ib_car ib_vcmb ib_zc ib_clamp vdd 0 bias
xmod clk_hv vcm_ref vcm_ref cmpa cmpb vcm_ref ib_car ib_cmpa ib_cmpb vdd 0 modulator

* loads of the unused bias lines, each a diode as in its block
xota1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xota2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcmb ib_vcmb ib_vcmb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzc ib_zc ib_zc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp ib_clamp ib_clamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate-driver inputs on the comparator outputs
ccmpa cmpa 0 50f
ccmpb cmpb 0 50f

.save v(xmod.car) v(vcm_ref) v(en_bias)

.control
set num_threads=1
echo "startup: 80 us from a cold supply ramp"
tran 2n 80u 0 5n
let run_end = time[length(time) - 1]

* final amplitude from the last four periods
let tend = 80u
meas tran vmax max v(xmod.car) from=70u to=$&tend
meas tran vmin min v(xmod.car) from=70u to=$&tend
let vpp_final = vmax - vmin

* the last one-period window, stepped by 0.5 us from en_bias, that misses
* amplitude (5 %) or centre (60 mV)
let t_en = 20u
let period = 2.5u
let step = 0.5u
let k = 0
let t_ok = t_en
while t_en + k * step + period <= tend
  let ta = t_en + k * step
  let tb = ta + period
  meas tran pmax max v(xmod.car) from=$&ta to=$&tb
  meas tran pmin min v(xmod.car) from=$&ta to=$&tb
  meas tran pref avg v(vcm_ref) from=$&ta to=$&tb
  let vpp = pmax - pmin
  let centre = (pmax + pmin) / 2 - pref
  if abs(vpp - vpp_final) > 0.05 * vpp_final | abs(centre) > 0.06
    let t_ok = tb
  end
  let k = k + 1
end
let start_us = (t_ok - t_en) * 1e6

if run_end < tend - 1e-9
  echo "startup: the run stopped at $&run_end s, before its last window ended"
else
  if t_ok > tend - 10u
    echo "startup: the carrier had not settled by the end of the run"
  else
    echo "carrier_start_us = $&start_us"
    echo "car_vpp_final = $&vpp_final"
  end
end
.endc
.end
