carrier centring loop gain by current injection at the carrier node
.include $ROOT/spice/modulator.spice

* supply and bias, 10 uA into each ib
vsup vdd 0 {vdd}
iref vdd ib 10u
irefa vdd iba 10u
irefb vdd ibb 10u

* vcm_ref from the bias divider and its decoupling
vref vcm_src 0 {vdd/2}
rref vcm_src vcm_ref 100k
cref vcm_ref 0 20p

* clock at the level shifter's output level, 5 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
rclk clk_src clk 100

* the modulator core, so that both comparators and the drawn wiring load the carrier;
* their other inputs sit at the loop's quiet level
xmod clk vcm_ref vcm_ref outa outb vcm_ref ib iba ibb vdd 0 modulator
couta outa 0 50f
coutb outb 0 50f

* five small sine currents into the carrier node, all in one run
* Each is 50 nA, so that the node's products of two of them stay far below each tone.
* Against one run per tone the margin moved by 0.3 deg at tt and 0.4 deg at ss_hot, which
* is what a rerun of one tone alone moves it by (design notes).
.param i_inj=50n
iinj0 0 xmod.car sin(0 {i_inj} 1meg 0)
iinj1 0 xmod.car sin(0 {i_inj} 10k 0)
iinj2 0 xmod.car sin(0 {i_inj} 20k 0)
iinj3 0 xmod.car sin(0 {i_inj} 30k 0)
iinj4 0 xmod.car sin(0 {i_inj} 50k 0)

* start at the top of the first ramp so that the centre loop starts close
.ic v(xmod.car)={vdd/2+0.5} v(vcm_ref)={vdd/2}

.save v(xmod.car)

.control
set num_threads=1

* The node impedance Z = V/I holds the loop: Z = 1 / (s C (1 + T)).
* C comes from the 1 MHz tone, where the loop gain is below 1e-3. The window is 100 us,
* a whole number of periods of the carrier and of each injection, so that each
* product below picks out its own tone. The four low
* frequencies bracket the crossover, which lies between 21 and 32 kHz at every corner
* and crossing (make crossings).
let freqs = vector(5)
let freqs[0] = 1e6
let freqs[1] = 10e3
let freqs[2] = 20e3
let freqs[3] = 30e3
let freqs[4] = 50e3
let zr = vector(5)
let zi = vector(5)
let i0 = 50e-9
let pi = 3.141592653589793
let t1 = 60e-6
let t2 = 160e-6
let failed = 0
echo "carrier_loop: five injections at once, 160 us"
tran 2n 160u 0 5n
let run_end = time[length(time) - 1]
if run_end < t2 - 1e-9
  let failed = 1
end
let n = 0
while n < 5
  let f = freqs[n]
  let ref_s = sin(2 * pi * f * time)
  let ref_c = cos(2 * pi * f * time)
  let vs = v(xmod.car) * ref_s
  let vc = v(xmod.car) * ref_c
  meas tran vs_avg avg vs from=$&t1 to=$&t2
  meas tran vc_avg avg vc from=$&t1 to=$&t2
  let zr[n] = 2 * vs_avg / i0
  let zi[n] = 2 * vc_avg / i0
  let n = n + 1
end

* capacitance of the node from the 1 MHz run
let cnode = -1 / (2 * pi * freqs[0] * zi[0])

* loop gain T = Z0 / Z - 1 with Z0 = 1 / (j w C)
let tmag = vector(5)
let pm = vector(5)
let n = 1
while n < 5
  let z0i = -1 / (2 * pi * freqs[n] * cnode)
  let zz = zr[n]^2 + zi[n]^2
  let tre = z0i * zi[n] / zz - 1
  let tim = z0i * zr[n] / zz
  let tmag[n] = sqrt(tre^2 + tim^2)
  if tim > 0
    let failed = 1
  end
  if tre < 0
    let pm[n] = 180 / pi * atan(tim / tre)
  else
    let pm[n] = 180 - 180 / pi * atan(-tim / tre)
  end
  let fk = freqs[n] / 1e3
  let tdb = 20 * log10(tmag[n])
  let pmn = pm[n]
  echo "carrier_loop: $&fk kHz  loop gain $&tdb dB  margin $&pmn deg"
  let n = n + 1
end

* crossover between the two frequencies that bracket unity gain
let fc = -1
let pmc = -1
let n = 1
while n < 4
  if tmag[n] >= 1 & tmag[n + 1] < 1
    let x = log10(tmag[n]) / (log10(tmag[n]) - log10(tmag[n + 1]))
    let fc = 10^(log10(freqs[n]) + x * (log10(freqs[n + 1]) - log10(freqs[n])))
    let pmc = pm[n] + x * (pm[n + 1] - pm[n])
  end
  let n = n + 1
end
if fc < 0
  let failed = 1
end

if failed > 0
  echo "carrier_loop: a run stopped early, the phase left its range or no crossover was found"
else
  let c_pf = cnode * 1e12
  let fc_khz = fc / 1e3
  echo "node_c_pf = $&c_pf"
  echo "centre_fc_khz = $&fc_khz"
  echo "centre_pm_deg = $&pmc"
end
.endc
.end
