clusterd switching loop gain by injection
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_hz=15k t_inj=50u inj_pk={inj_hz < 4.5k ? 1 : 0.25}
.param vin_dc=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* input at vcm, or vin_dc differential around it
* The injection is 1 V below 4.5 kHz, where the loop holds the output to it and fb is
* only the injection over the loop gain, and 0.25 V above, where 0.5 V compressed.
vsrcp srcp vcm {vin_dc / 2}
vsrcn srcn vcm {-vin_dc / 2}

* window of whole periods of both the injection and the 400 kHz clock, 50 us after
* the injection starts
* 1 ms serves 1 and 3 kHz, 200 us every multiple of 5 kHz below 25 kHz, and 100 us
* every multiple of 10 kHz above.
.param max_step=20n
.param window={inj_hz < 4.5k ? 1m : (inj_hz < 25k ? 200u : 100u)}
.param window_start={t_inj + 50u}
vwindow_start window_start 0 {window_start}
rwindow_start window_start 0 1k
vwindow_end window_end 0 {window_start + window}
rwindow_end window_end 0 1k
vfrequency frequency 0 {inj_hz}
rfrequency frequency 0 1k
.tran 5n {window_start + window} {window_start - 1u} {max_step}

.control
set num_threads=1
save outp outn fbp fbn srcp srcn window_start window_end frequency
echo "progress: whole amplifier with a differential injection"
run

* take both differential phasors over the window
let start = v(window_start)[0]
let end = v(window_end)[0]
let frequency = v(frequency)[0]
let phase = 2 * 3.141592653589793 * frequency * time
let out = v(outp) - v(outn)
let fb = v(fbp) - v(fbn)
let out_cos = out * cos(phase)
let out_sin = out * sin(phase)
let fb_cos = fb * cos(phase)
let fb_sin = fb * sin(phase)
meas tran out_c avg out_cos from=$&start to=$&end
meas tran out_s avg out_sin from=$&start to=$&end
meas tran fb_c avg fb_cos from=$&start to=$&end
meas tran fb_s avg fb_sin from=$&start to=$&end

* divide, T = -out / fb, each phasor being 2 (c - j s)
let denominator = fb_c^2 + fb_s^2
let gain_re = -(out_c * fb_c + out_s * fb_s) / denominator
let gain_im = -(out_c * fb_s - out_s * fb_c) / denominator
let gain_db = 10 * log10(gain_re^2 + gain_im^2)
let out_pk = 2 * sqrt(out_c^2 + out_s^2)
let fb_pk = 2 * sqrt(denominator)
let frequency_khz = frequency / 1e3
let vin_dc = v(srcp)[0] - v(srcn)[0]

* count the periods of the injection and of the 2.5 us clock in the window
* A window that cuts either one leaves the carrier's sidebands in the phasors.
let injection_periods = frequency * (end - start)
let clock_periods = (end - start) / 2.5e-6
let injection_error = abs(injection_periods - floor(injection_periods + 0.5))
let clock_error = abs(clock_periods - floor(clock_periods + 0.5))

* print only from a run that reached the end of its window
let run_end = time[length(time) - 1]
if run_end < end - 1e-9
  echo "loop_gain: the run stopped at $&run_end s, before its window ended"
else
  if injection_error > 1e-6 or clock_error > 1e-6
    echo "loop_gain: the window holds $&injection_periods injection and $&clock_periods clock periods"
  else
    echo "inj_khz = $&frequency_khz"
    echo "vin_dc_v = $&vin_dc"
    echo "out_pk_v = $&out_pk"
    echo "fb_pk_v = $&fb_pk"
    echo "loop_gain_re = $&gain_re"
    echo "loop_gain_im = $&gain_im"
    echo "loop_gain_db = $&gain_db"
  end
end
.endc
.end
