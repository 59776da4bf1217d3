first integrator idle noise
.include $ROOT/spice/integrator1.spice

* KLU breaks .noise, so keep the default solver
.option sparse

* supply, bias and controls, playing
vvdd vdd 0 {vdd}
vvss vss 0 0
iib vdd ib 10u
ven en 0 {vdd}
vunmute unmute 0 {vdd}
vref vcm_ref 0 {vdd/2}
vcm vcm 0 {vdd/2}

* input source at vcm, 100 ohm a side
rsp inp vcm 100
rsn inn vcm 100

* Drive the feedback inputs differentially about vcm from vfb.
* The servo holds the open integrator's output at zero at DC only. Its time constant of
* 1e12 s keeps it out of the band.
vfb drive 0 dc 0 ac 1
eout out_diff 0 int1p int1n 1
rservo out_diff servo 1e9
cservo servo 0 1k
efbp fbb vcm vol='0.5 * (v(drive) + v(servo))'
efbn fba vcm vol='-0.5 * (v(drive) + v(servo))'

* integrator1, its clamps held off
* During the 0.25 W tone the clamps carry at most about 0.2 nA (ss_hot), whose shot noise is
* far below the resistors'.
xint1 inp inn fba fbb int1p int1n vcm vcm_ref unmute en ib vdd vss vdd vss vdd vss integrator1

* A copy of the mute switch carries 10 uA a side to give its on-resistance.
xswitch vcm vcm swp swn vcm unmute vdd vss mute_switch
iswp vcm swp 10u
iswn vcm swn 10u

.control
set num_threads=1
op
set op_plot = $curplot
let ron_p = (v(swp) - v(vcm)) / 10e-6
let ron_n = (v(swn) - v(vcm)) / 10e-6
echo "int1_noise: operating point done, switch $&ron_p and $&ron_n ohm"

* Keep every noise result as a power (V^2/Hz).
* The kit gives an nfet that is on with no drain voltage negative thermal noise. As a
* density that reads nan, but as a power it keeps its sign and can be taken out.
set sqrnoise

* Sweep the bridge side with every source listed
noise v(int1p,int1n) vfb dec 20 20 20k 1
setplot previous

* Count the points of the sweep; a sweep that stopped leaves its count at zero
let points = 0
let points = length(onoise_rsp)
echo "int1_noise: noise done, $&points points"

* Refer every power to the bridge output
let frequency_hz = real(frequency)
let gain = onoise_spectrum / inoise_spectrum
let total = inoise_spectrum

* The share of the resistors and of ota1 is not split here, because summing
* them by instance name would tie the bench to the network's netlist.

* Sum the mute switch as the kit models it
let switch_model = total * 0
foreach device 2 3 5 7 9
  let switch_model = switch_model + onoise.m.xint1.xnetwork.xmute.xm{$device}.msky130_fd_pr__nfet_g5v0d10v5
end
foreach device 1 4 6 8 10
  let switch_model = switch_model + onoise.m.xint1.xnetwork.xmute.xm{$device}.msky130_fd_pr__pfet_g5v0d10v5
end
let switch_model = switch_model / gain

* Replace the switch's noise by 4kT Ron.
* The switch is in series with the 100 ohm source resistor, so it reaches the
* output with that resistor's gain.
let switch_ron = (onoise_rsp * {$op_plot}.ron_p + onoise_rsn * {$op_plot}.ron_n) / 100 / gain

let corrected = total - switch_model + switch_ron
let density = sqrt(corrected)

* The loop model integrates the written density over the band, with and
* without the A-curve (model/noise.py).
let last = points - 1

* Interpolate at 1 kHz in log frequency, which the grid misses
let below = 0
let index = 0
while index < last
  if frequency_hz[index] <= 1000
    let below = index
  end
  let index = index + 1
end
let above = below + 1
let w = ln(1000 / frequency_hz[below]) / ln(frequency_hz[above] / frequency_hz[below])
let corrected_1k = corrected[below] + w * (corrected[above] - corrected[below])
let switch_model_1k = switch_model[below] + w * (switch_model[above] - switch_model[below])
let switch_ron_1k = switch_ron[below] + w * (switch_ron[above] - switch_ron[below])

* Give densities in nV/rtHz; the kit's switch figure keeps its sign
let out_1k = sqrt(corrected_1k) * 1e9
let switch_model_nv = switch_model_1k / sqrt(abs(switch_model_1k)) * 1e9
let switch_ron_nv = sqrt(switch_ron_1k) * 1e9
let ron = {$op_plot}.ron_p

* write frequency (Hz) and output-referred density (V/rtHz)
wrdata int1_noise.dat density

* print only when the sweep ran to 20 kHz
if points < 61
  echo "int1_noise: a noise sweep stopped early"
else
  echo "noise_points = $&points"
  echo "noise_density_1k_nv = $&out_1k"
  echo "switch_kit_1k_nv = $&switch_model_nv"
  echo "switch_ron_1k_nv = $&switch_ron_nv"
  echo "switch_ron_ohm = $&ron"
end
.endc
.end
