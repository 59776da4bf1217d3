clusterd output offset, one mismatch sample
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* input at vcm
vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn xamp.xint1.suma xamp.xint1.sumb xamp.int1p xamp.int1n
tran 5n 55.5u 0 20n

* differential output over four whole periods, 10 us after unmute
* At idle both halves switch in phase and a differential pulse comes only now and then, so
* a plain average over a few periods scatters by about 10 mV. The first integrator
* counts every pulse, so its capacitor change over the window, times Rfb C1, is taken
* off to leave the long-term average. Rfb C1 is 8.0 us at tt (networks bench).
let vdiff = v(outp) - v(outn)
let vcap = (v(xamp.xint1.sumb) - v(xamp.int1p)) - (v(xamp.xint1.suma) - v(xamp.int1n))
meas tran vout avg vdiff from=45u to=55u
meas tran cap_start find vcap at=45u
meas tran cap_stop find vcap at=55u
let offset = (vout - (cap_stop - cap_start) * 8.0e-6 / 10e-6) * 1e3

* print only from a run that reached the end of its window
let run_end = time[length(time) - 1]
if run_end < 55.5e-6 - 1e-9
  echo "offset: the run stopped at $&run_end s, before its window ended"
else
  echo "offset_mv = $&offset"
end
.endc
.end
