* modulator core

.subckt modulator clk int2p int2n outa outb vcm_ref ib_car ib_cmpa ib_cmpb vdd vss

* shared carrier
xcarrier clk vcm_ref car ib_car vdd vss carrier

* one comparator for each bridge half
xcmpa car int2p outa ib_cmpa vdd vss comparator
xcmpb car int2n outb ib_cmpb vdd vss comparator

.ends modulator
