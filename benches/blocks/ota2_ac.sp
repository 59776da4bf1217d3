* ota2 open-loop gain

.include $ROOT/spice/integrator2.spice

* Supply ota2 through its own branch so that its current can be read
vsupply supply 0 {vdd}
rsupply supply vdd 20m
vota ota_vdd vdd 0
vvss vss 0 0

* Set the references, bias and controls
vcm vcm 0 {vdd/2}
vref vcm_ref 0 {vdd/2}
iib ota_vdd ib 10u
ven en 0 {vdd}

* Hold the open loop at mid-rail
* The servo is ideal and belongs to the testbench. Its time constant of 1e12 s keeps it out of the sweep.
eout out_diff 0 out2p out2n 1
rservo out_diff servo 1e9
cservo servo 0 1k

* Drive the inputs differentially through 100 ohm a side
vin drive 0 dc 0 ac 1
einp inp_src vcm vol='0.5*v(drive) - 0.5*v(servo)'
einn inn_src vcm vol='-0.5*v(drive) + 0.5*v(servo)'
rsp inp_src ota_inp 100
rsn inn_src ota_inn 100

* Load ota2 with its integrator network
* The network's inputs come from integrator1's outputs, a low impedance, taken here as vcm.
xnet2 vcm vcm out2p out2n sum2a sum2b vss integrator2_network
xota2 ota_inp ota_inn out2p out2n vcm_ref en ib ota_vdd vss ota2

* Load the outputs with the comparator inputs
ccmpp out2p vss 0.3p
ccmpn out2n vss 0.3p

.control
set num_threads=1

* Read the quiescent current from a short transient
save i(vota)
tran 10n 4u
let idd = -i(vota)
let ota2_idd = 0
meas tran ota2_idd avg idd from=2u to=4u
if ota2_idd <= 0
  echo "ota2_ac: supply current not found"
end
echo "ota2_ac: transient done"

* Sweep the open-loop gain at the OTA pins
save v(out2p) v(out2n) v(ota_inp) v(ota_inn)
ac dec 20 0.1 1e9
let a = (v(out2p) - v(out2n))/(v(ota_inp) - v(ota_inn))
let adb = db(a)
let ota2_gain = 0
meas ac ota2_gain find adb at=0.1
let ota2_gbw = 0
meas ac ota2_gbw when adb=0
if ota2_gbw <= 0
  echo "ota2_ac: no unity-gain crossing"
end
echo "ota2_ac: ac done"

* Report
let ota2_gain_db = ota2_gain
let ota2_gbw_mhz = ota2_gbw/1e6
let ota2_idd_ua = tran1.ota2_idd*1e6
echo "ota2_gain_db = $&ota2_gain_db"
echo "ota2_gbw_mhz = $&ota2_gbw_mhz"
echo "ota2_idd_ua = $&ota2_idd_ua"
.endc

.end
