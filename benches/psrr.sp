clusterd supply rejection at 1 kHz
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0.1 ripple_hz=1k t_ripple=60u
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* input at vcm
vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp spk outn vdd vcm
tran 5n 3.1m 0 20n
* Take the output across the speaker's 8 ohm, which the 40 uH filters.
* The raw bridge difference is a train of narrow pulses whose 1 kHz products over one
* window read up to 160 uV with or without ripple, a floor that the loop itself never sees.
* The idle loop's own output rises about 40 dB a decade to near 100 kHz, where it reaches a
* few mV. A plain 1 ms window let that leak into the 1 kHz product. The window is now three
* ripple periods long with a Hann taper, which has no leakage from DC or any multiple of
* 333 Hz and sidelobes that fall 18 dB an octave.
* The window starts 40 us after the ripple so that its onset has died away.
* The phase is taken from the ripple's own start.
let vout = v(outp) - v(spk)
let bridge = (v(outp) + v(outn)) / 2
let phase = 2 * 3.141592653589793 * 1e3 * (time - 60e-6)
let hann = 0.5 - 0.5 * cos(2 * 3.141592653589793 * (time - 0.1e-3) / 3e-3)
* 1 kHz components over exactly three periods; the taper's mean is 0.5
let out_c = vout * hann * cos(phase)
let out_s = vout * hann * sin(phase)
let vdd_c = v(vdd) * hann * cos(phase)
let vdd_s = v(vdd) * hann * sin(phase)
let cm_c = (bridge - v(vcm)) * hann * cos(phase)
let cm_s = (bridge - v(vcm)) * hann * sin(phase)
meas tran out_c_avg avg out_c from=0.1m to=3.1m
meas tran out_s_avg avg out_s from=0.1m to=3.1m
meas tran vdd_c_avg avg vdd_c from=0.1m to=3.1m
meas tran vdd_s_avg avg vdd_s from=0.1m to=3.1m
meas tran cm_c_avg avg cm_c from=0.1m to=3.1m
meas tran cm_s_avg avg cm_s from=0.1m to=3.1m
let out_amp = 4 * sqrt(out_c_avg^2 + out_s_avg^2)
let vdd_amp = 4 * sqrt(vdd_c_avg^2 + vdd_s_avg^2)
let cm_amp = 4 * sqrt(cm_c_avg^2 + cm_s_avg^2)
* Take the floor of the measure from the output's components at 2.33 to 4.67 kHz, six
* frequencies that are no multiple of 1 kHz and at least two taper bins from 1 kHz.
* They hold the run's idle output and numerical edge error, which the window cannot
* tell from ripple at 1 kHz, so a psrr_db near the floor is only a lower bound.
let floor_sum = 0
foreach third 7 8 10 11 13 14
  let floor_c = vout * hann * cos($third * phase / 3)
  let floor_s = vout * hann * sin($third * phase / 3)
  meas tran floor_c_avg avg floor_c from=0.1m to=3.1m
  meas tran floor_s_avg avg floor_s from=0.1m to=3.1m
  let floor_sum = floor_sum + 16 * (floor_c_avg^2 + floor_s_avg^2)
end
let floor_amp = sqrt(floor_sum / 6)
let psrr = 20 * log10(vdd_amp / out_amp)
let floor_db = 20 * log10(vdd_amp / floor_amp)
let vdd_mv = vdd_amp * 1e3
let out_uv = out_amp * 1e6
let floor_uv = floor_amp * 1e6
let cm_mv = cm_amp * 1e3

* print only from a run that reached the end of its last window
let run_end = time[length(time) - 1]
if run_end < 3.1e-3 - 1e-9
  echo "psrr: the run stopped at $&run_end s, before its last window ended"
else
  echo "psrr_db = $&psrr"
  echo "vdd_1k_mv = $&vdd_mv"
  echo "vout_1k_uv = $&out_uv"
  echo "floor_uv = $&floor_uv"
  echo "floor_db = $&floor_db"
  echo "cm_diff_1k_mv = $&cm_mv"
end
.endc
.end
