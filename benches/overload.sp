clusterd recovery from a clipping tone
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* 1.5 V peak differential for one period of f_over from 40 us, then the 0.25 W
* level (0.5 V peak) at 1 kHz from the zero crossing that ends it
.param t_tone=40u f_over=5k t_drop={t_tone + 1 / f_over}
esrcp srcp vcm vol='(time >= t_tone) * (time < t_drop ? 0.75 * sin(6.283185307179586 * f_over * (time - t_tone))
+ : 0.25 * sin(6.283185307179586e3 * (time - t_drop)))'
esrcn srcn vcm vol='-(time >= t_tone) * (time < t_drop ? 0.75 * sin(6.283185307179586 * f_over * (time - t_tone))
+ : 0.25 * sin(6.283185307179586e3 * (time - t_drop)))'

* ideal response, four times the input across a copy of the speaker
eideal ideal 0 vol='4 * (v(inp) - v(inn))'
rideal ideal ideal_spk 8
lideal ideal_spk 0 40u

* windows for the post script: 1 idle, 2 overload, 3 recovery, 4 settled, 5 after
.param t_settle={t_drop + 80u} t_end={t_drop + 120u}
vwindow window 0 pwl(0 0 35u 0 35.001u 1 {t_tone} 1 {t_tone + 1n} 2 {t_drop} 2 {t_drop + 1n} 3
+ {t_settle} 3 {t_settle + 1n} 4 {t_end} 4 {t_end + 1n} 5)
rwindow window 0 1k

* largest step
* At 100 ns the per-period averages of the output scatter by 20 to 40 mV against about 10 mV
* at 20 ns, which is more than the 1 % band allows, and the run is not faster.
.param max_step=20n
.tran 5n {t_end + 1u} 0 {max_step}

.control
set num_threads=1
save outp spk inp inn ideal ideal_spk window
echo "progress: whole amplifier, one overload period from 40 us, then the 0.25 W tone"
run

* write the speaker current times 8 ohm, its ideal and the windows for the post script
let run_end = time[length(time) - 1]
if run_end < 361e-6 - 1e-9
  echo "overload: the run stopped at $&run_end s, before its last window ended"
else
  let output = v(outp) - v(spk)
  let ideal = v(ideal) - v(ideal_spk)
  let windows = v(window)
  wrdata overload_wave.txt output ideal windows
end
.endc
.end
