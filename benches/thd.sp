clusterd 1 kHz distortion
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* 0.5 V peak differential at 1 kHz
vsrcp srcp vcm sin(0 0.25 1k)
vsrcn srcn vcm sin(0 -0.25 1k)

* window of whole tone periods after 0.1 ms of settling, and the largest step
* Edge timing errors of a coarser step read as distortion, so every THD figure needs
* 2 ns or less, checked by a second run at half the step.
.param periods=2 max_step=2n
vwindow window_end 0 {0.1m + periods * 1m}
rwindow window_end 0 1k
.tran 5n {0.1m + periods * 1m} 0.1m {max_step}

.control
set num_threads=1
save outp spk window_end
echo "progress: whole amplifier with the 1 kHz tone"
run

* write eight times the speaker current with the intended end of the window
* The post script takes the spectrum and refuses a run that stopped early.
let speaker = v(outp) - v(spk)
let window = v(window_end)
wrdata thd_wave.txt speaker window
let run_end = time[length(time) - 1]
let step_max = vecmax(time[1, length(time) - 1] - time[0, length(time) - 2])
echo "progress: run ended at $&run_end s with steps up to $&step_max s"
if run_end < window[0] - 1e-9
  echo "thd: the run stopped at $&run_end s, before its window ended"
end
.endc
.end
