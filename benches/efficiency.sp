clusterd efficiency at 2 V DC across the load
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.param ripple_pk=0 ripple_hz=1k t_ripple=0
.param inj_pk=0 inj_hz=10k t_inj=0
.param t_vdd=0 t_dip=1 v_dip=3
.include $ROOT/benches/amp_harness.spice

* 0.5 V differential DC input unless a sweep sets vin_dc
.param vin_dc=0.5
vsrcp srcp vcm {vin_dc / 2}
vsrcn srcn vcm {-vin_dc / 2}

.control
set num_threads=1
save outp outn spk vdd dvdd vbat#branch vlogic#branch
tran 5n 90u 0 20n

* load power against the power drawn from both rails, whole periods
let pload = (v(outp) - v(outn)) * (v(outp) - v(spk)) / 8
let psupply = -v(vdd) * vbat#branch - v(dvdd) * vlogic#branch
meas tran load_w avg pload from=62.5u to=87.5u
meas tran supply_w avg psupply from=62.5u to=87.5u
let vdiff = v(outp) - v(outn)
meas tran vload avg vdiff from=62.5u to=87.5u
let efficiency = 100 * load_w / supply_w
let load_mw = load_w * 1e3

* print only from a run that reached the end of its last window
let run_end = time[length(time) - 1]
if run_end < 87.5e-6 - 1e-9
  echo "efficiency: the run stopped at $&run_end s, before its last window ended"
else
  echo "efficiency_pct = $&efficiency"
  echo "load_mw = $&load_mw"
  echo "load_v = $&vload"
end
.endc
.end
