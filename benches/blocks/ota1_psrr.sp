clusterd ota1 supply rejection, one mismatch sample

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* battery rail with 0.1 V of ac ripple (200 mVpp)
* The small-signal run gives the conversion without a transient's floor. On one sample of the
* earlier network a 200 mVpp transient, with the bridge's 400 kHz common-mode square wave on fba
* and fbb, gave 96.7 dB where the small-signal run with the bridge at vdd/2 gave 97.0 dB.
vsupply vdd 0 dc {vdd} ac 0.1
.param ripple_hz=1k
.csparam ripple_hz={ripple_hz}

* bias, vcm_ref and the vcm pin as in the amplifier
iiref vdd iref 10u
xbias iref vdd vcm_ref ib_ota1 ib_ota2 ib_cmpa ib_cmpb ib_car ib_vcmb ib_zc ib_clamp vdd 0 bias
xvcm vcm_ref vcm ib_vcmb vdd 0 vcm_buffer
rcmpa ib_cmpa 0 100k
rcmpb ib_cmpb 0 100k
rcar ib_car 0 100k
rzc ib_zc 0 100k

* input source at vcm, 100 ohm a side
rsrcp inp vcm 100
rsrcn inn vcm 100

* both integrators, unmuted and enabled
* The clamp reference loads the bias as in the amplifier, and the clamps are held off. With
* their gates on the reference, the operating point failed in 3 of 30 samples and fell back to
* a transient one; where it converged the clamps carried under 20 pA and moved the figure by
* under 0.001 dB.
xint1 inp inn fba fbb int1p int1n vcm vcm_ref vdd vdd ib_ota1 vdd 0 vdd 0 vdd 0 integrator1
xint2 int1p int1n int2p int2n vcm_ref vdd ib_ota2 vdd 0 vdd 0 vdd 0 integrator2
xclamps ib_clamp vdd clamp_high1 clamp_low1 clamp_high2 clamp_low2 block_high block_low vdd 0 clamp_reference
ccmpp int2p 0 0.3p
ccmpn int2n 0 0.3p

* Close the loop through an ideal modulator and bridge of gain 5 (vdd over the carrier's 1 Vpp).
* The bridge side sits at the bridge's idle average, duty times vdd. In a whole-amplifier run at tt
* (mismatch sample 1) the idle duty was 0.487 and fell by 0.0106 per volt of vdd, so the average
* carried 0.434 of the ripple against 0.501 at vcm, the largest difference seen (the psrr bench
* prints it as cm_diff_1k_mv). The network turns that difference into output through its resistor
* mismatch, so the bench keeps it. With duty=0.5 and duty_slope=0 the bridge tracks vdd/2 exactly.
.param kpwm=5 duty=0.487 duty_slope=-0.0106
efba fba 0 vol='v(vdd) * (duty + duty_slope * (v(vdd) - vdd)) - kpwm / 2 * (v(int2p) - v(int2n))'
efbb fbb 0 vol='v(vdd) * (duty + duty_slope * (v(vdd) - vdd)) + kpwm / 2 * (v(int2p) - v(int2n))'

.control
set num_threads=1
save vdd fba fbb int1p int1n int2p int2n

* Check the operating point
op
let int1_diff = (v(int1p) - v(int1n)) * 1e3
let out_diff = (v(fbb) - v(fba)) * 1e3
echo "ota1_psrr: operating point, int1 $&int1_diff mV, output $&out_diff mV"

* Take the conversion at the ripple frequency from the bridge's differential output, which the loop sets
* to five times ota1's input error plus the network's mismatch terms
ac lin 1 $&ripple_hz $&ripple_hz
let conv = mag(v(fbb) - v(fba)) / mag(v(vdd))
let psrr_ac = -20 * log10(conv)
set psrr_pred = "$&psrr_ac"
echo "ota1_psrr: ac done"

* Repeat with the bridge average at exactly vdd/2
alterparam duty=0.5
alterparam duty_slope=0
reset
op
ac lin 1 $&ripple_hz $&ripple_hz
let conv_track = mag(v(fbb) - v(fba)) / mag(v(vdd))
let psrr_track = -20 * log10(conv_track)
echo "ota1_psrr: tracking ac done"

echo "psrr_pred_db = $psrr_pred"
echo "psrr_track_db = $&psrr_track"
.endc
.end
