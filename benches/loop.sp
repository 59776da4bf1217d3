clusterd loop gain and switching frequency
.param t_dvdd=0 t_bias=12u t_loop=20u t_unmute=25u
.include $ROOT/spice/clusterd_amp.spice
.include $ROOT/benches/amp_harness.spice

* +50 mV from power-up, -50 mV from 70 us
vsrcp srcp vcm pwl(0 25m 70u 25m 70.005u -25m)
vsrcn srcn vcm pwl(0 -25m 70u -25m 70.005u 25m)

.control
set num_threads=1
save inp inn outp outn vcm vdd
tran 2n 120u 0 2n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)

* settle at least 25 us after each step, average whole periods
meas tran out_high avg vout from=50u to=70u
meas tran out_low avg vout from=97.5u to=117.5u
meas tran in_high avg vin from=50u to=70u
meas tran in_low avg vin from=97.5u to=117.5u
let gain = (out_high - out_low) / (in_high - in_low)
echo "gain_vv = $&gain"

* ten periods of the bridge from 100 us
let mid = mean(v(vdd)) / 2
meas tran tfirst when v(outp)=$&mid rise=1 from=100u
meas tran tlast when v(outp)=$&mid rise=11 from=100u
let fsw = 10 / (tlast - tfirst) / 1e3
echo "fsw_khz = $&fsw"

* vcm ripple while switching
meas tran vcm_pp pp v(vcm) from=50u to=70u
let vcm_ripple = vcm_pp * 1e3
echo "vcm_ripple_mvpp = $&vcm_ripple"
.endc
.end
