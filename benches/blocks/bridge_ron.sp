* on-resistance of the bridge halves

* feed the supply through 20 mOhm, with 1 uF of 10 mOhm ESR at the pins
vsupply supply 0 {vdd}
rsupply supply vdd 20m
cdecouple vdd decouple 1u
rdecouple decouple 0 10m

* hold the controls through 1 kOhm
rhigh vdd high 1k
rlow low 0 1k

* turn on the PMOS of half a and the NMOS of half b
xdrv_a high high gp_a gn_a vdd 0 gate_driver
xhalf_a gp_a gn_a out_a vdd 0 bridge_half
xdrv_b low high gp_b gn_b vdd 0 gate_driver
xhalf_b gp_b gn_b out_b vdd 0 bridge_half

* ramp the load current from out_a into out_b to 0.25 A
iload out_a out_b PWL(0 0 0.5u 0 1.5u 0.25)

* disable a third half with its input high
xdrv_off high low gp_off gn_off vdd 0 gate_driver
xhalf_off gp_off gn_off out_off vdd 0 bridge_half
rpull vdd out_off 100

.control
set num_threads=1
save vdd out_a out_b gp_a gn_a gp_b gn_b gp_off gn_off out_off
echo "progress: transient of 3 us"
tran 10n 3u

* average the levels over the last 0.5 us
meas tran vdd_v avg v(vdd) from=2.5u to=3u
meas tran out_a_v avg v(out_a) from=2.5u to=3u
meas tran out_b_v avg v(out_b) from=2.5u to=3u
meas tran gp_a_v avg v(gp_a) from=2.5u to=3u
meas tran gn_b_v avg v(gn_b) from=2.5u to=3u
meas tran disabled_gp_v avg v(gp_off) from=2.5u to=3u
meas tran disabled_gn_v avg v(gn_off) from=2.5u to=3u
meas tran disabled_out_v avg v(out_off) from=2.5u to=3u

* report the resistances at 0.25 A
let ron_p_ohm = (vdd_v - out_a_v) / 0.25
let ron_n_ohm = out_b_v / 0.25
let ron_path_ohm = ron_p_ohm + ron_n_ohm
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "ron_path_ohm = $&ron_path_ohm"

* report the disabled half, which must rest at vss
echo "disabled_gp_v = $&disabled_gp_v"
echo "disabled_gn_v = $&disabled_gn_v"
echo "disabled_out_v = $&disabled_out_v"
.endc
.end
