* ota1 open-loop gain

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* Supply ota1 through its own branch so that its current can be read
vsupply supply 0 {vdd}
rsupply supply vdd 20m
vota ota_vdd vdd 0
vvss vss 0 0

* Set the references, bias and controls
vcm vcm 0 {vdd/2}
vref vcm_ref 0 {vdd/2}
iib1 ota_vdd ib1 10u
iib2 vdd ib2 10u
ven en 0 {vdd}
vunmute unmute 0 {vdd}

* Hold the open loop at mid-rail
* The servo is ideal and belongs to the testbench. Its time constant of 1e12 s keeps it out of the sweep.
eout out_diff 0 out1p out1n 1
rservo out_diff servo 1e9
cservo servo 0 1k

* Drive the inputs differentially through 100 ohm a side
vin drive 0 dc 0 ac 1
einp inp_src vcm vol='0.5*v(drive) - 0.5*v(servo)'
einn inn_src vcm vol='-0.5*v(drive) + 0.5*v(servo)'
rsp inp_src ota_inp 100
rsn inn_src ota_inn 100

* Load ota1 with its integrator network, whose inputs and bridge side sit at mid-rail
rinp inp vcm 100
rinn inn vcm 100
vbridge bridge 0 {vdd/2}
rbra fba bridge 1
rbrb fbb bridge 1
xnet1 inp inn fba fbb out1p out1n sum1a sum1b vcm unmute vdd vss integrator1_network
xota1 ota_inp ota_inn out1p out1n vcm_ref en ib1 ota_vdd vss ota1

* Load the outputs with integrator2 and the comparator inputs
* Its clamps are held off, as they are at every level the open-loop sweep reaches.
xint2 out1p out1n out2p out2n vcm_ref en ib2 vdd vss vdd vss vdd vss integrator2
ccmpp out2p vss 0.3p
ccmpn out2n vss 0.3p

.control
set num_threads=1

* Read the quiescent current from a short transient
save i(vota)
tran 10n 4u
let idd = -i(vota)
let ota1_idd = 0
meas tran ota1_idd avg idd from=2u to=4u
if ota1_idd <= 0
  echo "ota1_ac: supply current not found"
end
echo "ota1_ac: transient done"

* Sweep the open-loop gain at the OTA pins
save v(out1p) v(out1n) v(ota_inp) v(ota_inn)
ac dec 20 0.1 1e9
let a = (v(out1p) - v(out1n))/(v(ota_inp) - v(ota_inn))
let adb = db(a)
let ota1_gain = 0
meas ac ota1_gain find adb at=0.1
let ota1_gbw = 0
meas ac ota1_gbw when adb=0
if ota1_gbw <= 0
  echo "ota1_ac: no unity-gain crossing"
end
echo "ota1_ac: ac done"

* Report
let ota1_gain_db = ota1_gain
let ota1_gbw_mhz = ota1_gbw/1e6
let ota1_idd_ua = tran1.ota1_idd*1e6
echo "ota1_gain_db = $&ota1_gain_db"
echo "ota1_gbw_mhz = $&ota1_gbw_mhz"
echo "ota1_idd_ua = $&ota1_idd_ua"
.endc

.end
