* Loop filter stability

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* Supply the integrators
vvdd vdd 0 {vdd}
vvss vss 0 0
iib1 vdd ib1 10u
iib2 vdd ib2 10u
ven en 0 {vdd}
vunmute unmute 0 {vdd}

* Drive each CMFB reference on its own
* A reference gate is the twin of the sensing gate in its CMFB pair, so driving it is a series voltage
* injection at the pair's input. Then T = v(cms)/(v(vcm_ref) - v(cms)).
.param cm1=0 cm2=0
vref1 vcm_ref1 0 dc {vdd/2} ac {cm1}
vref2 vcm_ref2 0 dc {vdd/2} ac {cm2}

* Return the input resistors to vcm through the 100 ohm source
vcm vcm 0 {vdd/2}
rsp inp vcm 100
rsn inn vcm 100

* Hold the bridge side of the feedback resistors at mid-rail through 1 ohm
vbridge bridge 0 {vdd/2}
rbra fba bridge 1
rbrb fbb bridge 1

* Break integrator1 between ota1 and its network with a differential Tian probe
.param v1=0 i1=0 v2=0 i2=0
xnet1 inp inn fba fbb y1p y1n sum1a sum1b vcm unmute vdd vss integrator1_network
xota1 sum1a sum1b x1p x1n vcm_ref1 en ib1 vdd vss ota1
vt1p y1p x1p dc 0 ac {0.5*v1}
vt1n y1n x1n dc 0 ac {-0.5*v1}
it1p 0 y1p dc 0 ac {0.5*i1}
it1n 0 y1n dc 0 ac {-0.5*i1}

* Break integrator2 the same way; integrator1 drives it
xnet2 y1p y1n y2p y2n sum2a sum2b vss integrator2_network
xota2 sum2a sum2b x2p x2n vcm_ref2 en ib2 vdd vss ota2
vt2p y2p x2p dc 0 ac {0.5*v2}
vt2n y2n x2n dc 0 ac {-0.5*v2}
it2p 0 y2p dc 0 ac {0.5*i2}
it2n 0 y2n dc 0 ac {-0.5*i2}

* Load integrator2 with the comparator inputs
ccmpp y2p vss 0.3p
ccmpn y2n vss 0.3p

* Drive the vcm buffer's reference the same way, T = v(vcmb)/(v(vcm_ref3) - v(vcmb))
* Its load is the two input resistors through the source and 2 pF of pin wiring.
.param cm3=0
vref3 vcm_ref3 0 dc {vdd/2} ac {cm3}
iib3 vdd ib3 10u
xvcmb vcm_ref3 vcmb ib3 vdd vss vcm_buffer
rvcmb_load vcmb vcmb_sum 25k
vvcmb_sum vcmb_sum 0 {vdd/2}
cvcmb_wire vcmb vss 2p

.control
set num_threads=1

* Find the operating point
op
echo "stability: operating point done"
print v(y1p) v(y1n) v(y2p) v(y2n)

save v(x1p) v(x1n) v(y1p) v(y1n) i(vt1p) i(vt1n)
save v(x2p) v(x2n) v(y2p) v(y2n) i(vt2p) i(vt2n)
save v(vcm_ref1) v(xota1.cms) v(vcm_ref2) v(xota2.cms)

* Inject into integrator1 a differential voltage, then a current
alterparam v1=1
reset
ac dec 20 100 1e9
let tv1 = -(v(x1p) - v(x1n))/(v(y1p) - v(y1n))
alterparam v1=0
alterparam i1=1
reset
ac dec 20 100 1e9
let d = i(vt1p) - i(vt1n)
let ti = d/(1 - d)
let tv = ac1.tv1
let t = (tv*ti - 1)/(tv + ti + 2)
let t1db = db(t)
let t1ph = 180/pi*cph(t)
let ugf1 = -1
meas ac ugf1 when t1db=0
let ph1 = 0
meas ac ph1 find t1ph when t1db=0
echo "stability: int1 differential loop done"

* Inject into integrator2 a differential voltage, then a current
alterparam i1=0
alterparam v2=1
reset
ac dec 20 100 1e9
let tv2 = -(v(x2p) - v(x2n))/(v(y2p) - v(y2n))
alterparam v2=0
alterparam i2=1
reset
ac dec 20 100 1e9
let d = i(vt2p) - i(vt2n)
let ti = d/(1 - d)
let tv = ac3.tv2
let t = (tv*ti - 1)/(tv + ti + 2)
let t2db = db(t)
let t2ph = 180/pi*cph(t)
let ugf2 = -1
meas ac ugf2 when t2db=0
let ph2 = 0
meas ac ph2 find t2ph when t2db=0
echo "stability: int2 differential loop done"

* Inject into the CMFB reference of integrator1, then of integrator2
alterparam i2=0
alterparam cm1=1
reset
ac dec 20 100 1e9
let t = v(xota1.cms)/(v(vcm_ref1) - v(xota1.cms))
let t3db = db(t)
let t3ph = 180/pi*cph(t)
let ugf3 = -1
meas ac ugf3 when t3db=0
let ph3 = 0
meas ac ph3 find t3ph when t3db=0
alterparam cm1=0
alterparam cm2=1
reset
ac dec 20 100 1e9
let t = v(xota2.cms)/(v(vcm_ref2) - v(xota2.cms))
let t4db = db(t)
let t4ph = 180/pi*cph(t)
let ugf4 = -1
meas ac ugf4 when t4db=0
let ph4 = 0
meas ac ph4 find t4ph when t4db=0
alterparam cm2=0
echo "stability: common-mode loops done"

* Wrap each margin into -180..180 deg, because cph may start a turn away
let pm = vector(4)
let pm[0] = 180 + ac2.ph1
let pm[1] = 180 + ac4.ph2
let pm[2] = 180 + ac5.ph3
let pm[3] = 180 + ac6.ph4
let pm = pm - 360*floor((pm + 180)/360)

* Report only the loops that cross 0 dB
* A failed measure keeps its preset, so each margin is printed only where ugf found
* its crossing.
let int1_pm_deg = pm[0]
let int2_pm_deg = pm[1]
let int1_cm_pm_deg = pm[2]
let int2_cm_pm_deg = pm[3]
let int1_ugf_mhz = ac2.ugf1/1e6
let int2_ugf_mhz = ac4.ugf2/1e6
let int1_cm_ugf_mhz = ac5.ugf3/1e6
let int2_cm_ugf_mhz = ac6.ugf4/1e6
if ac2.ugf1 > 0
  echo "int1_pm_deg = $&int1_pm_deg"
  echo "int1_ugf_mhz = $&int1_ugf_mhz"
else
  echo "stability: int1 loop gain never crosses 0 dB"
end
if ac4.ugf2 > 0
  echo "int2_pm_deg = $&int2_pm_deg"
  echo "int2_ugf_mhz = $&int2_ugf_mhz"
else
  echo "stability: int2 loop gain never crosses 0 dB"
end
if ac5.ugf3 > 0
  echo "int1_cm_pm_deg = $&int1_cm_pm_deg"
  echo "int1_cm_ugf_mhz = $&int1_cm_ugf_mhz"
else
  echo "stability: int1 CM loop gain never crosses 0 dB"
end
if ac6.ugf4 > 0
  echo "int2_cm_pm_deg = $&int2_cm_pm_deg"
  echo "int2_cm_ugf_mhz = $&int2_cm_ugf_mhz"
else
  echo "stability: int2 CM loop gain never crosses 0 dB"
end

* Inject into the vcm buffer's reference
save v(vcm_ref3) v(vcmb)
alterparam cm3=1
reset
ac dec 20 100 1e9
let t = v(vcmb)/(v(vcm_ref3) - v(vcmb))
let t5db = db(t)
let t5ph = 180/pi*cph(t)
let ugf5 = -1
meas ac ugf5 when t5db=0
let ph5 = 0
meas ac ph5 find t5ph when t5db=0
let pm5 = 180 + ph5
let pm5 = pm5 - 360*floor((pm5 + 180)/360)
let vcm_buffer_ugf_mhz = ugf5/1e6
if ugf5 > 0
  echo "vcm_buffer_pm_deg = $&pm5"
  echo "vcm_buffer_ugf_mhz = $&vcm_buffer_ugf_mhz"
else
  echo "stability: vcm buffer loop gain never crosses 0 dB"
end
.endc

.end
