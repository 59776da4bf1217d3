clusterd power-up with dvdd 50 us late
* every enable follows dvdd, the worst order for the level shifters
.param t_dvdd=50u t_bias=0 t_loop=0 t_unmute=0
.include $ROOT/benches/amp_harness.spice

vsrcp srcp vcm 0
vsrcn srcn vcm 0

.control
set num_threads=1
save outp outn vdd dvdd
tran 5n 70u 0 20n

* both outputs must stay at vss until dvdd arrives
meas tran outp_max max v(outp) from=0 to=50u
meas tran outn_max max v(outn) from=0 to=50u
meas tran vdd_at_50 find v(vdd) at=50u
let outp_mv = outp_max * 1e3
let outn_mv = outn_max * 1e3
echo "early_outp_max_mv = $&outp_mv"
echo "early_outn_max_mv = $&outn_mv"

* switching must start once dvdd is there
meas tran late_pp pp v(outp) from=60u to=70u
echo "late_outp_pp_v = $&late_pp"
.endc
.end
