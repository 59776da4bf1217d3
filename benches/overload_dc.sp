clusterd recovery from a full-range DC input
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* inp at vdd and inn at vss through the source resistors from 40 us, released to vcm at 90 us
* Both integrators reach their rails within 3 us, and the speaker current settles by 90 us.
.param t_drive=40u t_release=90u
vsrcp srcp vcm pwl(0 0 {t_drive} 0 {t_drive + 5n} {vdd / 2} {t_release} {vdd / 2} {t_release + 5n} 0)
vsrcn srcn vcm pwl(0 0 {t_drive} 0 {t_drive + 5n} {-vdd / 2} {t_release} {-vdd / 2} {t_release + 5n} 0)

* ideal release: the drive follows the bridge until the release and is zero after it,
* across a copy of the speaker, so that the speaker's own L/R decay is not counted
eideal ideal 0 vol='time < t_release ? v(outp) - v(outn) : 0'
rideal ideal ideal_spk 8
lideal ideal_spk 0 40u

* windows for the post script: 1 idle, 2 drive, 3 recovery, 4 settled, 5 after
vwindow window 0 pwl(0 0 35u 0 35.001u 1 40u 1 40.001u 2 90u 2 90.001u 3 190u 3 190.001u 4
+ 210u 4 210.001u 5)
rwindow window 0 1k

.param max_step=20n
.tran 5n 211u 0 {max_step}

.control
set num_threads=1
save outp spk ideal ideal_spk window
echo "progress: whole amplifier, full-range DC input from 40 to 90 us"
run

* write the speaker current times 8 ohm, its ideal and the windows for the post script
let run_end = time[length(time) - 1]
if run_end < 211e-6 - 1e-9
  echo "overload_dc: the run stopped at $&run_end s, before its last window ended"
else
  let output = v(outp) - v(spk)
  let ideal = v(ideal) - v(ideal_spk)
  let windows = v(window)
  wrdata overload_dc_wave.txt output ideal windows
end
.endc
.end
