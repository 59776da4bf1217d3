drawn modulator core switching frequency
.include $ROOT/build/netlist/level_shifter.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/gate_driver.spice
.include $ROOT/build/netlist/bridge_half.spice

* sparse solver for the transient
.option klu

* Ramp the rail from zero so that the carrier starts as in the amplifier
vsup vdd 0 pwl(0 0 10u {vdd})
vlogic dvdd 0 {dvdd}

* Bias the core from the bias block, 10 uA through 1 kOhm
iiref vdd iref_src 10u
riref iref_src iref 1k
xbias iref vdd vcm_ref ib_ota1 ib_ota2 ib_cmpa ib_cmpb ib_car ib_vcmb ib_zc ib_clamp vdd 0 bias

* Clock at 400 kHz from the dvdd domain through a level shifter
vclk clk_src 0 pulse(0 {dvdd} 100n 5n 5n 1245n 2500n)
rclk clk_src clk 100
xshift clk vdd clk_hv dvdd vdd 0 level_shifter

* Feed the inputs 150 mV either side of vcm_ref through ota2's output impedance
* The resistor is about 370 ohm, the closed-loop output impedance of ota2 in
* its integrator at 10 MHz; at 400 kHz it is only 23 ohm.
eint2p int2p_src 0 vol='v(vcm_ref) + 0.15'
eint2n int2n_src 0 vol='v(vcm_ref) - 0.15'
xrp int2p_src int2p 0 sky130_fd_pr__res_high_po W=1.41 L=1.63 mult=1 m=1
xrn int2n_src int2n 0 sky130_fd_pr__res_high_po W=1.41 L=1.63 mult=1 m=1

xmod clk_hv int2p int2n outa outb vcm_ref ib_car ib_cmpa ib_cmpb vdd 0 modulator

* Load each output with a gate driver, its bridge half and the speaker
xdrive_p outb vdd gpp gnp vdd 0 gate_driver
xbridge_p gpp gnp outp vdd 0 bridge_half
xdrive_n outa vdd gpn gnn vdd 0 gate_driver
xbridge_n gpn gnn outn vdd 0 bridge_half
rspeaker outp spk 8
lspeaker spk outn 40u

.save v(outa) v(outb) v(xmod.car) v(vcm_ref) v(vdd)

.control
set num_threads=1
echo "core: 62 us transient from the supply ramp"
tran 5n 62u 0 20n
echo "core: measuring ten periods from 35 us"

* Ten periods of each comparator output
let mid = mean(v(vdd)) / 2
let ta_first = -1
let ta_last = -1
let tb_first = -1
let tb_last = -1
meas tran ta_first when v(outa)=$&mid rise=1 from=35u
meas tran ta_last when v(outa)=$&mid rise=11 from=35u
meas tran tb_first when v(outb)=$&mid rise=1 from=35u
meas tran tb_last when v(outb)=$&mid rise=11 from=35u

* Duty from the mean of each rail-to-rail output over the same window
meas tran vdd_mean avg v(vdd) from=35u to=60u
meas tran outa_mean avg v(outa) from=35u to=60u
meas tran outb_mean avg v(outb) from=35u to=60u
meas tran car_max max v(xmod.car) from=35u to=60u
meas tran car_min min v(xmod.car) from=35u to=60u

* Print only from a complete run with every crossing found
let run_end = time[length(time) - 1]
if run_end < 62e-6 - 1e-9
  echo "core: the run stopped at $&run_end s, before its window ended"
else
  if ta_first < 0 | ta_last < 0 | tb_first < 0 | tb_last < 0
    echo "core: an output did not switch ten times from 35 us"
  else
    let fsw_a = 10 / (ta_last - ta_first) / 1e3
    let fsw_b = 10 / (tb_last - tb_first) / 1e3
    let duty_a = 100 * outa_mean / vdd_mean
    let duty_b = 100 * outb_mean / vdd_mean
    let car_vpp = car_max - car_min
    echo "fsw_khz = $&fsw_a"
    echo "fsw_khz = $&fsw_b"
    echo "duty_a_pct = $&duty_a"
    echo "duty_b_pct = $&duty_b"
    echo "car_vpp = $&car_vpp"
  end
end
.endc
.end
